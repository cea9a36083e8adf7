Giadu transmit output compression, five 3 ns transients at 24 GHz
.include drive.inc
Vdir dirsrc 0 {vdd}

* SOURCE AT TRX, LOAD AT ANT
.param pin_dbm=-40
Vsrc src 0 dc 0 sin(0 {sqrt(8*50*1e-3*10**(pin_dbm/10))} 24e9)
Rsrc src trx 50
Rload ant 0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(src) v(ant) v(a) v(xcore.xrx1.base) v(e1) v(xcore.btx) v(xcore.xtx2.base)
let level = 0

* RESISTOR VALUES
* TX2's DC base current flows only through its base resistor, which the post
* script finds in the simulated netlist and reads here at the corner.
op
show n : r_dc > resistors.txt

* The largest step is 1 ps, as in p1db_rx, which halves the bench's cost. The
* model bench's transistor run read the output P1dB 0.05 dB higher at tt than
* with 0.5 ps.
foreach pin -40 -20 -15 -10 -5
  alterparam pin_dbm = $pin
  reset
  tran 1p 3n 0 1p
  let tx2_vce = v(a)
  let tx2_rb_v = v(xcore.btx) - v(xcore.xtx2.base)
  let rx1_vbe = v(xcore.xrx1.base) - v(e1)
  let level = level + 1
  wrdata p1db_{$&level}.txt v(src) v(ant) tx2_vce tx2_rb_v rx1_vbe
end
.endc
.end
