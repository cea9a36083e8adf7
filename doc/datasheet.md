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

Unless a line says otherwise, every figure here comes from `signoff run signoff/giadu.toml` run by `.ci/run` in a clean clone beside shared/ with an empty HOME on 2026-12-25 at commit 974f449 (the CI run), on the Magic extraction of giadu_core (capacitance only) with the schematic coils beside it. signoff labels these figures "on the schematic", because the coils stay schematic. The corners are tt (1.2 V, 27 C), ss_cold (1.14 V, -20 C), ss_hot (1.14 V, 85 C) and ff_cold (1.26 V, -20 C), with the kit's wcs passives at the ss corners and bcs at ff_cold. The trim code is 13 except where the trim search sets it.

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

The macro is `giadu ANT TRX DIR TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 IREF VDD VSS` in cells/giadu.sp, which holds the drawn core `giadu_core` and its coil set `giadu_coils`. The coils are LA 260 pH, LM 149 pH, LB 351 pH and LE 91 pH at the node, with a Q of 15 at 24 GHz. The route from each pin to its node is inside those values, so the external coils are 260, 149, 351 and 88 pH (README, Drawn core).

## Operation

### Receive

With DIR low, the BRX line biases RX1 and RX2 and the clamps hold TX1's and TX2's bases at ground. RX1 has inductive emitter degeneration through LE. The receive gain peaks at 22.5 GHz at tt (21.75 to 23.0 GHz over the corners) with a 3 dB band of 20.6 to 25.6 GHz. The supply current at code 13 is 12.62 mA at tt (12.31 mA at ss_hot to 12.89 mA at ff_cold, model bench transistor runs).

### Transmit

With DIR high, the BTX line biases TX1 and TX2 and the receive stages' bases are clamped. The transmit gain peaks at 23.0 GHz at tt (22.25 to 23.5 GHz) with a 3 dB band of 21.2 to 25.6 GHz. The supply current at code 13 is 18.51 mA at tt (model bench transistor run). Held 20 ns at ff_cold, the corner of most gain, the output settles at every level run from -16 to -5 dBm in (hold_tx in CI, and the hold sweep, below).

### Direction change

A DIR edge switches the bias lines break before make. The outgoing clamp closes at least 0.71 ns before the incoming pass switch opens (bias_block, schematic bias cell, ff_cold). The gain settles to within 1 dB of its final value in 8.4 to 9.7 ns, which is mostly the stage devices' thermal time constant. It overshoots by up to 0.05 dB 12 to 16 ns after the edge and is within 0.05 dB of its value 200 ns later from 11 to 16 ns on (long record at tt and ss_cold, design notes). A receive edge carries a burst of up to 4.33 dB above the steady output (ss_hot). No two directions are biased at once (overlap 0 ns at every corner).

![direction change](giadu_direction.png)

### Reference and trim

IREF takes 190 uA from a source that holds its pin at 0.52 to 0.63 V (bias_block, at codes 0, 13 and 31). It enters an NMOS diode, and a 9.33:1 PMOS copy feeds QREF. Cascodes hold the input PMOS at the copy's own VSD and the NMOS copy's drain near a replica of the pin, so the copy holds at 1.14 V. The 5-bit code sinks a share of the reference from QREF, so a higher code gives less stage current. Code 0 raises the receive stage current by 49% (ss_hot) to 62% (ff_cold) over code 13, and code 31 lowers it by 34 to 36%. In VDD current, code 0 brings back an untrimmed error of -28.6% at ss_hot to -34.4% at ff_cold (bias_block).

In production the code is set once per die. The procedure that `make trim` runs on the simulated die is:

1. Hold DIR low with both RF ports terminated.
2. Measure the receive supply current at VDD, IREF apart, after 40 ns or more, and accept a reading only when it agrees within 0.2% with the one 20 ns earlier.
3. Binary-search the code for a target of 12.8 mA, measure both bracketing codes, and take the nearer one.
4. A target beyond code 0 or code 31 is a failed die, never the end code.

### Start-up

With IREF present, the receive current is within 1% of its final value 9.9 to 17.3 ns after VDD rises (bias_block, schematic bias cell).

