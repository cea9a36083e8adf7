# Design notes

Each entry is a design failure met while building the first cut: what failed, why, and what was changed. Figures name the run that gave them. Runs marked "tuning harness" are throw-away AC decks of the RF core with an ideal 1 mA reference and 100 ohm line switches, used only to size the networks; every other figure is from `signoff sim signoff/giadu.toml BENCH --corner CORNER` on the schematic.

## Networks resonated below the band

The first guess (0.5 mA per emitter, 8/12/8/24 emitters, coils of 300 pH, coupling caps of 400 to 800 fF) gave K below zero near 12 to 13 GHz in both modes in the tuning harness, with |S11| above 1 and the gain peaking at 16 GHz instead of 24 GHz. The base branches put far more capacitance on the shared nodes than the coils could tune at 24 GHz. We sized the networks numerically from then on, with K over 1 to 60 GHz in the objective, never only the 24 GHz figures.

## Node M could not be tuned at 0.5 mA per emitter

At the planned current density, node M carries two collectors and two base branches, about 280 fF in all. Even an 800 pH LM then resonates near 10 GHz, and the tuning harness showed K of 0.8 at 8.5 to 9 GHz, where the ports are almost lossless and a little forward gain is enough to break K. The interstage could not be made to resonate at 24 GHz with a realistic coil.

We moved every stage to 1 mA per emitter and halved the emitter counts. fT rises from about 245 to 305 GHz and the input capacitance per mA of collector current falls from 14 to 8 fF (single Nx=4 device, tt, 24 GHz Y-parameters). QREF must run at the same density, so IREF is now 1.65 mA: QREF carries 1 mA at code 13 and the DAC the rest. Self-heating is larger per emitter, which the trim absorbs.

## The typical tuning was unstable at ff_cold

A network tuned at tt alone gave K of 0.98 in receive and 0.59 in transmit at ff_cold (tuning harness). The A-M-A and M-B-M paths through the on stages' Cmu and the off stages' Cbc have more gain there. The fix was to tune at tt, ff_cold and ss_hot together, and to add a 12 ohm rppd in series with the base of RX2, TX1 and TX2. Without those three resistors the harness gave K of -0.6 at ff_cold in transmit. RX1 has none, because it sets the noise figure.

## Noise figure at 4.1 dB

The first stable network gave 4.1 dB at tt (tuning harness). RX1 with 4 emitters has an NFmin near 0.9 dB but wants a source of about 300 ohm, and the `.noise` contributions at ss_hot showed RX2 and the lossy TX2 tap branch on node M adding a third of the output noise. RX1 now has 6 emitters and RX2 4, which keeps the receive current and lowers both RX1's optimum source resistance and RX2's share. Noise got a heavier weight in the tuning. noise_rx now gives 3.20 dB at tt and 4.34 dB at ss_hot.

## The trim units ran out of headroom after the bias was rescaled

Doubling the bias block's mirror widths for 1 mA per emitter left the DAC units at 0.11 V of drain voltage at code 31 (bias_block, tt), and the trim range shrank to +47% and -30%. The gate-level replica XMP3, a single 30 um finger of sg13_lv_pmos, carried 3.8 uA instead of 36 uA. The same width in two fingers carries the expected current, so the kit's model fails on a single wide finger. XMP3 now has two 15 um fingers, and every MOS in the block keeps its fingers at 15 um or less. bias_block then gives 0.36 V at code 31 and a range of +58% to -35% at tt.

## DAC switch gates at VDD moved the trim step with the corner

With the DAC switch gates driven to VDD, the output conductance of the lv NMOS units moved the trim step from 4.3% to 5.5% across corners. The switch gates now rise only to a replica level, so each switch holds its unit at the drain voltage of the diode units. The step is 4.7% to 5.2% at the four corners (bias_block runs at 0.82 mA before the rescaling).

## Direction change slower than the plan's 3 ns

The bias lines settle to 2 mV in 4.5 to 5.8 ns at tt (bias_block), not about 3 ns. The incoming stages' base charge has to come from IREF, which almost cuts QREF off for about 2 ns. A reservoir cap on VREF made it worse and line caps did not help. We left it, because the whole macro settles within 1 dB in 7.9 ns at tt (function), against 50 ns.

## TX2 base current read as -2 mA

The first p1db_tx run printed a TX2 base current of -2005 uA. A device current `@q...[ib]` in a `let` after a transient returns the last value only, not the waveform. The bench now takes TX2's base current from the drop across its 2.67 kohm RB, and compress.py averages it over whole periods, so the capacitive current through the base drops out. It now reads 18.1 uA at tt and 5.1 uA at ff_cold, the least (p1db_tx in the CI run of 2026-12-23).

## Gear integration damped the function bench

Gear integration ran the function transient 1.5 times faster, but read the receive gain 1.1 dB low against trapezoidal integration on the same 20 ns record. The function bench keeps the default trapezoidal method with a 2 ps step, and costs about 8 CPU minutes a corner.

## Receive round trip at ff_cold

The row on |S12 S21| gave -9.93 dB in receive at ff_cold (sp_rx), just over its -10 dB bound, with K still 1.46. RX2's series base resistor went from 12 to 15 ohm, which gives -10.53 dB there and costs 0.25 dB of receive gain at tt and 0.04 dB of noise figure at ss_hot.

## Output P1dB read across a 24 dB gap

With drive levels of -40, -16, -12, -8 and -3 dBm, the transmit path at ff_cold was already 1.5 dB compressed at -16 dBm, so its 1 dB point was interpolated between -40 and -16 dBm (p1db_tx). The levels are now -40, -22, -18, -14 and -10 dBm, and the 1 dB point falls between two neighbouring levels at every corner (input P1dB -16.8 dBm at ff_cold to -11.8 dBm at ss_hot).

## Stage devices for the drawn core

The kit's notes said that its npn generators give GDS that the DRC deck refuses, so before drawing we moved every stage to repeated single-emitter npn13G2 instances (RX1 6, RX2 4, TX1 4, TX2 12) and re-ran sp_rx, sp_tx and noise_rx at four corners on the schematic. Nothing moved by more than 0.5 dB, and receive S11 at ff_cold went from -9.2 to -8.5 dB. The device trial that followed drew the PCell at Nx = 1, 2 and 4 and the fixed cell from sg13g2_pr.gds, each as a cell of its own, and all four passed signoff's drc and lvs (trial configuration in build/, `signoff run ... --only drc,lvs`). The PCell at Nx = 1 is the fixed cell on every drawn layer. We kept the fixed cell for every npn13G2, QREF and QDAC included, since the schematic had already been re-tuned on it.

## LVS refuses the wire loads

LVS refuses cparasitic in a drawn cell, so the estimated wire loads (10 fF on A, M and B, 3 fF on each base and on nine bias nets) left the cells once the core was drawn. The bias_block bench keeps 3 fF on IREF, BRX and BTX as elements of its deck. The bias cell's inner nets can't be reached from the deck, so their loads are gone from that bench, which is the one bench left on the schematic bias cell. Extraction gave 2 to 3 times the estimate on the shared nodes (A 29.5 fF, M 25.7 fF, B 13.6 fF) and 8.6 to 24.8 fF on the bases.

## Round trips at -12 dB cost noise figure

Taking rx_loop_gain from -10.75 to -12 dB at ff_cold with RX2's series resistor alone (15 to 30 ohm) cost 0.16 dB of noise figure at ss_hot, 4.32 to 4.48 dB (noise_rx on the schematic). The `.noise` contributions at ss_hot showed the off TX2's input branch on node M, CC in series with its 12 ohm RS and the 564 fF tap, as a lossy shunt with a Q near 4. TX2's tap now sits ahead of RS, so the divider is lossless in receive and RS carries only the off base's current. The loops are damped instead by TX1's series resistor (25 ohm, off in receive) with a larger TX1 tap (75 fF) and RX2's resistor at 44 ohm. On the schematic with estimated wire loads this gave -12.27 dB in receive and -15.1 dB in transmit at ff_cold, with 4.06 dB of noise figure at ss_hot. The extracted core has less gain, and RX2's resistor went back to 22 ohm there (see below).

## Compression read past the drive range

With the damping in place, the transmit gain at the ss corners fell to about 12.7 dB and the path had compressed only 0.81 dB at the top drive level of -10 dBm, so giadu.compress failed at ss_cold and ss_hot. The drive levels are now -40, -20, -15, -10 and -5 dBm, and the 1 dB point falls between two levels at every corner.

## The IREF pin had no compliance

The first cut used the reference node itself as the IREF pin, at 0.93 V at tt and 0.99 V at the ss corners (bias_block, code 13). A plain 1:1 sg13_lv_pmos mirror of 200 um / 0.5 um fed with 1.65 mA from 1.14 V gave QREF 0.786 mA instead of 0.985 mA at ss_hot, and code 0 only +30% (bias_block variant, outside CI). Even 1600 um / 0.3 um gave 0.889 mA. Inside the macro any PMOS that feeds that node has the same 0.15 V, so the fix is an input mirror that the pin no longer sits on. IREF now enters an NMOS diode at 0.52 to 0.63 V over the corners (the same at every code), and an 8.33:1 PMOS copy feeds VREF. The input PMOS drains through a 1.2 kohm level shift, which brings its VDS near the 0.15 to 0.25 V that the output sees. IREF is now 190 uA nominal, from a plain PMOS mirror in the bias_block bench. The internal 1.58 mA comes from VDD and counts in the receive current, so the trim target moved from 11.0 to 12.8 mA at VDD, and the receive power at tt from 15.2 to 15.6 mW (power). The copy loses about 10% at the ss corners (QREF 0.86 mA against 0.95 mA at tt and 1.02 mA at ff_cold, bias_block), which the trim absorbs.

## Extraction pulled the bands down and the noise figure up

The first extraction, with the schematic's coils, put the receive gain peak at 20.5 to 21.5 GHz and the transmit peak at 21.75 to 23 GHz. Noise figure rose to 4.51 dB at ss_hot, receive S11 to -6.3 dB at ff_cold, and transmit gain fell to 10.6 dB at ss_hot (`signoff sim` of sp_rx, sp_tx and noise_rx on the extracted core at commit 2fc00dd). The networks were re-centred by a coordinate search over the four coils on the extracted core, scoring the least margin against the extracted budgets over the four corners (a scratch script in build/, not committed). The extracted round trips had 4 dB to spare, so RX2's series resistor went back to 22 ohm, which bought about 0.15 dB of noise figure at ss_hot. The coils are now LA 254 pH, LM 135 pH, LB 351 pH and LE 69 pH. The receive peak sits at 22.25 to 23.5 GHz and the transmit peak at 23 to 24 GHz.

## Noise at ss_hot on the extracted core

The `.noise` contributions of the receive path at ss_hot, as shares of the output noise less the source's (`signoff sim` of a copy of noise_rx that prints every device, on the extracted core of commit fccac34, the design of the CI run):

