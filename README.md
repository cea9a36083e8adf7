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

The figures below are the worst over the corners tt, ss_cold, ss_hot and ff_cold (power at tt alone, as the specification gives it), at trim code 13 except where the trim search sets it. They come from `signoff run signoff/giadu.toml` in a clean clone, run by `.ci/run` on 2026-12-23 at commit 0a6f23e. Extracted means the Magic extraction of giadu_core (capacitance only) with the schematic coils beside it. signoff labels these rows "on the schematic", because the coils stay schematic. The bias_block rows simulate the schematic bias cell.

| Figure | Specification | Worst | Margin | Corner | Netlist | Bench |
|---|---|---|---|---|---|---|
| Receive gain, whole-macro transient | >= 12 dB | 18.2 dB (21.9 dB at tt) | 6.2 dB | ss_hot | extracted | function |
| Transmit gain, whole-macro transient | >= 10 dB | 12.0 dB (16.2 dB at tt) | 2.0 dB | ss_hot | extracted | function |
| Receive S21 at 24 GHz | >= 12 dB | 18.5 dB | 6.5 dB | ss_hot | extracted | sp_rx |
| Transmit S21 at 24 GHz | >= 10 dB | 12.4 dB | 2.4 dB | ss_hot | extracted | sp_tx |
| Receive NF at 24 GHz | <= 4.5 dB | 4.38 dB | 0.12 dB | ss_hot | extracted | noise_rx |
| Receive NF at tt (stretch) | <= 3.5 dB | 3.40 dB | 0.10 dB | tt | extracted | noise_rx |
| Transmit output P1dB | >= 0 dBm | 2.3 dBm | 2.3 dB | ss_hot | extracted | p1db_tx |
| Off-direction gain, receive | <= -20 dB | -36.1 dB | 16.1 dB | ss_hot | extracted | sp_rx |
| Off-direction gain, transmit | <= -20 dB | -34.9 dB | 14.9 dB | ss_hot | extracted | sp_tx |
| Receive S11 | <= -7 dB | -8.15 dB | 1.15 dB | ss_hot | extracted | sp_rx |
| Receive S22 | <= -7 dB | -8.87 dB | 1.87 dB | ss_cold | extracted | sp_rx |
| Transmit input return loss | >= 7 dB | 9.07 dB | 2.07 dB | ss_cold | extracted | sp_tx |
| Least K, 1 to 60 GHz, receive | > 1 | 1.56 | 0.56 | ff_cold | extracted | sp_rx |
| Least K, 1 to 60 GHz, transmit | > 1 | 1.60 | 0.60 | ff_cold | extracted | sp_tx |
| Receive supply current after trim, 8 mismatch samples a corner | target +-5% | -1.26% (untrimmed -7.0% to +7.5%) | 3.7% | ff_cold | extracted | trim |
| The same, 100 samples a corner, outside CI | target +-5% | +1.50% (untrimmed -9.4% to +13.7%) | 3.5% | ff_cold | extracted | make trim at 1eddcd0 |
| Receive power | <= 17 mW | 15.4 mW | 1.6 mW | tt | extracted | power |
| Transmit power | <= 25 mW | 22.4 mW | 2.6 mW | tt | extracted | power |
| Direction change to within 1 dB (stretch) | <= 50 ns | 9.6 ns | 40 ns | ss_cold | extracted | function |
| Model against transistors, largest receive S21 difference from 22 to 26 GHz | <= 1 dB | 0.14 dB | 0.86 dB | ff_cold | model against extracted | model |

The model follows the transistors within 0.15 dB on receive S21 and 0.32 dB on transmit S21, 0.65 dB on every port match and 0.34 dB on the NF of either direction from 22 to 26 GHz at every corner, and its own rows bound its absolute figures (receive gain 18.48 dB, output P1dB 2.32 dBm and NF 4.40 dB at ss_hot, against 12 dB, 0 dBm and 4.5 dB). The trim target is 12.8 mA of receive supply current at VDD, IREF apart. The project's own rows add break before make of at least 0.5 ns (0.71 ns at ff_cold), DAC headroom of at least 0.3 V (0.34 V at ff_cold) and start-up within 50 ns (17.1 ns at ss_hot), all from bias_block on the schematic bias cell, and spurs at -25 dBc or less (-41.5 dBc at ff_cold), |S12 S21| at -10 dB or less over 1 to 60 GHz (-12.2 dB in receive at ff_cold) and a receive input P1dB of at least -25 dBm (-22.8 dBm at ff_cold, p1db_rx), extracted. The transmit P1dB at ff_cold (5.5 dBm) relies on the transistor model beyond its fitted range, since TX2's collector swings to 2.45 V there. TX2's DC base current stays positive at every drive level, 1.69 uA at least (ff_cold). In receive RX2's collector reaches 2.36 V at ff_cold at 5 dB past the input P1dB, and the off TX2's base swings by 72 mV at most. The datasheet has the safe operating table.

The receive gain peaks at 22.25 to 23.5 GHz and the transmit gain at 23.0 to 24.0 GHz over the four corners, with 3 dB bands of 21.2 to 26.1 GHz in receive and 21.7 to 26.6 GHz in transmit at tt (sp_rx and sp_tx, same run).

