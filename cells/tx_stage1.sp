.subckt tx_stage1 IN OUT BIAS VSS
* INPUT BRANCH
XCC IN feed cap_cmim w=6.9u l=6.9u            ; 73 fF, light load on B in receive
XRS feed base VSS rppd w=8u l=0.5u            ; 25 ohm, damps the M-B loop, off in receive
XCT base VSS cap_cmim w=7u l=7u               ; 75 fF tap, less off swing at M
XRB BIAS base VSS rppd w=0.5u l=15.48u        ; 8 kohm, 32 kohm per emitter

* DEVICE, 4 single-emitter instances at 1 mA each
XQ1 OUT base VSS VSS npn13G2 Nx=1
XQ2 OUT base VSS VSS npn13G2 Nx=1
XQ3 OUT base VSS VSS npn13G2 Nx=1
XQ4 OUT base VSS VSS npn13G2 Nx=1
.ends tx_stage1
