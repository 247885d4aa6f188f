settled supply at 6 Vpp, without the logic load and with EN low

* With EN low the bias and the reset draw nothing, so the supply settles at its highest. The
* supply starts at 2.0 V, below its settled level at every corner, with the carrier on at full
* amplitude. Near the top the bridge conducts only at the carrier peaks, so the last tens of mV
* take about a microsecond.
.param vpp=6 tramp=1p rlogic=1e9 vstart=2.0 tstop=1.5u
.csparam tstop={tstop}
.include cells/frontend.sp
.include benches/antenna.inc
* after the fixture, whose own default holds EN high
.param enable=0
.ic v(vdd)={vstart}

.control
save v(core1) v(core2) v(vdd) v(xdut.xbr.well1) v(xdut.xbr.well2)
tran 20p $&tstop 0 21.8p

* last 100 carrier periods
let period = 1/915e6
let from = tstop - 100*period
meas tran vdd_max_v max v(vdd) from=from to=tstop
meas tran vdd_early avg v(vdd) from=tstop-400*period to=tstop-300*period
meas tran vdd_late avg v(vdd) from=tstop-100*period to=tstop
let slope_mv_us = 1e3*(vdd_late - vdd_early)/(300*period*1e6)
print vdd_max_v slope_mv_us

* Pins (at the bridge, past the routes), wells and VDD for the terminal-pair figure, over the
* same periods. Earlier samples are zeroed, so the abrupt start from the preset supply does not
* count.
let inside = time ge from
let pin1 = v(core1)*inside
let pin2 = v(core2)*inside
let supply = v(vdd)*inside
let well1 = v(xdut.xbr.well1)*inside
let well2 = v(xdut.xbr.well2)*inside
set wr_singlescale
set wr_vecnames
wrdata stress.dat pin1 pin2 supply well1 well2
.endc
.end
