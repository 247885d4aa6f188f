carrier onset at 6 Vpp into the logic load

.param vpp=6 tramp=1.25u rlogic=45k
.include cells/frontend.sp
.include benches/antenna.inc

.control
save v(core1) v(core2) v(vdd) v(xdut.xbr.well1) v(xdut.xbr.well2)
tran 20p 2u 0 21.8p
meas tran vdd_max_v max v(vdd)

* drift of the supply over the last 300 carrier periods
let period = 1/915e6
meas tran vdd_early avg v(vdd) from=2u-400*period to=2u-300*period
meas tran vdd_late avg v(vdd) from=2u-100*period to=2u
let slope_mv_us = 1e3*(vdd_late - vdd_early)/(300*period*1e6)
print vdd_max_v slope_mv_us

* Pins (at the bridge, past the routes), wells and VDD for the terminal-pair figure. Every
* other node of the front end sits between VSS and VDD.
let pin1 = v(core1)
let pin2 = v(core2)
let supply = v(vdd)
let well1 = v(xdut.xbr.well1)
let well2 = v(xdut.xbr.well2)
set wr_singlescale
set wr_vecnames
wrdata stress.dat pin1 pin2 supply well1 well2
.endc
.end
