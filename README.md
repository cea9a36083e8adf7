# Giadu

Giadu is a 24 GHz bi-directional amplifier hard macro on IHP SG13G2 for the time-division phased-array front end of a radio chip. One core is the receive LNA when DIR is low and the transmit driver when DIR is high. A receive path and a transmit path, each two common-emitter npn13G2 stages, run in opposite directions and share both port networks and the interstage node. Direction is set only by gating base bias, so no T/R switch sits in the signal path.

```
            LA (to VDD)             LM (to VDD)             LB (to VDD)
             |                       |                       |
 ANT --CA-- (A) --C_RX1--> RX1 ---> (M) --C_RX2--> RX2 ---> (B) --CB-- TRX
             ^                       | ^                     |
             +----- TX2 <--C_TX2-----+ +----- TX1 <--C_TX1---+

 IREF --> bias: input mirror, QREF, 5-bit trim DAC, BRX and BTX lines with
          pass switches, clamps and break-before-make drivers --> every base
```

Every collector sits on a shared node and takes its supply through that node's coil. Every base is coupled through its own cap_cmim and biased through its own rppd from its direction's bias line. The four coils (LA, LM, LB and the emitter coil LE) are lumped models with Q = 15 at 24 GHz, kept outside the core.

The core is drawn by one klayout.db script and signed off with DRC, LVS and extraction. Every bench of the whole macro simulates the extracted core with the coils beside it. A Verilog-A model of the whole macro takes its parameters from transistor runs at each corner, and `make trim` runs the production trim over the four corners. The [datasheet](doc/datasheet.md) gives the macro's use, its figures over the corners, the safe operating area, the trim spread and the model.

## Results

The figures below are the worst over the corners tt, ss_cold, ss_hot and ff_cold (power at tt alone, as the specification gives it), at trim code 13 except where the trim search sets it. They come from `signoff run signoff/giadu.toml` in a clean clone beside shared/ with an empty HOME, run by `.ci/run` on 2026-12-25 at commit 974f449. Extracted means the Magic extraction of giadu_core (capacitance only) with the schematic coils beside it. signoff labels these rows "on the schematic", because the coils stay schematic. The bias_block rows simulate the schematic bias cell.

| Figure | Specification | Worst | Margin | Corner | Netlist | Bench |
|---|---|---|---|---|---|---|
| Receive gain, whole-macro transient | >= 12 dB | 17.7 dB (21.3 dB at tt) | 5.7 dB | ss_hot | extracted | function |
| Transmit gain, whole-macro transient | >= 10 dB | 11.9 dB (16.5 dB at tt) | 1.9 dB | ss_hot | extracted | function |
| Receive S21 at 24 GHz | >= 12 dB | 18.0 dB | 6.0 dB | ss_hot | extracted | sp_rx |
| Transmit S21 at 24 GHz | >= 10 dB | 12.6 dB | 2.6 dB | ss_hot | extracted | sp_tx |
| Receive NF at 24 GHz | <= 4.5 dB | 4.24 dB | 0.26 dB | ss_hot | extracted | noise_rx |
| Receive NF at tt (stretch) | <= 3.5 dB | 3.20 dB | 0.30 dB | tt | extracted | noise_rx |
| Transmit output P1dB | >= 0 dBm | 3.3 dBm | 3.3 dB | ss_hot | extracted | p1db_tx |
| Off-direction gain, receive | <= -20 dB | -35.8 dB | 15.8 dB | ss_hot | extracted | sp_rx |
| Off-direction gain, transmit | <= -20 dB | -34.5 dB | 14.5 dB | ss_hot | extracted | sp_tx |
| Receive S11 | <= -7 dB | -9.30 dB | 2.30 dB | ff_cold | extracted | sp_rx |
| Receive S22 | <= -7 dB | -8.93 dB | 1.93 dB | ss_cold | extracted | sp_rx |
| Transmit input return loss | >= 7 dB | 11.08 dB | 4.08 dB | ss_cold | extracted | sp_tx |
| Least K, 1 to 60 GHz, receive | > 1 | 1.61 | 0.61 | ff_cold | extracted | sp_rx |
| Least K, 1 to 60 GHz, transmit | > 1 | 1.57 | 0.57 | ff_cold | extracted | sp_tx |
| Receive supply current after trim, 8 mismatch samples a corner | target +-5% | -1.49% (untrimmed -6.3% to +4.9%) | 3.5% | ff_cold | extracted | trim |
| The same, 100 samples a corner, outside CI | target +-5% | +1.36% (untrimmed -11.9% to +9.7%) | 3.6% | ss_hot | extracted | make trim at 5300d0f, before the input network change of 974f449 |
| Receive power | <= 17 mW | 15.4 mW | 1.6 mW | tt | extracted | power |
| Transmit power | <= 25 mW | 22.4 mW | 2.6 mW | tt | extracted | power |
| Direction change to within 1 dB (stretch) | <= 50 ns | 9.7 ns | 40 ns | ss_cold | extracted | function |
| Model against transistors, largest receive S21 difference from 22 to 26 GHz | <= 1 dB | 0.25 dB | 0.75 dB | tt | model against extracted | model |

