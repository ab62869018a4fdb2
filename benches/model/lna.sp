model block run: lna at its bias current, port admittances
vdd vdd 0 {vdd}
iib vdd ibias dc {i_lna}
vpchg pchg 0 0
vpc1 pc1 0 0

* emitter coil as a dc path only, its admittance comes from the coil run
vesense e1 emitter_dc 0
xle emitter_dc emitter_choke coil l={l_emitter}
lchoke emitter_choke 0 1

* b1 has no dc path of its own behind cin
rb1 b1 0 1g

xlna b1 base e1 o1 ibias pc1 pchg vdd 0 lna

.control
set num_threads=1
op
let ie = i(vesense)
echo "result ie $&ie"
echo "result v_base $&v(base)"
echo "result v_e1 $&v(e1)"
echo "result v_o1 $&v(o1)"
echo "result v_ibias $&v(ibias)"
* admittance runs
.endc
