substrate share of the rectified current at 4.5 Vpp

* The front end starts from 1.3 V with the carrier on at full amplitude and runs to steady
* state through the load's time constant of about 0.45 us.
.param vpp=4.5 tramp=1p rlogic=45k
.include cells/frontend.sp
.include benches/antenna.inc
.ic v(vdd)=1.3

.control
save v(vdd)
* DC junction currents of the pin-side p+ in each bridge well (MP source, well switch source)
* and the up clamp diodes' currents
save @n.xdut.xbr.xmp1.nsg13_hv_pmos[ijs] @n.xdut.xbr.xmp2.nsg13_hv_pmos[ijs]
save @n.xdut.xbr.xmw1b.nsg13_hv_pmos[ijs] @n.xdut.xbr.xmw2b.nsg13_hv_pmos[ijs]
save @d.xdut.xpc1.xdup.d1[id] @d.xdut.xpc1.xdup.d2[id] @d.xdut.xpc1.xdup.d3[id]
save @d.xdut.xpc2.xdup.d1[id] @d.xdut.xpc2.xdup.d2[id] @d.xdut.xpc2.xdup.d3[id]
save @d.xdut.xpc1.xdup.d1[capcur] @d.xdut.xpc1.xdup.d2[capcur] @d.xdut.xpc1.xdup.d3[capcur]
save @d.xdut.xpc2.xdup.d1[capcur] @d.xdut.xpc2.xdup.d2[capcur] @d.xdut.xpc2.xdup.d3[capcur]
tran 20p 1.5u 0 21.8p

* steady state, last 200 carrier periods
let window = 200/915e6
meas tran vdd_v avg v(vdd) from=(1.5u-window) to=1.5u

* Forward junction and up-diode current against the logic load's current alone. Only forward
* conduction injects into the well: reverse leakage is left out, and so is the junctions'
* charging current, which the diode's id holds in a transient run (capcur) and the PSP junction
* current ijs does not. The rectified current also feeds the front end's own few uA, so this
* share reads slightly high.
let ij1 = @n.xdut.xbr.xmp1.nsg13_hv_pmos[ijs] + @n.xdut.xbr.xmw1b.nsg13_hv_pmos[ijs]
let ij2 = @n.xdut.xbr.xmp2.nsg13_hv_pmos[ijs] + @n.xdut.xbr.xmw2b.nsg13_hv_pmos[ijs]
let itotal1 = @d.xdut.xpc1.xdup.d1[id] + @d.xdut.xpc1.xdup.d2[id] + @d.xdut.xpc1.xdup.d3[id]
let icharge1 = @d.xdut.xpc1.xdup.d1[capcur] + @d.xdut.xpc1.xdup.d2[capcur] + @d.xdut.xpc1.xdup.d3[capcur]
let id1 = itotal1 - icharge1
let itotal2 = @d.xdut.xpc2.xdup.d1[id] + @d.xdut.xpc2.xdup.d2[id] + @d.xdut.xpc2.xdup.d3[id]
let icharge2 = @d.xdut.xpc2.xdup.d1[capcur] + @d.xdut.xpc2.xdup.d2[capcur] + @d.xdut.xpc2.xdup.d3[capcur]
let id2 = itotal2 - icharge2
let isubstrate = ij1*pos(ij1) + ij2*pos(ij2) + id1*pos(id1) + id2*pos(id2)
meas tran isubstrate_a avg isubstrate from=(1.5u-window) to=1.5u
let diode_share_pct = 100*isubstrate_a*@rlogic[resistance]/vdd_v
print vdd_v diode_share_pct
.endc
.end
