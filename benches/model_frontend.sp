whole front end from a preset supply near its settled level, one amplitude

.include header.spice
.include cells.spice
.include benches/antenna.inc
.param vpp=4.5 tramp=1p rlogic=45k vstart=1.3 tstop=0.6u
.csparam tstop={tstop}
.ic v(vdd)={vstart}

.control
save v(rf1) v(rf2) v(vdd) i(vsense)
tran 20p $&tstop 0 21.8p

* last 100 carrier periods, and the 100 before them for the drift
let period = 1/915e6
let from = tstop - 100*period
let early = tstop - 200*period
meas tran supply_v avg v(vdd) from=$&from to=$&tstop
meas tran supply_early avg v(vdd) from=$&early to=$&from
let drift_mv_us = 1e3*(supply_v - supply_early)/(100*period*1e6)
print supply_v drift_mv_us

let vport = v(rf1) - v(rf2)
let iport = i(vsense)
let vload = v(vdd)
set wr_singlescale
set wr_vecnames
wrdata port.dat vport iport vload
.endc
.end
