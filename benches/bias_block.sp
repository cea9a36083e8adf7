Giadu bias generator block bench
.include ../cells/bias.sp
.include ../cells/rx_stage1.sp
.include ../cells/rx_stage2.sp
.include ../cells/tx_stage1.sp
.include ../cells/tx_stage2.sp
.include reference.inc

* DEVICE UNDER TEST
Xbias DIR TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 IREF BRX BTX VDD 0 bias

* SUPPLY AND REFERENCE
* VDD ramps up with IREF already enabled. IREF comes from a plain PMOS mirror
* on the same supply ramp, as the system's bias block would drive the pin.
Vsupply VDD 0 PWL(0 0 40n {vdd})
Vsource source_vdd 0 PWL(0 0 40n {vdd})
Vlevel iref_level 0 PWL(0 1 340n 1 340.1n 1.05)
XMSD source_gate source_gate source_vdd source_vdd sg13_lv_pmos w=20u l=1u ng=2 as=3.4p ad=3.8p ps=21.36u pd=21.52u
XMSO IREF source_gate source_vdd source_vdd sg13_lv_pmos w=20u l=1u ng=2 as=3.4p ad=3.8p ps=21.36u pd=21.52u
Bsink source_gate 0 I = {iref}*v(iref_level)

* DIRECTION AND TRIM
* receive, transmit, receive at code 13, then code 0, code 31 and an IREF step
Vdir dir_source 0 PWL(0 0 100n 0 100.08n {vdd} 160n {vdd} 160.08n 0)
Rdir dir_source DIR 1k
Vtrim4 trim4_source 0 PWL(0 0 280n 0 280.08n {vdd})
Vtrim3 trim3_source 0 PWL(0 0 40n {vdd} 220n {vdd} 220.08n 0 280n 0 280.08n {vdd})
Vtrim2 trim2_source 0 PWL(0 0 40n {vdd} 220n {vdd} 220.08n 0 280n 0 280.08n {vdd})
Vtrim1 trim1_source 0 PWL(0 0 280n 0 280.08n {vdd})
Vtrim0 trim0_source 0 PWL(0 0 40n {vdd} 220n {vdd} 220.08n 0 280n 0 280.08n {vdd})
Rtrim4 trim4_source TRIM4 1k
Rtrim3 trim3_source TRIM3 1k
Rtrim2 trim2_source TRIM2 1k
Rtrim1 trim1_source TRIM1 1k
Rtrim0 trim0_source TRIM0 1k

* WIRE LOADS
* The bias cell is drawn, so its schematic carries no wire loads. The port
* nets get theirs here; its inner nets are not reachable from the deck.
XWIREF IREF 0 cparasitic c=3f
XWBRX BRX 0 cparasitic c=3f
XWBTX BTX 0 cparasitic c=3f

* STAGE LOADS
* The four stage cells, with their shared-node inputs on VDD, which is where
* the coils hold them at these time scales.
Xrx1 VDD crx1 0 BRX 0 rx_stage1
Xrx2 VDD crx2 BRX 0 rx_stage2
Xtx1 VDD ctx1 BTX 0 tx_stage1
Xtx2 VDD ctx2 BTX 0 tx_stage2
Rrx1 feed_rx1 crx1 5
Vrx1 VDD feed_rx1 0
Rrx2 feed_rx2 crx2 5
Vrx2 VDD feed_rx2 0
Rtx1 feed_tx1 ctx1 5
Vtx1 VDD feed_tx1 0
Rtx2 feed_tx2 ctx2 5
Vtx2 VDD feed_tx2 0

.control
set num_threads=1
save v(IREF) v(xbias.vref) v(BRX) v(BTX) v(DIR) v(VDD) v(xbias.unit4_1) v(xbias.unit0_1)
+ i(Vrx1) i(Vrx2) i(Vtx1) i(Vtx2) i(Vsupply) i(Vsource)
+ @q.xbias.xqref.qnpn13g2[ic]
+ @n.xbias.xpass_rx.nsg13_lv_pmos[ids] @n.xbias.xpass_tx.nsg13_lv_pmos[ids]
+ @n.xbias.xclamp_rx.nsg13_lv_nmos[ids] @n.xbias.xclamp_tx.nsg13_lv_nmos[ids]
tran 10p 380n 0 50p

