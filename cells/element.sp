.include giadu.sp
.include phase_shifter.sp

.subckt element ANT P DIR EN PH4 PH3 PH2 PH1 PH0 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 IREF VDD VSS
Xamp ANT TRX DIR TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 IREF VDD VSS giadu
Xshift TRX P PH4 PH3 PH2 PH1 PH0 EN VDD VSS phase_shifter
.ends element
