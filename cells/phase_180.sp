.subckt phase_180 IN OUT LAG LEAD SHUNT GLAG GLEAD VB VSS

* SHARED NODES
XCIN IN VSS cap_cmim w=10.32u l=10.32u         ; 162 fF, both paths' first pi shunts
XCOUT OUT VSS cap_cmim w=6.67u l=6.67u         ; 68 fF, the lagging path's last pi shunt

* LAGGING PATH
* Two low-pass pi sections through LAG. Shorting LAG turns the path into
* an open at both ends.
XCLAG LAG VSS cap_cmim w=3.59u l=3.59u         ; 20 fF, tops up the off switch
XCBA LAG DA cap_cmim w=16.81u l=16.81u         ; 426 fF block
XMA DA GLAG VSS VSS sg13_lv_nmos w=384u l=0.13u ng=96 as=74.16p ad=72.96p ps=429.1u pd=420.5u  ; 1.6 ohm on, 156 fF off
XRDA DA VB VSS rppd w=0.5u l=19.42u b=0        ; 10 kohm drain bias

* LEADING PATH
* A low-pass pi into LEAD, then a high-pass T (series caps, shunt coil at
* SHUNT) into OUT.
XCS1 LEAD SHUNT cap_cmim w=9.09u l=9.09u       ; 125 fF
XCS2 SHUNT OUT cap_cmim w=6.83u l=6.83u        ; 71 fF
XCBB LEAD DB cap_cmim w=18.06u l=18.06u        ; 492 fF block
XMB DB GLEAD VSS VSS sg13_lv_nmos w=256u l=0.13u ng=64 as=49.84p ad=48.64p ps=288.9u pd=280.3u  ; 104 fF off is the node's shunt
XRDB DB VB VSS rppd w=0.5u l=19.42u b=0
.ends phase_180
