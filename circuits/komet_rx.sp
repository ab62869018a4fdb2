* komet_rx: analog top of the receive front-end

* coils outside the drawn core; the benches read the emitter coil's loss to find the lna current
.param l_base=0.4n l_emitter=80p l_choke=1n

.subckt komet_rx ant tx out bias_en pchg rx_on tx_on vdd vss
xsw ant tx rx rx_on tx_on vdd vss trx_switch
xlb rx b1 coil l={l_base}
xlna b1 e1 o1 ib_lna pc1 pchg vdd vss lna
xle e1 vss coil l={l_emitter}
xgain o1 d2 out ib_gain pc2 pchg vdd vss gain_stage
xchoke vdd d2 coil l={l_choke}
xbias bias_en ib_lna ib_gain ib_fast vdd vss bias_gm
xfast ib_fast pchg pc1 pc2 vdd vss fastcharge

* estimated wire loads
xw_rx rx vss cparasitic c=10f
xw_b1 b1 vss cparasitic c=8f
xw_o1 o1 vss cparasitic c=10f
xw_d2 d2 vss cparasitic c=10f
xw_out out vss cparasitic c=15f
xw_iblna ib_lna vss cparasitic c=20f
xw_ibgain ib_gain vss cparasitic c=20f
xw_ibfast ib_fast vss cparasitic c=20f
xw_pc1 pc1 vss cparasitic c=15f
xw_pc2 pc2 vss cparasitic c=15f
.ends komet_rx
