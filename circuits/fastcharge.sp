* base precharge from replica devices

.subckt fastcharge ib_fast pchg pc1 pc2 vdd vss

* switch gate drive
xmn pchg_n pchg vss vss sg13_lv_nmos w=6u l=0.13u ng=2
xmp pchg_n pchg vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4

* feed switches
* the equal switches also split ib_fast in half, because both replicas sit at 100 uA per unit of nx
xs1 pc1 pchg_n ib_fast vdd sg13_lv_pmos w=60u l=0.13u ng=12
xs2 pc2 pchg_n ib_fast vdd sg13_lv_pmos w=60u l=0.13u ng=12

* lna replica, 5 x nx=1
* the emitter resistor repeats the drop of the lna's 80 pH emitter coil at this current
xr1 pc1 pc1 lna_emitter vss npn13G2 Nx=1
xr2 pc1 pc1 lna_emitter vss npn13G2 Nx=1
xr3 pc1 pc1 lna_emitter vss npn13G2 Nx=1
xr4 pc1 pc1 lna_emitter vss npn13G2 Nx=1
xr5 pc1 pc1 lna_emitter vss npn13G2 Nx=1
xre lna_emitter vss vss rsil w=4u l=1u

* gain stage replica, 5 x nx=1
xg1 pc2 pc2 vss vss npn13G2 Nx=1
xg2 pc2 pc2 vss vss npn13G2 Nx=1
xg3 pc2 pc2 vss vss npn13G2 Nx=1
xg4 pc2 pc2 vss vss npn13G2 Nx=1
xg5 pc2 pc2 vss vss npn13G2 Nx=1

* wire loads
xwf ib_fast vss cparasitic c=10f
.ends fastcharge
