* damped decoupling bank on vdd

.subckt supply_decap vdd vss

* bank, 4 x 5 pf
* Its series resistor damps the ring with the supply lead (1 nH and about 20 pF
* ring near 1.1 GHz with a Q near 14). The undamped caps beside each load carry 10 GHz.
xc1 vdd damp cap_cmim w=58u l=58u
xc2 vdd damp cap_cmim w=58u l=58u
xc3 vdd damp cap_cmim w=58u l=58u
xc4 vdd damp cap_cmim w=58u l=58u

* damping, about sqrt(1 nH / 20 pF)
xrdamp damp vss vss rsil w=8u l=7u b=0
.ends supply_decap
