trx_switch s-parameters, dc levels and sleep leakage

vsupply vdd 0 {vdd}

* receive state
vport_ant_receive ant_receive 0 dc 0 ac 1 portnum 1 z0 50
vport_rx_receive rx_receive 0 dc 0 ac 0 portnum 2 z0 50
vport_tx_receive tx_receive 0 dc 0 ac 0 portnum 3 z0 50
xesd1_receive vdd ant_receive 0 diodevdd_2kv
xesd2_receive vdd ant_receive 0 diodevss_2kv
xpad_receive ant_receive 0 cparasitic c=40f
vrx_on_receive rx_on_receive 0 {vdd}
vtx_on_receive tx_on_receive 0 0
xreceive ant_receive tx_receive rx_receive rx_on_receive tx_on_receive vdd 0 trx_switch

* transmit state
vport_ant_transmit ant_transmit 0 dc 0 ac 0 portnum 4 z0 50
vport_rx_transmit rx_transmit 0 dc 0 ac 0 portnum 5 z0 50
vport_tx_transmit tx_transmit 0 dc 0 ac 0 portnum 6 z0 50
xesd1_transmit vdd ant_transmit 0 diodevdd_2kv
xesd2_transmit vdd ant_transmit 0 diodevss_2kv
xpad_transmit ant_transmit 0 cparasitic c=40f
vrx_on_transmit rx_on_transmit 0 0
vtx_on_transmit tx_on_transmit 0 {vdd}
xtransmit ant_transmit tx_transmit rx_transmit rx_on_transmit tx_on_transmit vdd 0 trx_switch

* sleep state on its own supply branch
vsleep_meter vdd vdd_sleep 0
vport_ant_sleep ant_sleep 0 dc 0 ac 0 portnum 7 z0 50
vport_rx_sleep rx_sleep 0 dc 0 ac 0 portnum 8 z0 50
vport_tx_sleep tx_sleep 0 dc 0 ac 0 portnum 9 z0 50
vcontrol_sleep control_sleep 0 0
xsleep ant_sleep tx_sleep rx_sleep control_sleep control_sleep vdd_sleep 0 trx_switch

.option method=gear gmin=1e-15
.control
op
let v_rx_dc = v(rx_receive)
let v_ant_dc = v(ant_receive)
print v_rx_dc v_ant_dc

sp lin 41 8e9 12e9
let loss_rx = -db(s_2_1)
let return_ant = -db(s_1_1)
let isolation = -db(s_5_6)
let loss_tx = -db(s_6_4)
let dissipated = -10*log10(mag(s_2_1)^2/(1-mag(s_1_1)^2))
meas sp il_rx_db find loss_rx at=10e9
meas sp rl_ant_db min return_ant from=8e9 to=12e9
meas sp iso_tx_rx_db find isolation at=10e9
meas sp il_tx_db find loss_tx at=10e9
meas sp il_rx_diss_db find dissipated at=10e9

* Sleep current comes from a transient, because a failed operating point would pass silently.
tran 0.1n 20n
let sleep_current = i(vsleep_meter)*1e9
meas tran i_vdd_sleep_na avg sleep_current from=10n to=20n
.endc
.end
