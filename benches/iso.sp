transmit state, transmit port to the lna input at 10 GHz
.include ../circuits/komet_rx.sp

vdd supply 0 {vdd}

* bond wire and pad of the macro's supply
rlead supply lead 0.5
llead lead vdd 1n

* antenna port, pad and ESD pair
rant ant 0 50
xesd_p vdd ant 0 diodevdd_2kv
xesd_n vdd ant 0 diodevss_2kv
xpad ant 0 cparasitic c=40f

* transmit port driven from 50 ohm, output loaded
vtx src 0 dc 0 ac 1
rtx src tx 50
rload out 0 50

* transmit state through kit buffers
vhi hi 0 {vdd}
vlo lo 0 0
xb_bias bias_en lo supply 0 sg13g2_buf_2
xb_pchg pchg lo supply 0 sg13g2_buf_2
xb_rx rx_on lo supply 0 sg13g2_buf_2
xb_tx tx_on hi supply 0 sg13g2_buf_2

xdut ant tx out bias_en pchg rx_on tx_on vdd 0 komet_rx

.control
ac lin 3 9e9 11e9
meas ac gain_lna_in find vdb(xdut.b1) at=10e9
meas ac gain_ant find vdb(ant) at=10e9
let isolation_db = -(gain_lna_in + 20*log10(2))
let tx_loss_db = -(gain_ant + 20*log10(2))
print isolation_db tx_loss_db
.endc