| Source | Share |
|---|---|
| RX1, six devices | 53.8% |
| RX2, four devices | 17.4% |
| LA | 15.5% |
| RX2's series rppd | 4.7% |
| LM | 2.4% |
| the off TX2, twelve devices | 1.8% |
| TX2's series rppd | 1.6% |
| RX1's bias rppd | 1.1% |
| LE | 0.9% |

RX1 sets the figure, and LA's loss at Q = 15 is next. A seventh emitter on RX1 lowered the schematic figure by 0.07 dB, but costs 1.2 mW of the 1.4 mW left under the receive power limit, so it was not taken.

## Trim range at the slow corners

With the input mirror, code 0 raises the receive stage current by only 35% at ss_hot and 45% at ss_cold (55% at tt), because at code 0 VREF rises and XMPOUT is left with about 0.1 V of VDS (bias_block). The 8-sample trim runs of the CI run at commit 75db3a7 are all inside +-1.2% after trim, but at ss_cold the untrimmed mean is -10.7% with a sigma of 4.3%, so code 0 (about -25% reach) does not cover the mean less 4 sigma (-28%), and at ss_hot it reaches about -21% against -23%. Three attempts, each a `signoff sim` of bias_block on a copy:

- XMPOUT at 2000 um instead of 1000 um: code 0 at ss_hot stayed at +30% (both with the bench's earlier source at 198 uA, whose compliance does not bind at a 0.6 V pin).
- XRLEV at 3 um instead of 2 um: every current rose by about 4%, and code 0 at ss_hot fell to +27%.
- A 6.25% DAC unit (four diode units instead of five): code 0 at ss_hot rose to +45%, but QREF fell 8% at code 13 and the DAC headroom at ff_cold to 0.31 V against the 0.3 V row, with less left once IREF is raised to restore the nominal current.

None was taken, and the shortfall stands in signoff/pending as trim_range.

## The trim offset at the input mirror

The slow corners' shortfall was the PMOS copy, not the DAC. XMPIN sat at a VSD of 0.29 to 0.31 V behind XRLEV at every corner, while XMPOUT's VSD is VDD less VREF, 0.10 V at ss_hot and code 0. The copy ratio at code 0 was 8.03 at tt, 7.05 at ss_cold, 6.76 at ss_hot and 8.39 at ff_cold against 8.33 drawn. The fix holds both PMOS at the same VSD, so the ratio no longer depends on how far either device is from saturation.

We sized it on DC operating points of the bias cell with the four stage cells, fed like the trim bench (190 uA with 100 kohm from VDD), at codes 0, 13 and 31 and the four corners. This was a scratch deck in build/ and is not committed. The ss_hot and ff_cold columns give the VDD current at code 13 against tt, and the ratio is XMPOUT's current over XMPIN's against 8.33 drawn.

| Attempt | Ratio, code 13 | ss_hot | ff_cold | Outcome |
|---|---|---|---|---|
| Schematic at a5e36fb | 7.80 to 8.51 | -10.1% | +9.4% | |
| XMPK 40 um, XMPF 20 um on half of IREF | 8.41 to 8.53 | -3.9% | +6.4% | XMPIN's drain lands up to 31 mV above VREF |
| XMPK 160 um, XMPF 80 um | 8.36 to 8.38 | -5.1% | +6.5% | the copy holds, and the NMOS copy is left |
| as above, NMOS mirror at l = 2 um | 8.36 to 8.37 | -4.6% | +6.0% | barely helps |
| as above, 250 or 500 ohm under each NMOS | 8.36 | -4.5%, -4.2% | +5.6%, +5.0% | the pin rises to 0.58 to 0.75 V |
| XMNK cascode, gate on VREF | 8.35 to 8.36 | -3.4% | +4.9% | XMNOUT's drain moves against the pin |
| XMNK cascode from a replica stack, XMPF 160 um on a whole copy (taken) | 9.35 to 9.36, 9.33 drawn | -3.0% | +3.4% | |

With XMPK alone, XMNOUT's own VDS became the largest term. It sits at the PMOS gate node, which moves with VDD, from 0.55 V at ss_cold to 0.77 V at ff_cold, while XMNIN sits at the pin, 0.52 to 0.64 V in the opposite direction. The sg13_lv_nmos at 196 uA gains about 2% per 0.1 V of VDS at l = 1 um and still 1.4% at l = 4 um (a DC sweep at tt), so the NMOS copy alone moved the current by 6% between ss_hot and ff_cold. XMNK now holds XMNOUT's drain at nrep, the drain of the replica diode XMNR, which tracks the pin at a third of its density. XMNKD sets XMNK's gate one matched VGS above nrep, fed by XMPS, a pair in the PMOS row. At ss_cold the PMOS gate node is below the pin and XMNK runs in triode, which costs nothing there. What is left of the corner spread is mostly the stages' own current per QREF emitter (0.98 at the ss corners, 1.035 at ff_cold, bias_block rx1_per_qref).

The first run of bias_block with the replica stack gave a start-up of 31.8 ns at ss_cold and 19.5 ns at ss_hot (`signoff sim signoff/giadu.toml bias_block --corner tt,ss_hot` and `--corner ss_cold,ff_cold` on the working tree before commit 5ebe786). During the VDD ramp the cell sat in a state of almost no current, with kgate at 0.36 V and nout near 0 V. XMPS is the only feed of kgate, and it conducts only once the mirror does, which needs XMNK on. XRKS, 20 kohm from VDD to kgate, breaks that loop, and start-up is now 9.3 to 17.1 ns.

The first trim run at nominal (`signoff sim signoff/giadu.toml trim --corner tt,ss_cold,ss_hot,ff_cold --samples 0`, extracted core of commit 5ebe786) with XMPOUT at 58 fingers gave untrimmed errors of +2.79% at tt, +1.56% at ss_cold, +0.07% at ss_hot and +5.39% at ff_cold. With 56 fingers (commit 1eddcd0) they are -0.95%, -2.18%, -3.63% and +1.55%. XMPF's current, a whole copy of IREF, comes out of VREF, which is why the ratio is now 9.33:1.

The cell as taken, from `signoff sim signoff/giadu.toml bias_block` at the four corners on the schematic bias cell of commit 1eddcd0:

| Figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| QREF at code 13, mA | 0.919 | 0.920 | 0.888 | 0.930 |
| Receive stage current at code 13, mA | 9.18 | 9.03 | 8.73 | 9.61 |
| Code 0 against code 13, stage current | 1.589 | 1.559 | 1.485 | 1.623 |
| Code 0 reach, VDD current, % | -33.1 | -31.9 | -28.6 | -34.4 |
| Code 31 against code 13 | 0.651 | 0.656 | 0.657 | 0.643 |
| DAC headroom at code 31, V | 0.355 | 0.398 | 0.368 | 0.335 |
| Start-up, ns | 9.30 | 14.95 | 17.09 | 9.94 |
| IREF step ringing, % | 0.86 | 0.00 | 0.00 | 0.61 |
| IREF pin, V | 0.571 | 0.605 | 0.632 | 0.516 |
| Bias current at VDD, receive, mA | 3.13 | 3.05 | 3.01 | 3.21 |

The code 0 reach is the untrimmed error that code 0 brings back to target, from the VDD current at codes 13 and 0. The break-before-make gaps are unchanged (0.71 ns least, ff_cold).

`make trim TRIM_JOBS=3` on the extracted core of commit 1eddcd0 (100 seeds a corner, started 2026-12-23 21:00 UTC, 46 min 40 s of wall time and 138 min 36 s of CPU) gave these untrimmed errors against 12.8 mA at code 13, with no failed sample and none at code 0 or 31:

| Corner | Mean, % | Sigma, % | Mean less 4 sigma, % | Code 0 reach, % | Spare, points |
|---|---|---|---|---|---|
| tt | -1.07 | 3.68 | -15.8 | -33.1 | 17.3 |
| ss_cold | -2.29 | 3.60 | -16.7 | -31.9 | 15.2 |
| ss_hot | -3.72 | 2.96 | -15.6 | -28.6 | 13.0 |
| ff_cold | +1.41 | 4.65 | -17.2 | -34.4 | 17.2 |

Every mean is within 5% of the target and code 0 covers the mean less 4 sigma by 13 points or more, so trim_range left signoff/pending. The searches cost about 19 s of CPU each at tt against 12 s in the run at commit a5e36fb, and 27 s at ss_hot, where a code step often needs the 60 ns extension before two readings agree. The 8-sample trim row at four corners took 11 CPU minutes (`signoff sim signoff/giadu.toml trim --corner tt,ss_cold -j 2` and `--corner ss_hot,ff_cold`).

The extracted core of commit 1eddcd0 moves the whole-macro figures a little. The 8-sample trim row ends within -1.26% to +1.09% at the four corners (untrimmed -7.0% to +7.5%, codes 10 to 16). The power bench at tt gives 15.45 mW in receive and 22.45 mW in transmit, against 15.62 and 22.84 mW in the CI run of 5dd68ca, because the untrimmed receive current at tt is now 12.68 mA against 12.82 mA. At ss_hot, sp_rx gives 18.48 dB of S21 (18.35 dB before), -8.15 dB of S11 and a loop gain of -16.7 dB, and noise_rx gives an NF of 4.380 dB against 4.390 dB, which leaves 0.12 dB under the 4.5 dB row. Each is `signoff sim signoff/giadu.toml BENCH --corner CORNER` on the working tree of that commit.

## TX2 base current divided by a copied value

p1db_tx divided the drop across TX2's base resistor by 2669 ohm, the tt value of the cell's rppd, so an edit of the cell or another corner would have left the current wrong without any error (the resistor is 2945 ohm at ss_hot and 2406 ohm at ff_cold). The deck now lists every kit resistor's DC value at its operating point (`show n : r_dc`), and compress.py finds TX2's base resistor in the simulated netlist by its two nets, schematic or extracted, and divides by that value. The figure at tt is unchanged (18.77 uA, p1db_tx at tt on the working tree), because the old constant was the tt value.

## A production trim sample failed on a solver warning

In the production trim run (`make trim`, 100 samples a corner, started 2026-12-23 11:58 UTC) sample 75 at ff_cold failed in its first step. ngspice printed "singular matrix: check node xdut.xcore.xtx1_feed" while finding the initial operating point and then completed the transient, but the search's ngspice wrapper treats that message as a failure. The sample is counted and listed as failed in the datasheet. Rerunning the sample's own deck in batch mode with an `op` showed the warning at the first Newton iteration, after which ngspice's dynamic gmin stepping converged. The node is TX1's feed, which reaches DC only through its 25 ohm series rppd, whose kit model also warned that its internal voltages passed vmax. The wrapper was not relaxed. Instead the decks of both command benches now start every operating point with gmin stepping (`.options noopiter`), with which the sample's own deck gives no warning and the same current to 1e-9. The same warning, at a base node of the extracted core, stopped the model bench in the le_decade fault run at ss_hot in the CI run of 3114759, so signoff did not count that fault as caught. With the change, the fault fails model_gain at three corners in the CI run of 5dd68ca, and the whole trim run at commit a5e36fb had no failed sample of 400.

## Model ports missed the match at 24 GHz

The first fit of the Verilog-A model took each port's conductance as a weighted mean over 20 to 28 GHz, so its receive S11 at 24 GHz read -12.8 dB against the transistors' -8.3 dB (model bench at tt). Each port's G, C and 1/L now reproduce the transistors' admittance at 24 GHz exactly, with the one freedom left fitted over 22 to 26 GHz. With the forward phase and the reverse admittance also exact there, every S-parameter at 24 GHz agrees (model bench at the four corners in the CI run of 3114759).

## Model transient stalled without port capacitance

With the exact port fit, three of the four port admittances came out as a conductance and an inductance alone. The model's direction record then stopped 1.7 ns after a DIR edge with "timestep too small" on one of OpenVAF's implicit equations (`make records`). Every port now keeps at least 10 fF, and its inductance is raised to keep 24 GHz exact. The record runs through all six edges.

## Model band shape

Fitting the forward band-pass to the gain from 18 to 30 GHz put the model's receive peak at 24.7 GHz against the transistors' 23.0 GHz, and its S21 was up to 3.9 dB off between 21 and 27 GHz. Fitted from 21 to 27 GHz, the error there is 0.8 dB in receive and 1.1 dB in transmit (the fit code applied to the transistor sweeps of the model bench at tt in the CI run of 3114759, without a simulation of the model). The model is a description of the band around 24 GHz, and the datasheet says so.

## Model agreement over the band

With the model bench printing the largest difference over 22 to 26 GHz, the single band-pass with ports exact at 24 GHz missed model_rx_gain at ff_cold, 1.044 dB at 22.75 GHz (`signoff sim signoff/giadu.toml model --corner ff_cold` on the tree before commit 32878fb). At ss_hot and ff_cold the port matches were off by far more: receive S22 by 9.7 and 16.6 dB, transmit S11 by 9.6 and 5.7 dB, transmit S22 by 7.3 and 5.0 dB. The NF, white in the model, missed by 1.04 dB in receive and 2.66 dB in transmit at 22 GHz at ff_cold.

The forward path is a cascade of two tuned networks, and the transistors' port conductance changes by up to a factor of 5 across the band (receive ANT 25 mS at 22 GHz, 8 mS at 26 GHz, at tt), which a parallel G, C and 1/L can't follow. The model now has:

- two band-pass sections in cascade on each forward path, with the quadrature tap on the second,
- a series R, L and C to VSS at each port in each mode, beside the parallel G, C and 1/L,
- a shunt input noise current of a white part and a band-pass part, fitted to the NF at the 17 points of the 22 to 26 GHz noise sweep.

Every small-signal parameter of a mode is refitted together to the dB levels of all four S-parameters from 21 to 27 GHz (the forward one weighted 3, the reverse one 0.3), and the forward gain is then scaled to the transistors' S21 at 24 GHz. The other figures are no longer exact at 24 GHz. Each section's Q is held to 10 at most, since a free fit put one receive section at 17.5 GHz with Q 50 at tt.

Fitted on 21 to 27 GHz alone, the model met every band figure within 0.43 dB at the four corners (commit be86886), but its receive S21 peaked at 25.2 dB near 19 GHz at tt and 27.0 dB near 18 GHz at ss_hot, against the transistors' 10.1 and 4.9 dB, and its records at tt showed the peak (`python3 -m giadu.records --run` on that tt run). The sections and the port branches had placed resonances outside the band that cancel inside it. The fit now also weighs the sweep points on whole GHz from 15 to 35 GHz at 0.3, and every fitted element has bounds. The model's S21 then stays within 3.2 dB of the transistors' from 15 to 35 GHz at every corner, the most at 15 GHz in receive at ss_hot (the model bench's sweeps at commit a742d43), and the fit takes 1 to 6 CPU seconds a corner.