## Drawn core

![giadu_core](doc/giadu_core_layout.png)

The core is 200 x 198 um (0.0396 mm2), drawn by layout/giadu_core.py (`make layout`, into build/layout/) and plotted by layout/plot.py (`make plots`). `signoff run signoff/giadu_core.toml` gives zero DRC errors, an LVS match of 182 devices and 15 ports, 1.21 pF of extracted wiring and SIGNOFF PASS, with its own row on the core alone: the receive supply current at code 13 within +-20% of 12.8 mA, from a transient of the extracted core with the coils' DC resistance (12.34 mA at ss_hot, 12.68 mA at tt and 13.00 mA at ff_cold in the same CI run). ANT is on the west edge and TRX on the east, the coil taps A, M, B and E1 on the north edge, the supply caps across the middle and the bias block along the south edge. The 31 DAC units and a dummy sit in a 4 x 8 common-centroid array with dummy rows and columns around it, the PMOS mirror is one interdigitated row with its two cascode rows beside it in the same orientation, and QREF and QDAC are the stage transistors' fixed npn13G2 cell, side by side in the same orientation, in the bias block, away from TX2.

Each coil tap pin sits on its node bar. The external coil is the value below less its route, which extraction does not see (Grover's formula for a straight bar, from the drawn geometry).

| Coil | Value at the node | Route from the pin | External coil |
|---|---|---|---|
| LA | 254 pH | 0.8 pH (pin to RX1's CC) | 253 pH |
| LM | 135 pH | 0.4 pH (pin to RX1's collectors) | 135 pH |
| LB | 351 pH | 0.4 pH (pin to RX2's collectors) | 351 pH |
| LE | 69 pH | 3.2 pH (lead from RX1's emitter plane) | 66 pH |

Along the bars the far branches sit up to 17.5 pH (TX2's second row on A), 12.9 pH (TX2's CC on M) and 10.5 pH (TX1's CC on B) from the pin. That inductance is not in any simulated figure.

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`). `make check` runs the tests, draws the core and then runs `signoff run` on each configuration in signoff/: giadu.toml (kind models, every locked row on the whole macro) and giadu_core.toml (kind analog, DRC, LVS, extraction and the core's own current row, with the planted layout fault). Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending, which CI prints. In the CI run above both configurations ended SIGNOFF PASS, and signoff/pending was empty. It now lists only the four-element tile's parts, which are not built yet (tile_analog, tile_register, tile_whole, tile_shifter_layout).

These targets run outside CI and record their results under build/:

- `make trim` runs the production trim search at the four corners with 100 fixed mismatch seeds each (build/trim/report.md, recorded in the datasheet).
- `make records` runs the model bench at tt and the model's long records (build/records).
- `make long-function` runs the function bench's two records held 200 ns after the edge at tt and ss_cold, which set the bench's 24 ns hold (build/long-function, recorded in the design notes).
- `make plots` draws the datasheet's plots and writes the Touchstone files of both modes at the four corners from a CI run's output (`RUN=`, build/signoff/giadu by default), the trim run and the records.
- `make crossings` runs the short benches at the crossings of the specification's ranges (review/crossings.toml).
- `make review` runs the design review's variants, each a patch to a copy of the schematic that the review closed, and the node bar variant, which inserts the bars' inductance into the extracted core of the working tree.

doc/design_review.rst holds the figures of the last two.

## Set-up

```
python3 -m venv .venv && .venv/bin/pip install -r requirements.txt
make check
```

`make` alone runs every bench once at the typical corner and prints its figures. `bash .ci/run` is what CI runs, and installs what it needs first. On this 8-core machine the whole of `.ci/run` took 17 minutes 51 seconds and 93 CPU minutes (commit 0a6f23e, 2026-12-23, in a clean clone with an empty HOME and nothing else running). A second run, at commit aeb8f1a, which changed only documents and plots, gave the same figures in 16 minutes 44 seconds and 89 CPU minutes. That is over the project's budget of 80 CPU minutes, and the gap is open. A 2-core machine would need about 47 minutes, inside CI's 120. From the run folders, the benches cost about 23 CPU minutes for function (two 44 ns records a corner, each about 170 s), 17 for p1db_tx, 16 for model and as much again for its planted fault, 13 for trim and 7 for p1db_rx. Before the function bench was cut (commit 336c889) its ss_cold corner did not finish within its 30-minute time-out on this machine under load (design notes).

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
| cells/ | one subcircuit a file: rx_stage1, rx_stage2, tx_stage1, tx_stage2, bias, giadu_core, coil, giadu |
| layout/ | the klayout.db script of giadu_core and its plot |
| benches/ | the ngspice decks, the function, trim and model commands, and core.inc, the core with its supply, reference and trim code |
| giadu/ | Python measurement code: S-parameters, noise figure, compression, settling, trim search, production trim, model fit and records, plots |
| model/ | giadu.va, the Verilog-A model |
| signoff/ | the two configurations, the locked limits copy, pending |
| review/ | the crossings configuration, the review's variant patches and their driver, outside CI |
| tests/ | pytest, with cases/ and faults/ |
| doc/ | datasheet.md with its plots and the Touchstone files at tt, design_review.rst, design_notes.md |
