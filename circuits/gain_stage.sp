.subckt gain_stage i2 b2 d2 out ibias pc2 pchg vdd vss

* precharge gate drive
xpinv1 pchgb pchg vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xninv1 pchgb pchg vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xpinv2 pchgd pchgb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xninv2 pchgd pchgb vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* precharge switch and half-size dummy
xpsw b2 pchgb pc2 vdd sg13_lv_pmos w=24u l=0.13u ng=4
xpdummy b2 pchgd b2 vdd sg13_lv_pmos w=12u l=0.13u ng=2

* input coupling, 0.87 pf
xcin i2 b2 cap_cmim w=24u l=24u

* reference stack, one tenth of the main pair
* the reference base resistor is 1.5 kohm above ten times r_b. the main pair's base
* current also comes out of ibias, and the extra drop makes up for it to first order at any beta
xrbref ibias rbase vss rppd w=0.5u l=41.4u b=0
xnref ibias vdd cref cref sg13_lv_nmos w=16u l=0.13u ng=4
xqref1 cref rbase vss vss npn13G2 Nx=1
xqref2 cref rbase vss vss npn13G2 Nx=1
xisoref cref vdd vss isolbox w=9.2u l=5.9u

* base feed, r_b of 2 kohm
xrb ibias b2 vss rppd w=0.5u l=3.6u b=0

* main pair, 100 ua per unit of nx
xq1 cmain b2 vss vss npn13G2 Nx=5
xq2 cmain b2 vss vss npn13G2 Nx=5
xq3 cmain b2 vss vss npn13G2 Nx=5
xq4 cmain b2 vss vss npn13G2 Nx=5

* cascode at the replica current density, body tied to its source for vce above 0.45 v
* the well is kept to the device outline because its junction loads cmain and lets
* the cascode noise through at 10 ghz
xncas d2 vdd cmain cmain sg13_lv_nmos w=160u l=0.13u ng=32
xisocas cmain vdd vss isolbox w=10.2u l=20.2u

* output load and match with the 1 nh choke
xrload vdd d2 vss rppd w=4u l=2.4u b=0
xcout d2 out cap_cmim w=14u l=14u

* the 1 kohm shunt keeps the output lossy where cout opens, so mu stays above 1.05 down to 0.1 ghz
xrout out vss vss rppd w=1u l=3.5u b=0

.ends gain_stage
