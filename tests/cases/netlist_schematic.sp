* Two-level core in the form of the schematic cells: the base resistor of the
* second stage sits inside its own subcircuit.
.subckt stage IN OUT BIAS VSS
XCC IN base cap_cmim w=10u l=10u        ; coupling cap
XRB BIAS base VSS rppd w=0.5u l=4.98u
XRS IN base VSS rppd w=16u
+ l=0.5u
XQ1 OUT base VSS VSS npn13G2 Nx=1
.ends stage

.subckt giadu_core ANT TRX A VSS
Xtx1 TRX A btx VSS stage
Xtx2 A ANT btx VSS stage
XRL btx top VSS rppd w=0.5u l=2u
.ends giadu_core
