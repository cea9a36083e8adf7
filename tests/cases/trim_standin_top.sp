* stand-in top for the trim bench
.subckt giadu ANT TRX DIR TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 IREF VDD VSS
Xcore TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 IREF VDD VSS
+ giadu_core
.ends giadu
