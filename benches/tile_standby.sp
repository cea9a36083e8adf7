Element standby and wake-up through tile_bias
.include ../cells/element.sp
.include ../cells/tile_bias.sp

* SUPPLIES
* The element and tile_bias have supplies of their own, so that each current
* is read apart.
Vdd VDD 0 {vdd}
Vbias vdd_bias 0 {vdd}

* TILE REFERENCE, 50 uA from a plain PMOS mirror
Vsource source_vdd 0 {vdd}
XMSD source_gate source_gate source_vdd source_vdd sg13_lv_pmos w=20u l=1u ng=2 as=3.4p ad=3.8p ps=21.36u pd=21.52u
XMSO IREF source_gate source_vdd source_vdd sg13_lv_pmos w=20u l=1u ng=2 as=3.4p ad=3.8p ps=21.36u pd=21.52u
Isink source_gate 0 50u

* ENABLES
* Every EN low, then EN0 rises at 1 ns with the tone
.param wake=1n
Ven0 en0src 0 PWL(0 0 {wake} 0 {wake+100p} {vdd})
Ren0 en0src EN0 1k
Ren1 EN1 0 1k
Ren2 EN2 0 1k
Ren3 EN3 0 1k
Xbias IREF EN0 EN1 EN2 EN3 IREF0 IREF1 IREF2 IREF3 vdd_bias 0 tile_bias

* IDLE COPIES
* The other copies feed macro inputs, an NMOS diode each, as XMNIN
XMN1 IREF1 IREF1 0 0 sg13_lv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XMN2 IREF2 IREF2 0 0 sg13_lv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XMN3 IREF3 IREF3 0 0 sg13_lv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u

* ELEMENT
* Receive, trim code 13, in a state with the most switches on (codes 3, 11,
* 19 and 27 draw 461 uA of drain bias at tt, the others 373 uA or less)
Vph4 PH4 0 {vdd}
Vph3 PH3 0 {vdd}
Vph2 PH2 0 0
Vph1 PH1 0 {vdd}
Vph0 PH0 0 {vdd}
Vtrim4 t4src 0 0
Vtrim3 t3src 0 {vdd}
Vtrim2 t2src 0 {vdd}
Vtrim1 t1src 0 0
Vtrim0 t0src 0 {vdd}
Rtrim4 t4src TRIM4 1k
Rtrim3 t3src TRIM3 1k
Rtrim2 t2src TRIM2 1k
Rtrim1 t1src TRIM1 1k
Rtrim0 t0src TRIM0 1k
Rdir DIR 0 1k
Xelement ant p DIR EN0 PH4 PH3 PH2 PH1 PH0 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 IREF0 VDD 0 element

* TONE FROM THE EN EDGE, -40 dBm available
Vsrc src 0 dc 0 sin(0 6.3246m 24e9 {wake})
Rsrc src ant 50
Rload p 0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(EN0) v(src) v(p) i(Vdd) i(Vbias) v(IREF) v(IREF0)

* STANDBY, every EN low
* Trapezoidal integration rings on the idle nodes by several uA, so the
* leakage is read in a short run of its own with gear integration.
option method=gear
tran 10p 0.9n
meas tran element_a avg i(Vdd) from=0.5n to=0.9n
meas tran bias_a avg i(Vbias) from=0.5n to=0.9n
meas tran pin_v avg v(IREF) from=0.5n to=0.9n
meas tran macro_pin_v avg v(IREF0) from=0.5n to=0.9n
let element_standby_ua = -1e6*element_a
let tile_bias_standby_ua = -1e6*bias_a
echo "element_standby_ua = $&element_standby_ua"
echo "tile_bias_standby_ua = $&tile_bias_standby_ua"
echo "reference_pin_v = $&pin_v"
echo "macro_pin_standby_v = $&macro_pin_v"

* WAKE-UP
option method=trap
reset
tran 1p 61n 0 2p
meas tran element_on_a avg i(Vdd) from=56n to=61n
let element_on_ma = -1e3*element_on_a

wrdata wake.txt v(EN0) v(src) v(p)
echo "element_on_ma = $&element_on_ma"
.endc
.end
