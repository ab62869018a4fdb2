* damped decoupling bank on vdd

.subckt supply_decap vdd vss

* bank, 6 x 6.5 pf
* Its series resistor damps the ring with the supply lead. The rsil spreads about 2:1 over
* the corners, so the bank is made large enough (39 pF) that the peak supply impedance
* stays under 9 ohm at both ends of that spread.
xc1 vdd damp cap_cmim w=66u l=66u
xc2 vdd damp cap_cmim w=66u l=66u
xc3 vdd damp cap_cmim w=66u l=66u
xc4 vdd damp cap_cmim w=66u l=66u
xc5 vdd damp cap_cmim w=66u l=66u
xc6 vdd damp cap_cmim w=66u l=66u

* damping, 5.9 ohm, about sqrt(1 nH / 39 pF) at 27 c
xrdamp damp vss vss rsil w=10u l=7.2u b=0
.ends supply_decap