Largest difference from 22 to 26 GHz in dB, model against transistors, with its frequency in GHz (model bench, `signoff sim signoff/giadu.toml model --corner C` at commit a742d43):

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| Receive S21 | 0.12 (23) | 0.30 (22.5) | 0.11 (22) | 0.13 (22.25) |
| Transmit S21 | 0.13 (23) | 0.33 (22.5) | 0.09 (22) | 0.18 (22.25) |
| Receive S11 (ANT) | 0.56 (22.75) | 0.78 (23.5) | 0.53 (22) | 0.70 (23.25) |
| Receive S22 (TRX) | 0.26 (23) | 0.39 (22) | 0.24 (25) | 0.22 (23.25) |
| Transmit S11 (ANT) | 0.54 (24) | 0.54 (25) | 0.43 (25.25) | 0.21 (22.5) |
| Transmit S22 (TRX) | 0.28 (23.5) | 0.52 (24.5) | 0.36 (23.5) | 0.33 (23.75) |
| Receive NF | 0.03 (26) | 0.07 (26) | 0.05 (26) | 0.01 (26) |
| Transmit NF | 0.16 (26) | 0.33 (26) | 0.33 (26) | 0.09 (26) |

## Receive compression, transmit noise and transmit current in the model

The model's receive tanh limit was scaled from the transmit one, its transmit noise was the receive noise current, and its transmit current followed the receive law. The bench now runs each on the transistors:

- receive compression, five 3 ns transients at -40, -30, -25, -20 and -15 dBm from a 50 ohm source at ANT into 50 ohm at TRX, to which the receive limit is fitted at the input P1dB,
- a transmit .noise run from TRX to ANT over 22 to 26 GHz,
- operating points with DIR high at codes 0, 13 and 31. The transmit current takes the DAC law fitted to the receive codes, so its i0 and k are a least-squares line through three codes and its error at the codes is a real check.

The 1 dB point falls between -25 and -20 dBm at tt and ff_cold and between -20 and -15 dBm at the slow corners. Transistors' figures and the model's error (same runs):

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| Receive input P1dB, dBm | -20.19 (0.45 dB) | -18.71 (0.42 dB) | -19.15 (0.69 dB) | -22.66 (0.42 dB) |
| Transmit output P1dB, dBm | 4.07 (0.03 dB) | 2.04 (0.07 dB) | 3.70 (0.08 dB) | 5.36 (0.09 dB) |
| Transmit NF at 24 GHz, dB | 7.88 (0.05 dB) | 9.92 (0.14 dB) | 8.26 (0.14 dB) | 6.38 (0.01 dB) |
| Receive NF at 24 GHz, dB | 3.389 (0.00 dB) | 4.390 (0.02 dB) | 3.341 (0.02 dB) | 2.705 (0.00 dB) |
| Transmit current, code 0, mA | 27.83 (0.03%) | 21.42 (0.15%) | 23.12 (0.02%) | 31.63 (0.03%) |
| Transmit current, code 13, mA | 18.84 (0.10%) | 16.83 (0.37%) | 16.78 (0.06%) | 20.68 (0.12%) |
| Transmit current, code 31, mA | 13.11 (0.09%) | 12.18 (0.25%) | 11.94 (0.05%) | 14.12 (0.11%) |

The fit gives the model the transistors' P1dB exactly through the tanh's describing function. The errors above are the model's own transients against that, at the same time step as the transistors', and the 2 ps receive step accounts for most of the receive error. With the slipped emitter coil of the planted fault the receive path had not compressed by 1 dB at -15 dBm (0.27 dB at ss_hot), and the bench stopped without figures, so the fault was not caught. The bench now adds levels 5 dB apart, three at most, while the top one is short of 1 dB. The fault run then added -10 and -5 dBm, read an input P1dB of -9.69 dBm on the transistors, and failed model_gain at 9.06 dB and model_nf at 8.83 dB at ss_hot (le_decade.patch applied to a copy of commit a742d43, `signoff sim signoff/giadu.toml model --corner ss_hot`, 192 CPU seconds).

## Model bench CPU time

Each transient level costs about 50 CPU seconds on the extracted core at a 0.5 ps step (receive at tt, -40 to -15 dBm, 42 to 57 s a level). Five receive levels at that step would have doubled the bench's transients, so the receive levels run at a 2 ps step (14 to 29 s a level at tt), which reads the input P1dB 0.44 dB high at tt (-20.19 against -20.63 dBm at 0.5 ps, -20.47 at 1 ps). The transmit levels went from 0.5 to 1 ps, which moves the transistors' output P1dB by +0.046 dB at tt (4.027 to 4.073 dBm). The step limit is the bench's own, and the compression reading's check of at least 16 samples a period still holds.

CPU time of the model bench, user and system, from /usr/bin/time around `signoff sim signoff/giadu.toml model --corner C`, two runs sharing the machine with other work:

| Corner | Before (commit c5b5cbd) | After (commit a742d43) |
|---|---|---|
| tt | 219 s alone, 197 s | 196 s |
| ss_hot | 206 s | 179 s |
| ss_cold | 235 s | 189 s |
| ff_cold | 266 s | 279 s |

The readings move by 10 to 20% with the machine's load, so the bench's cost is unchanged within that, about 3.5 CPU minutes a corner on this machine. The receive transients add what the coarser transmit step saves, and the fit, the two noise sweeps and the transmit operating points add a few seconds.

## Layout

Each of these failed in a trial run of signoff's drc or lvs on the script's output, or in the extracted capacitance, and was mended in layout/giadu_core.py.

- RFILT at l = 0.512 um put the rppd PCell off the 5 nm grid (the Offgrid rules on 11 layers). The schematic now has 0.51 um.
- The pass switches' poly and Metal1 gate bars ended flush with their outer 0.13 um fingers, so the end contacts stuck out (Cnt.g, Cnt.h, M1.c). The bars run 0.1 um past the outer fingers.
- The 20 um fingers of the input mirror's PMOS row left its south edge more than 20 um from the nearest well tie (LU.a). A second row of ties sits under the gate bar.
- A Metal3 to Metal5 stack joining RX2's tap to the emitter plane overlapped the base stack, and LVS found RX2's base shorted to VSS. The stack moved above the base stack.
- Three wide E1 leads under RX1's collector strap coupled 7.7 fF from E1 to M. One 1 um lead and a lower emitter plane bring it to 3.3 fF.
- Narrowing the collector stacks below Metal5 took node A from 33.4 to 29.5 fF and M from 28.9 to 25.7 fF.
- Two via stacks overlapped on the VSS bus (V3 and V4 width and space). The script places one stack per spot.

## Receive compression levels and step

