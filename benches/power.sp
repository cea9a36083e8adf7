Giadu supply power in receive and transmit, no RF
.include drive.inc
Vdir dirsrc 0 PWL(0 0 100n 0 100.1n {vdd})
Rant ant 0 50
Rtrx trx 0 50

.control
set num_threads=1
tran 0.1n 200n
let isup = -i(vdd)
let iref_sup = -i(vrefsup)
meas tran i_rx_a avg isup from=80n to=100n
meas tran i_rx_ref_a avg iref_sup from=80n to=100n
meas tran i_tx_a avg isup from=180n to=200n
meas tran i_tx_ref_a avg iref_sup from=180n to=200n
meas tran v_sup_v avg v(vdd) from=0 to=200n
let rx_mw = v_sup_v*(i_rx_a + i_rx_ref_a)*1000
let tx_mw = v_sup_v*(i_tx_a + i_tx_ref_a)*1000
let rx_ma = i_rx_a*1000
let tx_ma = i_tx_a*1000
let ratio = i_tx_a/i_rx_a
echo "rx_mw = $&rx_mw"
echo "tx_mw = $&tx_mw"
echo "rx_supply_ma = $&rx_ma"
echo "tx_supply_ma = $&tx_ma"
echo "tx_rx_ratio = $&ratio"
.endc
.end
