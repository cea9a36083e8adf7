* TEST NETWORKS

* matched 6 dB T pad
.param pad_k={10**(6/20)}
.subckt pad6 a b
R1 a mid {50*(pad_k-1)/(pad_k+1)}
R2 mid b {50*(pad_k-1)/(pad_k+1)}
R3 mid 0 {100*pad_k/(pad_k*pad_k-1)}
.ends pad6

* asymmetric T pad
.subckt tpad a b
R1 a mid 30
R2 mid b 10
R3 mid 0 200
.ends tpad

* Each port is a 50 ohm Thevenin source driven by the other port's voltage, and
* a matched line of 45 degrees at 24 GHz turns port b's reference plane.
.subckt active a b
Ry a y 50
Ey y 0 n 0 0.2
Ex x 0 a 0 -4
Rx x n 50
T1 n 0 b 0 z0=50 td={1/(8*24e9)}
.ends active