The first receive compression runs drove ANT at eight levels from -40 to -12 dBm with p1db_tx's 0.5 ps largest step (`signoff sim signoff/giadu.toml p1db_rx --corner tt,ff_cold -j 2 --out build/signoff/p1db_rx_explore`). They cost 731 CPU seconds for 16 transients, about 46 s a level, and the gain fell steeply past its knee: at tt it was 0.8 dB down at -21 dBm and 2.6 dB down at -18 dBm, and the input P1dB ranged from -22.8 dBm at ff_cold to -18.9 dBm at ss_hot. Three levels of the tt deck (-40, -20 and -17 dBm), run again under ngspice in a scratch folder with its own .spiceinit, gave an input P1dB of -20.69, -20.52 and -20.21 dBm at 0.5, 1 and 2 ps, for 149, 72 and 71 CPU seconds. The bench takes 1 ps, which halves its cost and reads the point 0.17 dB higher than 0.5 ps, against a row with more than 2 dB to spare. The levels are -40, -25, -22, -19.5 and -17 dBm, so the 1 dB point falls between two neighbouring levels above the lowest at every corner, and giadu.compress fails in receive when it does not.

## Runs outside CI

- A first `make crossings` ran on the live tree while the core's layout key was being added, so power and trim simulated the extracted core and the sp benches the schematic. Both targets now copy one tree (a commit by `COMMIT=`, or the working tree) and run every bench there, and a copy whose benches read a drawn core draws its own.
- The VBIC device probes leave out the overlap capacitances cbeo and cbco, so an off stage's Cbc read 1.11 fF per emitter from the probes against 1.70 fF with the model card's overlap values. The DR-1 variant adds them.
- With a single noise point, `setplot noise2` is an ngspice error that voids the run, so the contribution deck writes the noise1 plot.
- RV-4, the compression window: with review/rv4_window.patch applied to a copy of the working tree, `signoff sim signoff/giadu.toml p1db_tx --corner ss_hot,ff_cold` ran -40, -10 and -5 dBm for 3 ns and again for 15 ns, and compress.py read both sets with `--levels 3` (and `--stop 15e-9` for the long one). The output at -10 and -5 dBm moved by at most 0.03 dB between the two, and the three-level output P1dB by +0.006 dB at ss_hot (1.995 to 2.002 dBm) and +0.014 dB at ff_cold (4.123 to 4.136 dBm). TX2's peak VCE moved by 3 mV and the least RX1 VBE by under 1 mV. The 3 ns window is settled to well inside the margin, so the CI bench stays at 3 ns.
- RV-13, the node bars: the first run of the rv13_bars variant gave the core one netlist a corner (build/bars/{corner}/giadu_core.sp), and signoff stopped every run with "there is no file build/bars/tt/giadu_core.sp", since it reads a cell's netlist at every corner of the configuration, not only at the corner simulated (`python3 review/run.py review extracted_baseline rv13_bars`). The extraction is the same at every corner, so the variant writes one netlist and fails if the baseline runs' extracted cores differ.
- RV-13, the node bars, at commit 353baa8 (`python3 review/run.py review extracted_baseline rv13_bars`): with all twelve TX2 collectors behind 17.5 pH on A, TX2's CC behind 12.9 pH on M and TX1's CC behind 10.5 pH on B in the extracted core, receive S21 went from 18.35 to 18.18 dB and NF from 4.390 to 4.375 dB at ss_hot, transmit S21 from 12.27 to 12.63 dB at ss_hot and from 20.98 to 21.40 dB at ff_cold, receive S11 from -8.09 to -8.40 dB at ss_hot, and rx_loop_gain from -12.18 to -12.02 dB at ff_cold. The least K was 1.564 (transmit, ff_cold). These are the third review's figures, so the bars need no change to the design.

## The function bench did not finish on a second machine

The function bench simulated two 192 ns records one after the other in one ngspice run, each with three states held 64 ns and every node saved. On this machine, loaded by four other simulations, the bench at ss_cold did not finish within its 30-minute time-out (`signoff sim signoff/giadu.toml function --corner tt,ss_cold` at commit 336c889, started 2026-12-23 19:33 UTC), and at tt its two records took 23.8 CPU minutes (the run's 53.8 CPU minutes less the 30 minutes of the stopped ss_cold process), about 12 CPU minutes a record.

The bench is now a command bench, benches/function.py, that writes the two records as two decks and runs them as two ngspice processes at once. Each record holds its first mode for 20 ns from the operating point (the 16 ns spur window after the tones start), toggles DIR once and holds the other mode for 30 ns. Each deck saves only the five vectors that the reduction reads. The reduction still checks every edge, burst, overlap, spur and steady state, and the gain of each mode after its edge must agree within 0.5 dB with the same mode held from the operating point in the other record.

The hold comes from the long record (`make long-function`, the same two records held 200 ns after the edge, run 2026-12-23 19:44 UTC on this tree). After the edge the gain overshoots by up to 0.05 dB at 12 to 16 ns and then creeps back with the stage devices' thermal tail. A record cut after the edge reads its final gain above the 200 ns value by the amounts below (settle.drift_db applied to the long run's records).

| Cut after the edge | 20 ns | 24 ns | 28 ns | 32 ns | 40 ns | 60 ns |
|---|---|---|---|---|---|---|
| tt, transmit | 0.035 | 0.026 | 0.018 | 0.013 | 0.007 | 0.001 dB |
| tt, receive | 0.025 | 0.019 | 0.013 | 0.010 | 0.005 | 0.001 dB |
| ss_cold, transmit | 0.049 | 0.039 | 0.028 | 0.020 | 0.010 | 0.002 dB |
| ss_cold, receive | 0.038 | 0.031 | 0.022 | 0.016 | 0.008 | 0.001 dB |

The gain stays within 0.05 dB of its 200 ns value from 10.8 ns (tt) and 16.4 ns (ss_cold) after the edge. The new bench against the old one (`signoff sim signoff/giadu.toml function --corner tt,ss_cold`, same extracted core):

| Figure | tt, old bench | tt, new bench | ss_cold, old bench | ss_cold, new bench |
|---|---|---|---|---|
| Receive gain | 21.966 dB | 21.966 dB | 19.660 dB | 19.659 dB |
| Transmit gain | 16.347 dB | 16.346 dB | 13.568 dB | 13.567 dB |
| Settling to 1 dB | 8.495 ns | 8.507 ns | 9.760 ns | 9.775 ns |
| Strongest other line | -45.978 dBc | -45.929 dBc | -47.913 dBc | -47.916 dBc |
| CPU time a record | about 714 s | 177 to 181 s | 743 s | 184 to 189 s |

The old bench is the deck of commit 336c889 on the same extracted core, whose figures at tt equal that commit's CI run. At ss_cold it did not finish under signoff here, so its deck was run again by hand with ngspice and reduced with that commit's giadu.settle (1487 CPU seconds for both records, 24 min 53 s of wall time). The long record gave the same figures within 0.002 dB and 0.02 ns. The new bench at the two corners took 3 min 29 s of wall time and 13.2 CPU minutes, on a machine shared with three other simulations.

## CI over its CPU budget after the repairs

The first whole `.ci/run` with every repair in (commit 25ed26a, clean clone beside the shared documents, empty HOME) took 20 min 3 s and 107 CPU minutes, and failed: the function bench at ss_hot stopped on "Warning: singular matrix: check node q.xcore.x394.qnpn13g2#base" in the operating point of record A, which benches/function.py treats as a failure. From the run folders' file times, the benches cost about 23 CPU minutes for p1db_tx (0.5 ps step), 30 for function (30 ns hold), 17 for model and 17 more for its planted fault, 13 for trim and 8 for p1db_rx. Three changes followed:

- The function decks start their operating point with gmin stepping (`.options noopiter`), as the other command benches do. With it, function ran at ss_hot and ff_cold without the warning (`signoff sim signoff/giadu.toml function --corner ss_hot,ff_cold`).
- The function bench holds 24 ns after the edge instead of 30 ns. In the CI run's own records a cut at 24 ns read within 0.028 dB of the 30 ns figure at tt, ss_cold and ff_cold, and the long record puts it within 0.04 dB of 200 ns.
- p1db_tx runs at a 1 ps largest step instead of 0.5 ps. Its output P1dB read +0.048 dB higher at tt, +0.042 dB at ss_hot and +0.011 dB at ff_cold, and TX2's least base current at ff_cold 1.69 uA instead of 1.79 uA (`signoff sim signoff/giadu.toml p1db_tx --corner ss_hot,ff_cold,tt` against the CI run).
- The model bench's receive levels lost -30 dBm, so they are -40, -25, -20 and -15 dBm, which still bracket the 1 dB point at every corner (-22.7 to -18.7 dBm). Dropping the transmit level of -5 dBm was tried and undone, because a test of the fit then had no drive level at its output P1dB.

## Combiner loss at the wcs caps

The first cut of the combiner had the plan's values in each divider: 469 pH coils, 94 fF at each output and the two input caps merged into 188 fF. Its excess loss was 1.42 dB at tt, 1.65 dB at ss_cold and ss_hot and 1.24 dB at ff_cold, against the 1.5 dB row (`signoff sim signoff/tile.toml combiner --corner tt,ss_cold,ss_hot,ff_cold`, working tree before commit f6d5aaa). At every corner the loss rose across the band and peaked at 26 GHz. At ss_hot it was 1.39 dB at 24 GHz and 1.65 dB at 26 GHz. The wcs caps are 10% high, which moves every pi section down in frequency, and the Q = 15 coils already cost about 0.6 dB a level at the centre (1.25 dB at 24 GHz at tt).

We kept the coils and the output caps and scanned the merged cap at every divider's input, which sets both the loss slope and the isolation. The scan ran at tt, ss_hot and ff_cold, and the table gives the worst corner of each figure.

| Merged cap | Excess loss | Isolation | Match |
|---|---|---|---|
| 188 fF | 1.65 dB (ss_hot) | 20.0 dB (ff_cold) | -19.2 dB (ss_hot) |
| 170 fF | 1.47 dB (ss_hot) | 18.8 dB (ff_cold) | -23.3 dB (ss_hot) |
| 150 fF | 1.32 dB (ss_hot) | 17.5 dB (ff_cold) | -20.2 dB (ff_cold) |
| 140 fF | 1.26 dB (ss_hot) | 16.8 dB (ff_cold) | -18.1 dB (ff_cold) |

Each divider now has 150 fF at its input (cap_cmim 9.95 x 9.95 um). That leaves 0.18 dB on the loss row, whose 1.5 dB the element rows count (TR-6), and 2.5 dB on isolation. With the combiner at commit 9211961 (`signoff sim signoff/tile.toml combiner --corner tt,ss_cold,ss_hot,ff_cold`) we get these figures:

| Corner | Excess loss | Isolation | Match | Phase spread at 24 GHz |
|---|---|---|---|---|
| tt | 1.19 dB | 19.5 dB | -22.8 dB | 0 degrees |
| ss_cold | 1.32 dB | 21.3 dB | -22.0 dB | 0 degrees |
| ss_hot | 1.32 dB | 21.3 dB | -22.0 dB | 0 degrees |
| ff_cold | 1.07 dB | 17.5 dB | -20.2 dB | 0 degrees |

