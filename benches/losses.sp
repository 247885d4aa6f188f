where the real power into the antenna port goes at 4.5 Vpp, schematic

* The front end starts from 1.3 V with the carrier on at full amplitude, as in the share bench,
* and only the last 210 carrier periods are kept. Device probes exist on the schematic only.
.param vpp=4.5 tramp=1p rlogic=45k tstop=1u
.csparam tstop={tstop}
.csparam tstart={tstop - 210/915e6}
.include cells/frontend.sp
.include benches/antenna.inc
.ic v(vdd)=1.3

.control
* Every node is kept, because ngspice saves the MOS models' inner gate nodes under no other
* request. The window is short, so the record stays near 20 MB.
save all
save @rroute1[i] @rroute2[i] @r.xdut.xbr.xc1a.r1[i] @r.xdut.xbr.xc1b.r1[i]

* bridge and pin clamp MOS
save @n.xdut.xbr.xmn1.nsg13_hv_nmos[sdint] @n.xdut.xbr.xmn1.nsg13_hv_nmos[ids] @n.xdut.xbr.xmn1.nsg13_hv_nmos[ide] @n.xdut.xbr.xmn1.nsg13_hv_nmos[ise] @n.xdut.xbr.xmn1.nsg13_hv_nmos[ige] @n.xdut.xbr.xmn1.nsg13_hv_nmos[ibe] @n.xdut.xbr.xmn1.nsg13_hv_nmos[rg]
save @n.xdut.xbr.xmn2.nsg13_hv_nmos[sdint] @n.xdut.xbr.xmn2.nsg13_hv_nmos[ids] @n.xdut.xbr.xmn2.nsg13_hv_nmos[ide] @n.xdut.xbr.xmn2.nsg13_hv_nmos[ise] @n.xdut.xbr.xmn2.nsg13_hv_nmos[ige] @n.xdut.xbr.xmn2.nsg13_hv_nmos[ibe] @n.xdut.xbr.xmn2.nsg13_hv_nmos[rg]
save @n.xdut.xbr.xmp1.nsg13_hv_pmos[sdint] @n.xdut.xbr.xmp1.nsg13_hv_pmos[ids] @n.xdut.xbr.xmp1.nsg13_hv_pmos[ide] @n.xdut.xbr.xmp1.nsg13_hv_pmos[ise] @n.xdut.xbr.xmp1.nsg13_hv_pmos[ige] @n.xdut.xbr.xmp1.nsg13_hv_pmos[ibe] @n.xdut.xbr.xmp1.nsg13_hv_pmos[rg]
save @n.xdut.xbr.xmp2.nsg13_hv_pmos[sdint] @n.xdut.xbr.xmp2.nsg13_hv_pmos[ids] @n.xdut.xbr.xmp2.nsg13_hv_pmos[ide] @n.xdut.xbr.xmp2.nsg13_hv_pmos[ise] @n.xdut.xbr.xmp2.nsg13_hv_pmos[ige] @n.xdut.xbr.xmp2.nsg13_hv_pmos[ibe] @n.xdut.xbr.xmp2.nsg13_hv_pmos[rg]
save @n.xdut.xbr.xmw1a.nsg13_hv_pmos[sdint] @n.xdut.xbr.xmw1a.nsg13_hv_pmos[ids] @n.xdut.xbr.xmw1a.nsg13_hv_pmos[ide] @n.xdut.xbr.xmw1a.nsg13_hv_pmos[ise] @n.xdut.xbr.xmw1a.nsg13_hv_pmos[ige] @n.xdut.xbr.xmw1a.nsg13_hv_pmos[ibe] @n.xdut.xbr.xmw1a.nsg13_hv_pmos[rg]
save @n.xdut.xbr.xmw1b.nsg13_hv_pmos[sdint] @n.xdut.xbr.xmw1b.nsg13_hv_pmos[ids] @n.xdut.xbr.xmw1b.nsg13_hv_pmos[ide] @n.xdut.xbr.xmw1b.nsg13_hv_pmos[ise] @n.xdut.xbr.xmw1b.nsg13_hv_pmos[ige] @n.xdut.xbr.xmw1b.nsg13_hv_pmos[ibe] @n.xdut.xbr.xmw1b.nsg13_hv_pmos[rg]
save @n.xdut.xbr.xmw2a.nsg13_hv_pmos[sdint] @n.xdut.xbr.xmw2a.nsg13_hv_pmos[ids] @n.xdut.xbr.xmw2a.nsg13_hv_pmos[ide] @n.xdut.xbr.xmw2a.nsg13_hv_pmos[ise] @n.xdut.xbr.xmw2a.nsg13_hv_pmos[ige] @n.xdut.xbr.xmw2a.nsg13_hv_pmos[ibe] @n.xdut.xbr.xmw2a.nsg13_hv_pmos[rg]
save @n.xdut.xbr.xmw2b.nsg13_hv_pmos[sdint] @n.xdut.xbr.xmw2b.nsg13_hv_pmos[ids] @n.xdut.xbr.xmw2b.nsg13_hv_pmos[ide] @n.xdut.xbr.xmw2b.nsg13_hv_pmos[ise] @n.xdut.xbr.xmw2b.nsg13_hv_pmos[ige] @n.xdut.xbr.xmw2b.nsg13_hv_pmos[ibe] @n.xdut.xbr.xmw2b.nsg13_hv_pmos[rg]
save @n.xdut.xpc1.xmdn.nsg13_hv_nmos[sdint] @n.xdut.xpc1.xmdn.nsg13_hv_nmos[ids] @n.xdut.xpc1.xmdn.nsg13_hv_nmos[ide] @n.xdut.xpc1.xmdn.nsg13_hv_nmos[ise] @n.xdut.xpc1.xmdn.nsg13_hv_nmos[ige] @n.xdut.xpc1.xmdn.nsg13_hv_nmos[ibe] @n.xdut.xpc1.xmdn.nsg13_hv_nmos[rg]
save @n.xdut.xpc2.xmdn.nsg13_hv_nmos[sdint] @n.xdut.xpc2.xmdn.nsg13_hv_nmos[ids] @n.xdut.xpc2.xmdn.nsg13_hv_nmos[ide] @n.xdut.xpc2.xmdn.nsg13_hv_nmos[ise] @n.xdut.xpc2.xmdn.nsg13_hv_nmos[ige] @n.xdut.xpc2.xmdn.nsg13_hv_nmos[ibe] @n.xdut.xpc2.xmdn.nsg13_hv_nmos[rg]

