gain stage two-tone intermodulation into 50 ohm, 10 and 10.01 GHz, fed like the lna output
vsup vdd 0 {vdd}

* available power of each tone at the 50 ohm source
* At tt, extracted, the products move 14.8 dB from -35 to -30 dBm and 14.6 dB from -30 to
* -25 dBm, and the intercept stays within 0.25 dB over the three levels.
.param pin_dbm=-30
.param vtone={sqrt(8*50*1e-3*pow(10, pin_dbm/10))}

* bias from the constant-gm block, so that the stage carries its own current at each corner
* The other two mirror outputs go into resistors near the voltages of their loads.
xbias vdd ib_lna ibias ib_fast sense sense vdd 0 bias_gm
rlna ib_lna 0 2k
rfast ib_fast 0 1k

* source, two tones behind 50 ohm and the lna load stand-in
* Both tones start at zero phase, so the operating point is the plain receive state.
vtone1 tone1 0 sin(0 {vtone} 10g 0 0 0)
vtone2 src tone1 sin(0 {vtone} 10.01g 0 0 0)
rsrc src p1 50
cblock p1 i2 10p
xrsrc vdd i2 0 rppd w=4u l=0.85u b=0

* choke and 50 ohm load
vchoke vdd dchoke 0
xchoke dchoke d2 coil l=0.7n
rload out 0 50

vpc pc2 0 0.8
vlow low 0 0
vstage vdd vdd_stage 0
xdut i2 b2 d2 out ibias pc2 low vdd_stage 0 gain_stage

.save v(src) v(out) i(vchoke) i(vstage)
.csparam pin_dbm_cs={pin_dbm}
.control
* settle for 10 ns, then exactly 100 ns: whole periods of both tones and of both products
tran 1p 110n 10n 1p
let i_stage = i(vchoke) + i(vstage)
meas tran stage_amps avg i_stage from=10n to=110n
let stage_ma = stage_amps*1e3
print stage_ma

linearize src out
set wr_singlescale
set wr_vecnames
wrdata twotone.txt src out

let pin_dbm = pin_dbm_cs
print pin_dbm
.endc
.end
