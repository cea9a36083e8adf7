.subckt rx_stage2 IN OUT BIAS VSS
* INPUT BRANCH
XCC IN feed cap_cmim w=10.56u l=10.56u        ; 169 fF
XRS feed base VSS rppd w=9u l=0.5u            ; 22 ohm, damps the M-B loop
XCT base VSS cap_cmim w=6.11u l=6.11u         ; 57 fF tap, divides the off swing
XRB BIAS base VSS rppd w=0.5u l=15.48u        ; 8 kohm, 32 kohm per emitter

* DEVICE, 4 single-emitter instances at 1 mA each
XQ1 OUT base VSS VSS npn13G2 Nx=1
XQ2 OUT base VSS VSS npn13G2 Nx=1
XQ3 OUT base VSS VSS npn13G2 Nx=1
XQ4 OUT base VSS VSS npn13G2 Nx=1
.ends rx_stage2
