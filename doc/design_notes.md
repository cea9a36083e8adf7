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
