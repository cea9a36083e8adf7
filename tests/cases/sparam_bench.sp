S-parameter sweeps of a test network between ANT and TRX
.include dut.sp
.param e1=1 e2=0
Vpant srcant 0 dc 0 ac {e1}
Rpant srcant ant 50
Vptrx srctrx 0 dc 0 ac {e2}
Rptrx srctrx trx 50
Xdut ant trx dut
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 119 1e9 60e9
wrdata sp_ant.txt v(ant) i(vpant) v(trx) i(vptrx)
alterparam e1=0
alterparam e2=1
reset
ac lin 119 1e9 60e9
wrdata sp_trx.txt v(ant) i(vpant) v(trx) i(vptrx)
.endc
.end
