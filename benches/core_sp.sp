drawn core with its coils, bias and fast-charge, S-parameters at 10 GHz
.include ../circuits/komet_rx.sp
.include ../circuits/bias_gm.sp
.include ../circuits/fastcharge.sp
.include ../circuits/supply_decap.sp
.include ../circuits/coil.sp

vdd supply 0 {vdd}

* bond wire and pad of the macro's supply
rlead supply lead 0.5
llead lead vdd 1n

* antenna port, pad and ESD pair
vp1 ant 0 dc 0 ac 1 portnum 1 z0 50
xesd_p vdd ant 0 diodevdd_2kv
xesd_n vdd ant 0 diodevss_2kv
xpad ant 0 cparasitic c=40f

* transmit port idle, output port
rtx tx 0 50
vp2 out 0 dc 0 ac 0 portnum 2 z0 50

* receive state through kit buffers
vhi hi 0 {vdd}
vlo lo 0 0
xb_bias bias_en hi supply 0 sg13g2_buf_2
xb_pchg pchg lo supply 0 sg13g2_buf_2
xb_rx rx_on hi supply 0 sg13g2_buf_2
xb_tx tx_on lo supply 0 sg13g2_buf_2

xdut ant tx out bias_en pchg rx_on tx_on vdd 0 komet_rx

.csparam Rbase=50

.control
op
sp lin 400 0.1e9 40e9
wrs2p chain.s2p
.endc
.end
