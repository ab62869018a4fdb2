* base precharge from replica devices

.subckt fastcharge ib_fast pchg pc1 pc2 vdd vss

* switch gate drive
xmn1 pchg_n pchg vss vss sg13_lv_nmos w=6u l=0.13u ng=2
xmp1 pchg_n pchg vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4

* feed switches, sized to their currents so that their drops are equal
xms1 pc1 pchg_n lift vdd sg13_lv_pmos w=60u l=0.13u ng=12
xms2 pc2 pchg_n ib_fast vdd sg13_lv_pmos w=100u l=0.13u ng=20

* Both replicas hang from ib_fast. The gain stage's base sits higher than the lna's, by
* VT ln 2 of current density and by its emitter drop, so the lna branch is lifted by as much,
* which splits ib_fast into 0.5 mA and 0.8 mA. Both terms are ptat with the constant-gm bias.
xrlift ib_fast lift vss rppd w=4u l=0.8u b=0 ; 70 ohm, 35 mV at 0.5 mA and 27 C

* lna replica, 5 x nx=1 at 100 uA each
* the emitter resistor repeats the drop of the lna's 67.5 pH emitter coil at this current
xr1 pc1 pc1 lna_emitter vss npn13G2 Nx=1
xr2 pc1 pc1 lna_emitter vss npn13G2 Nx=1
xr3 pc1 pc1 lna_emitter vss npn13G2 Nx=1
xr4 pc1 pc1 lna_emitter vss npn13G2 Nx=1
xr5 pc1 pc1 lna_emitter vss npn13G2 Nx=1
xre lna_emitter vss vss rsil w=4u l=0.64u ; 3.4 ohm, eight times the coil's loss

* gain stage replica, 4 x nx=1 at 200 uA each, one fifth of the main pair
xg1 pc2 pc2 gain_emitter vss npn13G2 Nx=1
xg2 pc2 pc2 gain_emitter vss npn13G2 Nx=1
xg3 pc2 pc2 gain_emitter vss npn13G2 Nx=1
xg4 pc2 pc2 gain_emitter vss npn13G2 Nx=1
xrg1 gain_emitter vss vss rppd w=4u l=0.5u b=0 ; two units of the gain stage's emitter resistor, five times its value
xrg2 gain_emitter vss vss rppd w=4u l=0.5u b=0

* wire loads
xwf ib_fast vss cparasitic c=10f
.ends fastcharge
