* Core and coils with supply, reference and trim code 13, cells included elsewhere
.include reference.inc

* SUPPLY AND REFERENCE
Vdd VDD 0 {vdd}
Vrefsup refsup 0 {vdd}
Iref refsup IREF {iref}
Rrefout refsup IREF 100k

* TRIM, code 13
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

Rdir dirsrc DIR 1k
Xcore ant trx a m b e1 DIR TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 IREF VDD 0 giadu_core
Xcoils a m b e1 VDD 0 giadu_coils
