receive chain two-tone intermodulation, 10 and 10.01 GHz
.include ../circuits/komet_rx.sp

* available power of each tone at the antenna
* At -40 dBm a step of 5 dB moves the third-order products by 14.7 dB at tt, close to the
* 3:1 of a cubic, while at -35 dBm the intercept reads 0.1 dB higher (make linearity).
.param pin_dbm=-40
.param vtone={sqrt(8*50*1e-3*pow(10, pin_dbm/10))}

vdd supply 0 {vdd}

* bond wire and pad of the macro's supply
rlead supply lead 0.5
llead lead vdd 1n

* antenna source, two tones behind 50 ohm, pad and ESD pair
* Both tones start at zero phase, so the operating point is the plain receive state and
* every run gives the same spectrum.
vtone1 tone1 0 sin(0 {vtone} 10g 0 0 0)
vtone2 src tone1 sin(0 {vtone} 10.01g 0 0 0)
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
.csparam pin_dbm_cs={pin_dbm}
.control
* settle for 10 ns, then exactly 100 ns: 1000 and 1001 periods of the tones, one of
* their difference, and 999 and 1002 periods of the third-order products
* The step is held at 1 ps, because a 2 ps step moved the products by 0.2 dB.
tran 1p 110n 10n 1p

linearize src out
set wr_singlescale
set wr_vecnames
wrdata twotone.txt src out

let pin_dbm = pin_dbm_cs
print pin_dbm
.endc
.end
