lna block: bias, match, gain, noise and base settling
.param l_base=0.4n l_emitter=67.5p

* supply, bias and controls
vdd vdd 0 {vdd}
bibias vdd ibias i=400u*(temper+273.15)/300.15
bkelvin kelvin 0 v=temper+273.15
rkelvin kelvin 0 1meg
vpchg pchg_source 0 pwl(0 0 1n 0 2n {vdd} 20n {vdd} 21n 0)
rpchg pchg_source pchg 200
vpc1 pc1_source 0 dc 0.9
rpc1 pc1_source pc1 50

* 50 ohm port, base and emitter coils
vs source 0 dc 0 ac 2
rs source port 50
xlb port b1 coil l={l_base}
xle e1 0 coil l={l_emitter}

xlna b1 base e1 o1 ibias pc1 pchg vdd 0 lna

* gain stage input: coupling cap, 4 x nx=5 at 2 mA under an nmos cascode
xcg o1 gain_base cap_cmim w=18u l=18u
xqg1 gain_collector gain_base 0 0 npn13G2 Nx=5
xqg2 gain_collector gain_base 0 0 npn13G2 Nx=5
xqg3 gain_collector gain_base 0 0 npn13G2 Nx=5
xqg4 gain_collector gain_base 0 0 npn13G2 Nx=5
xmg vdd vdd gain_collector 0 sg13_lv_nmos w=40u l=0.13u ng=16
bigain vdd gain_bias i=200u*(temper+273.15)/300.15
xrg gain_bias gain_base 0 rppd w=1u l=4u
xrgr gain_bias gain_reference_base 0 rppd w=1u l=40u
xqgr1 gain_bias gain_reference_base 0 0 npn13G2 Nx=1
xqgr2 gain_bias gain_reference_base 0 0 npn13G2 Nx=1

.control
op
let ic_lna = @q.xlna.xq1.qnpn13g2[ic] + @q.xlna.xq2.qnpn13g2[ic] + @q.xlna.xq3.qnpn13g2[ic] + @q.xlna.xq4.qnpn13g2[ic] + @q.xlna.xq5.qnpn13g2[ic] + @q.xlna.xq6.qnpn13g2[ic] + @q.xlna.xq7.qnpn13g2[ic] + @q.xlna.xq8.qnpn13g2[ic]
let ic_lna_ma = 1e3*ic_lna
let bias_error_pct = 100*(ic_lna/(4e-3*v(kelvin)/300.15) - 1)
let load_drop_v = v(vdd) - v(o1)
let vce_v = v(o1) - v(e1)
let vbase_v = v(base)
let ibias_v = v(ibias)
print ic_lna_ma bias_error_pct load_drop_v vce_v vbase_v ibias_v
let hold = vbase_v + 0.01
set base_final = $&vbase_v
set kelvin_value = $&v(kelvin)
alter vpc1 dc = $&hold

ac lin 81 4e9 16e9
let s11_db = db(v(port) - 1)
let gain = db(v(o1))
meas ac s11_max_db max s11_db from=8e9 to=12e9
meas ac gain_db find gain at=10e9

* no klu here, it breaks .noise
noise v(o1) vs lin 1 10e9 10e9 1
setplot noise1
let nsource = onoise_rs^2
let nf_lna_db = db(1 + (onoise_spectrum^2 - nsource)/(nsource*290/$kelvin_value))/2
print nf_lna_db

* precharge release with pc1 10 mV above the final base voltage
tran 10p 50n
let release = v(pchg)/v(vdd)
let deviation = v(base) - $base_final
meas tran t_release when release=0.5 fall=1
let t_hold = t_release - 0.6n
let t1 = t_release + 1n
let t8 = t_release + 8n
meas tran offset_hold find deviation at=$&t_hold
let target = 0.3679*offset_hold
meas tran t_tau when deviation=$&target cross=last
meas tran residue_1 find deviation at=$&t1
meas tran residue_8 find deviation at=$&t8
let tau_base_ns = 1e9*(t_tau - t_release)
let tau_decay_ns = 7/ln(residue_1/residue_8)
let offset_hold_mv = 1e3*offset_hold
let residue_1ns_mv = 1e3*residue_1
let residue_8ns_mv = 1e3*residue_8
print tau_base_ns tau_decay_ns offset_hold_mv residue_1ns_mv residue_8ns_mv
.endc
