.subckt bias_gm en ib_lna ib_gain ib_fast vdd vss
.ends bias_gm
