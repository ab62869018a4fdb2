.subckt trx_switch ant tx rx rx_on tx_on vdd vss

* shunt gate drive
xrx_inverter_n rx_off rx_on vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xrx_inverter_p rx_off rx_on vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xtx_inverter_n tx_off tx_on vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xtx_inverter_p tx_off tx_on vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* Every device has its own isolated p-well, body resistor and n-well resistor, so each
* body follows its own channel and the stack divides a large swing evenly. A shared
* n-well net would couple the wells of one stack together.

* receive series, two high
* Two high keeps the receive loss near 1.1 dB. A third device would hold more antenna
* swing while the transmitter drives, but costs 0.45 dB in receive.
xrx_series1 ant rx_series_gate1 rx_mid rx_series_body1 sg13_lv_nmos w=250u l=0.13u ng=25 rfmode=1 ; 3.1 ohm each, wide fingers for less well perimeter
xrx_series2 rx_mid rx_series_gate2 rx rx_series_body2 sg13_lv_nmos w=250u l=0.13u ng=25 rfmode=1 ; 3.1 ohm each
xrx_series_rg1 rx_on rx_series_gate1 vss rppd w=0.5u l=10u ; 5 kohm, about 80 times the gate reactance, and 2.5 ns against the wake budget
xrx_series_rg2 rx_on rx_series_gate2 vss rppd w=0.5u l=10u
xrx_series_rb1 rx_series_body1 vss vss rppd w=0.5u l=40u ; 20 kohm, body floats at rf
xrx_series_rb2 rx_series_body2 vss vss rppd w=0.5u l=40u
xrx_series_well1 rx_series_body1 rx_series_nwell1 vss isolbox w=19.3u l=15.78u ; outer size of the drawn well, ring included
xrx_series_well2 rx_series_body2 rx_series_nwell2 vss isolbox w=19.3u l=15.78u
xrx_series_rn1 vdd rx_series_nwell1 vss rppd w=0.5u l=40u ; floating n-well puts the small well-to-substrate cap in series
xrx_series_rn2 vdd rx_series_nwell2 vss rppd w=0.5u l=40u

* receive shunt, two high
xrx_shunt1 rx rx_shunt_gate1 rx_shunt_mid rx_shunt_body1 sg13_lv_nmos w=140u l=0.13u ng=14 rfmode=1 ; 9 ohm on, sets isolation against the series off cap and its finger wiring
xrx_shunt2 rx_shunt_mid rx_shunt_gate2 vss rx_shunt_body2 sg13_lv_nmos w=140u l=0.13u ng=14 rfmode=1
xrx_shunt_rg1 rx_off rx_shunt_gate1 vss rppd w=0.5u l=40u
xrx_shunt_rg2 rx_off rx_shunt_gate2 vss rppd w=0.5u l=40u
xrx_shunt_rb1 rx_shunt_body1 vss vss rppd w=0.5u l=40u
xrx_shunt_rb2 rx_shunt_body2 vss vss rppd w=0.5u l=40u
xrx_shunt_well1 rx_shunt_body1 rx_shunt_nwell1 vss isolbox w=13.58u l=15.78u
xrx_shunt_well2 rx_shunt_body2 rx_shunt_nwell2 vss isolbox w=13.58u l=15.78u
xrx_shunt_rn1 vdd rx_shunt_nwell1 vss rppd w=0.5u l=40u
xrx_shunt_rn2 vdd rx_shunt_nwell2 vss rppd w=0.5u l=40u

