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

The figures below are the worst over the corners tt, ss_cold, ss_hot and ff_cold (power at tt alone, as the specification gives it), at trim code 13 except where the trim search sets it. They come from `signoff run signoff/giadu.toml` in a clean clone, run by `.ci/run` on 2026-12-23 at commit 5dd68ca. Extracted means the Magic extraction of giadu_core (capacitance only) with the schematic coils beside it. signoff labels these rows "on the schematic", because the coils stay schematic. The bias_block rows simulate the schematic bias cell.

| Figure | Specification | Worst | Margin | Corner | Netlist | Bench |
|---|---|---|---|---|---|---|
| Receive gain, whole-macro transient | >= 12 dB | 18.1 dB (22.0 dB at tt) | 6.1 dB | ss_hot | extracted | function |
| Transmit gain, whole-macro transient | >= 10 dB | 11.9 dB (16.3 dB at tt) | 1.9 dB | ss_hot | extracted | function |
| Receive S21 at 24 GHz | >= 12 dB | 18.4 dB | 6.4 dB | ss_hot | extracted | sp_rx |
| Transmit S21 at 24 GHz | >= 10 dB | 12.3 dB | 2.3 dB | ss_hot | extracted | sp_tx |
| Receive NF at 24 GHz | <= 4.5 dB | 4.39 dB | 0.11 dB | ss_hot | extracted | noise_rx |
| Receive NF at tt (stretch) | <= 3.5 dB | 3.39 dB | 0.11 dB | tt | extracted | noise_rx |
| Transmit output P1dB | >= 0 dBm | 2.0 dBm | 2.0 dB | ss_hot | extracted | p1db_tx |
| Off-direction gain, receive | <= -20 dB | -35.9 dB | 15.9 dB | ss_hot | extracted | sp_rx |
| Off-direction gain, transmit | <= -20 dB | -34.8 dB | 14.8 dB | ss_hot | extracted | sp_tx |
| Receive S11 | <= -7 dB | -8.09 dB | 1.09 dB | ss_hot | extracted | sp_rx |
| Receive S22 | <= -7 dB | -8.97 dB | 1.97 dB | ss_cold | extracted | sp_rx |
| Transmit input return loss | >= 7 dB | 9.10 dB | 2.10 dB | ss_cold | extracted | sp_tx |
| Least K, 1 to 60 GHz, receive | > 1 | 1.57 | 0.57 | ff_cold | extracted | sp_rx |
| Least K, 1 to 60 GHz, transmit | > 1 | 1.59 | 0.59 | ff_cold | extracted | sp_tx |
| Receive supply current after trim, 8 mismatch samples a corner | target +-5% | -1.17% (untrimmed -18.3% to +16.5%) | 3.8% | ss_cold | extracted | trim |
| The same, 100 samples a corner, outside CI | target +-5% | -1.31% (untrimmed -19.2% to +30.3%) | 3.7% | ff_cold | extracted | make trim at a5e36fb |
| Receive power | <= 17 mW | 15.6 mW | 1.4 mW | tt | extracted | power |
| Transmit power | <= 25 mW | 22.8 mW | 2.2 mW | tt | extracted | power |
| Direction change to within 1 dB (stretch) | <= 50 ns | 9.8 ns | 40 ns | ss_cold | extracted | function |
| Model against transistors, receive S21 | <= 1 dB | 0.0000 dB | 1.0 dB | every corner | model against extracted | model |

The model agrees with the transistors exactly at 24 GHz on every S-parameter and the NF by construction of its fit, and within 0.03 dB on the output P1dB, and its own rows bound its absolute figures (receive gain 18.35 dB, output P1dB 2.02 dBm and NF 4.39 dB at ss_hot, against 12 dB, 0 dBm and 4.5 dB). Away from 24 GHz it follows the band only roughly (the datasheet, Verilog-A model). The trim target is 12.8 mA of receive supply current at VDD, IREF apart. The project's own rows add break before make of at least 0.5 ns (0.71 ns at ff_cold), DAC headroom of at least 0.3 V (0.34 V at ff_cold) and start-up within 50 ns (9.1 ns at ss_hot), all from bias_block on the schematic bias cell, and spurs at -25 dBc or less (-43.1 dBc at ff_cold) and |S12 S21| at -10 dB or less over 1 to 60 GHz (-12.2 dB in receive at ff_cold), extracted. The transmit P1dB at ff_cold (5.4 dBm) relies on the transistor model beyond its fitted range, since TX2's collector swings to 2.46 V there. TX2's DC base current stays positive at every drive level, 2.2 uA at least (ff_cold). The datasheet has the safe operating table.

