* komet_rx_core: switch, lna and gain stage as drawn in one core
* coil pins: rx and b1 (base coil), e1 (emitter coil), d2 (choke)

.subckt komet_rx_core ant tx rx b1 lna_base e1 o1 gain_base d2 out ib_lna ib_gain pc1 pc2 pchg rx_on tx_on vdd vss
xsw ant tx rx rx_on tx_on vdd vss trx_switch
xlna b1 lna_base e1 o1 ib_lna pc1 pchg vdd vss lna
xgain o1 gain_base d2 out ib_gain pc2 pchg vdd vss gain_stage

* estimated wire loads between the blocks and to the pins
xw_rx rx vss cparasitic c=10f
xw_b1 b1 vss cparasitic c=8f
xw_o1 o1 vss cparasitic c=10f
xw_d2 d2 vss cparasitic c=10f
xw_out out vss cparasitic c=15f
.ends komet_rx_core
