bias, reset and rail clamp on a slow ramp of VDD

.include header.spice
.include cells.spice
.param vhigh=2.6 tramp=260u
.csparam tramp={tramp}

* The bias and the reset hold latches, so their current is taken from a ramp slow enough to
* follow, 10 mV/us, rather than from an operating point.
xbias vdd 0 vdd ib bias
xreset vdd 0 vdd por_n por
xlogicb ib ib 0 0 sg13_hv_nmos w=1u l=2u ng=1
xrail vdd 0 railclamp
vhold vdd 0 pwl(0 0 {tramp} {vhigh})

.control
save i(vhold) v(vdd)
tran 0.1u $&tramp 0 0.2u
let quiescent_a = -i(vhold)
let supply = v(vdd)
set wr_singlescale
set wr_vecnames
wrdata quiescent.dat supply quiescent_a
.endc
.end
