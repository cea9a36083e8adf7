.subckt phase_45 IN OUT TAP1 TAP2 G1 G2 VB VSS

* PORT SHUNTS
XCF1 IN VSS cap_cmim w=10.39u l=10.39u         ; 164 fF
XCF2 OUT VSS cap_cmim w=10.39u l=10.39u

* SWITCHED SHUNTS
* Each branch is a coil from its port to TAP, a block and a switch. An on
* switch leaves the branch inductive and an off one leaves it capacitive, so
* the step is set by the coil and Coff and hardly moves with the MIM corner.
* The switches are on in the reference state. An off drain swings about 1.4
* times the incident wave, more than in the other small sections.
XCB1 TAP1 D1 cap_cmim w=18.20u l=18.20u        ; 500 fF block
XM1 D1 G1 VSS VSS sg13_lv_nmos w=56u l=0.13u ng=14 as=11.84p ad=10.64p ps=69.92u pd=61.32u  ; 23 fF off
XRD1 D1 VB VSS rppd w=0.5u l=19.42u b=0        ; 10 kohm drain bias
XCB2 TAP2 D2 cap_cmim w=18.20u l=18.20u
XM2 D2 G2 VSS VSS sg13_lv_nmos w=56u l=0.13u ng=14 as=11.84p ad=10.64p ps=69.92u pd=61.32u
XRD2 D2 VB VSS rppd w=0.5u l=19.42u b=0
.ends phase_45
