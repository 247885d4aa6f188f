carrier onset at 3.5 Vpp into the logic load

.param vpp=3.5 tramp=1.25u rlogic=45k
.include cells/frontend.sp
.include benches/antenna.inc

.control
save v(vdd)
tran 20p 3u 0 21.8p

* steady state, last 200 carrier periods
let window = 200/915e6
meas tran vdd_v avg v(vdd) from=(3u-window) to=3u
print vdd_v
.endc
.end
