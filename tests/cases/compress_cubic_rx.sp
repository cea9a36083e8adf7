Cubic receive compression y = a1 x - a3 x^3 at five drive levels, source at ANT
.param pin_dbm=-18 a1=4 a3=29
Vsrc src 0 dc 0 sin(0 {sqrt(8*50*1e-3*10**(pin_dbm/10))} 24e9)
Rsrc src ant 50
Rin ant 0 50
Bamp trx 0 v = {a1}*v(src) - {a3}*v(src)*v(src)*v(src)
Rload trx 0 50
.options reltol=1e-6 vntol=1e-9
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.5p 3n 0 0.5p
let tx2_vbe = 0.05 * v(src)
wrdata p1db_1.txt v(src) v(trx) tx2_vbe
alterparam pin_dbm=-38
reset
tran 0.5p 3n 0 0.5p
let tx2_vbe = 0.05 * v(src)
wrdata p1db_2.txt v(src) v(trx) tx2_vbe
alterparam pin_dbm=-10
reset
tran 0.5p 3n 0 0.5p
let tx2_vbe = 0.05 * v(src)
wrdata p1db_3.txt v(src) v(trx) tx2_vbe
alterparam pin_dbm=-22
reset
tran 0.5p 3n 0 0.5p
let tx2_vbe = 0.05 * v(src)
wrdata p1db_4.txt v(src) v(trx) tx2_vbe
alterparam pin_dbm=-14
reset
tran 0.5p 3n 0 0.5p
let tx2_vbe = 0.05 * v(src)
wrdata p1db_5.txt v(src) v(trx) tx2_vbe
.endc
.end
