two-pole loop of known return ratio, broken by the same Tian probe as the loop bench
* drive -> g2 -> node e (r2, c2) -> g1 inverting -> sense (r1, c1), with a load on drive
g2 0 e drive 0 10m
r2 e 0 1k
c2 e 0 1.59155n
g1 sense 0 e 0 10m
r1 sense 0 1k
c1 sense 0 {c1}
rload drive 0 10k

vinject drive sense dc 0 ac 0
iinject 0 drive dc 0 ac 0

.param c1=15.9155p
.control
op
alter @vinject[acmag] = 1
alter @iinject[acmag] = 0
ac dec 20 10k 20g
let v_voltage = v(drive)
let i_voltage = i(vinject)
alter @vinject[acmag] = 0
alter @iinject[acmag] = 1
ac dec 20 10k 20g
let v_current = v(drive)
let i_current = i(vinject)
set wr_singlescale
set wr_vecnames
set wr_complex
wrdata loop.txt ac1.v_voltage ac1.i_voltage v_current i_current
.endc
.end
