* lumped coil, Q of 10 at 10 GHz, for the base, emitter and choke coils outside the drawn core

.subckt coil p n l=1n
* series loss for Q = 10 at 10 GHz
l1 p mid {l}
r1 mid n {2*3.14159265*10e9*l/10}
.ends coil
