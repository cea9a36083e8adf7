# Giadu datasheet

Giadu is a 24 GHz bi-directional amplifier hard macro on IHP SG13G2 for the time-division phased-array front end of a radio chip. One core is the receive LNA when DIR is low and the transmit driver when DIR is high. A receive path and a transmit path, each two common-emitter npn13G2 stages, run in opposite directions and share both port networks and the interstage node. Direction is set only by gating base bias, so no T/R switch sits in the signal path. The macro needs four external coils, a reference current and a 5-bit trim code.

```
            LA (to VDD)             LM (to VDD)             LB (to VDD)
             |                       |                       |
 ANT --CA-- (A) --C_RX1--> RX1 ---> (M) --C_RX2--> RX2 ---> (B) --CB-- TRX
             ^                       | ^                     |
             +----- TX2 <--C_TX2-----+ +----- TX1 <--C_TX1---+

 IREF --> bias: input mirror, QREF, 5-bit trim DAC, BRX and BTX lines with
          pass switches, clamps and break-before-make drivers --> every base
```

Unless a line says otherwise, every figure here comes from `signoff run signoff/giadu.toml` run by `.ci/run` in a clean clone on 2026-12-23 at commit 5dd68ca (the CI run), on the Magic extraction of giadu_core (capacitance only) with the schematic coils beside it. signoff labels these figures "on the schematic", because the coils stay schematic. The corners are tt (1.2 V, 27 C), ss_cold (1.14 V, -20 C), ss_hot (1.14 V, 85 C) and ff_cold (1.26 V, -20 C), with the kit's wcs passives at the ss corners and bcs at ff_cold. The trim code is 13 except where the trim search sets it.

## Pins

| Pin | Type | Function |
|---|---|---|
| ANT | RF | antenna-side port, 50 ohm, DC-blocked |
| TRX | RF | transceiver-side port, 50 ohm, DC-blocked |
| DIR | CMOS in | 0 receive (ANT to TRX), 1 transmit (TRX to ANT) |
| TRIM4..TRIM0 | CMOS in | trim code, TRIM4 the MSB, 13 nominal |
| IREF | analog in | reference current into the macro, 190 uA nominal |
| VDD | supply | 1.2 V +-5% |
| VSS | ground | also the substrate |
| A, M, B | coil taps | LA, LM and LB to VDD (core only) |
| E1 | coil tap | LE to VSS, RX1's emitter (core only) |

The macro is `giadu ANT TRX DIR TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 IREF VDD VSS` in cells/giadu.sp, which holds the drawn core `giadu_core` and its coil set `giadu_coils`. The coils are LA 254 pH, LM 135 pH, LB 351 pH and LE 69 pH at the node, with a Q of 15 at 24 GHz. The route from each pin to its node is inside those values, so the external coils are 253, 135, 351 and 66 pH (README, Drawn core).

## Operation

### Receive

With DIR low, the BRX line biases RX1 and RX2 and the clamps hold TX1's and TX2's bases at ground. RX1 has inductive emitter degeneration through LE. The receive gain peaks at 23.0 GHz at tt (22.25 to 23.5 GHz over the corners) with a 3 dB band of 21.2 to 26.1 GHz. The supply current at code 13 is 12.82 mA at tt (11.44 mA at ss_cold to 13.83 mA at ff_cold, model bench transistor runs).

### Transmit

With DIR high, the BTX line biases TX1 and TX2 and the receive stages' bases are clamped. The transmit gain peaks at 23.5 GHz at tt (23.0 to 24.0 GHz) with a 3 dB band of 21.6 to 26.6 GHz. The supply current is 18.84 mA at tt (power bench).

### Direction change

A DIR edge switches the bias lines break before make. The outgoing clamp closes at least 0.71 ns before the incoming pass switch opens (bias_block, schematic bias cell, ff_cold). The gain settles to within 1 dB of its final value in 8.4 to 9.8 ns, which is mostly the stage devices' thermal time constant. A receive edge carries a burst of up to 4.65 dB above the steady output (ss_hot). No two directions are biased at once (overlap 0 ns at every corner).

![direction change](giadu_direction.png)

### Reference and trim

