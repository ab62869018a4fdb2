model block run: base, emitter and choke coils, driven by a unit current
ibase 0 pbase dc 0 ac 1
xbase pbase 0 coil l={l_base}
iemitter 0 pemitter dc 0 ac 1
xemitter pemitter 0 coil l={l_emitter}
ichoke 0 pchoke dc 0 ac 1
xchoke pchoke 0 coil l={l_choke}

.control
set num_threads=1
op
* impedance runs
.endc
