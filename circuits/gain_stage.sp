.subckt gain_stage i2 d2 out ibias pc2 pchg vdd vss

* precharge gate drive
xpinv1 pchgb pchg vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xninv1 pchgb pchg vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xpinv2 pchgd pchgb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xninv2 pchgd pchgb vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* precharge switch and half-size dummy
xpsw b2 pchgb pc2 vdd sg13_lv_pmos w=20u l=0.13u ng=4
xpdummy b2 pchgd b2 vdd sg13_lv_pmos w=10u l=0.13u ng=2

* input coupling
xcin i2 b2 cap_cmim w=24u l=24u

* reference stack, one tenth of the main pair
xrbref ibias rbase vss rppd w=0.5u l=38.6u b=0
xnref ibias vdd cref cref sg13_lv_nmos w=16u l=0.13u ng=4
xqref1 cref rbase vss vss npn13G2 Nx=1
xqref2 cref rbase vss vss npn13G2 Nx=1
xisoref cref vdd vss isolbox w=10u l=10u

* base feed, r_b sets the 3 ns settling after release
xrb ibias b2 vss rppd w=0.5u l=3.6u b=0

* main pair, 100 ua per unit of nx
xq1 cmain b2 vss vss npn13G2 Nx=5
xq2 cmain b2 vss vss npn13G2 Nx=5
xq3 cmain b2 vss vss npn13G2 Nx=5
xq4 cmain b2 vss vss npn13G2 Nx=5

* cascode body tied to its source in its own well to keep vce above 0.45 v at slow_cold
xncas d2 vdd cmain cmain sg13_lv_nmos w=160u l=0.13u ng=32
xisocas cmain vdd vss isolbox w=20u l=20u

* output load and coupling
* the shunt resistor across the choke sets the gain and the output match
xrload vdd d2 vss rppd w=4u l=4u b=0
xcout d2 out cap_cmim w=26u l=26u

* wire loads
xwb2 b2 vss cparasitic c=10f
xwd2 d2 vss cparasitic c=15f
xwcm cmain vss cparasitic c=10f
.ends gain_stage
