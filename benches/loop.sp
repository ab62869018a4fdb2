constant-gm loop gain, broken between sense and drive by a Tian probe
vsup vdd 0 {vdd}
ven en 0 {vdd}

* reference stand-ins at the main devices' density
xqlna1 ib_lna ib_lna 0 0 npn13G2 Nx=1
xqlna2 ib_lna ib_lna 0 0 npn13G2 Nx=1
xqlna3 ib_lna ib_lna 0 0 npn13G2 Nx=1
xqlna4 ib_lna ib_lna 0 0 npn13G2 Nx=1
xqgain1 ib_gain ib_gain 0 0 npn13G2 Nx=1
xqgain2 ib_gain ib_gain 0 0 npn13G2 Nx=1
xqfast1 ib_fast ib_fast 0 0 npn13G2 Nx=5
xqfast2 ib_fast ib_fast 0 0 npn13G2 Nx=5

* probe: series voltage injection, shunt current injection at the driven side
vinject drive sense dc 0 ac 0
iinject 0 drive dc 0 ac 0

x1 en ib_lna ib_gain ib_fast sense drive vdd 0 bias_gm

.control
op
let iref_ua = abs(@n.x1.xpref.nsg13_lv_pmos[ids])*1e6
print iref_ua

alter @vinject[acmag] = 1
alter @iinject[acmag] = 0
ac dec 20 10k 20g
let v_voltage = v(drive)
let i_voltage = i(vinject)

alter @vinject[acmag] = 0
alter @iinject[acmag] = 1
ac dec 20 10k 20g
let v_current = v(drive)
let i_current = i(vinject)

set wr_singlescale
set wr_vecnames
set wr_complex
wrdata loop.txt ac1.v_voltage ac1.i_voltage v_current i_current
.endc
.end