IREF takes 190 uA from a source that holds its pin at 0.52 to 0.63 V (bias_block, at codes 0, 13 and 31). It enters an NMOS diode, and a 9.33:1 PMOS copy feeds QREF. Cascodes hold the input PMOS at the copy's own VSD and the NMOS copy's drain near a replica of the pin, so the copy holds at 1.14 V. The 5-bit code sinks a share of the reference from QREF, so a higher code gives less stage current. Code 0 raises the receive stage current by 49% (ss_hot) to 62% (ff_cold) over code 13, and code 31 lowers it by 34 to 36%. In VDD current, code 0 brings back an untrimmed error of -28.6% at ss_hot to -34.4% at ff_cold (bias_block).

In production the code is set once per die. The procedure that `make trim` runs on the simulated die is:

1. Hold DIR low with both RF ports terminated.
2. Measure the receive supply current at VDD, IREF apart, after 40 ns or more, and accept a reading only when it agrees within 0.2% with the one 20 ns earlier.
3. Binary-search the code for a target of 12.8 mA, measure both bracketing codes, and take the nearer one.
4. A target beyond code 0 or code 31 is a failed die, never the end code.

### Start-up

With IREF present, the receive current is within 1% of its final value 9.3 to 17.1 ns after VDD rises (bias_block, schematic bias cell).

## Electrical characteristics

Least and greatest over the four corners, with the tt figure as typical. Every line is from the extracted core except where the netlist says otherwise.

| Parameter | Conditions | Min | Typ | Max | Unit | Netlist | Bench |
|---|---|---|---|---|---|---|---|
| Receive S21 | 24 GHz | 18.35 | 22.20 | 25.81 | dB | extracted | sp_rx |
| Receive gain, whole-macro transient | -40 dBm at 24 GHz | 18.11 | 21.97 | 25.61 | dB | extracted | function |
| Receive NF | 24 GHz, source at 290 K | 2.71 | 3.39 | 4.39 | dB | extracted | noise_rx |
| Receive S11 | 24 GHz | -8.86 | -8.26 | -8.09 | dB | extracted | sp_rx |
| Receive S22 | 24 GHz | -11.01 | -9.71 | -8.97 | dB | extracted | sp_rx |
| Receive off-direction gain (S12) | 24 GHz | -38.04 | -36.85 | -35.95 | dB | extracted | sp_rx |
| Receive gain peak | | 22.25 | 23.0 | 23.5 | GHz | extracted | sp_rx |
| Transmit S21 (TRX to ANT) | 24 GHz | 12.27 | 16.67 | 20.98 | dB | extracted | sp_tx |
| Transmit gain, whole-macro transient | -40 dBm at 24.25 GHz | 11.87 | 16.35 | 20.81 | dB | extracted | function |
| Transmit output P1dB | 24 GHz | 1.99 | 4.03 | 5.35 | dBm | extracted | p1db_tx |
| Transmit input return loss (TRX) | 24 GHz | 9.10 | 9.62 | 9.62 | dB | extracted | sp_tx |
| Transmit output reflection (ANT) | 24 GHz | -5.77 | -5.27 | -4.97 | dB | extracted | sp_tx |
| Transmit off-direction gain | 24 GHz | -37.61 | -35.99 | -34.80 | dB | extracted | sp_tx |
| Transmit gain peak | | 23.0 | 23.5 | 24.0 | GHz | extracted | sp_tx |
| Least K, 1 to 60 GHz | receive, transmit | 1.57, 1.59 | 2.03, 2.62 | | | extracted | sp_rx, sp_tx |
| Largest \|S12 S21\|, 1 to 60 GHz | receive, transmit | | -14.21, -19.32 | -12.18, -16.51 | dB | extracted | sp_rx, sp_tx |
| Strongest other line, 1 to 60 GHz | both tones on | | -45.98 | -43.06 | dBc | extracted | function |
| Direction change to within 1 dB | either edge | 8.36 | 8.50 | 9.76 | ns | extracted | function |
| Receive supply current | code 13, untrimmed | 11.44 | 12.82 | 13.83 | mA | extracted | model (transistor run) |
| Receive supply current after trim | 8 samples a corner | -1.17 | | +1.05 | % of 12.8 mA | extracted | trim |
| Receive power | VDD and IREF | | 15.62 | | mW | extracted | power (tt) |
| Transmit power | VDD and IREF | | 22.84 | | mW | extracted | power (tt) |
| IREF pin voltage | codes 0, 13, 31 | 0.52 | 0.57 | 0.63 | V | schematic bias cell | bias_block |
| Start-up | IREF on | 7.78 | 7.78 | 9.12 | ns | schematic bias cell | bias_block |

The transmit output reflection is not a limit of the specification. The transmit output is set by TX2's load line into 50 ohm, not by a conjugate match.

![S-parameters](giadu_sparameters.png)

