.subckt tile_bias IREF EN0 EN1 EN2 EN3 IOUT0 IOUT1 IOUT2 IOUT3 VDD VSS

* INPUT MIRROR
* Both mirrors are cascoded, with each cascode gate a resistor drop away from
* the main gates, so every main device keeps the same drain voltage whatever
* the supply and the macro's pin voltage. Plain mirrors moved the copies by
* up to 14% between the corners.
XMNIN input_mid input_gate input_source VSS sg13_lv_nmos w=16u l=2u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u  ; 50 uA
XMNINK input_gate IREF input_mid VSS sg13_lv_nmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u  ; 1 um against DIBL
XRN IREF input_gate VSS rppd w=0.5u l=7.6u b=0  ; 4 kohm, XMNIN's drain near 0.2 V
XMNINS input_source any_enable VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u  ; opens the input branch
XMNOUT output_mid input_gate output_source VSS sg13_lv_nmos w=32u l=2u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u  ; 100 uA
XMNOUTK cascode_gate IREF output_mid VSS sg13_lv_nmos w=32u l=1u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
XMNOUTS output_source any_enable VSS VSS sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u  ; XMNINS's drop

* COPY MIRROR
* 100 uA in 20 fingers against 190 uA in 38 a copy. Each copy's switch sits
* between its main device and its cascode, so XMPDS repeats one at the same
* current density. Switches in the sources let the off copies' sources sag,
* and closing one kicked the shared gates harder.
XMPD diode_drain copy_gate VDD VDD sg13_lv_pmos w=20u l=0.25u ng=20 as=4.1p ad=3.8p ps=30.2u pd=27.6u  ; short, as the cascode holds its drain
XMPDS diode_mid all_off diode_drain VDD sg13_lv_pmos w=40u l=0.13u ng=20 as=8.2p ad=7.6p ps=52.2u pd=47.6u
XMPDK copy_gate cascode_gate diode_mid VDD sg13_lv_pmos w=80u l=0.25u ng=20 as=16.4p ad=15.2p ps=96.2u pd=87.6u
XRP copy_gate cascode_gate VSS rppd w=0.5u l=1.69u b=0  ; 1 kohm, XMPD's drain 0.18 V below VDD
XMPUP copy_gate any_enable VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; holds the copies off in standby

* COPIES
XMC0 copy_drain0 copy_gate VDD VDD sg13_lv_pmos w=38u l=0.25u ng=38 as=7.52p ad=7.22p ps=55.04u pd=52.44u
XMS0 cascode_source0 enable0_b copy_drain0 VDD sg13_lv_pmos w=76u l=0.13u ng=38 as=15.04p ad=14.44p ps=95.04u pd=90.44u  ; 7 mV at 190 uA
XMCK0 IOUT0 cascode_gate cascode_source0 VDD sg13_lv_pmos w=152u l=0.25u ng=38 as=30.08p ad=28.88p ps=175.04u pd=166.44u
XMPD0 IOUT0 enable0_b VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; holds the macro's IREF at VSS
XMC1 copy_drain1 copy_gate VDD VDD sg13_lv_pmos w=38u l=0.25u ng=38 as=7.52p ad=7.22p ps=55.04u pd=52.44u
XMS1 cascode_source1 enable1_b copy_drain1 VDD sg13_lv_pmos w=76u l=0.13u ng=38 as=15.04p ad=14.44p ps=95.04u pd=90.44u
XMCK1 IOUT1 cascode_gate cascode_source1 VDD sg13_lv_pmos w=152u l=0.25u ng=38 as=30.08p ad=28.88p ps=175.04u pd=166.44u
XMPD1 IOUT1 enable1_b VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMC2 copy_drain2 copy_gate VDD VDD sg13_lv_pmos w=38u l=0.25u ng=38 as=7.52p ad=7.22p ps=55.04u pd=52.44u
XMS2 cascode_source2 enable2_b copy_drain2 VDD sg13_lv_pmos w=76u l=0.13u ng=38 as=15.04p ad=14.44p ps=95.04u pd=90.44u
XMCK2 IOUT2 cascode_gate cascode_source2 VDD sg13_lv_pmos w=152u l=0.25u ng=38 as=30.08p ad=28.88p ps=175.04u pd=166.44u
XMPD2 IOUT2 enable2_b VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMC3 copy_drain3 copy_gate VDD VDD sg13_lv_pmos w=38u l=0.25u ng=38 as=7.52p ad=7.22p ps=55.04u pd=52.44u
XMS3 cascode_source3 enable3_b copy_drain3 VDD sg13_lv_pmos w=76u l=0.13u ng=38 as=15.04p ad=14.44p ps=95.04u pd=90.44u
XMCK3 IOUT3 cascode_gate cascode_source3 VDD sg13_lv_pmos w=152u l=0.25u ng=38 as=30.08p ad=28.88p ps=175.04u pd=166.44u
XMPD3 IOUT3 enable3_b VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ENABLE INVERTERS
XMI0P enable0_b EN0 VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMI0N enable0_b EN0 VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMI1P enable1_b EN1 VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMI1N enable1_b EN1 VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMI2P enable2_b EN2 VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMI2N enable2_b EN2 VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMI3P enable3_b EN3 VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMI3N enable3_b EN3 VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* INPUT BRANCH GATE
XMR0P nor1 EN0 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u  ; four in series
XMR1P nor2 EN1 nor1 VDD sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMR2P nor3 EN2 nor2 VDD sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMR3P all_off EN3 nor3 VDD sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMR0N all_off EN0 VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMR1N all_off EN1 VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMR2N all_off EN2 VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMR3N all_off EN3 VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMAP any_enable all_off VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMAN any_enable all_off VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends tile_bias