The model follows the transistors within 0.25 dB on receive S21 and 0.15 dB on transmit S21, 0.88 dB on every port match and 0.72 dB on the NF of either direction from 22 to 26 GHz at every corner, and its own rows bound its absolute figures (receive gain 17.96 dB, output P1dB 3.37 dBm and NF 4.29 dB at ss_hot, against 12 dB, 0 dBm and 4.5 dB). The trim target is 12.8 mA of receive supply current at VDD, IREF apart. The project's own rows add break before make of at least 0.5 ns (0.71 ns at ff_cold), DAC headroom of at least 0.3 V (0.34 V at ff_cold) and start-up within 50 ns (17.1 ns at ss_hot), all from bias_block on the schematic bias cell, and spurs at -25 dBc or less (-42.2 dBc at ff_cold), |S12 S21| at -10 dB or less over 1 to 60 GHz (-11.7 dB in receive at ff_cold), a receive input P1dB of at least -25 dBm (-22.1 dBm at ff_cold, p1db_rx) and a settled transmit output, whose 24 GHz level over 1 ns windows from 10 to 20 ns spreads by at most 0.05 dB at six levels from -15 to -13 dBm in, each held 20 ns at ff_cold (0.0033 dB, hold_tx), extracted. The transmit P1dB at ff_cold (7.0 dBm) relies on the transistor model beyond its fitted range, since TX2's collector swings to 2.36 V there. At ff_cold TX2 is in avalanche near -15 dBm in. Once its bias settles its DC base current falls to 1.2 uA there, most of it taken by avalanche current (20 ns runs, design notes, and signoff/pending as tx2_avalanche). Held 20 ns, the transmit output settles at every level run up to -5 dBm at the four corners and the four crossings (`make hold-sweep` at 974f449, every spread within 0.012 dB against the row's 0.05 dB). In receive RX2's collector reaches 2.36 V at ff_cold at 5 dB past the input P1dB, and the off TX2's base swings by 71 mV at most. The datasheet has the safe operating table.

The receive gain peaks at 21.75 to 23.0 GHz and the transmit gain at 22.25 to 23.5 GHz over the four corners, with 3 dB bands of 20.6 to 25.6 GHz in receive and 21.2 to 25.6 GHz in transmit at tt (sp_rx and sp_tx, same run). Both peaks sit about 0.5 GHz lower than before the input network change of commit 974f449, which traded that for the receive NF with RX1's smaller coupling cap (design notes).

## Drawn core

![giadu_core](doc/giadu_core_layout.png)

The core is 200 x 198 um (0.0396 mm2), drawn by layout/giadu_core.py (`make layout`, into build/layout/) and plotted by layout/plot.py (`make plots`). `signoff run signoff/giadu_core.toml` gives zero DRC errors, an LVS match of 182 devices and 15 ports, 1.21 pF of extracted wiring and SIGNOFF PASS, with its own row on the core alone: the receive supply current at code 13 within +-20% of 12.8 mA, from a transient of the extracted core with the coils' DC resistance (12.32 mA at ss_hot, 12.65 mA at tt and 12.94 mA at ff_cold in the same run). ANT is on the west edge and TRX on the east, the coil taps A, M, B and E1 on the north edge, the supply caps across the middle and the bias block along the south edge. The 31 DAC units and a dummy sit in a 4 x 8 common-centroid array with dummy rows and columns around it, the PMOS mirror is one interdigitated row with its two cascode rows beside it in the same orientation, and QREF and QDAC are the stage transistors' fixed npn13G2 cell, side by side in the same orientation, in the bias block, away from TX2.

Each coil tap pin sits on its node bar. The external coil is the value below less its route, which extraction does not see (Grover's formula for a straight bar, from the drawn geometry).

| Coil | Value at the node | Route from the pin | External coil |
|---|---|---|---|
| LA | 260 pH | 0.4 pH (pin to RX1's CC) | 260 pH |
| LM | 149 pH | 0.4 pH (pin to RX1's collectors) | 149 pH |
| LB | 351 pH | 0.4 pH (pin to RX2's collectors) | 351 pH |
| LE | 91 pH | 3.2 pH (lead from RX1's emitter plane) | 88 pH |

Along the bars the far branches sit up to 17.5 pH (TX2's second row on A), 12.9 pH (TX2's CC on M) and 10.5 pH (TX1's CC on B) from the pin. That inductance is not in any simulated figure.

## Four-element tile

Giadu's next product is a time-division phased-array tile: four antenna ports, one common port COM to the transceiver, and a phase shifter and a Giadu macro in each element. Between the antennas and COM every part is either a Giadu or passive and reciprocal, so one DIR pin turns the whole tile and one phase state serves both directions. The shifter follows the macro in receive, so the macro's gain sets the noise, and precedes it in transmit, so the shifter handles only small signals.

```
 ANT0 --[giadu]-- TRX0 --[phase_shifter]-- P0 --+
                                                [W1]--+
 ANT1 --[giadu]-- TRX1 --[phase_shifter]-- P1 --+     |
                                                     [W0]-- COM
 ANT2 --[giadu]-- TRX2 --[phase_shifter]-- P2 --+     |
                                                [W2]--+
 ANT3 --[giadu]-- TRX3 --[phase_shifter]-- P3 --+

 IREF (50 uA) --> tile_bias --> four gated 190 uA references, one per element
```

The analog blocks are built as first cuts sized at tt. The register (tile_ctrl), tile_array and giadu_tile are not built yet, so the tile does not steer through a register yet.

| Block | File | Contents |
|---|---|---|
| phase_shifter | cells/phase_shifter.sp, phase_shifter_core.sp, phase_180.sp to phase_11.sp | five sections (180, 90, 45, 22.5, 11.25 degrees), sg13_lv_nmos shunt switches with their sources on VSS, drains biased at about 0.55 V through 10 kohm rppd behind MIM blocks, gate inverters and rppd gate resistors, 12 coils outside the core, EN turns the drain bias off |
| combiner | cells/combiner.sp, wilkinson.sp | three lumped Wilkinson dividers with rppd isolation resistors, six coils |
| tile_bias | cells/tile_bias.sp | NMOS diode on IREF, cascoded PMOS copies of 190 uA, each switched by its EN with a pull-down on the macro's IREF pin, input branch open when every EN is low |
| element | cells/element.sp | one giadu and one phase_shifter with their coils, the EN, PH and TRIM lines passing through, never drawn |

State k of PH4..PH0 (PH4 the 180 degree bit) lags state 0 by k x 11.25 degrees. The element gain below is S(COM, ANT) or S(ANT, COM) plus the ideal 6.02 dB four-way split, and its NF is taken with the other three combiner inputs terminated in noiseless 50 ohm. Every state is judged, so the worst state sets each figure.

The figures below come from `signoff run signoff/tile.toml`, run by `.ci/run` in a clean clone beside shared/ with an empty HOME at commit 974f449 on 2026-12-25, with the macro's extracted core and the schematic shifter, combiner, tile_bias and coils. That run ended SIGNOFF OPEN. The rows are the project's own, from the tile plan's budgets, and hold at all four corners unless they say otherwise.

| Figure | Bound | Worst | Corner | tt | Netlist | Bench |
|---|---|---|---|---|---|---|
| Shifter loss, mean of 32 states | <= 9.5 dB | 7.28 dB | ss_hot | 6.68 dB | schematic | phase_states |
| Shifter loss, lossiest state | <= 10.4 dB | 8.24 dB | ss_hot | 7.49 dB | schematic | phase_states |
| Shifter RMS gain error | <= 0.8 dB | 0.47 dB | ss_hot | 0.41 dB | schematic | phase_states |
| Shifter RMS phase error, 22 to 26 GHz | <= 8 deg | 5.35 deg | ff_cold | 2.95 deg | schematic | phase_states |
| Shifter return loss, both ports | >= 14 dB | 15.2 dB | ff_cold | 19.5 dB | schematic | phase_states |
| Shifter input P1dB in place, lossiest state | >= +8 dBm | -0.02 dBm (unmet, pending) | ff_cold | +5.35 dBm (unmet) | extracted macro | phase_p1db |
| Combiner excess loss, 22 to 26 GHz | <= 1.5 dB | 1.32 dB | ss_hot | 1.19 dB | schematic | combiner |
| Combiner isolation | >= 15 dB | 17.5 dB | ff_cold | 19.5 dB | schematic | combiner |
| Combiner match | <= -12 dB | -20.2 dB | ff_cold | -22.8 dB | schematic | combiner |
| Element receive gain, every state | >= 6 dB | 8.65 dB | ss_hot | 13.15 dB | extracted macro | element |
| Element transmit gain, every state | >= 0 dB | 3.30 dB | ss_hot | 8.59 dB | extracted macro | element |
| Element NF, every state | <= 5.0 dB (3.8 dB at tt) | 4.67 dB | ss_hot | 3.36 dB | extracted macro | element |
| Element phase error, every state, in place | <= 2 deg | 5.80 deg (unmet, pending) | ff_cold | 1.19 deg | extracted macro | element |
| Element standby current | <= 10 uA | 31.1 uA (unmet, pending) | ff_cold | 24.1 uA | extracted macro | standby |
| tile_bias current, every EN low | <= 40 uA | 0.007 uA | ss_hot | 0.003 uA | schematic | standby |
| Element wake-up to 1 dB from EN | <= 50 ns | 20.0 ns | ss_hot | 17.6 ns | extracted macro | standby |

Three rows miss, and each stands in signoff/pending with its figures:

- The shifter's in-place input P1dB reads the macro's transmit input as much as the shifter. On the macro before its input network change, its TRX voltage, driven from 50 ohm, compressed by 1.4 dB from -20 to 0 dBm, and the same shifter with that macro's small-signal TRX impedance as its load read +10.08 dBm at tt (design notes).
- The element's phase error meets its row at tt, where the first cut is sized, and misses at the other corners, where the 22.5, 90 and 180 degree steps move with the MIM corner.
- The element's standby current is the macro's own, 15 to 31 uA through its start-up resistor with IREF at VSS, because RV-14 is not closed yet (design notes). The shifter draws under 0.4 uA and tile_bias under 0.01 uA with EN low.

The planted fault swaps the 180 and 90 degree PH lines in cells/element.sp, and the element's phase error row at tt catches it. The register, tile_array and giadu_tile, the beam and tile_function benches, the mismatch runs, the shifter's drawn core, the register's flow, the tile's model and its datasheet are not built yet, and stand in signoff/pending.

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`). `make check` runs the tests, draws the core and then runs `signoff run` on each configuration in signoff/: giadu.toml (kind models, every locked row on the whole macro), giadu_core.toml (kind analog, DRC, LVS, extraction and the core's own current row, with the planted layout fault) and tile.toml (kind models, the tile's own rows on the macro's corners, with the planted PH-line fault). Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending, which CI prints. In the CI run above both macro configurations ended SIGNOFF PASS. signoff/pending now lists RV-14 (the macro is not yet off with IREF at VSS), TX2's avalanche at ff_cold (tx2_avalanche), the tile's rows that miss, and the tile's parts not built yet, so tile.toml ends SIGNOFF OPEN.

These targets run outside CI and record their results under build/:

- `make trim` runs the production trim search at the four corners with 100 fixed mismatch seeds each (build/trim/report.md, recorded in the datasheet).
- `make records` runs the model bench at tt and the model's long records (build/records).
- `make long-function` runs the function bench's two records held 200 ns after the edge at tt and ss_cold, which set the bench's 24 ns hold (build/long-function, recorded in the design notes).
- `make plots` draws the datasheet's plots and writes the Touchstone files of both modes at the four corners from a CI run's output (`RUN=`, build/signoff/giadu by default), the trim run and the records.
- `make crossings` runs the short benches at the crossings of the specification's ranges (review/crossings.toml).
- `make hold-sweep` holds transmit levels from -16 to -5 dBm in 1 dB steps, each 20 ns, at the four corners and the four crossings, with the hold bench of CI (review/crossings.toml, build/hold-sweep).
- `make review` runs the design review's variants, each a patch to a copy of the schematic that the review closed, and the node bar variant, which inserts the bars' inductance into the extracted core of the working tree.

doc/design_review.rst holds the figures of the last two.

## Set-up

```
python3 -m venv .venv && .venv/bin/pip install -r requirements.txt
make check
```

`make` alone runs every bench once at the typical corner and prints its figures. `bash .ci/run` is what CI runs, and installs what it needs first. On this 8-core machine the whole of `.ci/run` took 17 minutes 51 seconds and 93 CPU minutes (commit 0a6f23e, 2026-12-23, in a clean clone with an empty HOME and nothing else running). A second run, at commit aeb8f1a, which changed only documents and plots, gave the same figures in 16 minutes 44 seconds and 89 CPU minutes. That is over the project's budget of 80 CPU minutes, and the gap is open. A 2-core machine would need about 47 minutes, inside CI's 120. From the run folders, the benches cost about 23 CPU minutes for function (two 44 ns records a corner, each about 170 s), 17 for p1db_tx, 16 for model and as much again for its planted fault, 13 for trim and 7 for p1db_rx. Before the function bench was cut (commit 336c889) its ss_cold corner did not finish within its 30-minute time-out on this machine under load (design notes). The run at commit d7b4880 (2026-12-24, clean clone, empty HOME), the first with the tile, took 34 minutes 36 seconds and 154.5 CPU minutes, with two cores busy with other simulations beside it and the three configurations still run one after another. That is over the budget of 30 minutes and 150 CPU minutes, and the gap is open. The tile's benches cost about 6 CPU minutes a corner for standby, 4 for phase_p1db and 1.5 for element. The run at commit e3b3e04, with the three configurations side by side, passed in 33 minutes 21 seconds and 181 CPU minutes (10789 s user, 74 s system), with the same helper load beside it: giadu.toml and giadu_core.toml SIGNOFF PASS, tile.toml SIGNOFF OPEN. Side by side cost CPU without saving wall time here, so `make signoff` went back to running them one after another, as at d7b4880, and the budget gap is open. The run at commit cb9adb2 (2026-12-24, clean clone beside shared/, empty HOME, nothing else running), after the input network change, passed in 31 minutes 7 seconds and 155.5 CPU minutes (9267 s user, 64 s system): giadu.toml and giadu_core.toml SIGNOFF PASS, tile.toml SIGNOFF OPEN. That is still over the budget of 30 minutes and 150 CPU minutes. The run at commit 974f449 (2026-12-25, clean clone beside shared/, empty HOME), the first with the transmit hold bench, passed in 33 minutes 51 seconds and 171.7 CPU minutes (10238 s user, 62 s system), with `make crossings` and `make hold-sweep` running beside it: giadu.toml and giadu_core.toml SIGNOFF PASS, tile.toml SIGNOFF OPEN. The hold bench alone costs 31 CPU minutes at ff_cold (six levels of 268 to 344 s, run at once), so CI is further over the budget of 30 minutes and 150 CPU minutes, and the gap is open. The run at commit 820d9a8 (2026-12-25, clean clone beside shared/, empty HOME, nothing else running), the same benches with the documents of that run, passed in 28 minutes 10 seconds and 157.6 CPU minutes (9398 s user, 58 s system), with the same figures: inside 30 minutes of wall time, still over 150 CPU minutes.

## Ports

| Pin | Type | Function |
|---|---|---|
| ANT | RF | antenna-side port, 50 ohm, DC-blocked |
| TRX | RF | transceiver-side port, 50 ohm, DC-blocked |
| DIR | CMOS in | 0 receive (ANT to TRX), 1 transmit (TRX to ANT) |
| TRIM4..TRIM0 | CMOS in | trim code, TRIM4 the MSB, 13 nominal |
| IREF | analog in | reference current into the macro, 190 uA nominal, at 0.52 to 0.63 V over the corners and every code (bias_block) |
| VDD | supply | 1.2 V +-5% |
| VSS | ground | also the substrate |

The top is `giadu ANT TRX DIR TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 IREF VDD VSS` in cells/giadu.sp. The core adds the coil taps: `giadu_core ANT TRX A M B E1 DIR TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 IREF VDD VSS`, where LA, LM and LB run from A, M and B to VDD and LE from E1 to VSS.

The coils are the subcircuit giadu_coils in cells/giadu.sp, which the benches place beside the core.

## Layout of the tree

| Folder | Contents |
|---|---|
| cells/ | one subcircuit a file: rx_stage1, rx_stage2, tx_stage1, tx_stage2, bias, giadu_core, coil, giadu, and the tile's phase_180 to phase_11, phase_shifter_core, phase_shifter, wilkinson, combiner, tile_bias and element |
| layout/ | the klayout.db script of giadu_core and its plot |
| benches/ | the ngspice decks, the function, trim and model commands, and core.inc, the core with its supply, reference and trim code |
| giadu/ | Python measurement code: S-parameters, noise figure, compression, settling, trim search, production trim, model fit and records, plots, phase states and the element in place, the combiner, wake-up |
| model/ | giadu.va, the Verilog-A model |
| signoff/ | the three configurations, the locked limits copy, pending |
| review/ | the crossings configuration, the review's variant patches and their driver, outside CI |
| tests/ | pytest, with cases/ and faults/ |
| doc/ | datasheet.md with its plots and the Touchstone files at tt, design_review.rst, design_notes.md |
