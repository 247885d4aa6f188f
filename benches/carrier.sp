carrier onset at 4.5 Vpp into the logic load

.param vpp=4.5 tramp=1.25u rlogic=45k
.include benches/antenna.inc

.control
save v(rf1) v(rf2) v(vdd) v(por_n) i(vsense) v(xdut.xrc.gate)
* DC junction currents of the pin-side p+ in each bridge well (MP source, well switch source)
* and the up clamp diodes' currents, for the share of the rectified current that the
* substrate can take
save @n.xdut.xbr.xmp1.nsg13_hv_pmos[ijs] @n.xdut.xbr.xmp2.nsg13_hv_pmos[ijs]
save @n.xdut.xbr.xmw1b.nsg13_hv_pmos[ijs] @n.xdut.xbr.xmw2b.nsg13_hv_pmos[ijs]
save @d.xdut.xpc1.xdup.d1[id] @d.xdut.xpc1.xdup.d2[id] @d.xdut.xpc1.xdup.d3[id]
save @d.xdut.xpc2.xdup.d1[id] @d.xdut.xpc2.xdup.d2[id] @d.xdut.xpc2.xdup.d3[id]
save @d.xdut.xpc1.xdup.d1[capcur] @d.xdut.xpc1.xdup.d2[capcur] @d.xdut.xpc1.xdup.d3[capcur]
save @d.xdut.xpc2.xdup.d1[capcur] @d.xdut.xpc2.xdup.d2[capcur] @d.xdut.xpc2.xdup.d3[capcur]
tran 20p 4u 0 21.8p

* steady state, last 200 carrier periods
let window = 200/915e6
meas tran vdd_v avg v(vdd) from=(4u-window) to=4u
meas tran por_n_v find v(por_n) at=4u
let ready_v = 0
if por_n_v > 0.5*vdd_v
  let ready_v = vdd_v
end

* start-up
* A failed measure leaves these at zero rather than undefined.
let t1v1 = 0
let release = 0
let t1v1_us = 4
meas tran t1v1 when v(vdd)=1.1 rise=1
if t1v1 > 0
  let t1v1_us = 1e6*t1v1
end
meas tran clamp_gate_v max v(xdut.xrc.gate)

* release of the reset
let release_us = 4
meas tran release when v(por_n)=0.6 rise=1
if release > 0
  let release_us = 1e6*release
end

print ready_v vdd_v t1v1_us clamp_gate_v release_us

* substrate share
* Forward junction and up-diode current over the same whole periods as vdd_v, against the
* logic load's current alone. Only forward conduction injects into the well: reverse leakage is
* left out, and so is the junctions' charging current, which the diode's id holds in a transient
* run (capcur) and the PSP junction current ijs does not. The rectified current also feeds the
* front end's own few uA, so this share reads slightly high.
let ij1 = @n.xdut.xbr.xmp1.nsg13_hv_pmos[ijs] + @n.xdut.xbr.xmw1b.nsg13_hv_pmos[ijs]
let ij2 = @n.xdut.xbr.xmp2.nsg13_hv_pmos[ijs] + @n.xdut.xbr.xmw2b.nsg13_hv_pmos[ijs]
let itotal1 = @d.xdut.xpc1.xdup.d1[id] + @d.xdut.xpc1.xdup.d2[id] + @d.xdut.xpc1.xdup.d3[id]
let icharge1 = @d.xdut.xpc1.xdup.d1[capcur] + @d.xdut.xpc1.xdup.d2[capcur] + @d.xdut.xpc1.xdup.d3[capcur]
let id1 = itotal1 - icharge1
let itotal2 = @d.xdut.xpc2.xdup.d1[id] + @d.xdut.xpc2.xdup.d2[id] + @d.xdut.xpc2.xdup.d3[id]
let icharge2 = @d.xdut.xpc2.xdup.d1[capcur] + @d.xdut.xpc2.xdup.d2[capcur] + @d.xdut.xpc2.xdup.d3[capcur]
let id2 = itotal2 - icharge2
let isubstrate = ij1*pos(ij1) + ij2*pos(ij2) + id1*pos(id1) + id2*pos(id2)
meas tran isubstrate_a avg isubstrate from=(4u-window) to=4u
let diode_share_pct = 100*isubstrate_a*@rlogic[resistance]/vdd_v
print diode_share_pct

* port record for the efficiency
let vport = v(rf1) - v(rf2)
let iport = i(vsense)
let vload = v(vdd)
set wr_singlescale
set wr_vecnames
wrdata pce.dat vport iport vload
.endc
.end
