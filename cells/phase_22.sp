.subckt phase_22 IN OUT G1 G2 VB VSS

* PORT SHUNTS
XCF1 IN VSS cap_cmim w=4.92u l=4.92u           ; 37 fF, sets the reference lag with the series coil
XCF2 OUT VSS cap_cmim w=4.92u l=4.92u

* SWITCHED SHUNTS
XCB1 IN D1 cap_cmim w=8.92u l=8.92u            ; 121 fF block, sets the 22.5 degree step
XM1 D1 G1 VSS VSS sg13_lv_nmos w=312u l=0.13u ng=78 as=60.48p ad=59.28p ps=350.2u pd=341.6u  ; 127 fF off, halves the drain swing
XRD1 D1 VB VSS rppd w=0.5u l=19.42u b=0        ; 10 kohm drain bias
XCB2 OUT D2 cap_cmim w=8.92u l=8.92u
XM2 D2 G2 VSS VSS sg13_lv_nmos w=312u l=0.13u ng=78 as=60.48p ad=59.28p ps=350.2u pd=341.6u
XRD2 D2 VB VSS rppd w=0.5u l=19.42u b=0
.ends phase_22