* transmit series, three high
* Three high because this stack and the transmit shunt will carry the power-amplifier
* swing. With the gates at 0 V when off, each device holds about 0.8 V peak.
xtx_series1 ant tx_series_gate1 tx_mid1 tx_series_body1 sg13_lv_nmos w=80u l=0.13u ng=8 rfmode=1 ; kept small, its off cap loads the antenna in receive
xtx_series2 tx_mid1 tx_series_gate2 tx_mid2 tx_series_body2 sg13_lv_nmos w=80u l=0.13u ng=8 rfmode=1
xtx_series3 tx_mid2 tx_series_gate3 tx tx_series_body3 sg13_lv_nmos w=80u l=0.13u ng=8 rfmode=1
xtx_series_rg1 tx_on tx_series_gate1 vss rppd w=0.5u l=40u
xtx_series_rg2 tx_on tx_series_gate2 vss rppd w=0.5u l=40u
xtx_series_rg3 tx_on tx_series_gate3 vss rppd w=0.5u l=40u
xtx_series_rb1 tx_series_body1 vss vss rppd w=0.5u l=40u
xtx_series_rb2 tx_series_body2 vss vss rppd w=0.5u l=40u
xtx_series_rb3 tx_series_body3 vss vss rppd w=0.5u l=40u
xtx_series_well1 tx_series_body1 tx_series_nwell1 vss isolbox w=10.46u l=15.78u
xtx_series_well2 tx_series_body2 tx_series_nwell2 vss isolbox w=10.46u l=15.78u
xtx_series_well3 tx_series_body3 tx_series_nwell3 vss isolbox w=10.46u l=15.78u
xtx_series_rn1 vdd tx_series_nwell1 vss rppd w=0.5u l=40u
xtx_series_rn2 vdd tx_series_nwell2 vss rppd w=0.5u l=40u
xtx_series_rn3 vdd tx_series_nwell3 vss rppd w=0.5u l=40u

* transmit shunt, three high
xtx_shunt1 tx tx_shunt_gate1 tx_shunt_mid1 tx_shunt_body1 sg13_lv_nmos w=60u l=0.13u ng=6 rfmode=1 ; 31 ohm on, grounds the off series stack in receive
xtx_shunt2 tx_shunt_mid1 tx_shunt_gate2 tx_shunt_mid2 tx_shunt_body2 sg13_lv_nmos w=60u l=0.13u ng=6 rfmode=1
xtx_shunt3 tx_shunt_mid2 tx_shunt_gate3 vss tx_shunt_body3 sg13_lv_nmos w=60u l=0.13u ng=6 rfmode=1
xtx_shunt_rg1 tx_off tx_shunt_gate1 vss rppd w=0.5u l=40u
xtx_shunt_rg2 tx_off tx_shunt_gate2 vss rppd w=0.5u l=40u
xtx_shunt_rg3 tx_off tx_shunt_gate3 vss rppd w=0.5u l=40u
xtx_shunt_rb1 tx_shunt_body1 vss vss rppd w=0.5u l=40u
xtx_shunt_rb2 tx_shunt_body2 vss vss rppd w=0.5u l=40u
xtx_shunt_rb3 tx_shunt_body3 vss vss rppd w=0.5u l=40u
xtx_shunt_well1 tx_shunt_body1 tx_shunt_nwell1 vss isolbox w=9.42u l=15.78u
xtx_shunt_well2 tx_shunt_body2 tx_shunt_nwell2 vss isolbox w=9.42u l=15.78u
xtx_shunt_well3 tx_shunt_body3 tx_shunt_nwell3 vss isolbox w=9.42u l=15.78u
xtx_shunt_rn1 vdd tx_shunt_nwell1 vss rppd w=0.5u l=40u
xtx_shunt_rn2 vdd tx_shunt_nwell2 vss rppd w=0.5u l=40u
xtx_shunt_rn3 vdd tx_shunt_nwell3 vss rppd w=0.5u l=40u

* dc return of the series nodes
* Every channel node rests at 0 V, so an on device sees the full supply as VGS and no
* dc path reaches the LNA base.
xant_return ant vss vss rppd w=0.5u l=60u ; 31 kohm, negligible against 50 ohm
xrx_return rx vss vss rppd w=0.5u l=60u
xtx_return tx vss vss rppd w=0.5u l=60u
xrx_mid_return rx_mid vss vss rppd w=0.5u l=60u
xrx_shunt_mid_return rx_shunt_mid vss vss rppd w=0.5u l=60u
xtx_mid1_return tx_mid1 vss vss rppd w=0.5u l=60u
xtx_mid2_return tx_mid2 vss vss rppd w=0.5u l=60u
xtx_shunt_mid1_return tx_shunt_mid1 vss vss rppd w=0.5u l=60u
xtx_shunt_mid2_return tx_shunt_mid2 vss vss rppd w=0.5u l=60u

.ends trx_switch