The receive gain peaks at 22.25 to 23.5 GHz and the transmit gain at 23.0 to 24.0 GHz over the four corners, with 3 dB bands of 21.2 to 26.1 GHz in receive and 21.6 to 26.6 GHz in transmit at tt (sp_rx and sp_tx, same run).

## Drawn core

![giadu_core](doc/giadu_core_layout.png)

The core is 200 x 198 um (0.0396 mm2), drawn by layout/giadu_core.py (`make layout`, into build/layout/) and plotted by layout/plot.py (`make plots`). `signoff run signoff/giadu_core.toml` gives zero DRC errors, an LVS match of 175 devices and 15 ports, 1.10 pF of extracted wiring and SIGNOFF PASS, with its own row on the core alone: the receive supply current at code 13 within +-20% of 12.8 mA, from a transient of the extracted core with the coils' DC resistance (11.59 mA at ss_hot, 12.82 mA at tt and 13.83 mA at ff_cold in the same CI run). ANT is on the west edge and TRX on the east, the coil taps A, M, B and E1 on the north edge, the supply caps across the middle and the bias block along the south edge. The 31 DAC units and a dummy sit in a 4 x 8 common-centroid array with dummy rows and columns around it, the PMOS mirror is one interdigitated row, and QREF and QDAC are the stage transistors' fixed npn13G2 cell, side by side in the same orientation, in the bias block, away from TX2.

Each coil tap pin sits on its node bar. The external coil is the value below less its route, which extraction does not see (Grover's formula for a straight bar, from the drawn geometry).

| Coil | Value at the node | Route from the pin | External coil |
|---|---|---|---|
| LA | 254 pH | 0.8 pH (pin to RX1's CC) | 253 pH |
| LM | 135 pH | 0.4 pH (pin to RX1's collectors) | 135 pH |
| LB | 351 pH | 0.4 pH (pin to RX2's collectors) | 351 pH |
| LE | 69 pH | 3.2 pH (lead from RX1's emitter plane) | 66 pH |

Along the bars the far branches sit up to 17.5 pH (TX2's second row on A), 12.9 pH (TX2's CC on M) and 10.5 pH (TX1's CC on B) from the pin. That inductance is not in any simulated figure.

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`). `make check` runs the tests, draws the core and then runs `signoff run` on each configuration in signoff/: giadu.toml (kind models, every locked row on the whole macro) and giadu_core.toml (kind analog, DRC, LVS, extraction and the core's own current row, with the planted layout fault). Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending, which CI prints. In the CI run above both configurations ended SIGNOFF PASS, and signoff/pending held only trim_range, the project's own row on the trim range's margin at the slow corners, with its three attempts.

These targets run outside CI and record their results under build/:

- `make trim` runs the production trim search at the four corners with 100 fixed mismatch seeds each (build/trim/report.md, recorded in the datasheet).
- `make records` runs the model bench at tt and the model's long records (build/records).
- `make plots` draws the datasheet's plots and writes the Touchstone files of both modes at tt from a CI run's output (`RUN=`, build/signoff/giadu by default), the trim run and the records.
- `make crossings` runs the short benches at the crossings of the specification's ranges (review/crossings.toml).
- `make review` runs the design review's variants, each a patch to a copy of the schematic that the review closed.

doc/design_review.rst holds the figures of the last two.

## Set-up

```
python3 -m venv .venv && .venv/bin/pip install -r requirements.txt
make check
```

`make` alone runs every bench once at the typical corner and prints its figures. `bash .ci/run` is what CI runs, and installs what it needs first. On this 8-core machine the whole of `.ci/run` took 21 minutes 53 seconds and 106 CPU minutes (commit 5dd68ca, 2026-12-23), nearly all of it `signoff run signoff/giadu.toml`, whose function bench costs about 18 CPU minutes a corner on the extracted core and whose model bench about 2.5. The run before it (commit 3114759) took 23 minutes 39 seconds with `make records` sharing the machine, and failed on the model fault (design notes).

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
| benches/ | the ngspice decks and the trim and model commands |
| giadu/ | Python measurement code: S-parameters, noise figure, compression, settling, trim search, production trim, model fit and records, plots |
| model/ | giadu.va, the Verilog-A model |
| signoff/ | the two configurations, the locked limits copy, pending |
| review/ | the crossings configuration, the review's variant patches and their driver, outside CI |
| tests/ | pytest, with cases/ and faults/ |
| doc/ | datasheet.md with its plots and the Touchstone files at tt, design_review.rst, design_notes.md |
