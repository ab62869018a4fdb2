receive chain 1 dB compression, one 10 GHz tone stepped in power
.include ../circuits/komet_rx.sp

* available power of the tone at the antenna, stepped in the control section
.param pin_dbm=-45
.param vtone={sqrt(8*50*1e-3*pow(10, pin_dbm/10))}

vdd supply 0 {vdd}

* bond wire and pad of the macro's supply
rlead supply lead 0.5
llead lead vdd 1n

* antenna source behind 50 ohm, pad and ESD pair
vtone src 0 sin(0 {vtone} 10g 0 0 0)
rsrc src ant 50
xesd_p vdd ant 0 diodevdd_2kv
xesd_n vdd ant 0 diodevss_2kv
xpad ant 0 cparasitic c=40f

* transmit port idle, output port
rtx tx 0 50
rload out 0 50

* receive state through kit buffers
vhi hi 0 {vdd}
vlo lo 0 0
xb_bias bias_en hi supply 0 sg13g2_buf_2
xb_pchg pchg lo supply 0 sg13g2_buf_2
xb_rx rx_on hi supply 0 sg13g2_buf_2
xb_tx tx_on lo supply 0 sg13g2_buf_2

xdut ant tx out bias_en pchg rx_on tx_on vdd 0 komet_rx

.save v(src) v(out)
.control
set wr_singlescale
set wr_vecnames

* three levels for the small-signal gain, coarse steps to -22 dBm, 0.5 dB steps to -12 dBm
* Each level settles for 32 ns before a window of 2 ns (20 periods). The rectified
* current shifts the bias with a time constant near 4 ns, and near the point the gain
* curve is flat at slow_cold: there the gain after 20 ns was 0.025 dB short of its value
* at 80 ns, enough to move the point by about 0.5 dB, and after 32 ns 0.0014 dB short.
* The step is 2 ps, since at -16 dBm and tt the compression read 0.979 dB against
* 0.982 dB with a 1 ps step, in half the time.
foreach level -45 -44 -43 -38 -33 -29 -26 -24 -23 -22 -21.5 -21 -20.5 -20 -19.5 -19 -18.5 -18 -17.5 -17 -16.5 -16 -15.5 -15 -14.5 -14 -13.5 -13 -12.5 -12 -11 -10 -9 -8
  alterparam pin_dbm = $level
  reset
  tran 2p 34n 32n 2p
  linearize src out
  wrdata compression_{$level}.txt src out
  destroy all
end
.endc
.end
