constant-gm bias start from a zero supply, then an enable step
vsup vdd 0 pwl(0 0 10u {vdd})
ven enraw 0 pwl(0 0 10u {vdd} 30u {vdd} 30.001u 0 32u 0 32.001u {vdd})
xren enraw en 0 rppd w=0.5u l=2u b=0

* reference stand-ins at the main devices' density
xqlna1 ib_lna ib_lna 0 0 npn13G2 Nx=1
xqlna2 ib_lna ib_lna 0 0 npn13G2 Nx=1
xqlna3 ib_lna ib_lna 0 0 npn13G2 Nx=1
xqlna4 ib_lna ib_lna 0 0 npn13G2 Nx=1
xqgain1 ib_gain ib_gain 0 0 npn13G2 Nx=1
xqgain2 ib_gain ib_gain 0 0 npn13G2 Nx=1
xqfast1 ib_fast ib_fast 0 0 npn13G2 Nx=5
xqfast2 ib_fast ib_fast 0 0 npn13G2 Nx=5

x1 en ib_lna ib_gain ib_fast sense sense vdd 0 bias_gm

.save @n.x1.xpref.nsg13_lv_pmos[ids] @n.x1.xnstart.nsg13_lv_nmos[ids]
.option method=gear
.control
tran 2n 32.2u
let iref = abs(@n.x1.xpref.nsg13_lv_pmos[ids])
let istart = abs(@n.x1.xnstart.nsg13_lv_nmos[ids])
meas tran iref_ramp avg iref from=25u to=30u
meas tran istart_ramp avg istart from=25u to=30u
meas tran iref_off find iref at=31.9u

* the enable step is judged inside the wake budget, 20 ns after en rises
meas tran iref_step find iref at=32.021u
meas tran t_step_90 when iref=0.9*iref_ramp rise=1 from=32.001u
let iref_ramp_ua = iref_ramp*1e6
let iref_step_ua = iref_step*1e6
let iref_off_ua = iref_off*1e6
let t_step_ns = (t_step_90 - 32.001u)*1e9
let iref_ua = min(iref_ramp_ua, iref_step_ua)
let i_start_ua = istart_ramp*1e6
let start_share_pct = 100*istart_ramp/iref_ramp
print iref_ua iref_ramp_ua iref_step_ua t_step_ns iref_off_ua i_start_ua start_share_pct
.endc
.end