let qref = @q.xbias.xqref.qnpn13g2[ic]
let pass_rx = @n.xbias.xpass_rx.nsg13_lv_pmos[ids]
let pass_tx = @n.xbias.xpass_tx.nsg13_lv_pmos[ids]
let clamp_rx = @n.xbias.xclamp_rx.nsg13_lv_nmos[ids]
let clamp_tx = @n.xbias.xclamp_tx.nsg13_lv_nmos[ids]
let rx_current = i(Vrx1) + i(Vrx2)

* RECEIVE AND TRANSMIT AT CODE 13
meas tran brx_rx_v find v(BRX) at=95n
meas tran btx_rx_v find v(BTX) at=95n
meas tran pin_rx_v find v(IREF) at=95n
meas tran vref_rx_v find v(xbias.vref) at=95n
meas tran qref_rx find qref at=95n
meas tran rx1 find i(Vrx1) at=95n
meas tran rx2 find i(Vrx2) at=95n
meas tran pass_rx_on find pass_rx at=95n
meas tran brx_tx_v find v(BRX) at=155n
meas tran btx_tx_v find v(BTX) at=155n
meas tran pin_tx_v find v(IREF) at=155n
meas tran qref_tx find qref at=155n
meas tran tx1 find i(Vtx1) at=155n
meas tran tx2 find i(Vtx2) at=155n
meas tran pass_tx_on find pass_tx at=155n
let qref_rx_ma = 1e3*qref_rx
let rx1_per_qref = rx1/6/qref_rx
let rx2_per_qref = rx2/4/qref_rx
let tx1_per_qref = tx1/4/qref_tx
let tx2_per_qref = tx2/12/qref_tx

* START-UP
* from VDD at 90% until the receive current stays within 1%
meas tran vdd_level find v(VDD) at=95n
let vdd_90 = 0.9*vdd_level
let vdd_50 = 0.5*vdd_level
meas tran rx_code13 find rx_current at=95n
meas tran vdd_up_t when v(VDD)=$&vdd_90 rise=1
let startup_error = abs(rx_current/rx_code13 - 1)
meas tran startup_t when startup_error=0.01 fall=last from=0 to=95n
let startup_ns = (startup_t - vdd_up_t)*1e9

* BREAK BEFORE MAKE, RECEIVE TO TRANSMIT
* A switch conducts while its current exceeds 1% of its line current.
let threshold_rx = 0.01*pass_rx_on
let threshold_tx = 0.01*pass_tx_on
meas tran dir_rise_t when v(DIR)=$&vdd_50 rise=1 from=99n to=102n
meas tran rx_pass_off_t when pass_rx=$&threshold_rx fall=last from=100n to=106n
meas tran rx_clamp_on_t when clamp_rx=$&threshold_rx rise=1 from=100n to=106n
meas tran tx_pass_on_t when pass_tx=$&threshold_tx rise=1 from=100n to=110n
let gap_rise_ns = (tx_pass_on_t - max(rx_pass_off_t, rx_clamp_on_t))*1e9

* BREAK BEFORE MAKE, TRANSMIT TO RECEIVE
meas tran dir_fall_t when v(DIR)=$&vdd_50 fall=1 from=159n to=162n
meas tran tx_pass_off_t when pass_tx=$&threshold_tx fall=last from=160n to=166n
meas tran tx_clamp_on_t when clamp_tx=$&threshold_tx rise=1 from=160n to=166n
meas tran rx_pass_on_t when pass_rx=$&threshold_rx rise=1 from=160n to=170n
let gap_fall_ns = (rx_pass_on_t - max(tx_pass_off_t, tx_clamp_on_t))*1e9