## Electrical characteristics

Least and greatest over the four corners, with the tt figure as typical. Every line is from the extracted core except where the netlist says otherwise.

| Parameter | Conditions | Min | Typ | Max | Unit | Netlist | Bench |
|---|---|---|---|---|---|---|---|
| Receive S21 | 24 GHz | 17.96 | 21.54 | 25.02 | dB | extracted | sp_rx |
| Receive gain, whole-macro transient | -40 dBm at 24 GHz | 17.69 | 21.29 | 24.74 | dB | extracted | function |
| Receive NF | 24 GHz, source at 290 K | 2.46 | 3.20 | 4.24 | dB | extracted | noise_rx |
| Receive input P1dB | 24 GHz | -22.08 | -19.70 | -18.16 | dBm | extracted | p1db_rx |
| Receive output P1dB | 24 GHz | -1.25 | 0.79 | 1.89 | dBm | extracted | p1db_rx |
| Receive S11 | 24 GHz | -11.93 | -10.34 | -9.30 | dB | extracted | sp_rx |
| Receive S22 | 24 GHz | -10.10 | -9.34 | -8.93 | dB | extracted | sp_rx |
| Receive off-direction gain (S12) | 24 GHz | -37.05 | -36.25 | -35.76 | dB | extracted | sp_rx |
| Receive gain peak | | 21.75 | 22.5 | 23.0 | GHz | extracted | sp_rx |
| Transmit S21 (TRX to ANT) | 24 GHz | 12.61 | 17.09 | 21.59 | dB | extracted | sp_tx |
| Transmit gain, whole-macro transient | -40 dBm at 24.25 GHz | 11.94 | 16.49 | 21.02 | dB | extracted | function |
| Transmit output P1dB | 24 GHz | 3.34 | 5.68 | 6.97 | dBm | extracted | p1db_tx |
| Transmit output spread, 1 ns windows from 10 to 20 ns | -15 to -13 dBm in, each held 20 ns, ff_cold | | | 0.0033 | dB | extracted | hold_tx |
| Transmit NF (TRX to ANT) | 24 GHz, source at 290 K | 6.13 | 7.52 | 9.50 | dB | extracted | model (transistor run) |
| Transmit input return loss (TRX) | 24 GHz | 11.08 | 11.36 | 12.00 | dB | extracted | sp_tx |
| Transmit output reflection (ANT) | 24 GHz | -6.76 | -5.53 | -4.39 | dB | extracted | sp_tx |
| Transmit off-direction gain | 24 GHz | -36.11 | -35.08 | -34.51 | dB | extracted | sp_tx |
| Transmit gain peak | | 22.25 | 23.0 | 23.5 | GHz | extracted | sp_tx |
| Least K, 1 to 60 GHz | receive, transmit | 1.61, 1.57 | 2.10, 2.53 | | | extracted | sp_rx, sp_tx |
| Largest \|S12 S21\|, 1 to 60 GHz | receive, transmit | | -13.80, -17.25 | -11.73, -14.38 | dB | extracted | sp_rx, sp_tx |
| Strongest other line, 1 to 60 GHz | both tones on | | -46.18 | -42.16 | dBc | extracted | function |
| Direction change to within 1 dB | either edge | 8.37 | 8.61 | 9.70 | ns | extracted | function |
| Receive supply current | code 13, untrimmed | 12.31 | 12.62 | 12.89 | mA | extracted | model (transistor run) |
| Transmit supply current | codes 0, 13, 31, untrimmed | 24.98, 17.75, 12.42 | 28.00, 18.51, 12.80 | 29.81, 19.29, 13.15 | mA | extracted | model (transistor run) |
| Receive supply current after trim | 8 samples a corner | -1.49 | | +1.24 | % of 12.8 mA | extracted | trim |
| Receive power | VDD and IREF | | 15.38 | | mW | extracted | power (tt) |
| Transmit power | VDD and IREF | | 22.45 | | mW | extracted | power (tt) |
| IREF pin voltage | codes 0, 13, 31 | 0.52 | 0.57 | 0.63 | V | schematic bias cell | bias_block |
| Start-up | IREF on | 9.41 | 9.41 | 17.14 | ns | schematic bias cell | bias_block |

