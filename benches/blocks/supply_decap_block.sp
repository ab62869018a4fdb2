supply_decap block: supply impedance through the lead
.include ../../circuits/supply_decap.sp

* bond wire and pad of the macro's supply, shorted at the source
rlead 0 lead 0.5
llead lead vdd 1n

* undamped local caps of the lna and the gain stage, 2.5 pf each
xclna vdd 0 cap_cmim w=40.8u l=40.8u
xcgain vdd 0 cap_cmim w=40.8u l=40.8u

xdecap vdd 0 supply_decap

* 1 A test current, so v(vdd) reads the impedance in ohm
itest 0 vdd dc 0 ac 1

.control
ac dec 200 0.1e9 40e9
let z = mag(v(vdd))
* peak by search, since a when-measure at the maximum itself misses it
let count = length(z)
let index = 0
let best = 0
while index < count
  if z[index] > z[best]
    let best = index
  end
  let index = index + 1
end
let z_peak_ohm = z[best]
let f_peak_ghz = real(frequency[best])/1e9
meas ac z_10ghz_ohm find z at=10e9
print z_peak_ohm f_peak_ghz z_10ghz_ohm
.endc
