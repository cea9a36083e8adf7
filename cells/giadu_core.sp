.include rx_stage1.sp
.include rx_stage2.sp
.include tx_stage1.sp
.include tx_stage2.sp
.include bias.sp

.subckt giadu_core ANT TRX A M B E1 DIR TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 IREF VDD VSS
* PORT COUPLING
XCA ANT A cap_cmim w=9u l=9u                  ; 122 fF, with LA matches ANT
XCB TRX B cap_cmim w=6.53u l=6.53u            ; 65 fF, with LB matches TRX

* RECEIVE PATH
Xrx1 A M E1 BRX VSS rx_stage1
Xrx2 M B BRX VSS rx_stage2

* TRANSMIT PATH
Xtx1 B M BTX VSS tx_stage1
Xtx2 M A BTX VSS tx_stage2

* BIAS AND DIRECTION
Xbias DIR TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 IREF BRX BTX VDD VSS bias

* SUPPLY DECOUPLING
XCD1 VDD VSS cap_cmim w=40u l=40u             ; 2.4 pF each, coil returns
XCD2 VDD VSS cap_cmim w=40u l=40u
XCD3 VDD VSS cap_cmim w=40u l=40u
XCD4 VDD VSS cap_cmim w=40u l=40u
.ends giadu_core
