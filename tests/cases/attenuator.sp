matched 3.01 dB resistive attenuator between 50 ohm ports
.temp {temperature}
vin in 0 dc 0 ac 1
rs in a 50
r1 a b 8.578
r2 b 0 141.9
r3 b out 8.578
rl out 0 50 noisy=0
.control
noise v(out) vin lin 1 10e9 10e9 1
setplot noise1
print all > noise.txt
.endc
.end
