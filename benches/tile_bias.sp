Giadu tile bias, four gated copies of the tile reference
.include ../cells/tile_bias.sp

* DEVICE UNDER TEST
Xbias IREF EN0 EN1 EN2 EN3 IOUT0 IOUT1 IOUT2 IOUT3 VDD 0 tile_bias
Vsupply VDD 0 {vdd}

* REFERENCE
* 50 uA from a plain PMOS mirror on its own supply, as the system's bias block
* would drive the tile's IREF pin
Vsource source_vdd 0 {vdd}
XMSD source_gate source_gate source_vdd source_vdd sg13_lv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XMSO iref_feed source_gate source_vdd source_vdd sg13_lv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
Isink source_gate 0 50u
Viref iref_feed IREF 0

* MACRO INPUTS
* Each copy drives the macro's input diode XMNIN, with the gates of XMNOUT and
* XMNF that share its pin. Their drains sit on a supply of their own, so the
* copy's current is the diode's alone.
Vmirror mirror_drain 0 0.6
Vload0 IOUT0 pin0 0
XMN0 pin0 pin0 0 0 sg13_lv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XMG0A mirror_drain pin0 0 0 sg13_lv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XMG0B mirror_drain pin0 0 0 sg13_lv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
Vload1 IOUT1 pin1 0
XMN1 pin1 pin1 0 0 sg13_lv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XMG1A mirror_drain pin1 0 0 sg13_lv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XMG1B mirror_drain pin1 0 0 sg13_lv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
Vload2 IOUT2 pin2 0
XMN2 pin2 pin2 0 0 sg13_lv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XMG2A mirror_drain pin2 0 0 sg13_lv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XMG2B mirror_drain pin2 0 0 sg13_lv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
Vload3 IOUT3 pin3 0
XMN3 pin3 pin3 0 0 sg13_lv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XMG3A mirror_drain pin3 0 0 sg13_lv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XMG3B mirror_drain pin3 0 0 sg13_lv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u

* ENABLES
* every copy on, EN1 off and on again, every copy off, then EN0 alone on
Ven0 en0_source 0 PWL(0 {vdd} 900n {vdd} 900.1n 0 1200n 0 1200.1n {vdd})
Ven1 en1_source 0 PWL(0 {vdd} 300n {vdd} 300.1n 0 600n 0 600.1n {vdd} 900n {vdd} 900.1n 0)
Ven2 en2_source 0 PWL(0 {vdd} 900n {vdd} 900.1n 0)
Ven3 en3_source 0 PWL(0 {vdd} 900n {vdd} 900.1n 0)
Ren0 en0_source EN0 1k
Ren1 en1_source EN1 1k
Ren2 en2_source EN2 1k
Ren3 en3_source EN3 1k

* Gear integration, because trapezoidal integration rings on the supply's
* capacitive current and reads the standby leakage as tens of microamperes.
.options method=gear

.control
set num_threads=1
save i(Vload0) i(Vload1) i(Vload2) i(Vload3) i(Vsupply) i(Viref) v(IREF) v(IOUT0) v(IOUT1)
tran 0.1n 1500n 0 0.5n

let current0 = i(Vload0)
let current1 = i(Vload1)
let current2 = i(Vload2)
let current3 = i(Vload3)

* EVERY COPY ON
meas tran on0 find current0 at=290n
meas tran on1 find current1 at=290n
meas tran on2 find current2 at=290n
meas tran on3 find current3 at=290n
let iout_min_ua = 1e6*min(min(on0, on1), min(on2, on3))
let iout_max_ua = 1e6*max(max(on0, on1), max(on2, on3))
let iout_error_pct = 100*max(abs(iout_min_ua/190 - 1), abs(iout_max_ua/190 - 1))
meas tran pin_on_v find v(IOUT0) at=290n
meas tran iref_on_v find v(IREF) at=290n
meas tran iref_on find i(Viref) at=290n
let iref_ua = 1e6*iref_on
let ratio_error_pct = 100*max(abs(iout_min_ua/iref_ua/3.8 - 1), abs(iout_max_ua/iref_ua/3.8 - 1))
meas tran supply_on find i(Vsupply) at=290n
let supply_on_ua = -1e6*supply_on

* ONE COPY OFF
let swing0 = abs(current0/on0 - 1)
meas tran off1 find current1 at=590n
meas tran held0 find current0 at=590n
meas tran held2 find current2 at=590n
meas tran held3 find current3 at=590n
let off_iout_ua = 1e6*off1
meas tran off_pin find v(IOUT1) at=590n
let off_pin_mv = 1e3*off_pin
let change0 = abs(held0/on0 - 1)
let change2 = abs(held2/on2 - 1)
let change3 = abs(held3/on3 - 1)
let on_change_pct = 100*max(change0, max(change2, change3))

* EN1 BACK ON, THE OTHERS ON
meas tran back1 find current1 at=890n
let back1_error = abs(current1/back1 - 1)
meas tran en_on_warm_t when back1_error=0.01 fall=last from=600n to=890n
let en_on_warm_ns = (en_on_warm_t - 600.05n)*1e9
meas tran glitch max swing0 from=300n to=890n
let glitch_pct = 100*glitch

* EVERY COPY OFF
meas tran standby find i(Vsupply) at=1190n
meas tran iref_standby_v find v(IREF) at=1190n
meas tran standby_iout find current0 at=1190n
let standby_ua = -1e6*standby
let standby_iout_ua = 1e6*standby_iout

* EN0 ALONE ON, FROM STANDBY
meas tran alone0 find current0 at=1490n
let alone0_error = abs(current0/alone0 - 1)
meas tran en_on_t when alone0_error=0.01 fall=last from=1200n to=1490n
let en_on_ns = (en_on_t - 1200.05n)*1e9
let alone_change_pct = 100*(alone0/on0 - 1)

* FIGURES
echo "iout_min_ua = $&iout_min_ua"
echo "iout_max_ua = $&iout_max_ua"
echo "iout_error_pct = $&iout_error_pct"
echo "off_iout_ua = $&off_iout_ua"
echo "off_pin_mv = $&off_pin_mv"
echo "on_change_pct = $&on_change_pct"
echo "glitch_pct = $&glitch_pct"
echo "alone_change_pct = $&alone_change_pct"
echo "standby_ua = $&standby_ua"
echo "standby_iout_ua = $&standby_iout_ua"
echo "iref_standby_v = $&iref_standby_v"
echo "iref_ua = $&iref_ua"
echo "ratio_error_pct = $&ratio_error_pct"
echo "iref_on_v = $&iref_on_v"
echo "pin_on_v = $&pin_on_v"
echo "supply_on_ua = $&supply_on_ua"
echo "en_on_ns = $&en_on_ns"
echo "en_on_warm_ns = $&en_on_warm_ns"
.endc

.end
