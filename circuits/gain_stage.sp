.subckt gain_stage i2 b2 d2 out ibias pc2 pchg vdd vss

* precharge gate drive
xmn1 pchg_n pchg vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmp1 pchg_n pchg vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xmn2 pchg_d pchg_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmp2 pchg_d pchg_n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* precharge switch and half-size dummy
xms b2 pchg_n pc2 vdd sg13_lv_pmos w=24u l=0.13u ng=4 ; about 200 ohm
xmd b2 pchg_d b2 vdd sg13_lv_pmos w=12u l=0.13u ng=2

* input coupling, 0.87 pF
xcin i2 b2 cap_cmim w=24u l=24u

* reference stack, one tenth of the main pair, with ten times its emitter resistance
* The reference base resistor is 0.7 kohm above ten times r_b. The main pair's base
* current also comes out of ibias, and the extra drop makes up for it to first order at any beta.
xrbref ibias rbase vss rppd w=0.5u l=10.8u b=0 ; 5.7 kohm
xnref ibias vdd cref cref sg13_lv_nmos w=40u l=0.13u ng=10 ; one tenth of the cascode, same fingers
xqref1 cref rbase eref vss npn13G2 Nx=1
xqref2 cref rbase eref vss npn13G2 Nx=1
xreref eref vss vss rppd w=4u l=0.5u b=0 ; one unit of the emitter resistor
xisoref cref vdd vss isolbox w=9.2u l=8.9u

* base feed, r_b of 0.5 kohm
* The tones' second-order currents at their difference frequency swing the base through
* this feed, and the junction mixes that swing back onto the tones, so it is kept low.
xrb ibias b2 vss rppd w=0.5u l=0.7u b=0

* main pair, 200 uA per unit of nx
xq1 cmain b2 emitter vss npn13G2 Nx=5
xq2 cmain b2 emitter vss npn13G2 Nx=5
xq3 cmain b2 emitter vss npn13G2 Nx=5
xq4 cmain b2 emitter vss npn13G2 Nx=5

* emitter resistor, ten units in parallel, so that the gain is a ratio of rppd
* with the load and the bias core's resistor
xre1 emitter vss vss rppd w=4u l=0.5u b=0 ; 50 ohm a unit, 5 ohm for ten, loop gain near 0.8
xre2 emitter vss vss rppd w=4u l=0.5u b=0
xre3 emitter vss vss rppd w=4u l=0.5u b=0
xre4 emitter vss vss rppd w=4u l=0.5u b=0
xre5 emitter vss vss rppd w=4u l=0.5u b=0
xre6 emitter vss vss rppd w=4u l=0.5u b=0
xre7 emitter vss vss rppd w=4u l=0.5u b=0
xre8 emitter vss vss rppd w=4u l=0.5u b=0
xre9 emitter vss vss rppd w=4u l=0.5u b=0
xre10 emitter vss vss rppd w=4u l=0.5u b=0

* cascode at the replica current density, body tied to its source
* It is wide for vce of at least 0.45 V at 1.08 V and -40 C. The well is kept to the
* device outline because its junction loads cmain and lets the cascode noise through at 10 GHz.
xncas d2 vdd cmain cmain sg13_lv_nmos w=400u l=0.13u ng=100
xisocas cmain vdd vss isolbox w=9.2u l=54.8u

* output load and match with the 1 nH choke
xrload vdd d2 vss rppd w=4u l=2.4u b=0 ; 170 ohm, damps the choke
xcout d2 out cap_cmim w=14u l=14u ; 0.3 pF, series arm of the output match

* the 1 kohm shunt keeps the output lossy where cout opens, so mu stays above 1 down to 0.1 GHz
xrout out vss vss rppd w=1u l=3.5u b=0

* local decoupling, drawn over the hbt row and the cascode, so that the rf current of the
* load, the choke and the cascode gate closes in the cell
xdecap vdd vss cap_cmim w=64u l=21u ; 2 pF

.ends gain_stage
