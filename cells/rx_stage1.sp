.subckt rx_stage1 IN OUT E BIAS VSS
* INPUT BRANCH
XCC IN base cap_cmim w=10u l=10u              ; 150 fF, keeps the off base below turn-on under TX2's swing at A
XRB BIAS base VSS rppd w=0.5u l=10.22u        ; 5.3 kohm, 32 kohm per emitter

* DEVICE, 6 single-emitter instances at 1 mA each
XQ1 OUT base E VSS npn13G2 Nx=1
XQ2 OUT base E VSS npn13G2 Nx=1
XQ3 OUT base E VSS npn13G2 Nx=1
XQ4 OUT base E VSS npn13G2 Nx=1
XQ5 OUT base E VSS npn13G2 Nx=1
XQ6 OUT base E VSS npn13G2 Nx=1
.ends rx_stage1