* up clamp diodes
save @d.xdut.xpc1.xdup.d1[id] @d.xdut.xpc1.xdup.d2[id] @d.xdut.xpc1.xdup.d3[id]
save @d.xdut.xpc2.xdup.d1[id] @d.xdut.xpc2.xdup.d2[id] @d.xdut.xpc2.xdup.d3[id]

* devices with a terminal on VDD in the bias, the reset, the limiter, the rail clamp and the logic
save @n.xdut.xbias.xenp.nsg13_hv_pmos[sdint] @n.xdut.xbias.xenp.nsg13_hv_pmos[ide] @n.xdut.xbias.xenp.nsg13_hv_pmos[ise] @n.xdut.xbias.xenp.nsg13_hv_pmos[ige]
save @n.xdut.xbias.xoffp.nsg13_hv_pmos[sdint] @n.xdut.xbias.xoffp.nsg13_hv_pmos[ide] @n.xdut.xbias.xoffp.nsg13_hv_pmos[ise] @n.xdut.xbias.xoffp.nsg13_hv_pmos[ige]
save @n.xdut.xbias.xmp1.nsg13_hv_pmos[sdint] @n.xdut.xbias.xmp1.nsg13_hv_pmos[ide] @n.xdut.xbias.xmp1.nsg13_hv_pmos[ise] @n.xdut.xbias.xmp1.nsg13_hv_pmos[ige]
save @n.xdut.xbias.xmp2.nsg13_hv_pmos[sdint] @n.xdut.xbias.xmp2.nsg13_hv_pmos[ide] @n.xdut.xbias.xmp2.nsg13_hv_pmos[ise] @n.xdut.xbias.xmp2.nsg13_hv_pmos[ige]
save @n.xdut.xbias.xmp3.nsg13_hv_pmos[sdint] @n.xdut.xbias.xmp3.nsg13_hv_pmos[ide] @n.xdut.xbias.xmp3.nsg13_hv_pmos[ise] @n.xdut.xbias.xmp3.nsg13_hv_pmos[ige]
save @n.xdut.xbias.xmpo.nsg13_hv_pmos[sdint] @n.xdut.xbias.xmpo.nsg13_hv_pmos[ide] @n.xdut.xbias.xmpo.nsg13_hv_pmos[ise] @n.xdut.xbias.xmpo.nsg13_hv_pmos[ige]
save @n.xdut.xbias.xmq.nsg13_hv_pmos[sdint] @n.xdut.xbias.xmq.nsg13_hv_pmos[ide] @n.xdut.xbias.xmq.nsg13_hv_pmos[ise] @n.xdut.xbias.xmq.nsg13_hv_pmos[ige]
save @n.xdut.xbias.xkp.nsg13_hv_pmos[sdint] @n.xdut.xbias.xkp.nsg13_hv_pmos[ide] @n.xdut.xbias.xkp.nsg13_hv_pmos[ise] @n.xdut.xbias.xkp.nsg13_hv_pmos[ige]
save @n.xdut.xpor.xpb.nsg13_hv_pmos[sdint] @n.xdut.xpor.xpb.nsg13_hv_pmos[ide] @n.xdut.xpor.xpb.nsg13_hv_pmos[ise] @n.xdut.xpor.xpb.nsg13_hv_pmos[ige]
save @n.xdut.xpor.xph.nsg13_hv_pmos[sdint] @n.xdut.xpor.xph.nsg13_hv_pmos[ide] @n.xdut.xpor.xph.nsg13_hv_pmos[ise] @n.xdut.xpor.xph.nsg13_hv_pmos[ige]
save @n.xdut.xpor.xpb2.nsg13_hv_pmos[sdint] @n.xdut.xpor.xpb2.nsg13_hv_pmos[ide] @n.xdut.xpor.xpb2.nsg13_hv_pmos[ise] @n.xdut.xpor.xpb2.nsg13_hv_pmos[ige]
save @n.xdut.xpor.xi1p.nsg13_hv_pmos[sdint] @n.xdut.xpor.xi1p.nsg13_hv_pmos[ide] @n.xdut.xpor.xi1p.nsg13_hv_pmos[ise] @n.xdut.xpor.xi1p.nsg13_hv_pmos[ige]
save @n.xdut.xpor.xi2p.nsg13_hv_pmos[sdint] @n.xdut.xpor.xi2p.nsg13_hv_pmos[ide] @n.xdut.xpor.xi2p.nsg13_hv_pmos[ise] @n.xdut.xpor.xi2p.nsg13_hv_pmos[ige]
save @n.xdut.xpor.xpa2.nsg13_hv_pmos[ibe] @n.xdut.xpor.xcc.nsg13_hv_pmos[ige]
save @n.xdut.xpor.xr1.nr1[ibody] @n.xdut.xpor.xl1.nr1[ibody]
save @n.xdut.xlim.xdivider.xtop1.nr1[ibody]
save @n.xdut.xlim.xshunt.xshunt.nsg13_hv_nmos[sdint] @n.xdut.xlim.xshunt.xshunt.nsg13_hv_nmos[ide] @n.xdut.xlim.xshunt.xshunt.nsg13_hv_nmos[ise]
save @n.xdut.xrc.xrd.nr1[ibody]
save @n.xdut.xrc.xp1.nsg13_hv_pmos[sdint] @n.xdut.xrc.xp1.nsg13_hv_pmos[ide] @n.xdut.xrc.xp1.nsg13_hv_pmos[ise] @n.xdut.xrc.xp1.nsg13_hv_pmos[ige]
save @n.xdut.xrc.xtw.nsg13_hv_pmos[sdint] @n.xdut.xrc.xtw.nsg13_hv_pmos[ide] @n.xdut.xrc.xtw.nsg13_hv_pmos[ise] @n.xdut.xrc.xtw.nsg13_hv_pmos[ige]
save @n.xdut.xrc.xts.nsg13_hv_pmos[sdint] @n.xdut.xrc.xts.nsg13_hv_pmos[ide] @n.xdut.xrc.xts.nsg13_hv_pmos[ise] @n.xdut.xrc.xts.nsg13_hv_pmos[ige]
save @n.xdut.xrc.xhp.nsg13_hv_pmos[sdint] @n.xdut.xrc.xhp.nsg13_hv_pmos[ide] @n.xdut.xrc.xhp.nsg13_hv_pmos[ise] @n.xdut.xrc.xhp.nsg13_hv_pmos[ige]
save @n.xdut.xrc.xgp.nsg13_hv_pmos[sdint] @n.xdut.xrc.xgp.nsg13_hv_pmos[ide] @n.xdut.xrc.xgp.nsg13_hv_pmos[ise] @n.xdut.xrc.xgp.nsg13_hv_pmos[ige]
save @n.xdut.xrc.xmc.nsg13_hv_nmos[sdint] @n.xdut.xrc.xmc.nsg13_hv_nmos[ide] @n.xdut.xrc.xmc.nsg13_hv_nmos[ise]
save @n.xlogicp.nsg13_hv_pmos[sdint] @n.xlogicp.nsg13_hv_pmos[ide] @n.xlogicp.nsg13_hv_pmos[ise] @n.xlogicp.nsg13_hv_pmos[ige]

