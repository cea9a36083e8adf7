# Giadu

Giadu is a 24 GHz bi-directional amplifier hard macro on IHP SG13G2 for the time-division phased-array front end of a radio chip. One core is the receive LNA when DIR is low and the transmit driver when DIR is high. A receive path and a transmit path, each two common-emitter npn13G2 stages, run in opposite directions and share both port networks and the interstage node. Direction is set only by gating base bias, so no T/R switch sits in the signal path.

```
            LA (to VDD)             LM (to VDD)             LB (to VDD)
             |                       |                       |
 ANT --CA-- (A) --C_RX1--> RX1 ---> (M) --C_RX2--> RX2 ---> (B) --CB-- TRX
             ^                       | ^                     |
             +----- TX2 <--C_TX2-----+ +----- TX1 <--C_TX1---+

 IREF --> bias: QREF mirror, 5-bit trim DAC, BRX and BTX lines with pass
          switches, clamps and break-before-make drivers --> every base
```

Every collector sits on a shared node and takes its supply through that node's coil. Every base is coupled through its own cap_cmim and biased through its own rppd from its direction's bias line. The four coils (LA, LM, LB and the emitter coil LE) are lumped models with Q = 15 at 24 GHz, kept outside the core.

This is the first cut: every block is transistors on the schematic, and nothing is drawn yet. The Verilog-A model, the production trim target, the layout and the datasheet are still to come, and signoff/pending lists them.

## Results

The figures below are the worst over the corners tt, ss_cold, ss_hot and ff_cold (power at tt alone, as the specification gives it), from the schematic with estimated wire loads, at trim code 13 except where the trim search sets it. They come from `signoff run signoff/giadu.toml` in a clean clone, run by `.ci/run` on 2026-12-23.

| Figure | Specification | Worst | Corner | Bench |
|---|---|---|---|---|
| Receive gain, whole-macro transient | >= 12 dB | 18.3 dB (22.2 dB at tt) | ss_hot | function |
| Transmit gain, whole-macro transient | >= 10 dB | 14.0 dB (18.7 dB at tt) | ss_hot | function |
| Receive S21 at 24 GHz | >= 12 dB | 18.5 dB | ss_hot | sp_rx |
| Transmit S21 at 24 GHz | >= 10 dB | 14.4 dB | ss_hot | sp_tx |
| Receive NF at 24 GHz | <= 4.5 dB | 4.37 dB | ss_hot | noise_rx |
| Receive NF at tt (stretch) | <= 3.5 dB | 3.22 dB | tt | noise_rx |
| Transmit output P1dB | >= 0 dBm | 1.63 dBm | ss_hot | p1db_tx |
| Off-direction gain, receive | <= -20 dB | -36.4 dB | ss_hot | sp_rx |
| Off-direction gain, transmit | <= -20 dB | -34.5 dB | ss_hot | sp_tx |
| Receive S11 | <= -7 dB | -9.2 dB | ff_cold | sp_rx |
| Receive S22 | <= -7 dB | -12.9 dB | ff_cold | sp_rx |
| Transmit input return loss | >= 7 dB | 8.6 dB | ff_cold | sp_tx |
| Least K, 1 to 60 GHz, receive | > 1 | 1.57 | ff_cold | sp_rx |
| Least K, 1 to 60 GHz, transmit | > 1 | 1.25 | ff_cold | sp_tx |
| Receive supply current after trim, 8 mismatch samples a corner | target +-5% | +1.41% (untrimmed -3.7% to +18.1%) | tt | trim |
| Receive power | <= 17 mW | 15.2 mW | tt | power |
| Transmit power | <= 25 mW | 22.5 mW | tt | power |
| Direction change to within 1 dB (stretch) | <= 50 ns | 9.1 ns | ss_cold | function |
| Model against transistors, receive S21 | <= 1 dB | not built | | model |

The trim target is 11.0 mA of receive supply current at VDD, IREF apart. The project's own rows add break before make of at least 0.5 ns (0.71 ns at ff_cold), DAC headroom of at least 0.3 V (0.34 V at ff_cold), start-up within 50 ns (20.8 ns at ff_cold), spurs at -25 dBc or less (-36.5 dBc at ff_cold) and |S12 S21| at -10 dB or less over 1 to 60 GHz (-10.5 dB in receive at ff_cold). The transmit P1dB at ff_cold (6.2 dBm) relies on the transistor model beyond its fitted range, since TX2's collector swings to 2.58 V there. TX2's DC base current stays positive at every drive level, 5.1 uA at least (ff_cold).

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`). `make check` runs the tests and then `signoff run` on each configuration in signoff/. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending, which CI prints.

## Set-up

```
python3 -m venv .venv && .venv/bin/pip install -r requirements.txt
make check
```

`make` alone runs every bench once at the typical corner and prints its figures. `bash .ci/run` is what CI runs, and installs what it needs first. On this 8-core machine the whole of `.ci/run` took 8 minutes 20 seconds and 8 minutes 54 seconds (39 and 42 CPU minutes) in two runs on 2026-12-23 that gave the same figures, nearly all of it `signoff run`.

## Ports

| Pin | Type | Function |
|---|---|---|
| ANT | RF | antenna-side port, 50 ohm, DC-blocked |
| TRX | RF | transceiver-side port, 50 ohm, DC-blocked |
| DIR | CMOS in | 0 receive (ANT to TRX), 1 transmit (TRX to ANT) |
| TRIM4..TRIM0 | CMOS in | trim code, TRIM4 the MSB, 13 nominal |
| IREF | analog in | reference current into the macro, 1.65 mA nominal, at 0.93 V (bias_block, tt) |
| VDD | supply | 1.2 V +-5% |
| VSS | ground | also the substrate |

The top is `giadu ANT TRX DIR TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 IREF VDD VSS` in cells/giadu.sp. The core adds the coil taps: `giadu_core ANT TRX A M B E1 DIR TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 IREF VDD VSS`, where LA, LM and LB run from A, M and B to VDD and LE from E1 to VSS.

| Coil | Value |
|---|---|
| LA | 296 pH |
| LM | 170 pH |
| LB | 329 pH |
| LE | 60 pH |

## Layout of the tree

| Folder | Contents |
|---|---|
| cells/ | one subcircuit a file: rx_stage1, rx_stage2, tx_stage1, tx_stage2, bias, giadu_core, coil, giadu |
| benches/ | the ngspice decks and the trim search command |
| giadu/ | Python measurement code: S-parameters, noise figure, compression, settling, trim search |
| signoff/ | the configuration, the locked limits copy, pending |
| tests/ | pytest, with cases/ and faults/ |
| doc/ | design_review.rst, design_notes.md |
