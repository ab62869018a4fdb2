model block run: bias network switched on into its loads, precharge held

vdd vdd 0 {vdd}
ven en 0 pwl(0 0 1n 0 1.1n {vdd})
vpchg pchg 0 {vdd}

* mirror outputs held at the block runs' reference voltages
vlna ib_lna 0 {v_ib_lna}
vgain ib_gain 0 {v_ib_gain}

xbias en ib_lna ib_gain ib_fast sense sense vdd 0 bias_gm
xfast ib_fast pchg pc1 pc2 vdd 0 fastcharge

.control
set num_threads=1
tran 10p 60n
let i_lna = i(vlna)
let i_gain = i(vgain)
meas tran i_lna_final avg i_lna from=55n to=60n
meas tran i_gain_final avg i_gain from=55n to=60n
meas tran v_pc1_final avg v(pc1) from=55n to=60n
meas tran v_pc2_final avg v(pc2) from=55n to=60n
let lna_share = i_lna/i_lna_final
meas tran t_bias_settled when lna_share=0.98 cross=last
echo "result i_lna $&i_lna_final"
echo "result i_gain $&i_gain_final"
echo "result v_pc1 $&v_pc1_final"
echo "result v_pc2 $&v_pc2_final"
let t_bias = t_bias_settled - 1n
echo "result t_bias $&t_bias"
.endc
