wake-up from sleep, whole macro with the sequencer and a 10 GHz tone
.include ../circuits/komet_rx.sp

.param tclk=4n
vdd supply 0 {vdd}

* bond wire and pad of the macro's supply
rlead supply lead 0.5
llead lead vdd 1n
vddd vddd 0 {vddd}

* clock, reset and requests
* rx_req rises 0.1 ns after a rising clock edge, so the gated clock waits almost a
* whole cycle for its first edge and the count is the longest
vclk clk_src 0 pulse(0 {vddd} 1n 100p 100p {tclk/2-100p} {tclk})
rclk clk_src clk_in 50
vrst rst_src 0 pwl(0 0 5n 0 5.1n {vddd})
rrst rst_src rst_in 1k
vrx rx_src 0 pwl(0 0 17.1n 0 17.2n {vddd})
rrx rx_src rx_in 1k
vtx tx_src 0 0
rtx_req tx_src tx_in 1k
xbi1 clkb clk_in vddd 0 sg13g2_buf_2
xbi2 rstb rst_in vddd 0 sg13g2_buf_2
xbi3 rx_req rx_in vddd 0 sg13g2_buf_2
xbi4 txb tx_in vddd 0 sg13g2_buf_2

* sequencer
aadc [clkb rstb rx_req txb] [d_clk d_rst d_rx d_tx] adc_in
.model adc_in adc_bridge(in_low={0.5*vddd} in_high={0.5*vddd} rise_delay=10p fall_delay=10p)
aseq [d_clk d_rst d_rx d_tx] [d_bias d_pchg d_rxon d_txon d_ready] seq
.model seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/komet_rx_seq"] delay=10p
adac [d_bias d_pchg d_rxon d_txon d_ready] [a_bias a_pchg a_rxon a_txon a_ready] dac_out
.model dac_out dac_bridge(out_low=0 out_high={vddd} out_undef=0 t_rise=100p t_fall=100p)
xbo1 bias_en a_bias supply 0 sg13g2_buf_2
xbo2 pchg a_pchg supply 0 sg13g2_buf_2
xbo3 rx_on a_rxon supply 0 sg13g2_buf_2
xbo4 tx_on a_txon supply 0 sg13g2_buf_2
xw1 bias_en 0 cparasitic c=20f
xw2 pchg 0 cparasitic c=20f
xw3 rx_on 0 cparasitic c=20f
xw4 tx_on 0 cparasitic c=20f
xw5 a_ready 0 cparasitic c=5f

* antenna tone, -40 dBm available, pad and ESD pair
* At -30 dBm the LNA's rectified current lifted the final S21 0.65 dB above the .sp gain
* at fast_cold, so the tone is kept 10 dB lower.
vsrc src 0 sin(0 6.32m 10g)
rsrc src ant 50
xesd_p vdd ant 0 diodevdd_2kv
xesd_n vdd ant 0 diodevss_2kv
xpad ant 0 cparasitic c=40f

* transmit port idle, output port
rtx tx 0 50
rload out 0 50

xdut ant tx out bias_en pchg rx_on tx_on vdd 0 komet_rx

.save v(src) v(out) v(rx_req) v(pchg) v(xdut.lna_base) v(xdut.gain_base) v(xdut.e1) i(vdd) i(vddd)
.csparam vdd_cs={vdd}
.csparam vddd_cs={vddd}
.csparam l_emitter_cs={l_emitter}
.control
* the run ends 150 ns after the request, because the lna current creeps for tens of
* nanoseconds after release (most at fast_cold) and the last 5 ns must be flat
tran 1p 168n 0 5p

let base1 = v(xdut.lna_base)
let base2 = v(xdut.gain_base)
let i_lna = v(xdut.e1)/(2*pi*1e10*l_emitter_cs/10)
set wr_singlescale
set wr_vecnames
wrdata wake.txt src out rx_req pchg base1 base2 i_lna

let p_supply_mw = -1e3*(vdd_cs*i(vdd) + vddd_cs*i(vddd))
meas tran p_active_mw avg p_supply_mw from=158n to=168n
.endc
.end