tran 20p $&tstop $&tstart 21.8p
rusage time

* PSP reports its currents with the source and drain interchanged where the netlist's drain is
* the lower terminal (sdint = -1) and with the sign of an NMOS, so each is turned back here into
* the current that enters the terminal named in the netlist.
define drain(sd, ide, ise) (1 + sd)/2*ide + (1 - sd)/2*ise

* port, pins, supply and wells
let vport = v(rf1) - v(rf2)
let iport = i(vsense)
let core1 = v(core1)
let core2 = v(core2)
let vdd = v(vdd)
let well1 = v(xdut.xbr.well1)
let well2 = v(xdut.xbr.well2)

* pin routes and the storage capacitor's series resistors
let route1_v = v(rf1) - v(core1)
let route1_i = @rroute1[i]
let route2_v = v(rf2) - v(core2)
let route2_i = @rroute2[i]
let storage1_v = v(vdd) - v(xdut.xbr.xc1a.1)
let storage1_i = @r.xdut.xbr.xc1a.r1[i]
let storage2_v = v(vdd) - v(xdut.xbr.xc1b.1)
let storage2_i = @r.xdut.xbr.xc1b.r1[i]

* bridge and pin clamp MOS
* Currents enter the drain, gate and bulk, and ich is the channel's share of the drain current. The
* gate resistor sits between the gate pin and the model's inner gate node.
let mn1_id = drain(@n.xdut.xbr.xmn1.nsg13_hv_nmos[sdint], @n.xdut.xbr.xmn1.nsg13_hv_nmos[ide], @n.xdut.xbr.xmn1.nsg13_hv_nmos[ise])
let mn1_ig = @n.xdut.xbr.xmn1.nsg13_hv_nmos[ige]
let mn1_ib = @n.xdut.xbr.xmn1.nsg13_hv_nmos[ibe]
let mn1_ich = @n.xdut.xbr.xmn1.nsg13_hv_nmos[sdint]*@n.xdut.xbr.xmn1.nsg13_hv_nmos[ids]
let mn1_vrg = v(core2) - n.xdut.xbr.xmn1.nsg13_hv_nmos#GP
let mn1_irg = mn1_vrg/@n.xdut.xbr.xmn1.nsg13_hv_nmos[rg]

