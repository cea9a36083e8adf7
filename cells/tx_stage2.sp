.subckt tx_stage2 IN OUT BIAS VSS
* INPUT BRANCH
* The tap sits ahead of RS, so the off stage's divider is lossless at M in
* receive, and RS carries only the base current there.
XCC IN feed cap_cmim w=10.87u l=10.87u        ; 179 fF
XCT feed VSS cap_cmim w=19.34u l=19.34u       ; 564 fF tap, keeps the off Cbc swing small
XRS feed base VSS rppd w=16.5u l=0.5u         ; 12 ohm, damps the A-M loop
XRB BIAS base VSS rppd w=0.5u l=4.98u         ; 2.7 kohm, 32 kohm per emitter

* DEVICE, 12 single-emitter instances at 1 mA each
XQ1 OUT base VSS VSS npn13G2 Nx=1
XQ2 OUT base VSS VSS npn13G2 Nx=1
XQ3 OUT base VSS VSS npn13G2 Nx=1
XQ4 OUT base VSS VSS npn13G2 Nx=1
XQ5 OUT base VSS VSS npn13G2 Nx=1
XQ6 OUT base VSS VSS npn13G2 Nx=1
XQ7 OUT base VSS VSS npn13G2 Nx=1
XQ8 OUT base VSS VSS npn13G2 Nx=1
XQ9 OUT base VSS VSS npn13G2 Nx=1
XQ10 OUT base VSS VSS npn13G2 Nx=1
XQ11 OUT base VSS VSS npn13G2 Nx=1
XQ12 OUT base VSS VSS npn13G2 Nx=1
.ends tx_stage2
