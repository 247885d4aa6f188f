carrier onset at 4.5 Vpp into the logic load

.param vpp=4.5 tramp=1.25u rlogic=45k
.include cells/frontend.sp
.include benches/antenna.inc

.control
save v(rf1) v(rf2) v(vdd) v(por_n) i(vsense) v(xdut.xrc.gate)
tran 20p 3u 0 21.8p

* steady state, last 200 carrier periods
let window = 200/915e6
meas tran vdd_v avg v(vdd) from=(3u-window) to=3u
meas tran por_n_v find v(por_n) at=3u
let ready_v = 0
if por_n_v > 0.5*vdd_v
  let ready_v = vdd_v
end

* start-up
* A failed measure leaves these at zero rather than undefined.
let t1v1 = 0
let release = 0
let t1v1_us = 3
meas tran t1v1 when v(vdd)=1.1 rise=1
if t1v1 > 0
  let t1v1_us = 1e6*t1v1
end
meas tran clamp_gate_v max v(xdut.xrc.gate)

* release of the reset
* POR_N against half the supply, as in the reset bench. A reset that never releases reads the
* run's length and a release supply of zero.
let release_us = 3
let release_vdd_v = 0
let level = v(por_n) - 0.5*v(vdd)
meas tran release when level=0 rise=last
if release > 0
  let release_us = 1e6*release
  meas tran release_vdd_v find v(vdd) at=release
end

print ready_v vdd_v t1v1_us clamp_gate_v release_us release_vdd_v

* port record for the efficiency
let vport = v(rf1) - v(rf2)
let iport = i(vsense)
let vload = v(vdd)
set wr_singlescale
set wr_vecnames
wrdata pce.dat vport iport vload
.endc
.end