let mn2_id = drain(@n.xdut.xbr.xmn2.nsg13_hv_nmos[sdint], @n.xdut.xbr.xmn2.nsg13_hv_nmos[ide], @n.xdut.xbr.xmn2.nsg13_hv_nmos[ise])
let mn2_ig = @n.xdut.xbr.xmn2.nsg13_hv_nmos[ige]
let mn2_ib = @n.xdut.xbr.xmn2.nsg13_hv_nmos[ibe]
let mn2_ich = @n.xdut.xbr.xmn2.nsg13_hv_nmos[sdint]*@n.xdut.xbr.xmn2.nsg13_hv_nmos[ids]
let mn2_vrg = v(core1) - n.xdut.xbr.xmn2.nsg13_hv_nmos#GP
let mn2_irg = mn2_vrg/@n.xdut.xbr.xmn2.nsg13_hv_nmos[rg]

let mp1_id = -drain(@n.xdut.xbr.xmp1.nsg13_hv_pmos[sdint], @n.xdut.xbr.xmp1.nsg13_hv_pmos[ide], @n.xdut.xbr.xmp1.nsg13_hv_pmos[ise])
let mp1_ig = -@n.xdut.xbr.xmp1.nsg13_hv_pmos[ige]
let mp1_ib = -@n.xdut.xbr.xmp1.nsg13_hv_pmos[ibe]
let mp1_ich = -@n.xdut.xbr.xmp1.nsg13_hv_pmos[sdint]*@n.xdut.xbr.xmp1.nsg13_hv_pmos[ids]
let mp1_vrg = v(vdd) - n.xdut.xbr.xmp1.nsg13_hv_pmos#GP
let mp1_irg = mp1_vrg/@n.xdut.xbr.xmp1.nsg13_hv_pmos[rg]

