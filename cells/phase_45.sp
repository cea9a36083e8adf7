.subckt phase_45 IN OUT G1 G2 VB VSS

* SWITCHED SHUNTS
* The off branch alone is the reference state's port shunt, so the section
* has no fixed capacitor.
XCB1 IN D1 cap_cmim w=11.12u l=11.12u          ; 187 fF block, sets the 45 degree step
XM1 D1 G1 VSS VSS sg13_lv_nmos w=336u l=0.13u ng=84 as=65.04p ad=63.84p ps=376.5u pd=367.9u  ; 137 fF off, 79 fF branch
XRD1 D1 VB VSS rppd w=0.5u l=19.42u b=0        ; 10 kohm drain bias
XCB2 OUT D2 cap_cmim w=11.12u l=11.12u
XM2 D2 G2 VSS VSS sg13_lv_nmos w=336u l=0.13u ng=84 as=65.04p ad=63.84p ps=376.5u pd=367.9u
XRD2 D2 VB VSS rppd w=0.5u l=19.42u b=0
.ends phase_45
