Phase shifter compression in place, driving the macro's TRX port in transmit
.include ../cells/element.sp
.include reference.inc

* SUPPLY AND REFERENCE
Vdd VDD 0 {vdd}
Vrefsup refsup 0 {vdd}
Iref refsup IREF {iref}
Rrefout refsup IREF 100k

* CONTROL LINES
* Transmit, trim code 13, EN high, the lossiest state of phase_states at tt
* (code 19)
Vdir dirsrc 0 {vdd}
Ven ensrc 0 {vdd}
Vph4 ph4src 0 {vdd}
Vph3 ph3src 0 0
Vph2 ph2src 0 0
Vph1 ph1src 0 {vdd}
Vph0 ph0src 0 {vdd}
Vtrim4 t4src 0 0
Vtrim3 t3src 0 {vdd}
Vtrim2 t2src 0 {vdd}
Vtrim1 t1src 0 0
Vtrim0 t0src 0 {vdd}
Rdir dirsrc DIR 1k
Ren ensrc EN 1k
Rph4 ph4src PH4 1k
Rph3 ph3src PH3 1k
Rph2 ph2src PH2 1k
Rph1 ph1src PH1 1k
Rph0 ph0src PH0 1k
Rtrim4 t4src TRIM4 1k
Rtrim3 t3src TRIM3 1k
Rtrim2 t2src TRIM2 1k
Rtrim1 t1src TRIM1 1k
Rtrim0 t0src TRIM0 1k

* SOURCE AT THE SHIFTER, LOAD AT ANT
.param pin_dbm=-20
Vsrc src 0 dc 0 sin(0 {sqrt(8*50*1e-3*10**(pin_dbm/10))} 24e9)
Rsrc src p 50
Rload ant 0 50
Xelement ant p DIR EN PH4 PH3 PH2 PH1 PH0 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 IREF VDD 0 element

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(src) v(p) v(xelement.trx)
let level = 0
foreach pin -20 -6 0 4 8
  alterparam pin_dbm = $pin
  reset
  tran 1p 3n 0 1p
  let shifter_in = v(p)
  let shifter_out = v(xelement.trx)
  let level = level + 1
  wrdata p1db_{$&level}.txt v(src) shifter_in shifter_out
end
.endc
.end
