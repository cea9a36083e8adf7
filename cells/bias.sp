.subckt bias DIR TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 IREF BRX BTX VDD VSS

* BASE PATH SIZING
* Emitters served by each path, where n_ref counts QREF and its trim replica.
* RREF and the switch widths follow these counts, which must track the stage
* cells.
.param n_rx=10 n_tx=16 n_ref=2
.param rb_emitter=32k            ; RB x emitters, every base path
.param w_emitter=2u              ; switch finger per emitter served, 1 mA
.param l_switch=0.13u
.param rref={rb_emitter/n_ref}

* INPUT MIRROR
* The pin sits at an NMOS VGS, so a plain PMOS source can drive it from the
* lowest supply. XMPK holds XMPIN's drain at VREF, one XMPF VSG above its gate,
* so XMPIN and XMPOUT see the same VSD and the copy holds down to the 0.05 V
* that XMPOUT is left with at ss_hot and code 0. XMNK holds XMNOUT's drain at
* nrep, which tracks the pin, since the PMOS gate node moves with VDD. XRKS
* feeds kgate at power-up, because XMPS conducts only once XMNK does.
XMNIN IREF IREF VSS VSS sg13_lv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u  ; pin at about 0.6 V
XMNOUT nout IREF VSS VSS sg13_lv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XMNF vcas IREF VSS VSS sg13_lv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u  ; XMPF current, XMPK density
XMNK mirror kgate nout VSS sg13_lv_nmos w=30u l=0.5u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u  ; in triode at ss_cold, where the gates sit below the pin
XMNKD kgate kgate nrep VSS sg13_lv_nmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u  ; XMNK density
XMNR nrep nrep VSS VSS sg13_lv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u  ; a third of pin density
XMPS kgate mirror VDD VDD sg13_lv_pmos w=40u l=0.4u ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u  ; 65 uA
XRKS VDD kgate VSS rppd w=0.5u l=40u b=0        ; 20 kohm, start-up
XMPIN mirror_top mirror VDD VDD sg13_lv_pmos w=120u l=0.4u ng=6 as=28.8p ad=22.8p ps=162.88u pd=122.28u
XMPK mirror vcas mirror_top VDD sg13_lv_pmos w=160u l=0.4u ng=8 as=36.4p ad=30.4p ps=203.64u pd=163.04u  ; saturated at VSD 0.15 V
XMPF vcas vcas vref VDD sg13_lv_pmos w=160u l=0.4u ng=8 as=36.4p ad=30.4p ps=203.64u pd=163.04u  ; matches XMPK
XMPOUT vref mirror VDD VDD sg13_lv_pmos w=1120u l=0.4u ng=56 as=218.8p ad=212.8p ps=1181.88u pd=1141.28u  ; 9.33:1, XMPF's share included

* REFERENCE
* vref is the reference node that the lines copy.
XQREF vref qbase VSS VSS npn13G2 Nx=1        ; one emitter
XMREP vref VSS rbase VDD sg13_lv_pmos w={n_ref*w_emitter} l={l_switch} ng={n_ref}  ; pass switch replica
+ as={w_emitter*(0.68u+(n_ref-2)*0.19u)} ad={w_emitter*0.19u*n_ref}
+ ps={2*(w_emitter*(1+n_ref/2)+0.68u+(n_ref-2)*0.19u)} pd={(w_emitter+0.38u)*n_ref}
* rppd at w=0.5u is 508 ohm/um plus 140 ohm of heads
XRREF rbase qbase VSS rppd w=0.5u l={(rref-140)/507.8*1e-6} b=0  ; carries two base currents

* TRIM REPLICA AND MIRRORS
XQDAC pgate qbase VSS VSS npn13G2 Nx=1         ; shares QREF base
XMP1A pgate pgate VDD VDD sg13_lv_pmos w=150u l=0.5u ng=10 as=33p ad=33p ps=184.4u pd=184.4u  ; 4:1 mirror, low VSG
XMP1B pgate pgate VDD VDD sg13_lv_pmos w=150u l=0.5u ng=10 as=33p ad=33p ps=184.4u pd=184.4u
XMP1C pgate pgate VDD VDD sg13_lv_pmos w=150u l=0.5u ng=10 as=33p ad=33p ps=184.4u pd=184.4u
XMP1D pgate pgate VDD VDD sg13_lv_pmos w=150u l=0.5u ng=10 as=33p ad=33p ps=184.4u pd=184.4u
XMP2A ngate pgate VDD VDD sg13_lv_pmos w=150u l=0.5u ng=10 as=33p ad=33p ps=184.4u pd=184.4u  ; quarter of replica current
XMN1A ngate ngate VSS VSS sg13_lv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; five units, ILSB = I/20
XMN1B ngate ngate VSS VSS sg13_lv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMN1C ngate ngate VSS VSS sg13_lv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMN1D ngate ngate VSS VSS sg13_lv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMN1E ngate ngate VSS VSS sg13_lv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XRFILT ngate dacgate VSS rppd w=0.5u l=0.51u b=0   ; phase margin

