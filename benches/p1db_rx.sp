Giadu receive input compression, five 3 ns transients at 24 GHz
.include drive.inc
Vdir dirsrc 0 0

* SOURCE AT ANT, LOAD AT TRX
.param pin_dbm=-40
Vsrc src 0 dc 0 sin(0 {sqrt(8*50*1e-3*10**(pin_dbm/10))} 24e9)
Rsrc src ant 50
Rload trx 0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(src) v(trx) v(b) v(e1) v(xcore.xrx1.base) v(xcore.xtx2.base) v(xcore.xtx1.base)
let level = 0

* The largest step is 1 ps, twice p1db_tx's, to halve the cost. At tt it reads
* the input P1dB 0.17 dB higher than a 0.5 ps step does.
foreach pin -40 -25 -22 -19.5 -17
  alterparam pin_dbm = $pin
  reset
  tran 1p 3n 0 1p
  let rx1_vbe = v(xcore.xrx1.base) - v(e1)
  let rx2_vce = v(b)
  let tx2_vbe = v(xcore.xtx2.base)
  let tx1_vbe = v(xcore.xtx1.base)
  let level = level + 1
  wrdata p1db_{$&level}.txt v(src) v(trx) rx1_vbe rx2_vce tx2_vbe tx1_vbe
end
.endc
.end
