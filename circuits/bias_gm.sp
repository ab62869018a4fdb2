.subckt bias_gm en ib_lna ib_gain ib_fast sense drive vdd vss

* enable
xpen enb en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xnen enb en vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* power-down clamps
xpoff gate en vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
xnoffb vbase enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xnoffx sense enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
* The mirror outputs are pulled down too. Left to the mirrors' leakage, the reference
* bases float near 0.45 V and ib_fast near vdd, and the zero-current operating point
* of the transmit state does not converge.
xnofflna ib_lna enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xnoffgain ib_gain enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xnofffast ib_fast enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* delta-vbe core, eight to one
xq8a vbase vbase emit8 vss npn13G2 Nx=1
xq8b vbase vbase emit8 vss npn13G2 Nx=1
xq8c vbase vbase emit8 vss npn13G2 Nx=1
xq8d vbase vbase emit8 vss npn13G2 Nx=1
xq8e vbase vbase emit8 vss npn13G2 Nx=1
xq8f vbase vbase emit8 vss npn13G2 Nx=1
xq8g vbase vbase emit8 vss npn13G2 Nx=1
xq8h vbase vbase emit8 vss npn13G2 Nx=1
xrcore emit8 vss vss rppd w=1u l=2.05u b=0 ; 600 ohm, 100 uA core current with the eight to one
xq1 sense vbase vss vss npn13G2 Nx=1

* core pmos and gate line driver
* The loop closes outside the cell (sense to drive), so that a bench can break it.
* the diode sits on the nmos drain, never on a vbe node
xpref vbase gate vdd vdd sg13_lv_pmos w=40u l=0.2u ng=8 ; unit of every mirror ratio, 100 uA
xpsense sense gate vdd vdd sg13_lv_pmos w=40u l=0.2u ng=8 ; equal to xpref, so both branches carry iref
xpdiode gate gate vdd vdd sg13_lv_pmos w=40u l=0.2u ng=8 ; diode load of the gate line, one unit
xndrive gate drive drive_foot vss sg13_lv_nmos w=10u l=0.5u ng=2 ; long for gain, pulls iref through xpdiode
* The driver's foot opens when en is low. Without it the core can hold itself on in
* power-down (seen at ss and 85 C), because xndrive overpowers the gate line pull-up.
xnfoot drive_foot en vss vss sg13_lv_nmos w=10u l=0.13u ng=2

* mirror outputs
xplna ib_lna gate vdd vdd sg13_lv_pmos w=160u l=0.2u ng=32 ; 4 x iref, one tenth of the lna's 4 mA
xpgain ib_gain gate vdd vdd sg13_lv_pmos w=160u l=0.2u ng=32 ; 4 x iref, one tenth of the gain stage's 4 mA
xpfast ib_fast gate vdd vdd sg13_lv_pmos w=520u l=0.2u ng=104 ; 13 x iref, both replicas during precharge

* start-up
* The start device pulls the gate line down until a fifth-size copy of the core current
* outruns a weak sink, so the core's own current ends the kick at any corner. Ended by
* vbase instead, it never conducted at ss and -40 C, where vbase rises well before iref.
xpdetect detect gate vdd vdd sg13_lv_pmos w=8u l=0.2u ng=1
xndetect detect en vss vss sg13_lv_nmos w=0.15u l=5u ng=1 ; weak enough to let go at ff, 1.32 V, -40 C with slow passives
xndetectoff detect enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xpkick1 kick_mid enb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xpkick2 kick detect kick_mid vdd sg13_lv_pmos w=1u l=0.13u ng=1
xnkick1 kick detect vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xnkick2 kick enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xnstart gate kick vss vss sg13_lv_nmos w=1.5u l=0.5u ng=1 ; about 150 uA, 2 pF of gate line in 5 ns
* The follower lifts sense to about one threshold below the kick, near its operating level,
* so the driver conducts before the compensation capacitor has charged.
xnstartsense vdd kick sense vss sg13_lv_nmos w=4u l=0.13u ng=1

* loop compensation, 2 kohm and 0.5 pF on the high-gain sense node
xrzero sense sense_zero vss rppd w=0.5u l=3.8u
xczero sense_zero vss cap_cmim w=18u l=18u

* gate line kick on the falling enb edge
* With 0.6 pF the mirrors took 5.2 ns to settle within 2 % at ss, 85 C with fast passives,
* and a larger kick was slower still. With 0.2 pF they settle in 4.5 ns at every crossing.
xckick enb gate cap_cmim w=12u l=12u

* wire loads
xwgate gate vss cparasitic c=20f
xwbase vbase vss cparasitic c=10f
.ends bias_gm
