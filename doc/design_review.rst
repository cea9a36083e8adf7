Design review
=============

The plan was reviewed before any design work, by reviewers who had only the requirements and the plan, and then a second time by reading the plan and the specification. The table keeps each finding, how the design answers it, and the run or test that covers it. Figures are from ``signoff run signoff/giadu.toml`` by ``.ci/run`` on 2026-12-23, on the schematic at the four corners, unless the row says otherwise. Where a covering run has not been made, the row says so.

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
     - Each node is tuned per mode with its on and off stages. Stages run at 1 mA per emitter with half the emitters, so the bridging Cbc is halved, and RX2, TX1 and TX2 have base taps.
     - sp_rx and sp_tx at four corners: off_gain_db -34.5 to -37.5 dB, k_min 1.25 to 4.08. The run with the off stages replaced by their parts to ground has not been made.
   * - DR-2
     - The trim range was lopsided, so a sample far low ended at the end code.
     - high
     - Units mirrored from QREF at 5% of its current, code 13 nominal (see SR-1). The search returns the nearer bracketing code and fails on a target beyond either end.
     - test_trim.py (nearer code both sides, target beyond code 0 and code 31 fail). trim at four corners, 8 samples each: trimmed -1.39% to +1.41%, untrimmed -3.7% to +18.1%, codes 12 to 19. bias_block at tt (``signoff sim``): code 0 +58%, code 31 -35%. The 300-seed target is not built.
   * - DR-3
     - The pass switch sat inside the VBE mirror and starved the transmit stages.
     - high
     - Replica sg13_lv_pmos in QREF's base path. Pass switches and replica are 2 um a served emitter (20 : 32 : 4 um), all L = 0.13 um.
     - bias_block at tt (``signoff sim``): every stage 0.996 to 0.997 of QREF's current per emitter. power by ``signoff sim`` at three corners: transmit to receive supply ratio 1.549 at tt, 1.523 at ss_hot, 1.582 at ff_cold, within 2.1%. Those runs were made with RX2's base resistor at 12 ohm, before the change to 15 ohm.
   * - DR-4
     - Node A cannot give RX1 its noise match and TX2 its load.
     - medium
     - RX1 has 6 emitters and a 60 pH emitter coil, and node A is tuned for noise and TX2's load together. A base tap on RX1 did not help and was left out.
     - noise_rx: 3.22 dB at tt, 4.37 dB at ss_hot. sp_rx s11_db -12.4 dB at tt, -14.4 dB at ss_hot. RX1's NFmin and Ropt are not printed by the bench.
   * - DR-5
     - The corner gain loss was under-budgeted.
     - medium
     - Typical gains of 22.4 dB receive and 19.1 dB transmit.
     - sp_rx and sp_tx: 18.5 and 14.4 dB at ss_hot. Each stage's gm and fT are not printed.
   * - DR-6
     - Self-heating was in no budget.
     - medium
     - Self-heating stays on in every run. The function bench holds each state 64 ns. A trim step lasts 40 ns and counts only when two readings 20 ns apart agree within 0.2%.
     - function: settle_ns 7.7 to 9.1 ns at four corners. trim at four corners. The same runs with selft = 0 have not been made.
   * - DR-7
     - Break before make held on one edge only.
     - medium
     - Clamps from DIR and its inverse, pass gates from NANDs of DIR and a delayed copy.
     - bias_block: gap_rise_ns and gap_fall_ns 0.71 to 1.26 ns at four corners, against 0.5 ns. function: overlap_ns 0 at four corners, burst_db 2.0 to 3.6 dB.
   * - DR-8
     - The settling figure could pass an oscillation or a dead path.
     - medium
     - Two records, each starting in one mode. The final gain must match the gain before the first edge within 0.5 dB and the last two windows agree within 0.1 dB. spur_dbc is bounded at -25 dBc.
     - test_settle.py: a 12 ns settle, a steady 23.7 GHz line (read by spur_dbc), a path that never turns on, a truncated record. function: spur_dbc -36.5 to -48.9 dBc.
   * - DR-9
     - The off stages were lossy at a base path of 12 kohm per emitter.
     - medium
     - RB times the emitter count is 32 kohm in every base path.
     - The comparison with only the off stages' RB at 100 kohm has not been made.
   * - DR-10
     - TX2's peak VCE goes past the model's fitted range at ff_cold.
     - medium
     - The bound is a DC base current of TX2 that stays positive at every drive level.
     - p1db_tx: tx2_ib_min_ua 5.1 uA at ff_cold, 52 uA at ss_hot. tx2_vce_peak_v 1.81 to 2.58 V, so the ff_cold output P1dB relies on the model beyond its fitted range. The datasheet is not written yet.
   * - SR-1
     - A DAC mirrored from VREF copies QREF's current, not IREF, which halves the downward range and closes a loop.
     - high
     - Units mirrored from QREF's replica at 5% of its current, code 13 nominal, so QREF spans +58% to -35% of nominal. The loop is shown stable and starting.
     - bias_block at four corners: bias_startup 6.8 to 20.8 ns. Broken-loop AC at code 31 (outside CI): phase margin 106 to 120 degrees, gain margin 14.7 dB or more.
   * - SR-2
     - The gain, isolation and K budgets contradict, and K needs \|S12 S21\| near -10 dB.
     - high
     - Rows rx_loop_gain and tx_loop_gain bound \|S12 S21\| at -10 dB over 1 to 60 GHz at every corner.
     - sp_rx and sp_tx: -13.5 and -15.4 dB at tt, -10.5 and -11.5 dB at ff_cold. The first cut gave -9.93 dB in receive at ff_cold, and RX2's base resistor went from 12 to 15 ohm.
