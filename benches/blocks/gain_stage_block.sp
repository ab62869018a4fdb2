gain stage into 50 ohm, fed like the lna output
vsup vdd 0 {vdd}

* ptat bias, 400 uA at 27 C
* the temperature reaches the current through a resistor, because a source value cannot use temper
vptat ptat 0 1
rptat ptat 0 r={300.15/(400u*(temper+273.15))}
fbias_sp vdd ibias_sp vptat -1
fbias_noise vdd ibias_noise vptat -1
fbias_pchg vdd ibias_pchg vptat -1

vpc pc2 0 0.8
vlow low 0 0

* s-parameters, 50 ohm port behind the lna load stand-in
vp1 p1 0 dc 0 ac 1 portnum 1 z0 50
cblock_sp p1 i2_sp 10p
xrsrc_sp vdd i2_sp 0 rppd w=4u l=0.85u b=0
vchoke vdd dchoke 0
xchoke_sp dchoke d2_sp coil l=0.7n
vp2 out_sp 0 dc 0 ac 0 portnum 2 z0 50
vsupply_sp vdd vdd_sp 0
xsp i2_sp b2_sp d2_sp out_sp ibias_sp pc2 low vdd_sp 0 gain_stage

* noise, the same source as a resistor and a noiseless load
vsrc src 0 dc 0 ac 1
rsrc src p1_noise 50
cblock_noise p1_noise i2_noise 10p
xrsrc_noise vdd i2_noise 0 rppd w=4u l=0.85u b=0
xchoke_noise vdd d2_noise coil l=0.7n
rload_noise out_noise 0 50 noisy=0
xnoise i2_noise b2_noise d2_noise out_noise ibias_noise pc2 low vdd 0 gain_stage

* precharge state, switch on, probed from pc2
vpc_pchg pc2_pchg 0 dc 0.8 ac 1
xrsrc_pchg vdd i2_pchg 0 rppd w=4u l=0.85u b=0
cblock_pchg i2_pchg 0 10p
xchoke_pchg vdd d2_pchg coil l=0.7n
rload_pchg out_pchg 0 50
xpchg i2_pchg b2_pchg d2_pchg out_pchg ibias_pchg pc2_pchg vdd vdd 0 gain_stage

.control
op
* the cascode carries the main collector current, which the load and choke take from vdd
let ic_main = i(vchoke) + i(vsupply_sp)
let i_ref = abs(i(vptat))
let kelvin = i_ref*300.15/400u
set kelvin = "$&kelvin"
let ic_main_ma = ic_main*1e3
let ic_ratio = ic_main/(10*i_ref)
let vce_main = v(xsp.cmain) - v(xsp.emitter)
let ve_main = v(xsp.emitter)
let vbe_main = v(b2_sp) - v(xsp.emitter)
let v_ibias = v(ibias_sp)
let choke_ma = i(vchoke)*1e3
print ic_main_ma ic_ratio vce_main ve_main vbe_main v_ibias choke_ma

* switch resistance and base node capacitance at 100 mhz
ac lin 1 100e6 100e6
let i_switch = -i(vpc_pchg)
let ron_switch = real((v(pc2_pchg) - v(b2_pchg))/i_switch)
let c_base_pf = imag(i_switch/v(b2_pchg))/(2*pi*100e6)*1e12
print ron_switch c_base_pf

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
meas sp s21_8g_db find s21db at=8e9
meas sp s21_12g_db find s21db at=12e9
meas sp s11_db find s11db at=10e9
meas sp s22_db find s22db at=10e9
meas sp s22_max_db max s22db from=8e9 to=12e9
meas sp mu_min min mu

* noise figure, source noise scaled to 290 k
noise v(out_noise) vsrc lin 1 10e9 10e9 1
setplot noise1
let n_total = onoise_spectrum^2
let n_source = onoise_rsrc^2
let nf_db = 10*log10(1 + (n_total - n_source)/(n_source*290/$kelvin))
print nf_db
.endc
.end
