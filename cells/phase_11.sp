.subckt phase_11 IN OUT G1 G2 VB VSS

* PORT SHUNTS
XCF1 IN VSS cap_cmim w=7.39u l=7.39u           ; 83 fF, sets the reference lag with the series coil
XCF2 OUT VSS cap_cmim w=7.39u l=7.39u

* SWITCHED SHUNTS
* An on switch adds its 38 fF block to each port shunt, which lags the
* section by 11.25 degrees and keeps both states matched.
XCB1 IN D1 cap_cmim w=4.99u l=4.99u            ; 38 fF block
XM1 D1 G1 VSS VSS sg13_lv_nmos w=56u l=0.13u ng=14 as=11.84p ad=10.64p ps=69.92u pd=61.32u  ; 23 fF off, near the block
XRD1 D1 VB VSS rppd w=0.5u l=19.42u b=0        ; 10 kohm drain bias
XCB2 OUT D2 cap_cmim w=4.99u l=4.99u
XM2 D2 G2 VSS VSS sg13_lv_nmos w=56u l=0.13u ng=14 as=11.84p ad=10.64p ps=69.92u pd=61.32u
XRD2 D2 VB VSS rppd w=0.5u l=19.42u b=0
.ends phase_11