let mp2_id = -drain(@n.xdut.xbr.xmp2.nsg13_hv_pmos[sdint], @n.xdut.xbr.xmp2.nsg13_hv_pmos[ide], @n.xdut.xbr.xmp2.nsg13_hv_pmos[ise])
let mp2_ig = -@n.xdut.xbr.xmp2.nsg13_hv_pmos[ige]
let mp2_ib = -@n.xdut.xbr.xmp2.nsg13_hv_pmos[ibe]
let mp2_ich = -@n.xdut.xbr.xmp2.nsg13_hv_pmos[sdint]*@n.xdut.xbr.xmp2.nsg13_hv_pmos[ids]
let mp2_vrg = v(vdd) - n.xdut.xbr.xmp2.nsg13_hv_pmos#GP
let mp2_irg = mp2_vrg/@n.xdut.xbr.xmp2.nsg13_hv_pmos[rg]

let mw1a_id = -drain(@n.xdut.xbr.xmw1a.nsg13_hv_pmos[sdint], @n.xdut.xbr.xmw1a.nsg13_hv_pmos[ide], @n.xdut.xbr.xmw1a.nsg13_hv_pmos[ise])
let mw1a_ig = -@n.xdut.xbr.xmw1a.nsg13_hv_pmos[ige]
let mw1a_ib = -@n.xdut.xbr.xmw1a.nsg13_hv_pmos[ibe]
let mw1a_ich = -@n.xdut.xbr.xmw1a.nsg13_hv_pmos[sdint]*@n.xdut.xbr.xmw1a.nsg13_hv_pmos[ids]
let mw1a_vrg = v(core1) - n.xdut.xbr.xmw1a.nsg13_hv_pmos#GP
let mw1a_irg = mw1a_vrg/@n.xdut.xbr.xmw1a.nsg13_hv_pmos[rg]

let mw1b_id = -drain(@n.xdut.xbr.xmw1b.nsg13_hv_pmos[sdint], @n.xdut.xbr.xmw1b.nsg13_hv_pmos[ide], @n.xdut.xbr.xmw1b.nsg13_hv_pmos[ise])
let mw1b_ig = -@n.xdut.xbr.xmw1b.nsg13_hv_pmos[ige]
let mw1b_ib = -@n.xdut.xbr.xmw1b.nsg13_hv_pmos[ibe]
let mw1b_ich = -@n.xdut.xbr.xmw1b.nsg13_hv_pmos[sdint]*@n.xdut.xbr.xmw1b.nsg13_hv_pmos[ids]
let mw1b_vrg = v(vdd) - n.xdut.xbr.xmw1b.nsg13_hv_pmos#GP
let mw1b_irg = mw1b_vrg/@n.xdut.xbr.xmw1b.nsg13_hv_pmos[rg]

let mw2a_id = -drain(@n.xdut.xbr.xmw2a.nsg13_hv_pmos[sdint], @n.xdut.xbr.xmw2a.nsg13_hv_pmos[ide], @n.xdut.xbr.xmw2a.nsg13_hv_pmos[ise])
let mw2a_ig = -@n.xdut.xbr.xmw2a.nsg13_hv_pmos[ige]
let mw2a_ib = -@n.xdut.xbr.xmw2a.nsg13_hv_pmos[ibe]
let mw2a_ich = -@n.xdut.xbr.xmw2a.nsg13_hv_pmos[sdint]*@n.xdut.xbr.xmw2a.nsg13_hv_pmos[ids]
let mw2a_vrg = v(core2) - n.xdut.xbr.xmw2a.nsg13_hv_pmos#GP
let mw2a_irg = mw2a_vrg/@n.xdut.xbr.xmw2a.nsg13_hv_pmos[rg]