The S-parameters of both modes at the four corners, 1 to 60 GHz, are in the Touchstone files below, with port 1 at ANT in both. `make plots` copies them from the sp_rx and sp_tx runs of the CI run, which write them through giadu.sparam.

| Corner | Receive | Transmit |
|---|---|---|
| tt | [giadu_rx_tt.s2p](giadu_rx_tt.s2p) | [giadu_tx_tt.s2p](giadu_tx_tt.s2p) |
| ss_cold | [giadu_rx_ss_cold.s2p](giadu_rx_ss_cold.s2p) | [giadu_tx_ss_cold.s2p](giadu_tx_ss_cold.s2p) |
| ss_hot | [giadu_rx_ss_hot.s2p](giadu_rx_ss_hot.s2p) | [giadu_tx_ss_hot.s2p](giadu_tx_ss_hot.s2p) |
| ff_cold | [giadu_rx_ff_cold.s2p](giadu_rx_ff_cold.s2p) | [giadu_tx_ff_cold.s2p](giadu_tx_ff_cold.s2p) |

![noise figure](giadu_noise.png)

![transmit compression](giadu_compression.png)

The model's 30-level curve in the compression plot is from the Verilog-A model (`make records`), not from transistors.

## Safe operating area

These are the peaks seen in the benches, for the integrator to hold against the kit's device limits (npn13G2 BVCEO 1.4 to 1.6 V with the base open, BVCBO 3.8 V). They are not limits of the specification.

| Quantity | Conditions | tt | ss_cold | ss_hot | ff_cold | Bench |
|---|---|---|---|---|---|---|
| TX2 peak VCE, V | transmit, up to -5 dBm in | 2.19 | 2.03 | 1.95 | 2.46 | p1db_tx |
| TX2 least DC base current, uA | transmit, each of the five levels | 18.77 | 19.37 | 41.84 | 2.20 | p1db_tx |
| Off RX1 greatest VBE, V | transmit, up to -5 dBm in | 0.77 | 0.70 | 0.63 | 0.87 | p1db_tx |
| Off RX1 least VBE, V | transmit, up to -5 dBm in | -0.75 | -0.69 | -0.62 | -0.84 | p1db_tx |
| Off TX2 VBE range, mV | receive, -40 dBm tones | -4 to +4 | -4 to +4 | -4 to +4 | -5 to +5 | function |

TX2's collector swings past BVCEO at full drive, which its base network tolerates: the DC base current stays positive at every level, so the device does not enter avalanche with its real base impedance. The transmit P1dB at ff_cold relies on the kit's transistor model beyond its fitted range. At ff_cold the off RX1 is forward biased at 0.87 V on the peaks of the transmit swing. The receive bench's largest input is the function bench's -40 dBm tone, so the off TX2's range in receive is not a large-signal figure.

## Production trim

