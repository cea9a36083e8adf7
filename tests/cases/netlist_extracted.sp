* giadu_core, in the flat form of an extraction
.subckt giadu_core ANT TRX A VSS
X0 A xtx1_base VSS VSS npn13G2 Nx=1
X7 ANT xtx2_base VSS VSS npn13G2 Nx=1
X12 btx xtx1_base VSS rppd l=4.98u w=0.5u b=0
X198 xtx2_base btx VSS rppd l=4.98u w=0.5u b=0
X201 btx top VSS rppd l=2u w=0.5u b=0
.ends