let mw2b_id = -drain(@n.xdut.xbr.xmw2b.nsg13_hv_pmos[sdint], @n.xdut.xbr.xmw2b.nsg13_hv_pmos[ide], @n.xdut.xbr.xmw2b.nsg13_hv_pmos[ise])
let mw2b_ig = -@n.xdut.xbr.xmw2b.nsg13_hv_pmos[ige]
let mw2b_ib = -@n.xdut.xbr.xmw2b.nsg13_hv_pmos[ibe]
let mw2b_ich = -@n.xdut.xbr.xmw2b.nsg13_hv_pmos[sdint]*@n.xdut.xbr.xmw2b.nsg13_hv_pmos[ids]
let mw2b_vrg = v(vdd) - n.xdut.xbr.xmw2b.nsg13_hv_pmos#GP
let mw2b_irg = mw2b_vrg/@n.xdut.xbr.xmw2b.nsg13_hv_pmos[rg]

let mdn1_id = drain(@n.xdut.xpc1.xmdn.nsg13_hv_nmos[sdint], @n.xdut.xpc1.xmdn.nsg13_hv_nmos[ide], @n.xdut.xpc1.xmdn.nsg13_hv_nmos[ise])
let mdn1_ig = @n.xdut.xpc1.xmdn.nsg13_hv_nmos[ige]
let mdn1_ib = @n.xdut.xpc1.xmdn.nsg13_hv_nmos[ibe]
let mdn1_ich = @n.xdut.xpc1.xmdn.nsg13_hv_nmos[sdint]*@n.xdut.xpc1.xmdn.nsg13_hv_nmos[ids]
let mdn1_vrg = 0 - n.xdut.xpc1.xmdn.nsg13_hv_nmos#GP
let mdn1_irg = mdn1_vrg/@n.xdut.xpc1.xmdn.nsg13_hv_nmos[rg]

let mdn2_id = drain(@n.xdut.xpc2.xmdn.nsg13_hv_nmos[sdint], @n.xdut.xpc2.xmdn.nsg13_hv_nmos[ide], @n.xdut.xpc2.xmdn.nsg13_hv_nmos[ise])
let mdn2_ig = @n.xdut.xpc2.xmdn.nsg13_hv_nmos[ige]
let mdn2_ib = @n.xdut.xpc2.xmdn.nsg13_hv_nmos[ibe]
let mdn2_ich = @n.xdut.xpc2.xmdn.nsg13_hv_nmos[sdint]*@n.xdut.xpc2.xmdn.nsg13_hv_nmos[ids]
let mdn2_vrg = 0 - n.xdut.xpc2.xmdn.nsg13_hv_nmos#GP
let mdn2_irg = mdn2_vrg/@n.xdut.xpc2.xmdn.nsg13_hv_nmos[rg]

* up clamp diodes, pin to VDD
let dup1_i = @d.xdut.xpc1.xdup.d1[id] + @d.xdut.xpc1.xdup.d2[id] + @d.xdut.xpc1.xdup.d3[id]
let dup2_i = @d.xdut.xpc2.xdup.d1[id] + @d.xdut.xpc2.xdup.d2[id] + @d.xdut.xpc2.xdup.d3[id]