* SWITCH GATE LEVEL
* The DAC switch gates rise only to gate_level, so each switch holds its unit
* at the VDS of the diode units. The lv NMOS shifts its current about 10% per
* 0.25 V of VDS, which would move ILSB with the corner.
XMP3 gate_level pgate VDD VDD sg13_lv_pmos w=30u l=0.5u ng=2 as=6.6p ad=3.3p ps=34.4u pd=17.4u  ; one unit current
XMC1 gate_level gate_level unit_level VSS sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; switch replica
XMC2 unit_level unit_level VSS VSS sg13_lv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; unit replica
XMT0P trim0_b TRIM0 VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; TRIM buffer
XMT0N trim0_b TRIM0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMG0P gate0 trim0_b gate_level VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; switch gate at gate_level
XMG0N gate0 trim0_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMT1P trim1_b TRIM1 VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMT1N trim1_b TRIM1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMG1P gate1 trim1_b gate_level VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMG1N gate1 trim1_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMT2P trim2_b TRIM2 VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMT2N trim2_b TRIM2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMG2P gate2 trim2_b gate_level VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMG2N gate2 trim2_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMT3P trim3_b TRIM3 VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMT3N trim3_b TRIM3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMG3P gate3 trim3_b gate_level VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMG3N gate3 trim3_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMT4P trim4_b TRIM4 VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMT4N trim4_b TRIM4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMG4P gate4 trim4_b gate_level VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMG4N gate4 trim4_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* TRIM DAC
* Units are separate instances for a common centroid.
* bit 0
XMU0_1 unit0_1 dacgate VSS VSS sg13_lv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; ILSB unit
XMS0_1 vref gate0 unit0_1 VSS sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; cascode and switch
* bit 1
XMU1_1 unit1_1 dacgate VSS VSS sg13_lv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMS1_1 vref gate1 unit1_1 VSS sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMU1_2 unit1_2 dacgate VSS VSS sg13_lv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMS1_2 vref gate1 unit1_2 VSS sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* bit 2
XMU2_1 unit2_1 dacgate VSS VSS sg13_lv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMS2_1 vref gate2 unit2_1 VSS sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMU2_2 unit2_2 dacgate VSS VSS sg13_lv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMS2_2 vref gate2 unit2_2 VSS sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMU2_3 unit2_3 dacgate VSS VSS sg13_lv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMS2_3 vref gate2 unit2_3 VSS sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMU2_4 unit2_4 dacgate VSS VSS sg13_lv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMS2_4 vref gate2 unit2_4 VSS sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* bit 3
XMU3_1 unit3_1 dacgate VSS VSS sg13_lv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMS3_1 vref gate3 unit3_1 VSS sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMU3_2 unit3_2 dacgate VSS VSS sg13_lv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMS3_2 vref gate3 unit3_2 VSS sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMU3_3 unit3_3 dacgate VSS VSS sg13_lv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMS3_3 vref gate3 unit3_3 VSS sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMU3_4 unit3_4 dacgate VSS VSS sg13_lv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMS3_4 vref gate3 unit3_4 VSS sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMU3_5 unit3_5 dacgate VSS VSS sg13_lv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMS3_5 vref gate3 unit3_5 VSS sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMU3_6 unit3_6 dacgate VSS VSS sg13_lv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMS3_6 vref gate3 unit3_6 VSS sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMU3_7 unit3_7 dacgate VSS VSS sg13_lv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMS3_7 vref gate3 unit3_7 VSS sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMU3_8 unit3_8 dacgate VSS VSS sg13_lv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMS3_8 vref gate3 unit3_8 VSS sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* bit 4
XMU4_1 unit4_1 dacgate VSS VSS sg13_lv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMS4_1 vref gate4 unit4_1 VSS sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMU4_2 unit4_2 dacgate VSS VSS sg13_lv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMS4_2 vref gate4 unit4_2 VSS sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMU4_3 unit4_3 dacgate VSS VSS sg13_lv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMS4_3 vref gate4 unit4_3 VSS sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMU4_4 unit4_4 dacgate VSS VSS sg13_lv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMS4_4 vref gate4 unit4_4 VSS sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMU4_5 unit4_5 dacgate VSS VSS sg13_lv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMS4_5 vref gate4 unit4_5 VSS sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMU4_6 unit4_6 dacgate VSS VSS sg13_lv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMS4_6 vref gate4 unit4_6 VSS sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMU4_7 unit4_7 dacgate VSS VSS sg13_lv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMS4_7 vref gate4 unit4_7 VSS sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMU4_8 unit4_8 dacgate VSS VSS sg13_lv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMS4_8 vref gate4 unit4_8 VSS sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMU4_9 unit4_9 dacgate VSS VSS sg13_lv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMS4_9 vref gate4 unit4_9 VSS sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMU4_10 unit4_10 dacgate VSS VSS sg13_lv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMS4_10 vref gate4 unit4_10 VSS sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMU4_11 unit4_11 dacgate VSS VSS sg13_lv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMS4_11 vref gate4 unit4_11 VSS sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMU4_12 unit4_12 dacgate VSS VSS sg13_lv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMS4_12 vref gate4 unit4_12 VSS sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMU4_13 unit4_13 dacgate VSS VSS sg13_lv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMS4_13 vref gate4 unit4_13 VSS sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMU4_14 unit4_14 dacgate VSS VSS sg13_lv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMS4_14 vref gate4 unit4_14 VSS sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMU4_15 unit4_15 dacgate VSS VSS sg13_lv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMS4_15 vref gate4 unit4_15 VSS sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMU4_16 unit4_16 dacgate VSS VSS sg13_lv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMS4_16 vref gate4 unit4_16 VSS sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* DIRECTION DRIVERS
XMI1P dirb DIR VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; input buffer
XMI1N dirb DIR VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMI2P dirp dirb VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMI2N dirp dirb VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMI3P dirn dirp VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; delay matches pass TX
XMI3N dirn dirp VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* BREAK BEFORE MAKE DELAY
XRDLY dirb delay VSS rppd w=0.5u l=13.51u b=0  ; 7k
XCDLY delay VSS cap_cmim w=9.3u l=9.3u  ; 130f, 0.7 ns gap at ff_cold
XMI4P delayp delay VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMI4N delayp delay VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMI5P delayb delayp VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMI5N delayb delayp VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* PASS GATE NANDS
XMGRXPA gate_rx dirb VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; drives 20 um pass gate
XMGRXPB gate_rx delayb VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMGRXNA gate_rx dirb nand_rx VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMGRXNB nand_rx delayb VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMGTXPA gate_tx dirp VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; drives 32 um pass gate
XMGTXPB gate_tx delayp VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMGTXNA gate_tx dirp nand_tx VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMGTXNB nand_tx delayp VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* LINE SWITCHES
* Both pass switches conduct until VDD can lift their gates to within a
* threshold of VREF, so both lines follow VREF early in power-up. Junction
* sizes assume an even finger count.
XPASS_RX vref gate_rx BRX VDD sg13_lv_pmos w={n_rx*w_emitter} l={l_switch} ng={n_rx}
+ as={w_emitter*(0.68u+(n_rx-2)*0.19u)} ad={w_emitter*0.19u*n_rx}
+ ps={2*(w_emitter*(1+n_rx/2)+0.68u+(n_rx-2)*0.19u)} pd={(w_emitter+0.38u)*n_rx}
XPASS_TX vref gate_tx BTX VDD sg13_lv_pmos w={n_tx*w_emitter} l={l_switch} ng={n_tx}
+ as={w_emitter*(0.68u+(n_tx-2)*0.19u)} ad={w_emitter*0.19u*n_tx}
+ ps={2*(w_emitter*(1+n_tx/2)+0.68u+(n_tx-2)*0.19u)} pd={(w_emitter+0.38u)*n_tx}
XCLAMP_RX BRX dirp VSS VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; sinks base charge
XCLAMP_TX BTX dirn VSS VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

.ends bias
