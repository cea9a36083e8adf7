.include giadu_core.sp
.include coil.sp

.subckt giadu ANT TRX DIR TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 IREF VDD VSS
Xcore ANT TRX A M B E1 DIR TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 IREF VDD VSS giadu_core
Xcoils A M B E1 VDD VSS giadu_coils
.ends giadu

* COILS, outside the core
* The benches place the core and this set side by side, so that probes of
* the drawn core's inner nets resolve.
.subckt giadu_coils A M B E1 VDD VSS
XLA A VDD coil l=260p
XLM M VDD coil l=149p
XLB B VDD coil l=351p
XLE E1 VSS coil l=91p
.ends giadu_coils