* supply current of each block, into its terminals on VDD
* A PMOS with source and bulk on VDD takes back what leaves its drain and gate.
let bias_i = drain(@n.xdut.xbias.xenp.nsg13_hv_pmos[sdint], @n.xdut.xbias.xenp.nsg13_hv_pmos[ide], @n.xdut.xbias.xenp.nsg13_hv_pmos[ise]) + @n.xdut.xbias.xenp.nsg13_hv_pmos[ige]
let bias_i = bias_i + drain(@n.xdut.xbias.xoffp.nsg13_hv_pmos[sdint], @n.xdut.xbias.xoffp.nsg13_hv_pmos[ide], @n.xdut.xbias.xoffp.nsg13_hv_pmos[ise]) + @n.xdut.xbias.xoffp.nsg13_hv_pmos[ige]
let bias_i = bias_i + drain(@n.xdut.xbias.xmp1.nsg13_hv_pmos[sdint], @n.xdut.xbias.xmp1.nsg13_hv_pmos[ide], @n.xdut.xbias.xmp1.nsg13_hv_pmos[ise]) + @n.xdut.xbias.xmp1.nsg13_hv_pmos[ige]
let bias_i = bias_i + drain(@n.xdut.xbias.xmp2.nsg13_hv_pmos[sdint], @n.xdut.xbias.xmp2.nsg13_hv_pmos[ide], @n.xdut.xbias.xmp2.nsg13_hv_pmos[ise]) + @n.xdut.xbias.xmp2.nsg13_hv_pmos[ige]
let bias_i = bias_i + drain(@n.xdut.xbias.xmp3.nsg13_hv_pmos[sdint], @n.xdut.xbias.xmp3.nsg13_hv_pmos[ide], @n.xdut.xbias.xmp3.nsg13_hv_pmos[ise]) + @n.xdut.xbias.xmp3.nsg13_hv_pmos[ige]
let bias_i = bias_i + drain(@n.xdut.xbias.xmpo.nsg13_hv_pmos[sdint], @n.xdut.xbias.xmpo.nsg13_hv_pmos[ide], @n.xdut.xbias.xmpo.nsg13_hv_pmos[ise]) + @n.xdut.xbias.xmpo.nsg13_hv_pmos[ige]
let bias_i = bias_i + drain(@n.xdut.xbias.xmq.nsg13_hv_pmos[sdint], @n.xdut.xbias.xmq.nsg13_hv_pmos[ide], @n.xdut.xbias.xmq.nsg13_hv_pmos[ise]) + @n.xdut.xbias.xmq.nsg13_hv_pmos[ige]
let bias_i = bias_i + drain(@n.xdut.xbias.xkp.nsg13_hv_pmos[sdint], @n.xdut.xbias.xkp.nsg13_hv_pmos[ide], @n.xdut.xbias.xkp.nsg13_hv_pmos[ise]) + @n.xdut.xbias.xkp.nsg13_hv_pmos[ige]

let reset_i = drain(@n.xdut.xpor.xpb.nsg13_hv_pmos[sdint], @n.xdut.xpor.xpb.nsg13_hv_pmos[ide], @n.xdut.xpor.xpb.nsg13_hv_pmos[ise]) + @n.xdut.xpor.xpb.nsg13_hv_pmos[ige]
let reset_i = reset_i + drain(@n.xdut.xpor.xph.nsg13_hv_pmos[sdint], @n.xdut.xpor.xph.nsg13_hv_pmos[ide], @n.xdut.xpor.xph.nsg13_hv_pmos[ise]) + @n.xdut.xpor.xph.nsg13_hv_pmos[ige]
let reset_i = reset_i + drain(@n.xdut.xpor.xpb2.nsg13_hv_pmos[sdint], @n.xdut.xpor.xpb2.nsg13_hv_pmos[ide], @n.xdut.xpor.xpb2.nsg13_hv_pmos[ise]) + @n.xdut.xpor.xpb2.nsg13_hv_pmos[ige]
let reset_i = reset_i + drain(@n.xdut.xpor.xi1p.nsg13_hv_pmos[sdint], @n.xdut.xpor.xi1p.nsg13_hv_pmos[ide], @n.xdut.xpor.xi1p.nsg13_hv_pmos[ise]) + @n.xdut.xpor.xi1p.nsg13_hv_pmos[ige]
let reset_i = reset_i + drain(@n.xdut.xpor.xi2p.nsg13_hv_pmos[sdint], @n.xdut.xpor.xi2p.nsg13_hv_pmos[ide], @n.xdut.xpor.xi2p.nsg13_hv_pmos[ise]) + @n.xdut.xpor.xi2p.nsg13_hv_pmos[ige]
let reset_i = reset_i - @n.xdut.xpor.xpa2.nsg13_hv_pmos[ibe] + @n.xdut.xpor.xcc.nsg13_hv_pmos[ige]
let reset_i = reset_i - @n.xdut.xpor.xr1.nr1[ibody] - @n.xdut.xpor.xl1.nr1[ibody]

