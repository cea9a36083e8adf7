Giadu whole-macro transient, direction toggled in both orders
.include drive.inc

* DIRECTION, two records: A starts in receive, B in transmit
.param dir0=0
Vdir dirsrc 0 PWL(0 {vdd*dir0} 64n {vdd*dir0} 64.1n {vdd*(1-dir0)} 128n {vdd*(1-dir0)} 128.1n {vdd*dir0})

* TONES, -40 dBm available at each port
Vtant srcant 0 dc 0 sin(0 6.32m 24e9)
Rtant srcant ant 50
Vttrx srctrx 0 dc 0 sin(0 6.32m 24.25e9)
Rttrx srctrx trx 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1p 192n 0 2p
wrdata function_a.txt v(dir) v(ant) v(trx) v(xcore.xrx1.base) v(xcore.xtx2.base)
alterparam dir0=1
reset
tran 1p 192n 0 2p
wrdata function_b.txt v(dir) v(ant) v(trx) v(xcore.xrx1.base) v(xcore.xtx2.base)
.endc
.end
