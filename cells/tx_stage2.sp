.subckt tx_stage2 IN OUT BIAS VSS
* INPUT BRANCH
XCC IN feed cap_cmim w=10.87u l=10.87u        ; 179 fF
XRS feed base VSS rppd w=16.5u l=0.5u         ; 12 ohm, damps the A-M loop
XCT base VSS cap_cmim w=19.34u l=19.34u       ; 564 fF tap, keeps the off Cbc swing small
XRB BIAS base VSS rppd w=0.5u l=4.98u         ; 2.7 kohm, 32 kohm per emitter
XWB base VSS cparasitic c=3f

* DEVICE, 12 emitters at 1 mA each
XQ1 OUT base VSS VSS npn13G2 Nx=4
XQ2 OUT base VSS VSS npn13G2 Nx=4
XQ3 OUT base VSS VSS npn13G2 Nx=4
.ends tx_stage2