The four paths are identical without mismatch, so the phase spread is zero. The bench took 2.2 CPU seconds for the four corners.

## tile_bias copies moved with the supply

The first cut of tile_bias used plain mirrors: an NMOS diode of 10/2 um on IREF, a 1:1 NMOS copy into a PMOS diode, and PMOS copies of 38 against 10 fingers at 0.5 um. The copies came out at 204.5 uA at tt and 217.3 uA at ff_cold, +7.6% and +14.4% against 190 uA (tile_bias bench, `signoff sim signoff/tile.toml tile_bias --corner tt,ss_hot,ff_cold,ss_cold`, working tree before commit 9211961). The NMOS copy sat at 0.71 V of drain voltage against its diode's 0.46 V, and the PMOS copies at 0.61 V against 0.48 V. The supply and the macro's pin voltage move the copies' drains by another 0.2 V between the corners. Narrower and longer devices only traded the error between corners, and the variants we tried ranged from -9.3% (ss_hot) to +5.3% (ff_cold). Self-cascodes on both mirrors still left the ratio 3.2% off at ss_cold.

Both mirrors are now low-voltage cascodes. Each cascode gate sits one resistor drop from its main gates (4 kohm at 50 uA on the NMOS side, 1 kohm at 100 uA on the PMOS side), so every main device stays near 0.2 V of drain voltage at every corner and supply. The copies are then within 0.9% of 3.8 times the current that reaches IREF. The rest of the error against 190 uA comes from the bench's PMOS source, whose output falls to 49.2 uA at ss_cold with the pin at 0.69 V.

## tile_bias woke up in 25 to 40 ns

With the cascodes in place and 50 uA in the PMOS diode, a copy took 25 to 41 ns to come within 1% after its EN rose from standby. The copy gate starts at VDD and is pulled down only through the 4 kohm drop resistor by the diode current. We doubled that current to 100 uA (NMOS 1:2, PMOS copies of 38 against 20 fingers), quartered the drop resistor to 1 kohm and shortened the PMOS main devices to 0.25 um. The cascode holds their drains, so their length does not cost accuracy. The PMOS cascodes at 0.13 um woke up in at most 10.9 ns, but their DIBL left a 1.3% ratio error at ff_cold. At 0.25 um they leave 0.9% and take at most 15.2 ns (ss_hot). We kept 0.25 um, because the copies must hold 3% and the wake-up has no bound of its own inside the tile's 50 ns.

## Standby current read as 8.6 uA

The first tile_bias bench read 8.4 uA of VDD current in standby at tt. The same circuit at its operating point drew 3 nA, and device by device no transistor carried more than 4 nA. With trapezoidal integration the supply current rang from step to step, to -28 uA and +28 uA in a longer run, while the node voltages moved by a few millivolts. The bench now runs with gear integration, which reads 5 nA in the same state. Note that any bench that reads a leakage current from a transient needs the same setting.

## A copy switching on kicked the others

When EN1 rose while the other copies were on, copy 0 dipped by 21.7% for a few nanoseconds at tt. Each switch sat in its copy's source, so an off copy's source sagged by about 0.4 V, and closing the switch pulled charge from the shared gates. A switch between the cascode and IOUT made it worse (42%), because the off copy's inner nodes then rose to VDD. The switch now sits between each copy's main device and its cascode, with a replica in the diode branch. The dip is 15.8 to 17.8% over the four corners, and copy 0 is back within 1% 8.6 ns after the edge at tt. The steady change of the other copies is under 0.01%. Larger gate decoupling would reduce the dip and slow the wake-up, so we left it for the standby bench in place.

## tile_bias at four corners

The figures below come from `signoff sim signoff/tile.toml tile_bias --corner tt,ss_hot,ff_cold,ss_cold` at commit 9211961. The bench took 9.4 CPU seconds for the four corners.

| Figure | tt | ss_hot | ff_cold | ss_cold |
|---|---|---|---|---|
| Copies, every EN high | 190.4 uA | 187.0 uA | 193.6 uA | 186.2 uA |
| Error against 190 uA | 0.20% | 1.57% | 1.90% | 1.98% |
| Current into IREF | 49.92 uA | 49.35 uA | 50.50 uA | 49.17 uA |
| Error against 3.8 times IREF | 0.36% | 0.28% | 0.90% | 0.33% |
| Copy off, its current | -2 pA | -1 pA | -5 pA | -1 pA |
| Other copies' change | 0.006% | 0.006% | 0.005% | 0.005% |
| VDD current, every EN low | 9 nA | 13 nA | 10 nA | 6 nA |
| IREF pin, every EN low | 1.20 V | 1.14 V | 1.26 V | 1.14 V |
| IREF pin, on | 0.62 V | 0.68 V | 0.57 V | 0.69 V |
| Macro pin, on | 0.57 V | 0.64 V | 0.52 V | 0.61 V |
| VDD current, every EN high | 862 uA | 847 uA | 876 uA | 843 uA |
| EN0 to within 1%, from standby | 12.4 ns | 15.2 ns | 10.0 ns | 14.2 ns |
| EN1 to within 1%, the others on | 8.6 ns | 9.6 ns | 7.8 ns | 8.4 ns |

An off copy's pin sits within 7 uV of VSS. With every EN low the input branch is open, so IREF rises to its source's supply and the source delivers no current into the tile. At tt and ff_cold with VDD at 1.14 V the copies are 189.0 and 191.2 uA (`--at vdd=1.14`).

## Phase shifter: topologies of the sections

The shifter was sized with a scratch nodal model in build/, which takes the switch's admittance from ngspice tables of sg13_lv_nmos (4 um fingers, tt, on at 1.2 V on the gate and off with 0.55 V on the drain), and each section was then tuned in a scratch AC deck of that section alone between 50 ohm ports. Neither is committed. The kit's switch gave 628 ohm um on and 0.407 fF/um off, so Ron times Coff is 0.26 ps at tt, under the 0.4 to 0.7 ps that the plan assumed.

The first plan for the 90 degree section was a low-pass pi with both port shunts switched, like the small sections. Such a pi is matched in both states only when its two lags are theta and 180 - theta, so 90 degrees needs 45 and 135 degrees and a port shunt of 48 mS in the lagging state. In the model that state lost about 2.3 dB more than the other. Two 45 degree pi sections in cascade instead gave a step error of about +-13 degrees at 22 and 26 GHz, because a switched capacitor in a low-pass pi moves the step roughly with the square of the frequency.

Two paths between shared nodes, each with one switched middle node, can only give 0 or 180 degrees. Each half of such a path must be an inverter seen from its shared node, and two inverters with a shunt between them are a series reactance with a sign of +1 or -1, so the two states' matched phases differ by 0 or 180 degrees whatever the shared shunts are. A 45 degree path (two switched nodes) with the shared nodes' switched shunts took 4 coils but lost 1.58 and 2.54 dB in the model, with a step error of 6 degrees at 26 GHz.

We took, for the 90 degree section, two paths with two switched nodes each. The lagging path is three coils in cascade (LAG1 and LAG2 between them), and the leading path is a coil, a 506 fF series MIM and a coil (LEAD1 and LEAD2 on either side of the MIM). The shorted nodes of the idle path turn it into an open at both shared nodes. The 180 degree section keeps the plan's two paths with one switched node each: two low-pass pi sections in the lagging path, and a low-pass pi and a high-pass T in the leading one. The three small sections are low-pass pi sections with both port shunts switched. The shifter has 12 coils, against about 10 in the plan.

| Section | Coils | Switches | Loss, reference / stepped state | Step error, 22 and 26 GHz |
|---|---|---|---|---|
| 180 | 4 | 2 | 2.26 / 2.42 dB | -2.0 to 0.0 degrees |
| 90 | 5 | 4 | 1.94 / 1.73 dB | -1.9 to +0.1 degrees |
| 45 | 1 | 2 | 0.39 / 1.42 dB | +5.9 / -6.7 degrees |
| 22.5 | 1 | 2 | 0.43 / 0.85 dB | +2.8 / -3.3 degrees |
| 11.25 | 1 | 2 | 0.40 / 0.64 dB | +1.3 / -1.3 degrees |

These are the tuning decks' figures at tt. A lossy coil alone leaves a pi section's match at about -26 dB at 24 GHz, and the 45 degree section's stepped state at -19.7 dB.

## Phase shifter: the 180 degree section's middle node swung too far

The first sizing of the 180 degree section chose coils of about 650 pH, so its inverters ran near 100 ohm and the middle node near 200 ohm. The off switch's drain then swung 1.6 times the incident wave, which at +8 dBm (0.79 V) takes a drain biased at 0.55 V to about -0.7 V, past the junction and the channel's turn-on. The sizing now bounds every off drain's swing against the incident wave, at 0.9 in the small sections, 1.0 in the 90 degree section and 1.25 in the 180 degree section. The 180 degree section sits last, at OUT, so at least 3 dB of the other sections' loss comes before it in every state. The same sizing also bounds every drain's MIM block to 0.5 pF (see below). Together the two bounds took the 180 degree section from 1.81 and 1.96 dB of loss to 2.26 and 2.42 dB.

The leading path of the 90 degree section swings 1.8 times the incident wave at LEAD1 and LEAD2. Its 114 fF blocks against 111 fF of Coff halve that at the drains, and the on switches' remaining reactance is taken into the shared nodes' match.

A scratch transient (3 ns at 24 GHz, from 50 ohm into 50 ohm, on the cells of commit 62dd883, about 10 CPU seconds for four levels) read the input compression below. The input P1dB is about +13 dBm at tt and +12.5 dBm at ss_hot in these states. The phase_p1db bench, which drives the extracted macro's TRX port, is built elsewhere.

| Corner | State | Compression at +8 dBm | at +12 dBm | at +14 dBm |
|---|---|---|---|---|
| tt | 0 | 0.02 dB | 0.37 dB | 1.30 dB |
| tt | 16 | 0.04 dB | 0.65 dB | 1.73 dB |
| tt | 8 | 0.04 dB | 0.62 dB | 1.86 dB |
| tt | 31 | 0.03 dB | 0.31 dB | 1.26 dB |
| ss_hot | 16 | 0.05 dB | 0.76 dB | 1.66 dB |
| ss_hot | 8 | 0.05 dB | 0.74 dB | 1.87 dB |
| ss_hot | 23 | 0.03 dB | 0.17 dB | 0.65 dB |

## Phase shifter: drain blocks of several picofarads

With no bound on the blocks, the sizing put 2.7 pF and 4.2 pF under the 180 degree section's switches, since a larger block makes a better short. Through its 10 kohm drain resistor such a drain recharges in 27 to 42 ns, against about 5 ns in the plan. Every block is now at most 0.5 pF, so the slowest drains (the 180 degree section's, about 0.6 pF with Coff) recharge in about 6 ns. The gate resistors are sized to 1.8 ns with 1.63 fF/um of on-state gate capacitance, 2.9 kohm on the largest switch (384 um), so they stay under 2 ns with wcs resistors.

