* receive and transmit shunt stacks, for the returns insertion tests
.subckt trx_switch ant tx rx rx_on tx_on vdd vss
xm1 ant g1 n_mid b1 sg13_lv_nmos w=250u l=0.13u ng=25
xm2 n_mid g2 rx b2 sg13_lv_nmos w=250u l=0.13u ng=25
xm3 rx g3 n_sh b3 sg13_lv_nmos w=140u l=0.13u ng=14
xm4 vss g4 n_sh b4 sg13_lv_nmos w=140u l=0.13u ng=14
xm5 tx g5 n_t1 b5 sg13_lv_nmos w=60u l=0.13u ng=6
xm6 n_t1 g6 vss b6 sg13_lv_nmos w=60u l=0.13u ng=6
.ends trx_switch
