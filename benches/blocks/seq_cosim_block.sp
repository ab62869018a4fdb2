sequencer through d_cosim and kit buffers, alone
.param tclk=4n
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
vclk clk_src 0 pulse(0 {vddd} 1n 100p 100p {tclk/2-100p} {tclk})
rclk clk_src clk_in 50
vrst rst_src 0 pwl(0 0 5n 0 5.1n {vddd})
rrst rst_src rst_in 1k
vrx rx_src 0 pwl(0 0 40.3n 0 40.4n {vddd} 120n {vddd} 120.1n 0)
rrx rx_src rx_in 1k
vtx tx_src 0 0
rtx tx_src tx_in 1k
xbi1 clkb clk_in vddd 0 sg13g2_buf_2
xbi2 rstb rst_in vddd 0 sg13g2_buf_2
xbi3 rxb rx_in vddd 0 sg13g2_buf_2
xbi4 txb tx_in vddd 0 sg13g2_buf_2
aadc [clkb rstb rxb txb] [d_clk d_rst d_rx d_tx] adc_in
.model adc_in adc_bridge(in_low={0.5*vddd} in_high={0.5*vddd} rise_delay=10p fall_delay=10p)
aseq [d_clk d_rst d_rx d_tx] [d_bias d_pchg d_rxon d_txon d_ready] seq
.model seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/komet_rx_seq"] delay=10p
adac [d_bias d_pchg d_rxon d_txon d_ready] [a_bias a_pchg a_rxon a_txon a_ready] dac_out
.model dac_out dac_bridge(out_low=0 out_high={vddd} t_rise=100p t_fall=100p)
xbo1 bias_en a_bias vdd 0 sg13g2_buf_2
xbo2 pchg a_pchg vdd 0 sg13g2_buf_2
xbo3 rx_on a_rxon vdd 0 sg13g2_buf_2
xbo4 tx_on a_txon vdd 0 sg13g2_buf_2
xw1 bias_en 0 cparasitic c=20f
xw2 pchg 0 cparasitic c=20f
xw3 rx_on 0 cparasitic c=20f
xw4 tx_on 0 cparasitic c=20f
xw5 a_ready 0 cparasitic c=5f
.control
tran 10p 150n
meas tran t_bias when v(bias_en)=0.6 rise=1
meas tran t_pchg_fall when v(pchg)=0.6 fall=1
meas tran t_rx_off when v(rx_on)=0.6 fall=1
.endc