`make trim` ran the trim search on the extracted core at each corner with 100 fixed mismatch seeds (signoff's samples 1 to 100), starting 2026-12-23 21:00 UTC at commit 1eddcd0, whose circuit and layout are those of the CI run, with 3 jobs on this 8-core machine. It took 46 min 40 s of wall time and 138 min 36 s of CPU, about 21 s of CPU a search. All 400 searches ended inside the window. No sample failed, and none ended at code 0 or 31.

| Corner | Samples | Failed | Error before trim, % | Mean | Sigma | Error after trim, % | Mean | Sigma | Codes |
|---|---|---|---|---|---|---|---|---|---|
| tt | 100 | 0 | -8.0 to +8.3 | -1.07 | 3.68 | -1.39 to +1.36 | +0.01 | 0.74 | 9 to 17 |
| ss_cold | 100 | 0 | -9.0 to +6.9 | -2.29 | 3.60 | -1.34 to +1.29 | -0.08 | 0.71 | 9 to 16 |
| ss_hot | 100 | 0 | -9.4 to +3.2 | -3.72 | 2.96 | -1.36 to +1.41 | +0.04 | 0.70 | 8 to 14 |
| ff_cold | 100 | 0 | -7.2 to +13.7 | +1.41 | 4.65 | -1.49 to +1.50 | +0.03 | 0.73 | 10 to 19 |
| all | 400 | 0 | -9.4 to +13.7 | -1.42 | 4.21 | -1.49 to +1.50 | -0.00 | 0.72 | 8 to 19 |

The error is against 12.8 mA, before trim at code 13. The sigmas are sample standard deviations.

Every corner's mean before trim lies within 3.8% of the target. Code 0 reaches -28.6% at ss_hot and -31.9% to -34.4% elsewhere (bias_block), which is 13 points or more beyond the mean less 4 sigma (-15.6% to -17.2%). Before the input mirror's cascodes (commit a5e36fb) the slow corners sat about 10% low and code 0 only just covered the mean less 4 sigma there (design notes).

![trim spread](giadu_trim.png)

## Layout

![giadu_core](giadu_core_layout.png)

The core is 200 x 198 um (0.0396 mm2), drawn by layout/giadu_core.py. `signoff run signoff/giadu_core.toml` gives zero DRC errors and an LVS match. ANT is on the west edge and TRX on the east, the coil taps on the north edge and the bias block along the south edge.

## Verilog-A model

model/giadu.va is a behavioural model of the whole macro with the same pins. Per mode it has the port admittances at ANT and TRX (parallel G, C and 1/L), a forward transconductance through a second-order band-pass with a tanh output limit, a reverse admittance for the off-direction gain, a shunt noise current at the input, a direction selector with a first-order lag, and the supply current against code from QREF = IREF / (1 + a x code).

To use it:

1. `make model` compiles it with OpenVAF into build/model/giadu.osdi.
2. Run the model bench at the wanted corner, `signoff sim signoff/giadu.toml model --corner tt`. It simulates the transistors, fits the parameters and writes them to params.inc in its run folder (build/signoff/giadu.sim.model/spec/model/tt/).
3. In the deck, load the model with `pre_osdi build/model/giadu.osdi` in the .control section, include params.inc (a `.model giadu_fit giadu (...)` card) and place `Ndut ANT TRX DIR TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 IREF VDD VSS giadu_fit`.

Agreement with the transistors at 24 GHz, from the model bench in the CI run:

| Figure | Largest difference over the four corners |
|---|---|
| Receive S21 (the specification's 1 dB row) | 0.0000 dB |
| Transmit S21, S11 and S22 of both modes | 0.0000 dB |
| Receive NF | 0.0000 dB |
| Transmit output P1dB | 0.030 dB (ss_cold) |
| Receive supply current, code 13 | 0.0000% |
| Direction lag | 0.069 ns (ss_cold) |

The S-parameters and the noise agree exactly at 24 GHz by construction of the fit, so these rows measure how faithfully the compiled model reproduces its parameters. Away from 24 GHz the model is a description of the band only. At tt its S21 is within 0.8 dB of the transistors' in receive and 1.1 dB in transmit from 21 to 27 GHz, and off by 3.5 dB or more below 20 GHz. The port reflections agree only near 24 GHz: receive S11 within 2.3 dB from 21 to 27 GHz, and the other three by several dB where one of the two has a sharp minimum. Its NF is flat at the 24 GHz value, while the transistors' NF is 3.2 to 3.8 dB from 23 to 30 GHz and rises to 4.3 dB at 22 GHz and 9.6 dB at 18 GHz (model records at tt against the model bench's transistor sweeps at tt and noise_rx, commit 5dd68ca). Three parts of the model are not fitted to a run of their own: receive compression has the transmit path's output current limit, the transmit input noise takes the receive noise current, and the transmit supply current follows the receive law scaled at code 13.

The model's own rows bound its absolute figures at every corner: receive gain at least 12 dB (18.35 dB at ss_hot), output P1dB at least 0 dBm (2.02 dBm at ss_hot) and NF at most 4.5 dB (4.39 dB at ss_hot). A slipped decimal in LE (690 pH) is the planted circuit fault that the receive gain row catches.

Records too long for CI come from the model at tt (`make records`, into build/records): the compression curve over 30 levels from -40 to +5 dBm, S-parameters and NF from 18 to 30 GHz, and six DIR edges with tones on.

## Not simulated

- Wire resistance and inductance inside the core. The extraction is capacitance only. The coil routes are counted in the coil values. The 10 to 18 pH along the node bars to the far branches are in no CI figure. A review run with them inserted in the extracted netlist moved receive S21 by -0.17 dB and transmit S21 by +0.36 dB at ss_hot (doc/design_review.rst, RV-13).
- Periodic noise. ngspice has no periodic noise analysis, and the macro has no clock, so the NF is from .noise at the DC operating point.
- The coils beyond their lumped model with Q = 15, the pads and the package.
- Temperatures outside -20 to 85 C and supplies outside 1.14 to 1.26 V, except the crossing runs in doc/design_review.rst.
- Mismatch in any bench other than the trim search.
