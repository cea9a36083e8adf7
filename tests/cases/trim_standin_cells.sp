* stand-in cells for the trim bench: 7.8 mA, plus 0.3 mA for each LSB below code 31,
* and each bit settles with a 10 ns time constant
.subckt trimbit VDD TRIM VSS
.param gm=0.25m
Rfilter TRIM slow 10k
Cfilter slow VSS 1p
G1 VDD VSS VDD slow {gm}
.ends trimbit

.subckt giadu_core TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 IREF VDD VSS
R0 VDD VSS 153.846154
XB0 VDD TRIM0 VSS trimbit gm=0.25m
XB1 VDD TRIM1 VSS trimbit gm=0.5m
XB2 VDD TRIM2 VSS trimbit gm=1m
XB3 VDD TRIM3 VSS trimbit gm=2m
XB4 VDD TRIM4 VSS trimbit gm=4m
RIREF IREF VSS 1k
.ends giadu_core
