Giadu receive noise figure, 18 to 30 GHz
.include drive.inc
Vdir dirsrc 0 0

* NOISELESS PORTS, source noise added at 290 K by the reduction
Vns srcant 0 dc 0 ac 1
Rns srcant ant 50 noisy=0
Rnl trx 0 50 noisy=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
* 24 GHz is a sweep point, read without interpolation
noise v(trx) vns lin 49 18e9 30e9
setplot noise1
wrdata noise.txt inoise_spectrum onoise_spectrum
.endc
.end
