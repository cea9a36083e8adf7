.subckt phase_90 IN OUT LAG1 LAG2 LEAD1 LEAD2 GLAG1 GLAG2 GLEAD1 GLEAD2 VB VSS

* SHARED NODES
XCIN IN VSS cap_cmim w=8.49u l=8.49u           ; 109 fF, with the paths' first coils
XCOUT OUT VSS cap_cmim w=8.49u l=8.49u

* LAGGING PATH
* Three coils from IN to OUT through LAG1 and LAG2. With both switches on,
* each shorted node turns the path into an open at the shared node beside
* it.
XCBA1 LAG1 DA1 cap_cmim w=18.28u l=18.28u      ; 504 fF block, a good short when on
XMA1 DA1 GLAG1 VSS VSS sg13_lv_nmos w=344u l=0.13u ng=86 as=66.56p ad=65.36p ps=385.3u pd=376.7u  ; 140 fF off is the node's shunt
XRDA1 DA1 VB VSS rppd w=0.5u l=19.42u b=0      ; 10 kohm drain bias
XCBA2 LAG2 DA2 cap_cmim w=18.28u l=18.28u
XMA2 DA2 GLAG2 VSS VSS sg13_lv_nmos w=344u l=0.13u ng=86 as=66.56p ad=65.36p ps=385.3u pd=376.7u
XRDA2 DA2 VB VSS rppd w=0.5u l=19.42u b=0

* LEADING PATH
XCS LEAD1 LEAD2 cap_cmim w=18.31u l=18.31u     ; 506 fF series, the high-pass step
* The small blocks leave the on switches a reactance that the shared nodes'
* match takes in, and halve the swing at the drains, since LEAD1 and LEAD2
* swing 1.8 times the incident wave.
XCBB1 LEAD1 DB1 cap_cmim w=8.67u l=8.67u       ; 114 fF block
XMB1 DB1 GLEAD1 VSS VSS sg13_lv_nmos w=272u l=0.13u ng=68 as=52.88p ad=51.68p ps=306.4u pd=297.8u  ; 111 fF off
XRDB1 DB1 VB VSS rppd w=0.5u l=19.42u b=0
XCBB2 LEAD2 DB2 cap_cmim w=8.67u l=8.67u
XMB2 DB2 GLEAD2 VSS VSS sg13_lv_nmos w=272u l=0.13u ng=68 as=52.88p ad=51.68p ps=306.4u pd=297.8u
XRDB2 DB2 VB VSS rppd w=0.5u l=19.42u b=0
.ends phase_90