let limiter_i = drain(@n.xdut.xlim.xshunt.xshunt.nsg13_hv_nmos[sdint], @n.xdut.xlim.xshunt.xshunt.nsg13_hv_nmos[ide], @n.xdut.xlim.xshunt.xshunt.nsg13_hv_nmos[ise])
let limiter_i = limiter_i - @n.xdut.xlim.xdivider.xtop1.nr1[ibody]

let railclamp_i = drain(@n.xdut.xrc.xp1.nsg13_hv_pmos[sdint], @n.xdut.xrc.xp1.nsg13_hv_pmos[ide], @n.xdut.xrc.xp1.nsg13_hv_pmos[ise]) + @n.xdut.xrc.xp1.nsg13_hv_pmos[ige]
let railclamp_i = railclamp_i + drain(@n.xdut.xrc.xtw.nsg13_hv_pmos[sdint], @n.xdut.xrc.xtw.nsg13_hv_pmos[ide], @n.xdut.xrc.xtw.nsg13_hv_pmos[ise]) + @n.xdut.xrc.xtw.nsg13_hv_pmos[ige]
let railclamp_i = railclamp_i + drain(@n.xdut.xrc.xts.nsg13_hv_pmos[sdint], @n.xdut.xrc.xts.nsg13_hv_pmos[ide], @n.xdut.xrc.xts.nsg13_hv_pmos[ise]) + @n.xdut.xrc.xts.nsg13_hv_pmos[ige]
let railclamp_i = railclamp_i + drain(@n.xdut.xrc.xhp.nsg13_hv_pmos[sdint], @n.xdut.xrc.xhp.nsg13_hv_pmos[ide], @n.xdut.xrc.xhp.nsg13_hv_pmos[ise]) + @n.xdut.xrc.xhp.nsg13_hv_pmos[ige]
let railclamp_i = railclamp_i + drain(@n.xdut.xrc.xgp.nsg13_hv_pmos[sdint], @n.xdut.xrc.xgp.nsg13_hv_pmos[ide], @n.xdut.xrc.xgp.nsg13_hv_pmos[ise]) + @n.xdut.xrc.xgp.nsg13_hv_pmos[ige]
let railclamp_i = railclamp_i + drain(@n.xdut.xrc.xmc.nsg13_hv_nmos[sdint], @n.xdut.xrc.xmc.nsg13_hv_nmos[ide], @n.xdut.xrc.xmc.nsg13_hv_nmos[ise])
let railclamp_i = railclamp_i - @n.xdut.xrc.xrd.nr1[ibody]

let logic_i = drain(@n.xlogicp.nsg13_hv_pmos[sdint], @n.xlogicp.nsg13_hv_pmos[ide], @n.xlogicp.nsg13_hv_pmos[ise]) + @n.xlogicp.nsg13_hv_pmos[ige]

set wr_singlescale
set wr_vecnames
wrdata losses.dat vport iport core1 core2 vdd well1 well2 route1_v route1_i route2_v route2_i storage1_v storage1_i storage2_v storage2_i mn1_id mn1_ig mn1_ib mn1_ich mn1_vrg mn1_irg mn2_id mn2_ig mn2_ib mn2_ich mn2_vrg mn2_irg mp1_id mp1_ig mp1_ib mp1_ich mp1_vrg mp1_irg mp2_id mp2_ig mp2_ib mp2_ich mp2_vrg mp2_irg mw1a_id mw1a_ig mw1a_ib mw1a_ich mw1a_vrg mw1a_irg mw1b_id mw1b_ig mw1b_ib mw1b_ich mw1b_vrg mw1b_irg mw2a_id mw2a_ig mw2a_ib mw2a_ich mw2a_vrg mw2a_irg mw2b_id mw2b_ig mw2b_ib mw2b_ich mw2b_vrg mw2b_irg mdn1_id mdn1_ig mdn1_ib mdn1_ich mdn1_vrg mdn1_irg mdn2_id mdn2_ig mdn2_ib mdn2_ich mdn2_vrg mdn2_irg dup1_i dup2_i bias_i reset_i limiter_i railclamp_i logic_i
.endc
.end