## Phase shifter: output files of the bench loop

The first state loop wrote `wrdata in_$s.txt`, and ngspice read `$s.txt` as the name of a variable, so no file was written. The bench builds the two-digit tag in a variable of its own and writes `phase_in_{$tag}.txt`.

## Phase shifter: steps moved in the whole shifter

Each section's step was exact at 24 GHz in its own tuning deck, but in the whole shifter the small sections lagged 0.58, 0.75 and 0.59 degrees too far (11.25, 22.5 and 45 degrees), and the worst state was 1.13 degrees off. The tuning decks had gate resistors at 2 ns and an ideal 0.55 V drain bias, where the core has 1.8 ns and the follower, and the sections load each other. A first trim of the blocks (39, 108 and 186 fF) overshot to +0.17 to +0.36 degrees. With 40, 110 and 188 fF the steps are within -0.20 to +0.22 degrees (bench phase_states, `signoff sim signoff/tile.toml phase_states --corner tt`, commit 62dd883). Under signoff the bench's post step stops, because the python3 it runs has no scikit-rf, so the figures below are from `python3 -m giadu.phase states` in the project's venv on the same run folder.

| Figure at tt | Budget | Value |
|---|---|---|
| Loss at 24 GHz, mean of 32 states | <= 9.5 dB | 6.25 dB |
| Lossiest state | <= 10.4 dB | 7.29 dB (state 23) |
| RMS gain error | <= 0.8 dB | 0.59 dB |
| Worst phase error at 24 GHz, common offset removed | +-2 degrees | 0.54 degrees (state 29) |
| Worst RMS phase error, 22 to 26 GHz | <= 8 degrees | 4.18 degrees (26 GHz) |
| Worst return loss at 24 GHz, both ports | >= 14 dB | 18.5 dB |
| Supply current, state 0 / state 31 | | 179.5 / 460.7 uA |
| Supply current with EN low, state 31 | a few uA | 0.08 uA |

The 45 degree section sets most of the gain error (1.05 dB between its states) and of the band error. The drain bias follower holds 0.60 V with 3 switches on and 0.51 V with 9 on at tt, and 0.54 and 0.45 V at ss_hot (scratch operating points). The bench costs about 6 CPU seconds a corner (`/usr/bin/time` around `signoff sim` at tt, 6.3 s of user time with the failing post script included).

## Phase shifter: the switched-capacitor sections move with the MIM corner

The kit's wcs and bcs corners scale the MIM capacitance by +10% and -10%. A switched pi's step follows its blocks, so at ss_hot the three small sections lag too far and at ff_cold too little, while the two-path sections move by 2.2 degrees at most (`signoff sim signoff/tile.toml phase_states --corner ss_hot,ff_cold -j 2`, commit 62dd883, 11.7 CPU seconds for both corners, reduced by giadu.phase in the venv). The step errors are those of the single-section states against state 0.

| Step error at 24 GHz | tt | ss_hot | ff_cold |
|---|---|---|---|
| 11.25 degrees | -0.20 | -1.20 | +0.77 |
| 22.5 degrees | -0.15 | -2.73 | +2.49 |
| 45 degrees | -0.16 | -5.07 | +5.06 |
| 90 degrees | +0.22 | +1.57 | -2.22 |
| 180 degrees | +0.21 | +1.33 | -2.07 |

| Figure | Budget | ss_hot | ff_cold |
|---|---|---|---|
| Loss, mean / lossiest state | 9.5 / 10.4 dB | 6.92 / 8.35 dB | 5.89 / 6.72 dB |
| RMS gain error | 0.8 dB | 0.83 dB | 0.46 dB |
| Worst phase error at 24 GHz | +-2 degrees | 5.94 degrees (state 24) | 7.06 degrees (state 7) |
| Worst RMS phase error, 22 to 26 GHz | 8 degrees | 7.42 degrees | 7.02 degrees |
| Worst return loss at 24 GHz | 14 dB | 17.8 dB | 15.4 dB |
| Supply current, state 0 / 31 / EN low | | 145 / 368 / 0.02 uA | 222 / 577 / 0.31 uA |

The phase error at 24 GHz misses at both corners and the gain error at ss_hot. Both come mostly from the 45 degree pi, which would need the two-path form (5 more coils) or a step that depends on a ratio of capacitors rather than on one block. These misses are open.

## The shifter's input P1dB in place reads the macro's input

phase_p1db drives the shifter's combiner port from 50 ohm in its lossiest state (code 23) with the extracted macro on its other port in transmit, and reads the tone at the shifter's output node over the tone at its input node. At tt this ratio is 1 dB down at +4.44 dBm against the +8 dBm row (`signoff sim signoff/tile.toml phase_p1db --corner tt`, commit 2667d17 with the shifter of e336085). The shifter itself is not what compresses:

