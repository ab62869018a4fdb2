receive chain noise figure at 10 GHz
.include ../circuits/komet_rx.sp

vdd supply 0 {vdd}

* bond wire and pad of the macro's supply
rlead supply lead 0.5
llead lead vdd 1n

* antenna source at the corner temperature, scaled to 290 K after the run
vsrc src 0 dc 0 ac 1
rs src ant 50
xesd_p vdd ant 0 diodevdd_2kv
xesd_n vdd ant 0 diodevss_2kv
xpad ant 0 cparasitic c=40f

* transmit port idle, noiseless output load
rtx tx 0 50
rload out 0 50 noisy=0

* receive state through kit buffers
vhi hi 0 {vdd}
vlo lo 0 0
xb_bias bias_en hi supply 0 sg13g2_buf_2
xb_pchg pchg lo supply 0 sg13g2_buf_2
xb_rx rx_on hi supply 0 sg13g2_buf_2
xb_tx tx_on lo supply 0 sg13g2_buf_2

xdut ant tx out bias_en pchg rx_on tx_on vdd 0 komet_rx

.control
noise v(out) vsrc lin 1 10e9 10e9 1
setplot noise1
print all > noise.txt
.endc
