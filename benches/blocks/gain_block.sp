gain stage into 50 ohm, fed like the lna output
vsup vdd 0 {vdd}
bbias vdd ibias i = 200u*(temper+273.15)/300.15
vpc pc2 0 0.8
vpchg pchg 0 0

* source, a 50 ohm port behind the lna load stand-in
vp1 p1 0 dc 0 ac 1 portnum 1 z0 50
cblock p1 i2 10p
xrsrc vdd i2 0 rppd w=4u l=0.85u b=0

* choke, measured through a zero-volt source
vchoke vdd dchoke 0
xchoke dchoke d2 coil l=2n

vp2 out 0 dc 0 ac 0 portnum 2 z0 50

x1 i2 d2 out ibias pc2 pchg vdd 0 gain_stage

.control
op
let ic_main_ma = i(vchoke)*1e3
let vce_main = v(x1.cmain)
let vbe_main = v(x1.b2)
print ic_main_ma vce_main vbe_main
sp lin 400 0.1e9 40e9
let s11m = abs(s_1_1)
let s21m = abs(s_2_1)
let s12m = abs(s_1_2)
let s22m = abs(s_2_2)
let delta = s_1_1*s_2_2 - s_1_2*s_2_1
let mu = (1 - s11m^2)/(abs(s_2_2 - conj(s_1_1)*delta) + abs(s_1_2*s_2_1))
let s21db = 20*log10(s21m)
let s11db = 20*log10(s11m)
let s22db = 20*log10(s22m)
meas sp s21_db find s21db at=10e9
meas sp s11_db find s11db at=10e9
meas sp s22_db find s22db at=10e9
meas sp mu_min min mu
.endc
.end