| Load on the shifter's TRX side, tt | Input P1dB |
|---|---|
| Extracted macro in transmit (the bench) | +4.44 dBm |
| Extracted macro in receive (RX2's output network) | +9.68 dBm |
| 54.1 ohm and 239 pH, the macro's transmit TRX impedance at 24 GHz from sp_tx | +10.08 dBm |

In transmit the TRX port is TX1's base network, and its impedance falls with drive. Driven alone from 50 ohm, the macro's TRX voltage is 1.51 dB above the half-EMF at -20 dBm and 0.10 dB above it at 0 dBm, so the port voltage of any matched source compresses by 1.4 dB there. The shifter's output impedance is 50 ohm by design, so its output node follows the macro's input. At the +2.9 dBm that the shifter sees when the macro reaches its own output P1dB (ss_hot), the in-place ratio is 0.6 dB down at tt. The row is kept as it is measured and stands in signoff/pending with this figure. A larger shifter loss would raise it, which is no fix. The runs with other loads were scratch copies of the bench, not committed.

A largest step of 2 ps instead of 1 ps read the same bench at +3.67 dBm, with a small-signal ratio 0.12 dB off and a longer run (297 CPU s against 237 s), so the bench keeps 1 ps, as p1db_tx does.

## Element bench operating points

The element bench needs an operating point for each of the 32 states in each mode, and ngspice falls back to dynamic gmin stepping for every one of them on the extracted macro. Changing the lines with alterparam and a reset cost 122 CPU s at tt; changing the sources with alter and no reset costs 84 to 90 s, with the same figures to four digits (`signoff sim signoff/tile.toml element --corner tt`, a stand-in shifter and then the first cut).

## Bench CPU times of the tile

One run at tt, `time signoff sim signoff/tile.toml BENCH --corner tt` on this 8-core machine with the helpers' runs beside it:

| Bench | CPU time at tt |
|---|---|
| phase_states | 8 s |
| combiner | under 1 s |
| tile_bias | 2.4 s |
| element | 84 to 90 s |
| phase_p1db | 237 s |
| standby | 351 to 391 s |

The standby run's wake-up transient holds 60 ns of tone after the EN edge. ngspice's own step control keeps its steps at 1.5 ps (median) there, so a largest step of 4 ps instead of 2 ps changed neither its figures nor its time.

## Phase shifter: steps pulled by the macro's TRX port

In place the shifter missed its phase row. The element bench at commit e336085 gave 2.14 degrees in receive and 1.96 degrees in transmit, both in state 5, against 2 degrees (`PATH=$PWD/.venv/bin:$PATH signoff sim signoff/tile.toml element --corner tt`, 95 CPU seconds), while phase_states gave 0.54 degrees between 50 ohm ports. The macro's TRX port reflects about 0.4, and the shifter's reflection at IN changes with the state by up to 0.09 from its mean. Almost all of that change comes from the three small sections, since the two-path sections change it by less than 0.003. Each state is then pulled by its own phase.

A scratch cascade in build/ of the phase_states S-parameters, the macro's Touchstone files in doc/ and the combiner bench's P0 branch gives the element bench's per-state errors within 0.001 degrees, at tt and also at ss_hot and ff_cold. We trimmed against it with phase_states runs of 7 CPU seconds each. The small sections' blocks went from 40, 110 and 188 fF to 38, 113 and 187 fF at commit f490a7a, which leaves each state up to 1 degree off between 50 ohm ports. Both columns below come from the element command above and `PATH=$PWD/.venv/bin:$PATH signoff sim signoff/tile.toml phase_states --corner tt` (7 CPU seconds), run at each commit.

| Figure at tt | Budget | e336085 | f490a7a |
|---|---|---|---|
| Element phase error, receive | 2 degrees | 2.14 (state 5) | 1.32 (state 24) |
| Element phase error, transmit | 2 degrees | 1.96 (state 5) | 1.06 (state 5) |
| Element gain, receive / transmit, least | 6 / 0 dB | 13.60 / 8.27 dB | 13.60 / 8.26 dB |
| Element NF, largest | 3.8 dB | 3.53 dB | 3.53 dB |
| Shifter loss, mean / lossiest state | 9.5 / 10.4 dB | 6.25 / 7.29 dB | 6.25 / 7.29 dB |
| RMS gain error | 0.8 dB | 0.59 dB | 0.59 dB |
| Phase error between 50 ohm ports | | 0.54 degrees | 0.98 degrees |
| Worst RMS phase error, 22 to 26 GHz | 8 degrees | 4.18 degrees | 4.27 degrees |
| Worst return loss | 14 dB | 18.5 dB | 18.6 dB |

## Phase shifter: the 45 degree section with coils in its shunts

In a shunt branch made of a block and a switch, the two states differ by Cb^2 / (Cb + Coff), which moves by (Cb + 2 Coff) / (Cb + Coff) times the MIM change. For the old 45 degree section that factor was 1.4, and its step moved by 5.1 degrees at ss_hot and ff_cold. Each switched shunt of the section is now a 626 pH coil from its port to a tap, a 500 fF block and a 56 um switch, with 164 fF fixed at each port and a 307.5 pH series coil. With the switch on the branch is inductive, and with it off the branch is capacitive, so the step comes from the coil and Coff. The block moves both states' susceptance by nearly the same amount. The switches are on in the reference state, so PH2 drives their gates inverted.

The section costs two coils (14 in the shifter). An off drain swings about 1.4 times the incident wave, against 0.6 before, and the supply current in state 0 rises from 180 to 280 uA. Its new reflections took the in-place error at tt back to 1.89 degrees in the scratch cascade, so we trimmed the three small sections' port shunts, blocks and series coils again against the in-place error at tt. During that trim the return loss was held above 15 dB at tt, ss_hot and ff_cold in scratch decks of the same netlist.

The step errors of the single-section states against state 0 at 24 GHz, from phase_states between 50 ohm ports, are below. The first three columns are the earlier entry's figures at commit 62dd883.

| Section | tt | ss_hot | ff_cold | tt, d66f13c | ss_hot, d66f13c | ff_cold, d66f13c |
|---|---|---|---|---|---|---|
| 11.25 degrees | -0.20 | -1.20 | +0.77 | +1.03 | +0.00 | +2.07 |
| 22.5 degrees | -0.15 | -2.73 | +2.49 | -0.54 | -2.98 | +1.87 |
| 45 degrees | -0.16 | -5.07 | +5.06 | +0.06 | +0.30 | -0.70 |
| 90 degrees | +0.22 | +1.57 | -2.22 | +0.03 | +1.39 | -2.60 |
| 180 degrees | +0.21 | +1.33 | -2.07 | +0.03 | +1.12 | -2.26 |

The figures of commit d66f13c come from `PATH=$PWD/.venv/bin:$PATH signoff sim signoff/tile.toml phase_states --corner tt,ss_hot,ff_cold -j 2` (21 CPU seconds for the three corners) and `PATH=$PWD/.venv/bin:$PATH signoff sim signoff/tile.toml element --corner tt,ss_hot,ff_cold -j 2` (359 CPU seconds, about 2 minutes a corner).

| Figure | Budget | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| Element phase error, receive | 2 degrees | 1.02 (state 6) | 4.16 (state 28) | 5.73 (state 3) |
| Element phase error, transmit | 2 degrees | 1.01 (state 8) | 5.12 (state 28) | 5.45 (state 24) |
| Element gain, receive, least | 6 dB | 13.71 dB | 9.20 dB | 17.58 dB |
| Element gain, transmit, least | 0 dB | 8.00 dB | 3.14 dB | 12.25 dB |
| Element NF, largest | 5.0 dB (3.8 dB at tt) | 3.53 dB | 4.75 dB | 2.78 dB |
| Shifter loss, mean | 9.5 dB | 6.68 dB | 7.28 dB | 6.39 dB |
| Shifter loss, lossiest state | 10.4 dB | 7.49 dB | 8.24 dB | 7.13 dB |
| RMS gain error | 0.8 dB | 0.41 dB | 0.47 dB | 0.43 dB |
| Phase error between 50 ohm ports | | 0.94 (state 18) | 3.61 (state 28) | 4.95 (state 3) |
| Worst RMS phase error, 22 to 26 GHz | 8 degrees | 2.95 degrees | 4.78 degrees | 5.35 degrees |
| Worst return loss | 14 dB | 19.5 dB | 17.4 dB | 15.2 dB |
| Supply current, state 0 / state 31 | | 280 / 373 uA | 226 / 300 uA | 349 / 466 uA |
| Supply current with EN low, state 31 | | 0.06 uA | 0.02 uA | 0.22 uA |

For the design of commit e336085 the scratch cascade gives 6.96 and 6.61 degrees at ss_hot and 6.24 and 7.01 degrees at ff_cold (receive and transmit), and phase_states gave an RMS gain error of 0.83 dB at ss_hot. Every phase_states row now holds at the three corners, but the element's phase error still misses at ss_hot and ff_cold. The 22.5 degree step (-3.0 and +1.9 degrees) and the two-path sections (+1.4 and +1.1 degrees at ss_hot, -2.6 and -2.3 degrees at ff_cold) now set it, and the 22.5 degree section would need the same two coils. A scratch trim of the small and two-path sections against the in-place error at both corners stopped at about 4.2 degrees, with the band error at ss_hot up to 5.9 degrees, so we did not keep it.

## Phase shifter: compression in place

phase_p1db misses its row at tt, at 3.75 dBm for commit e336085 and 3.24 dBm for the cells of commit d66f13c, against +8 dBm (`PATH=$PWD/.venv/bin:$PATH signoff sim signoff/tile.toml phase_p1db --corner tt`, 260 CPU seconds a run). The bench drives the shifter at OUT, so the 180 degree section meets the full drive. The first sizing bounded that section's swing as if the drive came through the other sections first. A scratch copy of the bench's deck at +8 dBm in state 31 that also saves the drains (66 CPU seconds) shows DA of the 180 degree section swinging from -0.78 to +1.34 V for commit e336085 and from -0.79 to +1.37 V now, past the drain junction. The 45 degree section's drains stay between -0.06 and +1.28 V. This is open and needs the 180 degree section's swing reduced or the section moved away from OUT. The junction is not the main part of the miss, though: with the macro replaced by its small-signal TRX impedance, the cells of commit e336085 read +10.08 dBm (see the shifter's input P1dB in place, above).

## The macro off with IREF at VSS, not closed

With IREF pulled to VSS the macro still draws 24 to 31 uA through the start-up resistor XRKS (24.1 uA at tt and 31.2 uA at ff_cold in the tile's standby bench, `signoff sim signoff/tile.toml standby --corner tt,ff_cold`), so RV-14 stays open and the element's standby row misses. One attempt was built and run, and is not in the tree:

- XMNSTART, a 10 um / 0.5 um sg13_lv_nmos from the mirror node to nout with its gate on IREF, starts the loop from the pin and turns itself off once the cascode lifts nout. XRKS moved behind a PMOS gated by the mirror node (XMPKS), so it still feeds kgate while the macro runs and is off with the mirror. The core was redrawn and `signoff run signoff/giadu_core.toml` ended SIGNOFF PASS with it (DRC, LVS, extraction, the current row and the planted via fault).
- A macro standby bench that takes its operating point with IREF pulled to VSS through 1 kohm gave 0.22 uA at tt, 0.032 uA at ss_cold and 0.15 uA at ff_cold, and woke from an IREF step within 1% in 21.4, 21.2 and 24.2 ns. At ss_hot its operating point gave NaN on every node, and the same happened to a bias_block transient started from that state. The tile's standby bench, whose operating point holds the macro's pin at VSS through tile_bias, converged at ss_cold and ss_hot with the same cell (element 0.050 and 0.159 uA, wake-up 21.6 and 25.3 ns).
- Powering VDD up with IREF held down instead of taking that operating point, the macro drew 0.18 to 1.95 uA 2 us after the ramp (ss_hot the highest, still falling) and woke in 18.3 to 21.7 ns. With the IREF step moved to 6 us or 20 us the measures after the step failed at tt, ss_hot and ff_cold, and whether the macro or the run stopped there was not resolved.

Until the start-up is shown from a settled standby at every corner, the bias cell and the drawn core stay as they were, and the pending list holds RV-14 and the tile's standby rows. `make trim` was not rerun, since the copy did not change.

## Receive NF at slow transistors with fast passives, 85 C

The crossing run took passives against transistors at 27 C and 1.2 V only, the mildest point of the slow corner. At ss with wcs HBT, bcs resistors and caps, 85 C and 1.14 V, noise_rx read 4.689 dB against the 4.5 dB row on the extracted core of commit 58db6c5, with 4.380 dB at ss_hot in the same run (`signoff sim review/crossings.toml noise_rx --corner ss_hot_passive_bcs,ss_hot`). That crossing is now ss_hot_passive_bcs in review/crossings.toml, where `make crossings` judges every row.

The cause is the MIM corner. At ss, 85 C and 1.14 V the NF was 4.732 dB with bcs caps and wcs resistors, and 4.341 dB with bcs resistors and wcs caps (a scratch configuration that adds the two corners to review/crossings.toml, same tree). CA and RX1's coupling cap set the input and noise match with LA and LE, and the 10% smaller bcs caps move RX1's source impedance off its noise optimum. RX1's cap was only 121 fF, about 55 ohm at 24 GHz, so its spread alone moved the base's source reactance by about 5.5 ohm.

Single-change runs at ss_hot, the crossing and tt (noise_rx and sp_rx decks of the extracted core with an edited cap size or coil, a scratch harness in build/, not committed) showed the trade. A larger RX1 cap lowered the NF at both corners but raised receive S11 at the crossing (at 11 um a side, 4.386 dB and -5.99 dB). A larger LA did the same, and a smaller CA restored S11 at a cost in NF. A Nelder-Mead search over CA, RX1's cap, LA and LE, scoring the least margin of noise_rx, sp_rx and sp_tx over the four corners and the four crossings, kept raising RX1's cap and LE together. At 14.9 um and 88 pH it reached 4.34 dB at the crossing with S11 at -8.0 dB, and at 17 um and 104 pH about the same NF with less receive gain. With RX1's cap held at 13 um the search gave 4.36 dB and S11 of -7.6 dB, so we took 13 um. At 14.9 um the shifted RX1 row put its emitter vias against its bias feed's (V1.b), and at 13 um the core draws without a DRC error.

At commit 5300d0f RX1's coupling cap became 13 x 13 um (251 fF), CA 8.8 x 8.8 um (117 fF), LA 239 pH and LE 80 pH, and the core was redrawn. That cap left the transmit output cycling at ff_cold, and the input network changed again (The transmit output cycled at ff_cold, below). Both columns are `signoff sim review/crossings.toml BENCH --corner ...` of noise_rx, sp_rx and sp_tx on the extracted core, the before column on the tree of commit c538524 (the circuit of 58db6c5) and the after column on the tree of commit 5300d0f, with `make crossings` on the same tree:

| Figure | Corner | Before (58db6c5) | After (5300d0f) |
|---|---|---|---|
| Receive NF | ss_hot_passive_bcs | 4.689 dB | 4.365 dB |
| Receive NF | ss_hot | 4.380 dB | 4.147 dB |
| Receive NF | tt | 3.396 dB | 3.195 dB |
| Receive NF, bcs caps only | ss, 85 C, 1.14 V | 4.732 dB | 4.404 dB |
| Receive NF, bcs resistors only | ss, 85 C, 1.14 V | 4.341 dB | 4.111 dB |
| Receive S11 | ss_hot_passive_bcs | -7.38 dB | -7.49 dB |
| Receive S11 | ss_passive_bcs | -7.42 dB | -7.54 dB |
| Receive S21 | ss_hot | 18.49 dB | 18.92 dB |
| Transmit S21 | ss_hot | 12.42 dB | 12.61 dB |
| rx_loop_gain | ff_cold | -12.15 dB | -11.22 dB |
| Least K | ff_cold | 1.56 | 1.43 |
| Transmit output P1dB, code 13 | ss_hot_passive_bcs | | 0.57 dBm |
| Transmit output P1dB, code 11 | ss_hot_passive_bcs | 0.69 dBm | 0.98 dBm |

The spread between the two cap corners at 85 C fell from 0.35 to 0.26 dB. The code 11 runs are copies of p1db_tx's crossing deck with the trim sources set to 01011, one on the old extraction and coils and one on the new. This was the first attempt, and it reached the row. The off-direction gains moved by at most 1 dB and stay below -33 dB.

In the tile, the element bench at the four corners (`signoff sim signoff/tile.toml element --corner tt,ss_cold,ss_hot,ff_cold -j 2`) gave an NF of 3.32 dB at tt and 4.50 dB at ss_hot (3.53 and 4.75 dB before), and an in-place phase error of 1.07, 5.08, 5.12 and 5.81 degrees (1.02, 5.08, 5.12 and 5.73 before). phase_p1db gave +4.55, +7.47, +6.08 and -1.46 dBm at tt, ss_cold, ss_hot and ff_cold (+4.52, +7.60, +6.08 and -3.08 dBm before). Both rows were already unmet. The worse corners moved by 0.08 degrees and 0.13 dB, and phase_p1db's worst corner rose by 1.6 dB.

## TX2's base current at ff_cold once settled

p1db_tx reads TX2's base current as the mean over 2 to 3 ns of each 3 ns level, before TX2's base network has settled, and its least figure at ff_cold was taken as proof that TX2 stays out of avalanche. To see the settled current we held single levels for 16 ns (40 ns where marked) in scratch copies of p1db_tx's ff_cold deck, code 13, TRX driven from 50 ohm, ANT in 50 ohm, IREF as benches/core.inc feeds it, 1 ps step. The current is the drop across TX2's RB over its 2406 ohm, averaged over whole 1 ns windows. The circuit of commit 58db6c5 (the earlier input network) ran on its own extraction and coils, the circuit of commit 5300d0f on the deck of the sign-off run.

| Input | 58db6c5, 2 to 3 ns | 58db6c5, settled | 5300d0f, 2 to 3 ns | 5300d0f, settled |
|---|---|---|---|---|
| -16 dBm | | | +4.24 uA | +2.98 uA |
| -15.5 dBm | | | +3.74 uA | +2.13 uA |
| -15 dBm | +1.67 uA | -0.40 uA | +3.31 uA | +1.38 uA (+1.40 uA at 40 ns) |
| -14.9 dBm | | | +3.28 uA | +1.32 uA |
| -14.8 to -14 dBm | | | | relaxes, +2.0 to +15.1 uA |
| -14.5 dBm | +1.69 uA | -0.56 uA (-0.48 uA at 40 ns) | | |
| -14 dBm | +2.24 uA | 0.00 uA (-0.05 uA at 40 ns) | | |
| -13 dBm | +9.48 uA | +8.85 uA | +18.34 uA | +17.15 uA |
| -12 dBm | +17.10 uA | +15.81 uA | +21.65 uA | +20.24 uA |
| -10 dBm | +24.97 uA | +23.32 uA | +27.29 uA | +25.73 uA |

"Settled" is the mean from 10 to 16 ns. With the earlier input network the settled current was negative at -15 and -14.5 dBm and zero at -14 dBm, so TX2 was in avalanche there. With the network of 5300d0f it stayed positive but fell to 1.3 uA near -15 dBm in, so avalanche at the collector took most of the base current and TX2 was in avalanche there too.

Between -14.8 and -14 dBm in (-14.8, -14.75, -14.5, -14.25 and -14 dBm were run) the circuit of 5300d0f did not settle. TX2's collector peak crept up from 2.2 V over several nanoseconds, jumped to 2.5 V and fell back, again and again with a period of about 3 to 6 ns, and the collector swing carried a line 0.5 GHz from the tone at -28 to -42 dBc. At -13, -12 and -10 dBm it settled within a few nanoseconds. The earlier circuit settled at every level run (-15, -14.5, -14, -13, -12 and -10 dBm, the first three also for 40 ns). At tt, -12 dBm, it settled with the collector peak at 1.92 V. No bench of CI held a level longer than 3 ns, so no row saw this. The next entry finds its cause and mends it. The collector is past BVCEO there, where the kit's model is beyond its fitted range.

## The transmit output cycled at ff_cold

Held 20 ns, the transmit output of commit e94ddb3 at ff_cold and code 13 did not settle from -14.75 to -14 dBm in. The hold bench read a spread of the 24 GHz output over 1 ns windows from 10 to 20 ns of 1.87, 1.84, 1.58 and 1.31 dB at -14.75, -14.5, -14.25 and -14 dBm, and 0.002 and 0.003 dB at -15 and -13 dBm (`signoff sim signoff/giadu.toml hold_tx --corner ff_cold` at commit 91992d0, where the bench and its row tx_hold_settle came in).

The cause is RX1's coupling cap. In transmit RX1 is off, and its base follows node A through that cap. With 251 fF against the off device's junctions, 0.89 of A's 24 GHz swing reached RX1's base-emitter junction at ff_cold (the AC ratio of the two in a transmit AC run). A scratch 20 ns hold at -14.5 dBm (the extracted ff_cold deck of p1db_tx with one level, scratch harness in build/, not committed) showed the cycle. TX2's collector peak crept from 2.18 to 2.30 V over about 3 ns while TX2's base rose from 0.882 to 0.907 V through its 2.4 kohm RB. Then, within about 1 ns, the peak jumped to 2.52 V, the off RX1's VBE peak rose from 0.87 to 0.94 V, and M's swing grew from 0.80 to 1.33 V peak to peak. At A's peaks, M is at its trough, so RX1's collector current pulls M further down. Once the off RX1 conducts, that is positive feedback around TX2. The larger swing drew more rectified base current through RB, TX2's base fell back to 0.882 V in about 1 ns, the output fell back, and the cycle repeated every 4.7 ns.

Attempts, each on the extracted core of e94ddb3 with edited sizes in the same harness. Holds are 20 ns at ff_cold. NF and S11 are noise_rx and sp_rx decks at ss_hot_passive_bcs, the crossing where the receive NF has the least margin. The ratio is the 24 GHz transmit AC share of A at RX1's base-emitter junction at ff_cold.

| Change from e94ddb3 | Ratio | Holds at ff_cold | NF | S11 |
|---|---|---|---|---|
| none | 0.890 | cycle, 1.84 dB at -14.5 dBm | 4.365 dB | -7.49 dB |
| RX1's cap alone at 11 um | 0.845 | settle at -14.5 to -5 dBm (8 levels) | 4.561 dB | -8.10 dB |
| a 100 fF tap at RX1's base | | settle at -14.5 and -14 dBm, 2 dB less output | | |
| RX1's RB doubled | | cycle, 1.65 dB at -14.5 dBm | | |
| RX1's cap at 12 um, CA, LA and LE searched | 0.868 | cycle at -14.75 to -14 dBm, 1.0 to 1.65 dB | 4.429 dB | -7.62 dB |
| RX1's cap at 11 um, CA, LA and LE searched | 0.842 | settle at -14.75 to -14 dBm | 4.457 dB | -7.17 dB |
| RX1's cap at 10 um, CA, LA, LE and LM searched (commit 2aeff35) | 0.821 | settle at -15 to -13 dBm | 4.273 dB | -8.24 dB |
| RX1's cap at 10 um, the same with the band held (commit 974f449) | 0.820 | settle at -14.5 to -13 dBm | 4.399 dB | -7.74 dB |

The searches were Nelder-Mead runs scoring the least margin of the NF at the crossing, ss_hot and tt, S11 at the same three, and the transmit input return loss at tt. With LM in the search, rx_loop_gain at -10.8 dB or below, receive gain at ff_cold at 26.3 dB or below and K at 1.25 or above at ff_cold were added as terms. The cycle starts between ratios of 0.845 and 0.868. At 11 um the cap alone misses the NF row, and with CA, LA and LE searched it meets it by 0.04 dB with the ratio close to the cycle. LM, the interstage coil, was the lever that bought the noise back. At 162 pH it gave 4.27 dB, but it pulled the receive gain peak down to 21.0 to 22.5 GHz over the four corners (sp_rx in the sign-off run of 2aeff35, stopped before the end), against 22.25 to 23.5 GHz before. The last search held the receive peak at 21.75 GHz or above and the top of its 3 dB band at 25 GHz or above at the four corners it scored. One that held the peak at 22 GHz reached at most 4.458 dB at the crossing.

RX1's coupling cap is now 10 x 10 um (150 fF), CA 9 x 9 um (122 fF), LA 260 pH, LM 149 pH and LE 91 pH, and the core was redrawn with CA 0.9 um further left, clear of bar A on TopMetal1. The figures of that circuit are in the table below.

| Figure | Corner | e94ddb3 | 974f449 |
|---|---|---|---|
| Transmit output spread, -15 to -13 dBm held 20 ns | ff_cold | 1.87 dB | 0.0033 dB |
| Transmit output spread, -16 to -5 dBm held 20 ns | four corners, four crossings | | 0.0052 to 0.0120 dB |
| Receive NF | ss_hot_passive_bcs | 4.365 dB | 4.390 dB |
| Receive NF | ss_hot | 4.147 dB | 4.240 dB |
| Receive NF | tt | 3.195 dB | 3.204 dB |
| Receive S11 | ss_hot_passive_bcs | -7.49 dB | -7.78 dB |
| Transmit output P1dB | ss_hot_passive_bcs | 0.57 dBm | 2.70 dBm |
| Transmit output P1dB | ss_hot | 2.51 dBm | 3.34 dBm |
| Receive S21 | ss_hot | 18.92 dB | 17.96 dB |
| Receive gain peak | four corners | 22.25 to 23.5 GHz | 21.75 to 23.0 GHz |
| rx_loop_gain | ff_cold | -11.22 dB | -11.73 dB |
| Least K, receive | ff_cold | 1.43 | 1.61 |
| Off RX1's greatest VBE in transmit | ff_cold | 0.91 V | 0.85 V |
| TX2's settled base current, -15 dBm | ff_cold | 1.38 uA | 1.22 uA |

The hold sweep's largest spreads were 0.0052 dB at tt, 0.0098 at ss_cold, 0.0120 at ss_hot, 0.0118 at ff_cold, 0.0102 at ff_hot_low, 0.0076 at ss_passive_bcs, 0.0090 at ss_hot_passive_bcs and 0.0088 dB at ff_passive_wcs. Every one is under a quarter of the row's 0.05 dB. Their cause was not looked into. The 974f449 column is the CI run of that commit (`.ci/run` in a clean clone) for the four corners, `make crossings` and `make hold-sweep` on the same commit for the crossings, and for TX2's base current 20 ns scratch holds of the extracted ff_cold deck as in the previous entry (mean of the drop across its 2406 ohm RB from 10 to 20 ns): 1.60, 1.22, 2.09 and 5.57 uA at -15.5, -15, -14.5 and -14 dBm, so TX2 is still in avalanche near -15 dBm in (signoff/pending, tx2_avalanche). The e94ddb3 column is the sign-off run of 7b67884, the same circuit, and the previous entries. The receive peak is about 0.5 GHz lower and the receive S21 at ss_hot 1 dB lower, the price of the smaller cap: holding the peak at 22 GHz or above cost the NF margin at the crossing (4.458 dB). In the tile, the element's NF at ss_hot rose from 4.50 to 4.67 dB against its 5.0 dB row, and the two listed misses moved: phase_ip1db to +5.35, +7.80, +6.37 and -0.02 dBm and element_phase_error to 1.19, 4.57, 4.64 and 5.80 degrees at tt, ss_cold, ss_hot and ff_cold (CI run of 974f449). Each corner of both improved except element_phase_error at tt, which rose by 0.12 degrees and still meets its row.
