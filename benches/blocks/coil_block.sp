coil quality at 10 GHz
x1 a 0 coil l=1n
v1 a 0 dc 0 ac 1
.control
ac lin 3 9e9 11e9
let z = v(a)/(-i(v1))
let qz = imag(z)/real(z)
meas ac q_coil find qz at=10e9
.endc
