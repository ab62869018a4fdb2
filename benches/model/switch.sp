model block run: switch in the receive state, and the antenna pad, port admittances
vdd vdd 0 {vdd}
vrx rx_on 0 {vdd}
vtx tx_on 0 0
rtx tx 0 50

xsw ant tx rx rx_on tx_on vdd 0 trx_switch

* antenna pad and esd pair on a node of their own
xesd_p vdd pad 0 diodevdd_2kv
xesd_n vdd pad 0 diodevss_2kv
xpad pad 0 cparasitic c=40f
rpad pad 0 1g

.control
set num_threads=1
op
* admittance runs
.endc
