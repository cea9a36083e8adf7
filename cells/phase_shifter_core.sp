.include phase_11.sp
.include phase_22.sp
.include phase_45.sp
.include phase_90.sp
.include phase_180.sp

.subckt phase_shifter_core IN OUT N1 N2 N3 N4 TAP45A TAP45B LAG90A LAG90B LEAD90A LEAD90B LAG180 LEAD180 SHUNT180
+ PH4 PH3 PH2 PH1 PH0 EN VDD VSS

* SECTIONS, smallest step at IN
* The small sections are trimmed to the steps in place, behind the macro's
* TRX port, so between 50 ohm ports a state is up to 1 degree off.
X11 IN N1 g11a g11b vbias VSS phase_11
X22 N1 N2 g22a g22b vbias VSS phase_22
X45 N2 N3 TAP45A TAP45B g45a g45b vbias VSS phase_45
X90 N3 N4 LAG90A LAG90B LEAD90A LEAD90B g90lag1 g90lag2 g90lead1 g90lead2 vbias VSS phase_90
X180 N4 OUT LAG180 LEAD180 SHUNT180 g180lag g180lead vbias VSS phase_180

* The RF line is blocked from DC at both neighbours in the tile, so this
* resistor holds its level.
XRLINE IN VSS VSS rppd w=0.5u l=39.11u b=0      ; 20 kohm

* GATE DRIVERS
XMI4N ph4_b PH4 VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMI4P ph4_b PH4 VDD VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMB4N ph4_buf ph4_b VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMB4P ph4_buf ph4_b VDD VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMI3N ph3_b PH3 VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMI3P ph3_b PH3 VDD VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMB3N ph3_buf ph3_b VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMB3P ph3_buf ph3_b VDD VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMI2N ph2_b PH2 VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMI2P ph2_b PH2 VDD VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMB2N ph2_buf ph2_b VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMB2P ph2_buf ph2_b VDD VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMI1N ph1_b PH1 VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMI1P ph1_b PH1 VDD VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMB1N ph1_buf ph1_b VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMB1P ph1_buf ph1_b VDD VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMI0N ph0_b PH0 VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMI0P ph0_b PH0 VDD VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMB0N ph0_buf ph0_b VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMB0P ph0_buf ph0_b VDD VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* GATE RESISTORS
* Each switch has its own resistor, sized to 1.8 ns with its on-state gate
* capacitance of 1.63 fF/um, so that it stays under 2 ns with wcs resistors
* and floats the gate at 24 GHz. A shared gate net would couple the drains
* through Cgd.
XRG11A ph0_buf g11a VSS rppd w=0.5u l=39.11u b=0        ; 20 kohm, 91 fF gate
XRG11B ph0_buf g11b VSS rppd w=0.5u l=39.11u b=0
XRG22A ph1_buf g22a VSS rppd w=0.5u l=6.62u b=0         ; 3.5 kohm, 509 fF gate
XRG22B ph1_buf g22b VSS rppd w=0.5u l=6.62u b=0
XRG45A ph2_b g45a VSS rppd w=0.5u l=39.11u b=0          ; 20 kohm, 91 fF gate
XRG45B ph2_b g45b VSS rppd w=0.5u l=39.11u b=0
XRG90LAG1 ph3_b g90lag1 VSS rppd w=0.5u l=6.03u b=0     ; 3.2 kohm, 561 fF gate
XRG90LAG2 ph3_b g90lag2 VSS rppd w=0.5u l=6.03u b=0
XRG90LEAD1 ph3_buf g90lead1 VSS rppd w=0.5u l=7.80u b=0  ; 4.1 kohm, 443 fF gate
XRG90LEAD2 ph3_buf g90lead2 VSS rppd w=0.5u l=7.80u b=0
XRG180LAG ph4_b g180lag VSS rppd w=0.5u l=5.44u b=0     ; 2.9 kohm, 626 fF gate, the largest
XRG180LEAD ph4_buf g180lead VSS rppd w=0.5u l=8.19u b=0  ; 4.3 kohm, 417 fF gate

* DRAIN BIAS
* The follower's gate is EN's buffered level, so in standby it is off and
* every drain resistor falls to VSS with no current. Its load is 3 to 9 on
* switches at about 55 uA each.
XMEIN en_b EN VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMEIP en_b EN VDD VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMEBN en_buf en_b VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMEBP en_buf en_b VDD VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMF VDD en_buf vbias VSS sg13_lv_nmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u  ; about 0.55 V at 330 uA
XCBIAS vbias VSS cap_cmim w=25.77u l=25.77u     ; 1 pF
.ends phase_shifter_core
