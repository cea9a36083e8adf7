.include coil.sp
.include phase_shifter_core.sp

.subckt phase_shifter IN OUT PH4 PH3 PH2 PH1 PH0 EN VDD VSS
Xcore IN OUT N1 N2 N3 N4 TAP45A TAP45B LAG90A LAG90B LEAD90A LEAD90B LAG180 LEAD180 SHUNT180
+ PH4 PH3 PH2 PH1 PH0 EN VDD VSS phase_shifter_core

* COILS, outside the core
XL11 IN N1 coil l=318.9p
XL22 N1 N2 coil l=287.8p
XL45 N2 N3 coil l=307.5p
XL45TAP1 N2 TAP45A coil l=626.1p
XL45TAP2 N3 TAP45B coil l=626.1p
XL90LAG1 N3 LAG90A coil l=528.4p
XL90LAG2 LAG90A LAG90B coil l=863.7p
XL90LAG3 LAG90B N4 coil l=528.4p
XL90LEAD1 N3 LEAD90A coil l=591.7p
XL90LEAD2 LEAD90B N4 coil l=591.7p
XL180LAG1 N4 LAG180 coil l=653.8p
XL180LAG2 LAG180 OUT coil l=653.8p
XL180LEAD N4 LEAD180 coil l=571.0p
XL180SHUNT SHUNT180 VSS coil l=542.3p
.ends phase_shifter
