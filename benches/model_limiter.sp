limiter on a DC sweep of VDD

.include header.spice
.include cells.spice
.param vlow=0 vhigh=2.6 vstep=0.02
.csparam vlow={vlow}
.csparam vhigh={vhigh}
.csparam vstep={vstep}

xlimiter vdd 0 limiter
vhold vdd 0 dc 1

.control
save i(vhold)
dc vhold $&vlow $&vhigh $&vstep
let limiter_a = -i(vhold)
set wr_singlescale
set wr_vecnames
wrdata limiter.dat limiter_a
.endc
.end
