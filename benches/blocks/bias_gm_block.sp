constant-gm bias with diode loads, enable step
vsup vdd 0 {vdd}
ven enraw 0 pwl(0 0 20n 0 21n {vdd})
xren enraw en 0 rppd w=0.5u l=2u b=0

* reference stand-ins at the main devices' density
vmlna ib_lna lna 0
xqlna1 lna lna 0 0 npn13G2 Nx=1
xqlna2 lna lna 0 0 npn13G2 Nx=1
xqlna3 lna lna 0 0 npn13G2 Nx=1
xqlna4 lna lna 0 0 npn13G2 Nx=1
vmgain ib_gain gain 0
xqgain1 gain gain gain_emitter 0 npn13G2 Nx=1
xqgain2 gain gain gain_emitter 0 npn13G2 Nx=1
xregain gain_emitter 0 0 rppd w=4u l=0.5u b=0
vmfast ib_fast fast 0
xqfast1 fast fast 0 0 npn13G2 Nx=5
xqfast2 fast fast 0 0 npn13G2 Nx=5

x1 en ib_lna ib_gain ib_fast sense sense vdd 0 bias_gm

.option method=gear
.control
tran 0.05n 120n
let ilna = i(vmlna)
let ig = i(vmgain)
let ifa = i(vmfast)
let isup = -i(vsup)
meas tran isleep avg isup from=10n to=19n
meas tran ilna_final avg ilna from=100n to=120n
meas tran ilna_min min ilna from=100n to=120n
meas tran ilna_max max ilna from=100n to=120n
let ripple_pct = 100*(ilna_max-ilna_min)/ilna_final
print ripple_pct
meas tran igain_final avg ig from=100n to=120n
meas tran ifast_final avg ifa from=100n to=120n
let lo = 0.98*ilna_final
meas tran t_cross when ilna=lo rise=1
let isleep_ua = isleep*1e6
let ib_lna_ua = ilna_final*1e6
let ib_gain_ua = igain_final*1e6
let ib_fast_ua = ifast_final*1e6
let t_settle_ns = (t_cross - 20.5e-9)*1e9
print isleep_ua ib_lna_ua ib_gain_ua ib_fast_ua t_settle_ns
.endc
.end
