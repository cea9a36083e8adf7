.include coil.sp
.include wilkinson.sp

.subckt combiner COM P0 P1 P2 P3 VSS
XW0 COM half0 half1 VSS wilkinson
XW1 half0 P0 P1 VSS wilkinson
XW2 half1 P2 P3 VSS wilkinson

* COILS
XL0A COM half0 coil l=469p
XL0B COM half1 coil l=469p
XL1A half0 P0 coil l=469p
XL1B half0 P1 coil l=469p
XL2A half1 P2 coil l=469p
XL2B half1 P3 coil l=469p
.ends combiner