The transmit output reflection is not a limit of the specification. The transmit output is set by TX2's load line into 50 ohm, not by a conjugate match.

![S-parameters](giadu_sparameters.png)

The S-parameters of both modes at the four corners, 1 to 60 GHz, are in the Touchstone files below, with port 1 at ANT in both. giadu.plots copied them from the sp_rx and sp_tx runs of the CI run, which write them through giadu.sparam. The S-parameter, noise, compression and direction plots were drawn by giadu.plots from the same run and the records below; `make plots` as a whole was not run, because it also redraws the trim plot, whose 100-sample run was not repeated for 974f449.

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
| TX2 peak VCE, V | transmit, up to -5 dBm in | 2.13 | 2.01 | 1.92 | 2.36 | p1db_tx |
| TX2 least DC base current, uA | transmit, each of the five levels, mean over 2 to 3 ns of 3 ns runs, which have not settled (settled at ff_cold near -15 dBm in: 1.2 uA) | 18.37 | 21.22 | 44.02 | 3.26 | p1db_tx |
| Off RX1 greatest VBE, V | transmit, up to -5 dBm in | 0.74 | 0.71 | 0.64 | 0.85 | p1db_tx |
| Off RX1 least VBE, V | transmit, up to -5 dBm in | -0.78 | -0.70 | -0.63 | -0.90 | p1db_tx |
| RX2 peak VCE, V | receive, up to -17 dBm in | 2.05 | 1.83 | 1.74 | 2.36 | p1db_rx |
| RX1 VBE range, V | receive, up to -17 dBm in | 0.85 to 0.89 | 0.90 to 0.94 | 0.81 to 0.86 | 0.87 to 0.91 | p1db_rx |
| Off TX2 VBE range, mV | receive, up to -17 dBm in | -60 to +59 | -52 to +52 | -49 to +49 | -71 to +69 | p1db_rx |
| Off TX1 VBE range, mV | receive, up to -17 dBm in | -332 to +330 | -284 to +270 | -250 to +234 | -390 to +425 | p1db_rx |
| Off TX2 VBE range, mV | receive, -40 dBm tones | -4 to +5 | -4 to +6 | -3 to +6 | -5 to +5 | function |

TX2's collector swings past BVCEO at full drive, and TX2 is driven into avalanche at ff_cold near -15 dBm in. Once its bias settles its DC base current falls to 1.2 uA there, most of it taken by avalanche current (20 ns runs, design notes). Held 20 ns, the transmit output settles at every level run: within 0.0033 dB over 1 ns windows from 10 to 20 ns at six levels from -15 to -13 dBm at ff_cold (hold_tx, CI), and within 0.012 dB from -16 to -5 dBm in 1 dB steps at the four corners and the four crossings (`make hold-sweep` at 974f449). Whether that swing is safe over the product's life is for the kit's reliability rules. The transmit P1dB at ff_cold relies on the kit's transistor model beyond its fitted range. At ff_cold the off RX1 reaches 0.85 V on the peaks of the transmit swing. Its coupling cap is sized to keep it there: at 251 fF it reached 0.91 to 0.94 V, conducted into M and set the transmit output cycling (design notes). In receive, RX2's collector reaches 2.36 V at ff_cold at the top level of p1db_rx, 5 dB past the input P1dB, which is past BVCEO as TX2's is in transmit. The off TX2's base swings by at most 71 mV there, because its tap divides the swing at M, while the off TX1, whose base follows B, swings by up to 0.43 V, under its VBE at the bias of an on stage. The receive compression bench reads the last 1 ns of 3 ns transients at -40, -25, -22, -19.5 and -17 dBm, at a 1 ps step, which reads the input P1dB about 0.17 dB higher than 0.5 ps at tt (design notes).

## Production trim