* LINE SETTLING TO 2 MV
meas tran btx_final find v(BTX) at=155n
meas tran brx_final find v(BRX) at=215n
let btx_error = abs(v(BTX) - btx_final)
let brx_error = abs(v(BRX) - brx_final)
meas tran btx_settled_t when btx_error=2m fall=last from=100n to=155n
meas tran brx_settled_t when brx_error=2m fall=last from=160n to=215n
let settle_rise_ns = (btx_settled_t - dir_rise_t)*1e9
let settle_fall_ns = (brx_settled_t - dir_fall_t)*1e9

* TRIM RANGE
meas tran rx_code13_again find rx_current at=215n
meas tran rx_code0 find rx_current at=275n
meas tran rx_code31 find rx_current at=335n
let rx_code13_ma = 1e3*rx_code13_again
let rx_code0_rel = rx_code0/rx_code13_again
let rx_code31_rel = rx_code31/rx_code13_again
meas tran supply_code13 find i(Vsupply) at=215n
meas tran supply_code0 find i(Vsupply) at=275n
let code0_reach_pct = 100*(supply_code13/supply_code0 - 1)
meas tran pin_code0_v find v(IREF) at=275n
meas tran pin_code31_v find v(IREF) at=335n
meas tran dac_msb_vds find v(xbias.unit4_1) at=335n
meas tran dac_lsb_vds find v(xbias.unit0_1) at=335n
let dac_vds_min_v = min(dac_msb_vds, dac_lsb_vds)

* IREF STEP AT CODE 31
* QREF first takes the whole step and the DAC then returns 61% of it, so the
* peak is expected. Ringing shows as a dip below the final value.
meas tran qref_before find qref at=339n
meas tran qref_after find qref at=379n
meas tran qref_peak_t max_at qref from=340n to=379n
meas tran qref_dip min qref from=$&qref_peak_t to=379n
let step_ringing_pct = 100*(qref_after - qref_dip)/(qref_after - qref_before)

* BIAS SUPPLY CURRENT
* VDD current less the stage collectors
meas tran supply_rx find i(Vsupply) at=95n
meas tran iref_rx find i(Vsource) at=95n
let bias_vdd_ma = 1e3*(-supply_rx - rx1 - rx2)
let iref_ua = -5e5*iref_rx

* FIGURES
echo "brx_rx_v = $&brx_rx_v"
echo "btx_rx_v = $&btx_rx_v"
echo "brx_tx_v = $&brx_tx_v"
echo "btx_tx_v = $&btx_tx_v"
echo "pin_rx_v = $&pin_rx_v"
echo "pin_tx_v = $&pin_tx_v"
echo "pin_code0_v = $&pin_code0_v"
echo "pin_code31_v = $&pin_code31_v"
echo "vref_rx_v = $&vref_rx_v"
echo "qref_rx_ma = $&qref_rx_ma"
echo "rx1_per_qref = $&rx1_per_qref"
echo "rx2_per_qref = $&rx2_per_qref"
echo "tx1_per_qref = $&tx1_per_qref"
echo "tx2_per_qref = $&tx2_per_qref"
echo "rx_code13_ma = $&rx_code13_ma"
echo "rx_code0_rel = $&rx_code0_rel"
echo "rx_code31_rel = $&rx_code31_rel"
echo "code0_reach_pct = $&code0_reach_pct"
echo "dac_vds_min_v = $&dac_vds_min_v"
echo "gap_rise_ns = $&gap_rise_ns"
echo "gap_fall_ns = $&gap_fall_ns"
echo "settle_rise_ns = $&settle_rise_ns"
echo "settle_fall_ns = $&settle_fall_ns"
echo "startup_ns = $&startup_ns"
echo "step_ringing_pct = $&step_ringing_pct"
echo "bias_vdd_ma = $&bias_vdd_ma"
echo "iref_ua = $&iref_ua"
.endc

.end
