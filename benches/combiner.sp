Giadu tile combiner S-parameters, 22 to 26 GHz
.include ../cells/combiner.sp

* PORTS
.param e0=1 e1=0 e2=0 e3=0 e4=0
Vpcom srccom 0 dc 0 ac {e0}
Rpcom srccom com 50
Vpp0 srcp0 0 dc 0 ac {e1}
Rpp0 srcp0 p0 50
Vpp1 srcp1 0 dc 0 ac {e2}
Rpp1 srcp1 p1 50
Vpp2 srcp2 0 dc 0 ac {e3}
Rpp2 srcp2 p2 50
Vpp3 srcp3 0 dc 0 ac {e4}
Rpp3 srcp3 p3 50

Xcombiner com p0 p1 p2 p3 0 combiner

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 17 22e9 26e9
wrdata sp_com.txt v(com) i(vpcom) v(p0) i(vpp0) v(p1) i(vpp1) v(p2) i(vpp2) v(p3) i(vpp3)
alterparam e0=0
alterparam e1=1
reset
ac lin 17 22e9 26e9
wrdata sp_p0.txt v(com) i(vpcom) v(p0) i(vpp0) v(p1) i(vpp1) v(p2) i(vpp2) v(p3) i(vpp3)
alterparam e1=0
alterparam e2=1
reset
ac lin 17 22e9 26e9
wrdata sp_p1.txt v(com) i(vpcom) v(p0) i(vpp0) v(p1) i(vpp1) v(p2) i(vpp2) v(p3) i(vpp3)
alterparam e2=0
alterparam e3=1
reset
ac lin 17 22e9 26e9
wrdata sp_p2.txt v(com) i(vpcom) v(p0) i(vpp0) v(p1) i(vpp1) v(p2) i(vpp2) v(p3) i(vpp3)
alterparam e3=0
alterparam e4=1
reset
ac lin 17 22e9 26e9
wrdata sp_p3.txt v(com) i(vpcom) v(p0) i(vpp0) v(p1) i(vpp1) v(p2) i(vpp2) v(p3) i(vpp3)
.endc
.end
