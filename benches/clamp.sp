rail clamp: start-up ramp, carrier return, HBM event and idle current

* start-up ramp, 0 to 2.5 V at 2.5 V/us
vramp ramp_source 0 pwl(0 0 0.1u 0 1.1u 2.5)
rramp ramp_source ramp_vdd 10
cramp ramp_vdd 0 10p
xramp ramp_vdd 0 railclamp

* carrier returns
* The supply first comes up to 1.3 V in 10 ns, then falls to 0 V through a gap and comes back
* to 2.5 V in 20 ns.
vreturn return_source 0 pwl(0 0 0.1u 0 0.11u 1.3 1.5u 1.3 2u 0 3u 0 3.02u 2.5)
rreturn return_source return_vdd 10
creturn return_vdd 0 10p
xreturn return_vdd 0 railclamp

* HBM event on an unpowered supply
* A 100 pF capacitor precharged to 2 kV is modelled by a 2 kV step (10 ns rise) in series with
* the capacitor at rest, so no initial condition is needed. The peak is 1.33 A, decaying in 150 ns.
vhbm hbm_source 0 pwl(0 0 0.1u 0 0.11u 2000)
chbm hbm_source hbm_cap 100p
rhbm hbm_cap esd_vdd 1.5k
cesd esd_vdd 0 10p
xesd esd_vdd 0 railclamp

* idle supply at the corner voltage
vidle idle_source 0 pwl(0 0 1u {vdd})
ridle idle_source idle_vdd 10
cidle idle_vdd 0 10p
xidle idle_vdd 0 railclamp

.tran 1n 6u 0 2n

.control
run

meas tran ramp_gate_v max v(xramp.gate)
meas tran return_gate_v max v(xreturn.gate)

meas tran esd_vdd_max_v max v(esd_vdd)
* The coupled gate may dip below 1 V once while the trigger takes over, so the on-time runs
* to the last fall.
meas tran esd_rise_s when v(xesd.gate)=1 rise=1
meas tran esd_fall_s when v(xesd.gate)=1 fall=last
let esd_on_us = (esd_fall_s - esd_rise_s) * 1e6
print esd_on_us

* idle current, averaged once every node has settled
meas tran idle_supply_a avg i(vidle) from=5u to=6u
let iq_na = -idle_supply_a * 1e9
print iq_na
.endc

.end
