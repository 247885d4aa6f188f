bridge alone: supply at 4.5 Vpp into the logic load, from a preset supply

* Floating 4.5 Vpp EMF behind 100 Ohm in each lead, 0.1 pF of pad on each pin. The run starts
* near the settled supply, so 1 us is enough; the last 400 carrier periods are read.
.param vpp=4.5 fc=915e6 rlogic=45k vstart=1.3

vemf emf1 emf2 sin(0 {0.5*vpp} {fc})
vsense emf1 source1 0
rsource1 source1 rf1 100
rsource2 emf2 rf2 100
cpad1 rf1 0 0.1p
cpad2 rf2 0 0.1p

xdut rf1 rf2 vdd 0 bridge
rlogic vdd 0 {rlogic}
.ic v(vdd)={vstart}

.control
save v(rf1) v(rf2) v(vdd) i(vsense)
tran 20p 1u 0 21.8p
let window = 400/915e6
meas tran vdd_v avg v(vdd) from=(1u-window) to=1u
meas tran ripple_v pp v(vdd) from=(1u-window) to=1u
let ripple_mv = 1000*ripple_v
print ripple_mv

let vport = v(rf1) - v(rf2)
let iport = i(vsense)
let vload = v(vdd)
set wr_singlescale
set wr_vecnames
wrdata bridge.dat vport iport vload
.endc
.end
