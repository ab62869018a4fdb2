power-down supply current, synthesised sequencer in SLEEP with the clock running
.include ../circuits/komet_rx.sp
.include ../build/seq/komet_rx_seq.sp

.param tclk=4n

vdd vdd 0 {vdd}
vddd vddd 0 {vddd}

* antenna port, pad and ESD pair
rant ant 0 50
xesd_p vdd ant 0 diodevdd_2kv
xesd_n vdd ant 0 diodevss_2kv
xpad ant 0 cparasitic c=40f

* transmit and output ports terminated
rtx tx 0 50
rload out 0 50

* clock, reset and requests
vclk clk_src 0 pulse(0 {vddd} 1n 100p 100p {tclk/2-100p} {tclk})
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 10.3n 0 10.4n {vddd})
rrst rst_src rst_n 1k
vrx rx_src 0 0
rrx rx_src rx_req 1k
vtx tx_src 0 0
rtxreq tx_src tx_req 1k

xseq clk rst_n rx_req tx_req seq_bias seq_pchg seq_rx seq_tx ready vddd 0 komet_rx_seq
xw_ready ready 0 cparasitic c=5f

* control pins through kit buffers
xb_bias bias_en seq_bias vdd 0 sg13g2_buf_2
xb_pchg pchg seq_pchg vdd 0 sg13g2_buf_2
xb_rx rx_on seq_rx vdd 0 sg13g2_buf_2
xb_tx tx_on seq_tx vdd 0 sg13g2_buf_2
xw_bias bias_en 0 cparasitic c=20f
xw_pchg pchg 0 cparasitic c=20f
xw_rx rx_on 0 cparasitic c=20f
xw_tx tx_on 0 cparasitic c=20f

xdut ant tx out bias_en pchg rx_on tx_on vdd 0 komet_rx

.csparam vddd_cs={vddd}
.save i(vdd) i(vddd) v(xseq.gated_clk)
.option method=gear
.control
tran 100p 200n

* supply currents over 30 clock cycles, from about 15 cycles after the clock gate closes
let draw_vdd = -i(vdd)
let draw_vddd = -i(vddd)
meas tran vdd_avg avg draw_vdd from=80n to=200n
meas tran vddd_avg avg draw_vddd from=80n to=200n
let i_vdd_ua = vdd_avg*1e6
let i_vddd_ua = vddd_avg*1e6
let i_sleep_ua = i_vdd_ua + i_vddd_ua

* gated clock edges, in the window and before it
meas tran gated_clk_min_v min v(xseq.gated_clk) from=80n to=200n
let points = length(time)
let high = v(xseq.gated_clk) gt vddd_cs/2
let toggle = abs(high[1,points-1] - high[0,points-2])
let late = time[1,points-1] ge 80n
let gated_clk_edges = mean(toggle*late)*(points-1)
let gated_clk_edges_before = mean(toggle*(1-late))*(points-1)

print i_sleep_ua i_vdd_ua i_vddd_ua gated_clk_edges gated_clk_edges_before
.endc
