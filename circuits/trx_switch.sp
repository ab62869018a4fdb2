.subckt trx_switch ant tx rx rx_on tx_on vdd vss
.ends trx_switch
