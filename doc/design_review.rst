Design review
=============

The plan was reviewed before any design work, by reviewers who had only the requirements and the plan, then a second time by reading the plan and the specification, and once more when the core was to be drawn (RV and PR findings). The table keeps each finding, how the design answers it, and the run or test that covers it.

Unless a row says otherwise, figures come from ``signoff run signoff/giadu.toml`` by ``.ci/run`` in a clean clone on 2026-12-23 at commit 75db3a7, on the extracted core with the schematic coils at the four corners. Figures marked "review run" come from ``make review`` on the schematic that the review closed (commit c64824e, before the core was drawn, with estimated wire loads), each a variant patch against an unpatched copy of the same commit. Figures marked "single-change run" come from ``signoff sim`` on a copy of the extracted design at commit 75db3a7 with one change, and are not repeated by a make target. The rows RV-4 to RV-6, PR-4 and PR-5 take their figures from the CI run at commit 5dd68ca, whose benches gave the same row figures as the run at 75db3a7. TX2's least base current now reads 2.20 uA at ff_cold against 1.98 uA, because it is divided by the resistor's value at that corner (RV-5). The rows RV-9 to RV-13 name their own runs. Their CI figures are from ``.ci/run`` at commit 0a6f23e, on the core with the input mirror's cascodes, so they differ slightly from the rows above. The rows DR-1, DR-4 to DR-8, DR-10, SR-2, RV-1, RV-2, RV-10, RV-11, RV-14, TR-1, TR-2, TR-4 and TR-6 to TR-9 and the crossing rows XR-1 and XR-2 take their figures from the CI run: ``signoff run`` of giadu.toml, giadu_core.toml and tile.toml by ``.ci/run`` in a clean clone beside shared/ with an empty HOME on 2026-12-25 at commit 974f449, after the input network was changed for XR-2. Its tile.toml run simulated the macro's extracted core with the schematic shifter, combiner and tile_bias. The findings on parts not built yet say so.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - An off stage's Cbc bridges two shared nodes beside the on stage's Cmu, so the reverse gain reaches about -17 dB.
     - high
     - Each node is tuned per mode with its on and off stages. Stages run at 1 mA per emitter, so the bridging Cbc is halved, and RX2, TX1 and TX2 have base taps.
     - sp_rx and sp_tx: off_gain_db -34.5 to -37.1 dB, k_min 1.57 to 4.05. Review run with the off stages replaced by their capacitances to ground (1.70 fF Cbc, 2.39 fF Cbe, 1.12 fF Ccs per emitter at tt): the bridging costs 1.7 to 2.1 dB of receive gain, about 6 dB of receive isolation and round trip, and 13 to 17 dB of transmit isolation and round trip. The transmit input match is tuned with the bridge in place and falls to 6.1 dB of return loss at ff_cold without it.
   * - DR-2
     - The trim range was lopsided, so a sample far low ended at the end code.
     - high
     - Units mirrored from QREF at 5% of its current, code 13 nominal (see SR-1). The search returns the nearer bracketing code and fails on a target beyond either end.
     - test_trim.py (nearer code both sides, target beyond code 0 and code 31 fail). trim at four corners, 8 samples each: trimmed -1.17% to +1.05%, untrimmed -18.3% to +16.5%, codes 3 to 19. The range against mismatch is in RV-3. ``make trim`` at commit a5e36fb, 100 fixed seeds at each corner on the extracted core: all 400 searches inside -1.31% to +1.23%, untrimmed -19.2% to +30.3%, codes 2 to 25, none failed or at an end code (datasheet, Production trim).
   * - DR-3
     - The pass switch sat inside the VBE mirror and starved the transmit stages.
     - high
     - Replica sg13_lv_pmos in QREF's base path. Pass switches and replica are 2 um a served emitter (20 : 32 : 4 um), all L = 0.13 um.
     - bias_block (schematic bias cell with its stage loads): every stage 0.983 to 1.032 of QREF's current per emitter, and transmit to receive stage current 1.583 to 1.589 over the four corners, within 1.1% of 16/10. The power bench's supply ratio (1.470 at tt) holds the bias block's own 3 mA, so it is not that ratio. On the closed schematic, where the supply held 1.25 mA of bias, the review run gave a supply ratio of 1.545 at tt and 1.510 to 1.608 (sigma 0.037) over 8 mismatch samples, and the crossings 1.531 to 1.559.
   * - DR-4
     - Node A cannot give RX1 its noise match and TX2 its load.
     - medium
     - RX1 has 6 emitters and an emitter coil, and node A is tuned for noise and TX2's load together. RX1's coupling cap is 150 fF, which keeps the off RX1 below turn-on under TX2's swing (XR-2), and LM's interstage tuning holds the noise match over the MIM corner (XR-1).
     - noise_rx: 3.20 dB at tt, 4.24 dB at ss_hot. sp_rx s11_db -10.34 dB at tt, -11.35 dB at ss_hot. Review run, RX1 alone as a two-port at node A (ngspice ``sp`` with noise): NFmin 1.10 dB, Ropt 148 ohm, Xopt 149 ohm at tt, and NFmin 1.46 dB, Ropt 137 ohm at ss_hot.
   * - DR-5
     - The corner gain loss was under-budgeted.
     - medium
     - Typical gains of 22.5 dB receive and 16.8 dB transmit.
     - sp_rx and sp_tx: 18.0 and 12.6 dB at ss_hot. Review run, gm at tt and ss_hot: RX1 165 and 137 mS, RX2 113 and 92 mS, TX1 112 and 91 mS, TX2 336 and 275 mS. fT from the operating point's capacitances falls by a factor of 0.76 from tt to ss_hot. Its absolute value (413 GHz at tt) reads high against 316 GHz from |h21| of one device, so only the ratio is used.
   * - DR-6
     - Self-heating was in no budget.
     - medium
     - Self-heating stays on in every run. The function bench holds each state 64 ns. A trim step lasts 40 ns and counts only when two readings 20 ns apart agree within 0.2%.
     - function: settle_ns 8.4 to 9.7 ns at four corners. Review run with selft = 0 on every npn13G2: function at tt gains 0.12 dB in receive and 0.15 dB in transmit and settles 0.03 ns sooner, the same at ss_cold. Trim at tt, mean of 2 samples: untrimmed error 3.62% to 3.20%, the same code.
   * - DR-7
     - Break before make held on one edge only.
     - medium
     - Clamps from DIR and its inverse, pass gates from NANDs of DIR and a delayed copy.
     - bias_block (schematic bias cell): gap_rise_ns and gap_fall_ns 0.71 to 1.25 ns at four corners, against 0.5 ns. function: overlap_ns 0 at four corners, burst_db 2.8 to 4.3 dB.
   * - DR-8
     - The settling figure could pass an oscillation or a dead path.
     - medium
     - Two records, each starting in one mode. The final gain must match the gain before the first edge within 0.5 dB and the last two windows agree within 0.1 dB. spur_dbc is bounded at -25 dBc.
     - test_settle.py: a 12 ns settle, a steady 23.7 GHz line (read by spur_dbc), a path that never turns on, a truncated record. function: spur_dbc -42.2 to -49.6 dBc.
   * - DR-9
     - The off stages were lossy at a base path of 12 kohm per emitter.
     - medium
     - RB times the emitter count is 32 kohm in every base path.
     - Review run with only the off stages' RB at 100 kohm: receive gain rises 0.014 dB at tt and 0.015 dB at ss_hot, transmit gain 0.074 and 0.066 dB. The off-stage loss through RB is negligible.
   * - DR-10
     - TX2's peak VCE goes past the model's fitted range at ff_cold.
     - medium
     - The bound is a DC base current of TX2 that stays positive at every drive level.
     - p1db_tx: tx2_ib_min_ua 3.3 uA at ff_cold and 44 uA at ss_hot, the mean over 2 to 3 ns of 3 ns runs, before TX2's base network settles. Settled at ff_cold near -15 dBm in, the current stays positive but falls to 1.2 uA, with TX2 in avalanche, so the bound holds with little to spare (20 ns runs, design notes, pending as tx2_avalanche). The output settles there (hold_tx, XR-2). tx2_vce_peak_v 1.92 to 2.36 V, so the ff_cold output P1dB relies on the model beyond its fitted range.
   * - SR-1
     - A DAC mirrored from VREF copies QREF's current, not IREF, which halves the downward range and closes a loop.
     - high
     - Units mirrored from QREF's replica at 5% of its current, code 13 nominal, so QREF spans +55% to -34% of nominal at tt. The loop is shown stable and starting.
     - bias_block (schematic bias cell): bias_startup 7.8 to 9.1 ns at four corners, step_ringing_pct 0.5 to 1.2%. Broken-loop AC at code 31 (outside CI, at the first cut's 0.82 mA scaling, not rerun): phase margin 106 to 120 degrees.
   * - SR-2
     - The gain, isolation and K budgets contradict, and K needs \|S12 S21\| near -10 dB.
     - high
     - Rows rx_loop_gain and tx_loop_gain bound \|S12 S21\| at -10 dB over 1 to 60 GHz at every corner.
     - sp_rx and sp_tx: -13.8 and -17.2 dB at tt, -11.7 and -14.4 dB at ff_cold.
   * - RV-1
     - The receive gain peaked at 21.75 to 23.0 GHz and the transmit gain at 22.25 to 23.75 GHz on the schematic, and the drawn core's capacitance pulls every peak lower. The first extraction with the schematic's coils put them at 20.5 to 21.5 GHz and 21.75 to 23.0 GHz (single-change run).
     - high
     - Re-centred on the extracted core by the coils, from 296, 170, 329 and 60 pH to LA 254, LM 135, LB 351 and LE 69 pH, with RX2's series resistor back at 22 ohm. LA, LM and LE are now 260, 149 and 91 pH (XR-1, XR-2). sp_rx and sp_tx print the gain peak and its 3 dB band.
     - sp_rx and sp_tx (peak_ghz, band_low_ghz, band_high_ghz): receive peak 21.75 to 23.0 GHz and transmit peak 22.25 to 23.5 GHz over the four corners, 3 dB bands 20.6 to 25.6 GHz and 21.2 to 25.6 GHz at tt, about 0.5 GHz lower than before XR-2. test_sparam.py: a second-order band-pass of known centre and Q in both modes, and a band that runs past the sweep fails.
   * - RV-2
     - Receive NF had 0.13 dB left at ss_hot on the schematic, with the input already at its noise optimum.
     - high
     - TX2's tap moved ahead of its series resistor, so the off TX2 no longer hangs a lossy branch on M (4.32 to 4.06 dB at ss_hot on the schematic). On the extracted core RX2's series resistor went back from 44 to 22 ohm, which the round trip there allows. A seventh RX1 emitter gave 0.07 dB and was not taken, because of the receive power.
     - noise_rx: 4.24 dB at ss_hot on the extracted core, 0.26 dB inside the specification's 4.5 dB. RX1's coupling cap was doubled for XR-1 and cut to 150 fF for XR-2, with LM retuned. The contributions at ss_hot on the core before that change are in the design notes (RX1 54%, RX2 17%, LA 16% of the macro's output noise). RX1's NFmin and Ropt are under DR-4.
   * - RV-3
     - The trim's upward range shrank at the slow corners, and the IREF pin sat at 0.99 V at the ss corners, with 0.15 V left to a 1.14 V supply.
     - high
     - The cause is the reference's compliance. In the review run, an ideal source gave code 0 at +54% at ss_hot, where the pin has to reach 1.14 V, against +33% with the bench's 50 mV source, and a plain 200 um / 0.5 um PMOS mirror delivered 1.08 to 1.45 mA of 1.65 mA over the codes at ss_hot. The input is now a receiving mirror: IREF (190 uA) enters an NMOS diode, and an 8.33:1 PMOS copy with a level-shifted input feeds VREF. Its 1.58 mA counts in the receive current and power.
     - bias_block, now driven by a plain PMOS mirror: the pin sits at 0.52 to 0.63 V over the corners, the same at codes 0, 13 and 31, and the source delivers 187 to 190 uA. Code 0 raises the stage current by 35% at ss_hot, 45% at ss_cold and 55% at tt, because the internal copy now sees the small VDS at code 0. trim, 8 samples: the lowest sample (-18.3% at ss_cold) ends at code 3, and code 0 reaches about -25% at ss_cold and -21% at ss_hot, against a mean less 4 sigma of -28% and -23%. The range does not cover 4 sigma at the ss corners, which is open in signoff/pending (trim_range). A 6.25% unit (four diode units) lifted code 0 to +45% at ss_hot but left 0.31 V of DAC headroom at ff_cold against the 0.3 V row (single-change run on the schematic bias cell) and was not taken.
   * - RV-7
     - The planted fault edited the core's schematic, which stops reaching the benches once the core is extracted.
     - medium
     - tests/faults/la_to_ground.patch returns LA to VSS in giadu_coils, a part that stays schematic beside the extracted core. The layout fault tests/faults/rx1_base_via4_missing.patch leaves out the Via4 under RX1's coupling cap, with ``build = "make layout"``.
     - faults in giadu.toml: the fault run's decks hold ``XLA A VSS coil l=260p`` and sp_tx gives -15.8 dB at tt in the CI run of 974f449, so tx_gain fails. faults in giadu_core.toml: LVS fails on the split RX1 base.
   * - RV-8
     - IREF's value was written in three places.
     - low
     - benches/reference.inc holds it once. drive.inc, bias_block.sp and core_current.sp include it, and benches/trim.py reads it.
     - test_trim.py: the reader's known answers, and a missing, garbled or misnamed line fails.
   * - RV-4
     - p1db_tx reads the last 1 ns of each 3 ns transient, which starts about 1.3 time constants of TX2's base network (2.67 kohm with about 0.6 pF) into the run, before the bias shift under drive has settled.
     - medium
     - None needed. The CI bench stays at 3 ns, as the specification names it.
     - Single-change run outside CI with review/rv4_window.patch on a copy of the tree of commit 3114759 (-40, -10 and -5 dBm for 3 ns and for 15 ns, compress.py with ``--levels 3``, ss_hot and ff_cold on the extracted core): the output at the two highest levels moves by at most 0.03 dB, and the three-level P1dB by +0.006 dB at ss_hot (1.995 to 2.002 dBm) and +0.014 dB at ff_cold (4.123 to 4.136 dBm). The design notes give the commands.
   * - RV-5
     - p1db_tx divided the drop across TX2's base resistor by 2669 ohm copied from the cell, so an edit of the cell would corrupt tx2_ib_min_ua silently. The value is also the tt one (2945 ohm at ss_hot, 2406 ohm at ff_cold).
     - medium
     - The deck lists every kit resistor's DC value at its operating point (``show n : r_dc``), and compress.py finds TX2's base resistor in the simulated netlist by its two nets, schematic or extracted, and divides by that value.
     - test_netlist.py (the resistor found in a hierarchical and a flat netlist with its ends in either order, none or two fail, a garbled listing fails) and test_compress.py (TX1's resistor does not stand in for TX2's, a missing listing fails). p1db_tx: tx2_ib_min_ua 18.77 uA at tt, as before, and 2.20 uA at ff_cold, the least.
   * - RV-6
     - p1db_tx printed the off RX1's forward VBE peak but not its reverse peak, nor the off TX2's VBE in receive.
     - low
     - p1db_tx prints rx1_vbe_least_v, and the function bench's post prints the off TX2's base range over the final windows of each receive state (txb_rx_least_v, txb_rx_peak_v). They are figures of the datasheet's safe operating table, not rows.
     - p1db_tx: off RX1 VBE from -0.62 V (ss_hot) to -0.84 V (ff_cold) at its least, and its greatest 0.87 V at ff_cold. function: the off TX2's VBE within +-5 mV in receive with -40 dBm tones. test_compress.py and test_settle.py (known ranges, the worse record in either order).
   * - PR-1
     - Inner-net probes stop resolving once the core is extracted, because the decks reached giadu_core through giadu.
     - high
     - The decks place giadu_core and giadu_coils side by side, so signoff renames xcore.xtx2.base to xcore.xtx2_base. bias_block stays on the schematic bias cell, with 3 fF wire loads on IREF, BRX and BTX as elements of its deck.
     - function and p1db_tx at four corners on the extracted core (figures above and in the README).
   * - PR-2
     - The receive round trip had 0.5 dB left, and a quarter of a femtofarad of direct M-B coupling would use it up.
     - high
     - Before drawing, TX1's series resistor went to 25 ohm with a 75 fF tap and RX2's to 44 ohm, with TX2's tap moved (RV-2). Raising RX2's resistor alone to 30 ohm cost 0.16 dB of NF at ss_hot and was not taken. Only grounded Metal3 emitter planes lie between base rails and collector straps, with no shield of its own.
     - Review run baseline on the closed schematic: -12.27 dB in receive and -15.10 dB in transmit at ff_cold, and 0.3 fF from M to B moves receive to -11.88 dB. Whole-core extraction: no direct M-B capacitance (the nearest M and B metal is 14 um apart), RX2's base to B 0.11 fF, TX1's base to B 0.20 fF. On the extracted core: -12.18 dB in receive at ff_cold, and -11.81 dB with 0.3 fF added from M to B (single-change run).
   * - PR-3
     - Route inductance that capacitance-only extraction can't see.
     - medium
     - Each coil-tap pin sits on its node bar and E1 at RX1's emitter plane. The routes from pin to nearest branch are 1.6 to 8.5 um, and the external coil is stated as the node's value less that route (README). The bars are 27 to 34 um long, so the far branches (TX2 on A, TX1 and TX2's caps on M and B) sit 10 to 18 pH down the bars, which no figure includes.
     - Review run on the closed schematic with LE at 100 pH and LM at 210 pH: receive gain -2.1 dB at ss_hot and -2.8 dB at ff_cold, NF +0.24 dB at ss_hot, S22 -7.27 dB at ff_cold. The same on the extracted core with the re-centred coils (single-change run): receive gain 18.4 to 14.8 dB and NF 4.39 to 4.78 dB at ss_hot, past the 4.5 dB limit, and the peak at 19.5 GHz. An external coil set some tens of pH off fails the noise row.
   * - PR-4
     - The model bench had no run for compression or the direction lag, so the tanh limit and the DIR lag stayed constants.
     - medium
     - The model bench also runs the five 3 ns compression transients and one DIR step without tones (supply current at 0.1 ns steps), fits the tanh limit to the transistors' OP1dB through the same reduction, and takes the lag from the supply current's step. It prints both sets of figures.
     - model at the four corners: the model's OP1dB 2.02 to 5.37 dBm within 0.030 dB of the transistors', and its lag 8.47 to 10.75 ns within 0.069 ns, both worst at ss_cold. ``signoff sim signoff/giadu.toml model --corner ss_hot`` during design: model 2.020 dBm and 8.469 ns against the transistors' 1.995 dBm and 8.473 ns.
   * - PR-5
     - The model refits from whatever netlist it is given, so a circuit slip moves the transistors and the model together and rx_gain_error_db stays small.
     - high
     - Rows of the project's own on the model's absolute figures: model_gain (model.rx_gain_db at least 12 dB), model_op1db (model.op1db_dbm at least 0 dBm) and model_nf (model.nf_db at most 4.5 dB). The planted fault tests/faults/le_decade.patch writes LE as 910 pH for 91 pH in giadu_coils.
     - faults in giadu.toml, CI run of 974f449: with LE at 910 pH the model's receive gain falls to 11.17 dB at tt, 9.49 dB at ss_cold, 8.50 dB at ss_hot and 13.65 dB at ff_cold, so model_gain fails at three corners. The model's NF rises to 8.37 dB at ss_hot. In the run of commit 3114759 the fault run at ss_hot stopped on a solver warning and the fault was not counted as caught, which the design notes record.

   * - RV-9
     - The function bench did not finish within its 30-minute time-out at any corner on a second machine, so giadu.toml ended SIGNOFF FAIL there. Each corner ran two 192 ns records in one ngspice process, three 64 ns states each, with every node saved.
     - high
     - The bench is a command bench that runs its two records as two ngspice processes at once. Each record holds its first mode 20 ns from the operating point, toggles DIR once and holds 24 ns, a hold set from a 200 ns long record (``make long-function``). Only the five probed vectors are saved. p1db_tx runs at a 1 ps step. No time-out was raised.
     - The old bench at ss_cold did not finish within 30 minutes on this machine under load, and at tt took about 714 CPU seconds a record. The new records take 165 to 182 CPU seconds each in the CI run. On the same core, short records with a 30 ns hold gave the old bench's gains within 0.001 dB, its settling within 0.02 ns and its spur figure within 0.05 dB at tt and ss_cold, and a cut at 24 ns reads within 0.03 dB of the 30 ns figure at tt, ss_cold and ff_cold (design notes). ``.ci/run`` at commit 0a6f23e: 17 min 51 s and 93 CPU minutes, over the project's budget of 80 CPU minutes (README, Set-up).
   * - RV-10
     - model_rx_gain compared receive S21 at 24 GHz, where the fit is forced, so it read 0.0000 dB at every corner. Over 22 to 26 GHz the single band-pass model missed 1 dB at ff_cold (1.044 dB) and was off by up to 16.6 dB on a port match and 2.7 dB on the transmit NF.
     - high
     - The locked row compares the largest receive S21 difference from 22 to 26 GHz, and the model bench prints it at every corner with the same band figure for transmit S21, both modes' S11 and S22 and both NFs. The model has two band-pass sections a path, series branches at its ports and a band-pass part in its noise, fitted together over 21 to 27 GHz.
     - model_rx_gain 0.06 to 0.25 dB at the four corners. Transmit S21 within 0.15 dB, every port match within 0.88 dB and both NFs within 0.72 dB (datasheet, Verilog-A model). test_model.py: two synthetic S21 curves with a known largest difference at a known frequency, in both orders, and a missing, short, shifted or garbled sweep fails.
   * - RV-11
     - No bench drove the receive path hard. The model's receive compression took the transmit path's limit, its transmit noise the receive noise current, and its transmit current against code the receive law.
     - medium
     - p1db_rx, 3 ns transients at five levels in receive on the extracted core, prints the input and output P1dB and the off stages' base swings, with a row of the project's own, receive input P1dB at least -25 dBm. The model bench fits its receive limit from receive transients of its own, its transmit noise from a transmit .noise run and its transmit current from operating points at codes 0, 13 and 31.
     - rx_ip1db: -22.08 dBm at ff_cold to -18.16 dBm at ss_hot. The off TX2's VBE stays within 71 mV in receive up to -17 dBm. The model's receive input P1dB within 0.54 dB, transmit NF at 24 GHz within 0.26 dB and transmit current within 0.36% of the transistors' (datasheet). test_compress.py (receive cubic in both level orders, bracketing, each mode refusing the other's files).
   * - RV-12
     - The slow corners' untrimmed receive current sat about 10% low (-10.75% at ss_cold, -9.57% at ss_hot over 100 seeds at commit a5e36fb), because the input PMOS ran at 0.29 to 0.31 V of VSD behind its level-shift resistor while the copy had VDD less VREF, 0.10 V at ss_hot and code 0. Code 0 only just covered the mean less 4 sigma.
     - medium
     - The level-shift resistor is gone. A PMOS cascode, gated one matched VSG under VREF, holds the input PMOS's drain at VREF, and an NMOS cascode biased from a replica of the pin holds the NMOS copy's drain, with a start-up resistor for its stack. The copy is 9.33:1, since the cascode's replica diode takes its current from VREF. The DAC is unchanged.
     - ``make trim`` at commit 1eddcd0, 100 seeds at four corners: untrimmed means -1.07%, -2.29%, -3.72% and +1.41% at tt, ss_cold, ss_hot and ff_cold, mean less 4 sigma -15.6% to -17.2%, all 400 searches within -1.49% to +1.50%. bias_block's code 0 reach -33.1%, -31.9%, -28.6% and -34.4%, 13 points or more beyond it. trim in the CI run: -1.26% to +1.09% after trim, untrimmed -7.0% to +7.5%. trim_range has left the pending list.
   * - RV-13
     - The node bars' 10 to 18 pH between each coil pin and the far branches were in no figure.
     - low
     - None to the design.
     - Review variant rv13_bars of ``make review`` at commit 353baa8, which inserts the bars into the extracted core (all twelve TX2 collectors behind 17.5 pH on A, TX2's CC behind 12.9 pH on M, TX1's CC behind 10.5 pH on B) against extracted_baseline: receive S21 18.35 to 18.18 dB and NF 4.390 to 4.375 dB at ss_hot, transmit S21 12.27 to 12.63 dB at ss_hot and 20.98 to 21.40 dB at ff_cold, receive S11 -8.09 to -8.40 dB at ss_hot, rx_loop_gain -12.18 to -12.02 dB at ff_cold, least K 1.564. The variant ran on the core before the input mirror's cascodes.
   * - RV-14
     - With IREF pulled to VSS the macro drew 15 to 31 uA through the start-up resistor XRKS, and the extracted core's operating point failed at ss_hot.
     - high
     - Not closed. A start-up NMOS from the mirror node to nout, gated by IREF, in place of the resistor's direct feed was drawn and passed giadu_core.toml, but its operating point with IREF at VSS gave NaN at ss_hot and its wake-up from a long standby was not shown, so it is not in the tree (design notes).
     - Open, in signoff/pending (macro_standby). standby in tile.toml reads the element at 15.1 to 31.1 uA with EN low, almost all of it the macro's XRKS, and its operating point with the macro off converged at all four corners in the sign-off run, through ngspice's transient fallback.
   * - RV-15
     - A plot's caption named the run folder of the machine that made it.
     - low
     - giadu.plots takes the run's commit (``make plots RUN_COMMIT=``) and every caption and Touchstone comment names the commit and corners. The trim samples and the model records carry the commit that made them.
     - test_plots.py (captions name the commit, no folder), test_production.py (the trim run records its commit, and a run without one fails). The committed plots and Touchstone files were drawn before the change and still name a folder; they are redrawn with the next CI run of the macro.
   * - TR-1
     - The element rows did not close at the macro's real port, whose return loss is held only to 7 dB.
     - high
     - The shifter's return loss is at least 14 dB at both ports in every state, and every element figure is taken in place, the shifter between the extracted macro and a combiner branch.
     - phase_states: return loss 15.2 dB at ff_cold, the least. element at four corners, every state (gains and NF below, TR-6).
   * - TR-2
     - With the RF nodes at 0 V an off switch turns on near twice Vt of swing, so the shifter compressed near +4 dBm.
     - high
     - Every switch has its source on VSS, its drain biased at about 0.55 V through its own 10 kohm rppd behind a MIM block, its off capacitance resonated by its section's coil, and its gate at VSS when off.
     - phase_p1db in place, lossiest state (code 19): +5.35 dBm at tt against +8 dBm, unmet at every corner and listed as pending. The same cells with the macro's small-signal TRX impedance as their load read +10.08 dBm at tt on the macro before XR-1, so the in-place figure is set by the macro's transmit input, whose port voltage compresses by 1.4 dB from -20 to 0 dBm (design notes). The 180 degree section's off drain swings from -0.79 to +1.37 V at +8 dBm (scratch run).
   * - TR-3
     - tile_function could not meet the CPU limit with tones through the wake-up.
     - medium
     - Frames shift and elements wake with the tones off, tones only in short windows, gate RC under 2 ns (1.8 ns on the largest switch).
     - Not built yet: tile_function comes with the register (signoff/pending, tile_whole).
   * - TR-4
     - The gate-line fault could not fail a row, because phase_states drives one shifter's pins itself.
     - medium
     - The PH lines pass through the element netlist, which is never drawn, and the fault swaps the 180 and 90 degree lines there.
     - Fault tests/faults/element_ph_swap.patch on element_phase_error_tt. Caught in the sign-off run (1 of 1 faults). The beam's pointing rows come with tile_array.
   * - TR-5
     - Element-to-element spread was measured on the shifter alone.
     - medium
     - The element and beam benches run 8 mismatch samples at ss_hot and ff_cold.
     - Not built yet (signoff/pending, tile_mismatch).
   * - TR-6
     - The element rows left out the combiner's excess loss and the 6.02 dB split, and .noise counted the other inputs' terminations.
     - high
     - Element gain is S(COM, ANT) or S(ANT, COM) plus 6.02 dB, every state; the other three combiner inputs are noiseless 50 ohm terminations; the lossiest state is at most 10.4 dB.
     - element at four corners: least receive gain 8.65 dB and transmit gain 3.30 dB at ss_hot (rows 6 and 0 dB), NF at most 4.67 dB at ss_hot and 3.36 dB at tt (rows 5.0 and 3.8 dB). phase_states: lossiest state 8.24 dB at ss_hot. test_phase.py (split, noise figure on known pads). The array gain comes with the beam bench.
   * - TR-7
     - Standby could not meet 10 uA, because EN reached only tile_bias.
     - high
     - EN also turns off the shifter's drain-bias follower, and tile_bias's input branch opens when every EN is low. The macro must be off with its IREF at VSS, which RV-14 has not closed yet.
     - standby at four corners: tile_bias 0.0002 to 0.007 uA and the shifter under 0.4 uA with every EN low (phase_states standby_ua); the element misses at 15.1 to 31.1 uA through the macro until RV-14 closes. The whole tile's standby current comes with tile_array.
   * - TR-8
     - The pointing budget gave all 2 degrees to mismatch.
     - high
     - Quantisation 0.54, state errors within +-2 degrees (0.33 e), spread 1.4 degrees RMS (0.56 sigma).
     - element's in-place phase error: 1.19 degrees at tt (row 2 degrees), 4.57 to 5.80 degrees at the other corners, unmet and pending. The spread half comes with the mismatch runs.
   * - TR-9
     - tile_function could not measure its settling row, and nothing measured the wake-up to 1 dB.
     - medium
     - One tone from EN's rising edge for 60 ns in the standby bench; tile_function's three windows come with the register.
     - standby: wake-up to 1 dB 15.6 to 20.0 ns at the four corners against 50 ns (giadu.wake, test_wake.py). tile_function is not built yet.
   * - TR-10
     - The beam bench could not set a steering state in the tile netlist.
     - medium
     - tile_array with every EN, PH and TRIM line a port.
     - Not built yet (signoff/pending, tile_whole).
   * - XR-1
     - Receive NF 4.69 dB at slow transistors, fast passives, 85 C and 1.14 V.
     - medium
     - Input network retuned; since XR-2, RX1 coupling cap 150 fF, CA 122 fF, LA 260 pH, LM 149 pH, LE 91 pH.
     - make crossings at 974f449: 4.39 dB there.
   * - XR-2
     - Transmit output cycled at ff_cold near -14.5 dBm: RX1's 251 fF cap forward-biased the off RX1.
     - high
     - RX1's cap 150 fF, network retuned; hold_tx row.
     - hold_tx at ff_cold: 1.87 dB before, 0.0033 dB after; make hold-sweep: at most 0.012 dB.

Crossings
---------

Each block's shortest bench ran once, outside CI, at the crossings of the specification's ranges, with ``make crossings`` at commit 974f449 (review/crossings.toml, one ``signoff sim`` at a time, on the extracted core with the schematic coils, the same design as the CI run). Slow and cold is ss_cold, which CI runs. Trim ran with 2 fixed-seed samples, the fewest that ``signoff sim`` accepts. The function bench ran at ff_hot_low only.

- ff_hot_low: ff, hbt, res and cap bcs, 85 C, 1.14 V (fast and hot at low supply)
- ss_passive_bcs: ss, hbt wcs, res and cap bcs, 27 C, 1.2 V (passives against transistors)
- ss_hot_passive_bcs: ss, hbt wcs, res and cap bcs, 85 C, 1.14 V (passives against transistors, hot at low supply)
- ff_passive_wcs: ff, hbt bcs, res and cap wcs, 27 C, 1.2 V (passives against transistors)

.. list-table::
   :header-rows: 1
   :widths: 32 17 17 17 17

   * - Figure (limit)
     - ff_hot_low
     - ss_passive_bcs
     - ss_hot_passive_bcs
     - ff_passive_wcs
   * - Receive S21 (>= 12 dB)
     - 23.3 dB
     - 20.0 dB
     - 19.0 dB
     - 23.0 dB
   * - Transmit S21 (>= 10 dB)
     - 19.4 dB
     - 15.2 dB
     - 14.1 dB
     - 18.8 dB
   * - Receive NF (<= 4.5 dB)
     - 3.35 dB
     - 3.81 dB
     - 4.39 dB
     - 2.72 dB
   * - Receive S11, S22 (<= -7 dB)
     - -8.40, -11.8 dB
     - -7.93, -11.1 dB
     - -7.78, -11.6 dB
     - -14.2, -8.61 dB
   * - Transmit input return loss (>= 7 dB)
     - 12.2 dB
     - 13.9 dB
     - 14.2 dB
     - 10.8 dB
   * - Off-direction gain, receive and transmit (<= -20 dB)
     - -36.1, -34.6 dB
     - -34.9, -33.5 dB
     - -34.6, -33.0 dB
     - -37.9, -37.3 dB
   * - Least K, receive and transmit (> 1)
     - 1.76, 1.84
     - 2.14, 2.68
     - 2.31, 2.96
     - 2.13, 2.45
   * - \|S12 S21\|, receive and transmit (<= -10 dB)
     - -12.6, -15.3 dB
     - -14.6, -18.2 dB
     - -15.3, -18.9 dB
     - -13.5, -16.6 dB
   * - Transmit output P1dB (>= 0 dBm)
     - 4.89 dBm
     - 4.16 dBm
     - 2.70 dBm
     - 6.22 dBm
   * - Receive and transmit power (<= 17 and 25 mW, a tt row)
     - 14.6, 21.5 mW
     - 15.2, 22.0 mW
     - 14.3, 20.5 mW
     - 15.5, 22.9 mW
   * - Trimmed receive current (+-5%)
     - -0.25 to -0.08%
     - +0.29 to +0.53%
     - -1.22 to -0.82%
     - +0.40 to +0.51%
   * - DAC headroom (>= 0.3 V), schematic bias cell
     - 0.300 V
     - 0.390 V
     - 0.368 V
     - 0.320 V
   * - Break before make (>= 0.5 ns), schematic bias cell
     - 0.71 ns
     - 0.82 ns
     - 0.81 ns
     - 1.00 ns
   * - Start-up (<= 50 ns), schematic bias cell
     - 9.4 ns
     - 10.6 ns
     - 14.1 ns
     - 10.8 ns
   * - Whole-macro gain, receive and transmit (>= 12 and 10 dB)
     - 23.1, 18.9 dB
     - not run
     - not run
     - not run
   * - Direction change (<= 50 ns, stretch), spurs (<= -25 dBc)
     - 7.82 ns, -42.3 dBc
     - not run
     - not run
     - not run
   * - Transmit output spread, -16 to -5 dBm held 20 ns (<= 0.05 dB, own row)
     - 0.0102 dB
     - 0.0076 dB
     - 0.0090 dB
     - 0.0088 dB

Every binding row and every row of the project's own holds at the four crossings. The receive NF at ss_hot_passive_bcs is 4.39 dB. The stretch row on NF at tt (3.5 dB) was judged at the crossings too, since ``--corner`` replaces a row's corners, and reads 3.81 dB at ss_passive_bcs and 4.39 dB at ss_hot_passive_bcs. The thinnest margins are the DAC headroom at ff_hot_low (0.4 mV), the receive NF at ss_hot_passive_bcs (0.11 dB) and receive S11 there (0.78 dB). The transmit output spread is from ``make hold-sweep`` on the same commit (review/crossings.toml, twelve levels from -16 to -5 dBm in 1 dB steps, each held 20 ns), which also ran the four corners.

Mismatch
--------

The trim row runs 8 fixed-seed samples at each corner (figures in RV-3 and DR-2). On the closed schematic, 8 samples at tt (``make review``) gave a DAC unit of 3.6 to 6.6% of QREF (mean 5.4%, sigma 0.96 points) and a mean trim step of 2.3 to 3.7% of the code-13 receive stage current (code 0 less code 31, over 31 codes, sigma 0.44 points), so one unit's spread is about a fifth of the unit. The search still lands every sample within +-1.2% of its target.
