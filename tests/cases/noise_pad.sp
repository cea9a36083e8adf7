Noise of a matched 6 dB pad with a noiseless source and load
.param pad_k={10**(6/20)}
.temp 85
Vns srcant 0 dc 0 ac 1
Rns srcant ant 50 noisy=0
R1 ant mid {50*(pad_k-1)/(pad_k+1)}
R2 mid trx {50*(pad_k-1)/(pad_k+1)}
R3 mid 0 {100*pad_k/(pad_k*pad_k-1)}
Rnl trx 0 50 noisy=0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(trx) vns lin 1 24e9 24e9
setplot noise1
wrdata noise.txt inoise_spectrum onoise_spectrum
.endc
.end
