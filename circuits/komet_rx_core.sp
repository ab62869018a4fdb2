* komet_rx_core: switch, lna and gain stage as drawn in one core
* coil pins: rx and b1 (base coil), e1 (emitter coil), d2 (choke)

.subckt komet_rx_core ant tx rx b1 lna_base e1 o1 gain_base d2 out ib_lna ib_gain pc1 pc2 pchg rx_on tx_on vdd vss
xsw ant tx rx rx_on tx_on vdd vss trx_switch
xlna b1 lna_base e1 o1 ib_lna pc1 pchg vdd vss lna
xgain o1 gain_base d2 out ib_gain pc2 pchg vdd vss gain_stage
.ends komet_rx_core
