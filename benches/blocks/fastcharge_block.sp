fastcharge block: base precharge settling and final values
.param l_emitter=67.5p

* supply and precharge control
vdd vdd 0 {vdd}
vpchg pchg_source 0 pwl(0 0 2n 0 3n {vdd})
rpchg pchg_source pchg 200

* ib_fast as a ptat source that runs out of compliance over the last 0.15 V below vdd
bifast vdd source_out i=1.3m*(temper+273.15)/300.15*min(1, max(0, (v(vdd) - v(source_out))/0.15))
xwo source_out 0 cparasitic c=100f
vfast source_out ib_fast 0

xfast ib_fast pchg pc1 pc2 vdd 0 fastcharge

* base loads, 1.5 pF each
xc1 pc1 0 cap_cmim w=31.6u l=31.6u
xc2 pc2 0 cap_cmim w=31.6u l=31.6u

* start both bases from vss, the worst case after a long sleep
.ic v(pc1)=0 v(pc2)=0

* lna and gain stage devices at their own currents
blna vdd lna_base i=4m*(temper+273.15)/300.15
xl1 lna_base lna_base lna_emitter 0 npn13G2 Nx=5
xl2 lna_base lna_base lna_emitter 0 npn13G2 Nx=5
xl3 lna_base lna_base lna_emitter 0 npn13G2 Nx=5
xl4 lna_base lna_base lna_emitter 0 npn13G2 Nx=5
xl5 lna_base lna_base lna_emitter 0 npn13G2 Nx=5
xl6 lna_base lna_base lna_emitter 0 npn13G2 Nx=5
xl7 lna_base lna_base lna_emitter 0 npn13G2 Nx=5
xl8 lna_base lna_base lna_emitter 0 npn13G2 Nx=5
xle lna_emitter 0 coil l={l_emitter}
bgain vdd gain_base i=4m*(temper+273.15)/300.15
xg1 gain_base gain_base gain_emitter 0 npn13G2 Nx=5
xg2 gain_base gain_base gain_emitter 0 npn13G2 Nx=5
xg3 gain_base gain_base gain_emitter 0 npn13G2 Nx=5
xg4 gain_base gain_base gain_emitter 0 npn13G2 Nx=5
xge1 gain_emitter 0 0 rppd w=4u l=0.5u b=0
xge2 gain_emitter 0 0 rppd w=4u l=0.5u b=0
xge3 gain_emitter 0 0 rppd w=4u l=0.5u b=0
xge4 gain_emitter 0 0 rppd w=4u l=0.5u b=0
xge5 gain_emitter 0 0 rppd w=4u l=0.5u b=0
xge6 gain_emitter 0 0 rppd w=4u l=0.5u b=0
xge7 gain_emitter 0 0 rppd w=4u l=0.5u b=0
xge8 gain_emitter 0 0 rppd w=4u l=0.5u b=0
xge9 gain_emitter 0 0 rppd w=4u l=0.5u b=0
xge10 gain_emitter 0 0 rppd w=4u l=0.5u b=0

.control
tran 10p 40n
let rise = v(pchg)/v(vdd)
meas tran t_rise when rise=0.5 rise=1
meas tran pc1_v find v(pc1) at=40n
meas tran pc2_v find v(pc2) at=40n
meas tran vbe_lna_v find v(lna_base) at=40n
meas tran vbe_gain_v find v(gain_base) at=40n
meas tran feed_a find i(vfast) at=40n
meas tran feed_v find v(ib_fast) at=40n
let error1 = abs(v(pc1) - pc1_v)
let error2 = abs(v(pc2) - pc2_v)
meas tran t1 when error1=3m cross=last
meas tran t2 when error2=3m cross=last
let settle_pc1_ns = 1e9*(t1 - t_rise)
let settle_pc2_ns = 1e9*(t2 - t_rise)
let pc1_offset_mv = 1e3*(pc1_v - vbe_lna_v)
let pc2_offset_mv = 1e3*(pc2_v - vbe_gain_v)
meas tran pc1_start find v(pc1) at=1n
let ib_fast_ma = 1e3*feed_a
print settle_pc1_ns settle_pc2_ns pc1_offset_mv pc2_offset_mv ib_fast_ma
.endc
