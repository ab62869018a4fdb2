* komet_rx: analog top of the receive front-end

.include komet_rx_core.sp

* coils outside the drawn core; the benches read the emitter coil's loss to find the lna current
.param l_base=0.645n l_emitter=67.5p l_choke=0.7n

.subckt komet_rx ant tx out bias_en pchg rx_on tx_on vdd vss
xcore ant tx rx b1 lna_base e1 o1 gain_base d2 out ib_lna ib_gain pc1 pc2 pchg rx_on tx_on vdd vss komet_rx_core
xlb rx b1 coil l={l_base}
xle e1 vss coil l={l_emitter}
xchoke vdd d2 coil l={l_choke}
xbias bias_en ib_lna ib_gain ib_fast bias_sense bias_sense vdd vss bias_gm
xfast ib_fast pchg pc1 pc2 vdd vss fastcharge
xdecap vdd vss supply_decap

* estimated wire loads, those of the core's inner wiring included, since the core is
* extracted only in its own configuration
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
