model block run: gain stage at its bias current, port admittances
vdd vdd 0 {vdd}
iib vdd ibias dc {i_gain}
vpchg pchg 0 0
vpc2 pc2 0 0

* choke as a dc path only, its admittance comes from the coil run
vcsense vdd choke_dc 0
xchoke choke_dc choke_mid coil l={l_choke}
lchoke choke_mid d2 1

* i2 sits at the lna collector voltage behind cin
vi2 i2_dc 0 {v_o1}
ri2 i2_dc i2 1g

xgain i2 b2 d2 out ibias pc2 pchg vdd 0 gain_stage

.control
set num_threads=1
op
let ic = i(vcsense)
echo "result ic $&ic"
echo "result v_b2 $&v(b2)"
echo "result v_d2 $&v(d2)"
echo "result v_ibias $&v(ibias)"
* admittance runs
.endc
