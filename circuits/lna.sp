* resistive-feedback common-emitter lna

.subckt lna b1 base e1 o1 ibias pc1 pchg vdd vss

* input coupling, 1.55 pF
* Less of the base coil's reactance is spent on cin than with 1 pF, so the source that the
* base sees lies nearer the device's noise match. A larger cin takes more charge than the
* two-cycle precharge of a wake from transmit delivers.
xcin b1 base cap_cmim w=32u l=32u

* main device, 40 units of nx at 100 uA each
xq1 o1 base e1 vss npn13G2 Nx=5
xq2 o1 base e1 vss npn13G2 Nx=5
xq3 o1 base e1 vss npn13G2 Nx=5
xq4 o1 base e1 vss npn13G2 Nx=5
xq5 o1 base e1 vss npn13G2 Nx=5
xq6 o1 base e1 vss npn13G2 Nx=5
xq7 o1 base e1 vss npn13G2 Nx=5
xq8 o1 base e1 vss npn13G2 Nx=5

* load, 68 ohm, at most 0.35 V drop at 85 C
xrl vdd o1 vss rppd w=12u l=2.85u

* local decoupling over the load, 2.2 pF in two pieces around the load's vdd contact
xcdec1 vdd vss cap_cmim w=66.8u l=18.8u ; closes the load's rf current inside the cell
xcdec2 vdd vss cap_cmim w=9.6u l=18.8u ; beside the contact

* feedback, 1.2 kohm and 25 fF
* Cf only blocks dc. Its Miller copy, about 13 Cf at low frequency, slows the base's
* settling, so it is kept small to leave room for a quieter R_B.
xrf o1 feedback vss rppd w=2u l=9u
xcf feedback base cap_cmim w=4u l=4u

* bias mirror, ratio 10
* the reference emitter resistor is ten times the series loss of the emitter coil, so it
* must follow any change of that coil. The coil is 67.5 pH, since the drawn route from
* the emitters to e1 adds about 12.5 pH of the 80 pH.
* R_B is 1.5 kohm, as large as the 5 ns base time constant allows, because its noise
* current goes straight into the base.
xrb ibias base vss rppd w=1u l=5.53u
xrbr ibias reference_base vss rppd w=1u l=57.77u
xqr1 ibias reference_base reference_emitter vss npn13G2 Nx=1
xqr2 ibias reference_base reference_emitter vss npn13G2 Nx=1
xqr3 ibias reference_base reference_emitter vss npn13G2 Nx=1
xqr4 ibias reference_base reference_emitter vss npn13G2 Nx=1
xre reference_emitter vss vss rsil w=4u l=1.14u ; 4.24 ohm

* precharge gate drive
xmn1 pchg_n pchg vss vss sg13_lv_nmos w=2u l=0.13u
xmp1 pchg_n pchg vdd vdd sg13_lv_pmos w=4u l=0.13u
xmn2 pchg_d pchg_n vss vss sg13_lv_nmos w=4u l=0.13u ; its channel noise reaches the base through the dummy's gate
xmp2 pchg_d pchg_n vdd vdd sg13_lv_pmos w=2u l=0.13u

* precharge switch, about 200 ohm, with half-size dummy
xms base pchg_n pc1 vdd sg13_lv_pmos w=20u l=0.13u ng=10
xmd base pchg_d base vdd sg13_lv_pmos w=10u l=0.13u ng=5
.ends lna