`make trim` ran the trim search on the extracted core at each corner with 100 fixed mismatch seeds (signoff's samples 1 to 100), starting 2026-12-24 19:06 UTC at commit 5300d0f, before the input network change of commit 974f449, which moved caps and coils of the RF path only, so the DC bias differs only by the coils' series resistance (the 8-sample trim rows of the CI run of 974f449 give -1.49% to +1.24% after trim; the 100-sample run was not repeated), with 4 jobs on this 8-core machine beside other simulations. It took 52 min 15 s of wall time and 156 min 38 s of CPU, about 23 s of CPU a search. All 400 searches ended inside the window. No sample failed, and none ended at code 0 or 31.

| Corner | Samples | Failed | Error before trim, % | Mean | Sigma | Error after trim, % | Mean | Sigma | Codes |
|---|---|---|---|---|---|---|---|---|---|
| tt | 100 | 0 | -9.9 to +6.1 | -1.28 | 3.68 | -1.26 to +1.25 | +0.05 | 0.69 | 8 to 15 |
| ss_cold | 100 | 0 | -11.4 to +4.9 | -2.45 | 3.67 | -1.30 to +1.16 | -0.05 | 0.70 | 7 to 15 |
| ss_hot | 100 | 0 | -11.9 to +2.7 | -3.80 | 3.15 | -1.29 to +1.36 | +0.05 | 0.74 | 6 to 14 |
| ff_cold | 100 | 0 | -9.0 to +9.7 | +0.97 | 4.42 | -1.30 to +1.31 | +0.07 | 0.72 | 9 to 17 |
| all | 400 | 0 | -11.9 to +9.7 | -1.64 | 4.13 | -1.30 to +1.36 | +0.03 | 0.71 | 6 to 17 |

The error is against 12.8 mA, before trim at code 13. The sigmas are sample standard deviations.

Every corner's mean before trim lies within 3.8% of the target. Code 0 reaches -28.6% at ss_hot and -31.9% to -34.4% elsewhere (bias_block), which is 12 points or more beyond the mean less 4 sigma (-16.0% to -17.1%). Before the input mirror's cascodes (commit a5e36fb) the slow corners sat about 10% low and code 0 only just covered the mean less 4 sigma there (design notes).

![trim spread](giadu_trim.png)

## Layout

![giadu_core](giadu_core_layout.png)

The core is 200 x 198 um (0.0396 mm2), drawn by layout/giadu_core.py. `signoff run signoff/giadu_core.toml` gives zero DRC errors and an LVS match. ANT is on the west edge and TRX on the east, the coil taps on the north edge and the bias block along the south edge.

## Verilog-A model

model/giadu.va is a behavioural model of the whole macro with the same pins. Each forward path is two second-order band-pass sections in cascade ahead of a tanh output limit. Each port, in each mode, is a parallel G, C and 1/L with a series R, L and C to VSS. A reverse admittance gives the off-direction gain, the input noise current has a white part and a band-pass part, a direction selector has a first-order lag, and the supply current follows the code through QREF = IREF / (1 + a x code).

To use it:

1. `make model` compiles it with OpenVAF into build/model/giadu.osdi.
2. Run the model bench at the wanted corner, `signoff sim signoff/giadu.toml model --corner tt`. It simulates the transistors, fits the parameters and writes them to params.inc in its run folder (build/signoff/giadu.sim.model/spec/model/tt/).
3. In the deck, load the model with `pre_osdi build/model/giadu.osdi` in the .control section, include params.inc (a `.model giadu_fit giadu (...)` card) and place `Ndut ANT TRX DIR TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 IREF VDD VSS giadu_fit`.

All small-signal parameters of a mode are fitted together to the four S-parameters from 21 to 27 GHz, with points every GHz from 15 to 35 GHz at a lower weight, and the forward gain is then matched exactly at 24 GHz. The noise is fitted to the NF over 22 to 26 GHz in each direction. Receive compression, transmit noise and transmit supply current against code are each fitted from a transistor run of their own: receive 3 ns transients at -40, -25, -20 and -15 dBm (2 ps step), a transmit .noise run from TRX to ANT, and operating points with DIR high at codes 0, 13 and 31.

Largest difference in dB between the model and the transistors from 22 to 26 GHz, with its frequency in GHz, from the model bench in the CI run of commit 974f449:

| Figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| Receive S21 (the specification's 1 dB row) | 0.25 (22.5) | 0.06 (23) | 0.11 (25.25) | 0.11 (22.5) |
| Transmit S21 | 0.12 (22.5) | 0.11 (25.5) | 0.12 (25.5) | 0.15 (22) |
| Receive S11 (ANT) | 0.42 (25.25) | 0.17 (25.75) | 0.38 (23.75) | 0.46 (22.5) |
| Receive S22 (TRX) | 0.41 (26) | 0.11 (26) | 0.31 (24.5) | 0.64 (23.25) |
| Transmit S11 (ANT) | 0.88 (22.5) | 0.47 (22) | 0.53 (22) | 0.88 (22) |
| Transmit S22 (TRX) | 0.20 (22) | 0.31 (23) | 0.37 (23) | 0.64 (23.5) |
| Receive NF | 0.03 (26) | 0.08 (26) | 0.12 (26) | 0.01 (26) |
| Transmit NF | 0.30 (26) | 0.61 (22) | 0.72 (22) | 0.11 (26) |

The fitted figures against the transistors' own, same runs:

| Figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| Receive input P1dB, transistors, dBm | -19.38 | -18.43 | -17.99 | -22.18 |
| Model error, dB | 0.25 | 0.41 | 0.54 | 0.30 |
| Transmit output P1dB, transistors, dBm | 5.68 | 4.75 | 3.34 | 6.97 |
| Model error, dB | 0.03 | 0.04 | 0.03 | 0.07 |
| Transmit NF at 24 GHz, transistors, dB | 7.52 | 7.93 | 9.50 | 6.13 |
| Model error, dB | 0.13 | 0.22 | 0.26 | 0.02 |
| Transmit current at codes 0, 13, 31, model error, % | 0.04, 0.15, 0.14 | 0.03, 0.11, 0.10 | 0.11, 0.36, 0.29 | 0.03, 0.13, 0.12 |
| Receive current at code 13, model error, % | 0.00 | 0.00 | 0.00 | 0.00 |
| Direction lag, transistors, ns | 9.29 | 10.61 | 8.44 | 10.15 |
| Model error, ns | 0.02 | 0.06 | 0.00 | 0.04 |

The model bench's receive transients run at a 2 ps step, which reads the input P1dB about 0.4 dB higher than p1db_rx's 1 ps, so its transistor figure is not the p1db_rx row's. From 15 to 35 GHz the model's S21 stayed within 3.2 dB of the transistors' in the model bench runs at commit a742d43, on the core before the input mirror's cascodes. The NF is fitted only from 22 to 26 GHz, and outside that band the model's noise falls back towards its white part while the transistors' NF rises.

The model's own rows bound its absolute figures at every corner: receive gain at least 12 dB (17.96 dB at ss_hot), output P1dB at least 0 dBm (3.37 dBm at ss_hot) and NF at most 4.5 dB (4.29 dB at ss_hot). A slipped decimal in LE (910 pH) is the planted circuit fault that the receive gain row catches.

Records too long for CI come from the model at tt (giadu.records on the model bench run at tt of the CI run of 974f449, into build/records): the compression curve over 30 levels from -40 to +5 dBm, S-parameters and NF from 18 to 30 GHz, and six DIR edges with tones on.

## Not simulated

- Wire resistance and inductance inside the core. The extraction is capacitance only. The coil routes are counted in the coil values. The 10 to 18 pH along the node bars to the far branches are in no CI figure. A review run with them inserted in the extracted netlist moved receive S21 by -0.17 dB and transmit S21 by +0.36 dB at ss_hot (doc/design_review.rst, RV-13).
- Periodic noise. ngspice has no periodic noise analysis, and the macro has no clock, so the NF is from .noise at the DC operating point.
- The coils beyond their lumped model with Q = 15, the pads and the package.
- Temperatures outside -20 to 85 C and supplies outside 1.14 to 1.26 V, except the crossing runs in doc/design_review.rst.
- Mismatch in any bench other than the trim search.
- Receive compression in the model beyond its fit: the model's receive limit is fitted to the input P1dB only.
