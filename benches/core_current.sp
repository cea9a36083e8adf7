Giadu core receive supply current at code 13, with the coils' DC resistance
.include drive.inc
Vdir dirsrc 0 0
Rant ant 0 50
Rtrx trx 0 50

.control
set num_threads=1
tran 0.1n 100n
let isup = -i(vdd)
meas tran i_rx_a avg isup from=80n to=100n
let rx_supply_ma = i_rx_a*1000
echo "rx_supply_ma = $&rx_supply_ma"
.endc
.end
