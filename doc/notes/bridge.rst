Bridge
======

The bridge is the complementary rectifier of *A CMOS Complementary Bridge Rectifier for Driving
RFID Transponder Chips* (Park, section II): two cross-connected NMOS pull the lower antenna pin to
VSS, and two diode-connected PMOS pass the higher pin to VDD. Every device is sg13_hv. The NMOS
gates swing with the opposite pin, about 3 V at 6 Vpp, so they are 0.6 um long. The PMOS are
0.5 um long. Each PMOS well follows the higher of its pin and VDD through two 2 um PMOS, so the
diode has no body effect while it conducts. C1 is two 58 by 58 um cap_cmim, 5 pF each, because one
device may not exceed 5625 um2.

.. list-table:: Devices
   :header-rows: 1

   * - device
     - size
     - reason
   * - XMN1, XMN2
     - 4/0.6 um, one finger
     - efficiency; wider devices add a few mV of supply and lose about 1% of efficiency per um
   * - XMP1, XMP2
     - 200/0.5 um, 20 fingers
     - width sweep at ss_cold below
   * - XMW1A to XMW2B
     - 2/0.5 um
     - well switches
   * - XC1A, XC1B
     - 58 x 58 um cap_cmim
     - 10 pF storage

Width sweep
-----------

The sweep ran the bridge with both pin clamps, 0.13 pF on each pin (pad and wiring) and 45 kOhm on
VDD, on the carrier onset at 4.5 Vpp, 3 us, in plain ngspice at the corners' device models (the
resistor and capacitor corners were left typical). Supply is the mean over the last 0.22 us and
efficiency comes from the project's own measurement over 200 carrier periods. These are
schematic figures of the bridge alone.

.. list-table:: Bridge alone, 4.5 Vpp, schematic
   :header-rows: 1

   * - MP width
     - MN width
     - supply tt (V)
     - efficiency tt (%)
     - supply ss_cold (V)
     - efficiency ss_cold (%)
   * - 240 um
     - 20 um
     - 1.366
     - 19.9
     - 1.297
     - 19.5
   * - 160 um
     - 10 um
     - 1.332
     - 24.3
     - 1.267
     - 23.1
   * - 240 um
     - 5 um
     - 1.332
     - 29.6
     - 1.263
     - 27.0
   * - 200 um
     - 4 um
     - 1.318
     - 32.1
     - 1.250
     - 29.2
   * - 160 um
     - 4 um
     - 1.306
     - 32.3
     - 1.240
     - 29.5
   * - 200 um
     - 3 um
     - 1.307
     - 34.5
     - 1.240
     - 31.2

We kept 200 and 4 um. The supply at ss_cold is held by MP's threshold far more than by either
width, and the loss grows with the NMOS width far faster than the supply does. With 0.03 V of
extraction loss budgeted, 1.25 V at ss_cold leaves about 20 mV.

Substrate share
---------------

On silicon the forward current of a p+ junction in an n-well is partly collected by the substrate
through the parasitic vertical PNP, so current through the up clamp diodes and through the
pin-side junctions in the MP wells may never reach VDD, though ngspice delivers it there. The
carrier bench therefore prints diode_share_pct: the forward DC current of the up diodes and of
the source junctions of MP and of the pin-side well switch, averaged over the same 200 periods as
the supply, against the logic load's current. The row diode_share holds it to 10% at every corner.

.. list-table:: Share at 4.5 Vpp, schematic, signoff sim carrier at one corner each
   :header-rows: 1

   * - corner
     - supply (V)
     - share (%)
   * - tt
     - 1.314
     - 0.0004
   * - ss_cold
     - 1.248
     - 0.00007
   * - ff_hot
     - 1.380
     - 0.001
   * - sf_hot
     - 1.366
     - 0.002

The pin peaks about 0.71 V above VDD at ss_cold. At -40 C the kit's dpantenna model passes about
1 nA at that forward voltage in a 2 by 2 um diode, and MP1's source junction passed 7e-17 A on
average in the same run (a plain ngspice copy of the signoff deck with the parts printed apart).

The schematic holds no capacitance from the n-wells to the substrate: the kit's MOS model does
not carry it. A study copy with 0.15 pF from each well to VSS (an estimate for 200 um of PMOS in
one well) gave 1.295 V of supply and a share of 0.000008% at ss_cold (schematic with the two
capacitors added, signoff sim carrier at ss_cold on the copy). The well then lags the
pin a little, which lowers MP's threshold through forward body bias without letting the
junction conduct. The extracted core will carry the drawn wells; the share is judged again on it.

A first share figure of 37%
~~~~~~~~~~~~~~~~~~~~~~~~~~~

**A share of 37% that was charging current.** The first version of the figure summed the
positive part of each diode's ``id``. In a transient run ngspice's diode ``id`` includes the
junction's charging current (``capcur``), so the up diodes, though never forward-biased enough to
conduct, showed 5 uA each at ss_cold. A two-diode probe deck (one reverse-biased by a sine, one at
0.7 V DC) showed ``id`` equal to ``capcur`` on the first. The bench now subtracts ``capcur``; PSP's
``ijs`` is the DC junction current alone (7e-17 A on MP1 in the same run).

Open points
-----------

* A study copy with both MP wells tied to VDD (well switches left idle) gave 1.421 V and 34.8% at
  tt, against 1.314 V and 31.3%, with a share of 0.0003% (schematic of the copy, signoff sim
  carrier at tt). MP's source
  junction is then forward-biased by up to the pin's rise over VDD, which lowers its threshold;
  the junction itself passed 1e-10 A on average. The plan's switched wells were kept for now.
  Tying the wells to VDD is the first candidate when the bridge is next sized, with the share
  row judging it at every corner and at 6 Vpp.

Failures
--------

**Efficiency of 20% at tt.** The first cut had 20 um NMOS and 240 um PMOS (the plan's sizes) and
gave 1.36 V but only 19.6% at tt in the whole front end, against 25%. The real power into the port
was 210 uW for 41 uW of load. The loss follows the NMOS width (171 uW at 10 um, 208 uW at 20 um,
236 uW at 40 um), so it is spent charging and discharging the pin and gate capacitance through the
NMOS each cycle rather than in the diodes. The fix was the sweep above.

Layout
------

layout/bridge.py draws the bridge in a cell of 123 by 84 um. The device row lies at the bottom,
inside a guard ring, and the two capacitors sit above it. The script describes the RF2 half once
at x >= 0 and draws the RF1 half as its mirror image about the axis, devices and wiring alike.

The NMOS pair sits on the axis with the source strips facing it. Each source is strapped on
Metal1 straight down to the ring, and each drain rises on a via stack into the pin bus, Metal3 and
Metal4 over 6.5 um, which runs out to the cell's edge. MN1's gate reaches RF2 on Metal1 and MN2's
gate reaches RF1 on Metal2 over the same path mirrored. A crossing can't be mirrored onto itself
on one metal, so the choice of metal is the only place where the halves differ.

MP is the PCell's 20 fingers of 10 um. The source strips (the pin) come down into a Metal1
collector on the pin bus, and the drain strips go up into a Metal1 strap that also contacts a
poly strap joining the 20 gates, since gate and drain are both VDD. The two well switches share
one Activ beside MP: a VDD strip, the common WELL strip and a pin strip. MW_A's gate (the pin) is
contacted below towards the collector and MW_B's (VDD) above towards the strap. The well has an
ntap1 at each end of MP, because a single tie beside the switches leaves MP's far end 21 um away
(LU.a allows 20). The VDD strap feeds a bus on Metal2 to Metal4, 2 um wide over MP and 5.7 um
wide between MP and the axis, where it carries the whole half's current. It crosses the axis and
rises there to TopMetal1 through 56 TopVia1 cuts, and the two top plates are joined on it.

The guard rings are:

* a P+ ring on VSS around the whole device row, which also takes the capacitors' bottom plates,
* a P+ ring on VSS around the NMOS pair,
* an n-well ring on VDD between the NMOS pair and the two MP wells, open only on the side of the
  outer ring. It is there to collect the electrons that the NMOS drains inject when a pin dips
  under VSS, before they reach an MP well.

.. list-table:: Ports
   :header-rows: 1

   * - port
     - metal
     - where
   * - RF1, RF2
     - Metal3 (and Metal4)
     - the pin bus at the cell's left and right edges
   * - VDD
     - TopMetal1
     - the join of the top plates on the axis
   * - VSS
     - Metal1
     - the outer ring

The bridge's own row in signoff/bridge.toml drives it alone from a floating 4.5 Vpp EMF behind 100
Ohm in each lead, with 0.1 pF of pad on each pin and 45 kOhm on VDD, for 1 us from VDD at 1.3 V.
Supply, ripple and efficiency are read over the last 400 carrier periods. The extracted figures
come from ``signoff run signoff/bridge.toml``, the schematic ones from ``signoff sim
signoff/bridge.toml bridge_supply --corner C --schematic``.

.. list-table:: Bridge alone at 4.5 Vpp
   :header-rows: 1

   * - figure
     - netlist
     - tt
     - ss_cold
     - ff_hot
   * - supply (V), at least 1.2
     - extracted
     - 1.310
     - 1.243
     - 1.380
   * -
     - schematic
     - 1.322
     - 1.256
     - 1.391
   * - efficiency (%)
     - extracted
     - 37.2
     - 34.0
     - 40.0
   * -
     - schematic
     - 34.8
     - 31.7
     - 37.5
   * - ripple (mV)
     - extracted
     - 2.6
     - 2.4
     - 2.8

Extraction costs 11 to 13 mV of supply, inside the 0.03 V budgeted in the width sweep. The run
takes 41 to 46 s of CPU a corner (ngspice alone on signoff's deck, extracted netlist). The
extracted netlist carries 146 fF of wiring capacitance. Its efficiency reads higher than the
schematic's, with about 9 uW less port power. We have not traced this yet. The extracted netlist
carries the drawn junction areas of MP (strips shared by two fingers) in place of the kit's
pre-layout estimate, which is the likely cause. These are
figures of the bridge alone, without pin clamps or the rest of the core, so they can't be set
against the carrier rows.

The layout fault tests/faults/bridge_strap.patch leaves MN2's source strap out. LVS of the bridge
catches it: the layout has 7 nets against the schematic's 6, and MN2's source is a net of its own.

Assembled core
~~~~~~~~~~~~~~

layout/frontend.py reads the leaves from build/gds and places them as instances, so it is built
after them (``make layout`` builds every cell in that order). A leaf not built yet is left out, and
its place stays free. The bridge sits on the axis at the
bottom with a pin clamp against each side of its device row, mirrored, their rings abutted to the
bridge's. Each clamp's VDD tie reaches the bridge's VDD bus on Metal2. The pin routes run from the
core's edge to the bridge's pin bus on every metal from Metal3 to TopMetal2, 6.5 um wide, and also
mirrored.

.. list-table:: Floorplan, in um from the axis and the bottom edge
   :header-rows: 1

   * - block
     - place
   * - bridge
     - x -61.6 to 61.6, y 0 to 84
   * - pinclamp x2
     - against the bridge's ring at x = -40.5 and 40.5, y 0 to 17
   * - VDD and VSS buses
     - TopMetal2 at y 86 to 92, TopMetal1 at y 95 to 101, from the reset's outer edge to the
       limiter's
   * - por
     - turned upright along the left edge, x -115.5 to -67, y 0 to 247.6
   * - railclamp
     - x -62 to 47.6, y 106 to 184
   * - bias
     - x -62 to 96.7, y 189 to 221
   * - limiter
     - upright along the right edge, x 101.7 to 117.3, y 0 to 220.5

The core comes to 232.8 by 247.6 um (57,646 um2, the area that ``signoff run
signoff/core.toml`` reports), within the plan's 250 by 250 um. The reset's 245 um bars run along
the core's height, and the supply buses cross over them; the reset reaches each bus by a via stack
right under it. doc/frontend.png is a render of build/gds/frontend.gds by
layout/picture.py (``make picture``). VDD reaches the TopMetal2 bus
from the capacitors' top plates and VSS reaches the TopMetal1 bus from their bottom plates. Every
other leaf is joined to the buses by a via stack on its labelled VDD or VSS net and a straight
wire down, VDD on TopMetal2 and VSS on TopMetal1. The script follows the port's net up through
the leaf's own cuts and starts the stack on the highest metal it reaches. It takes the lowest spot
where a stack of 3 or 2 um fits clear of the leaf's other shapes, and falls back to one cut a
level on a narrow rail. The EN ports of bias and por are lifted to TopMetal2 and joined by two
straight legs, on TopMetal2 or TopMetal1, and EN, IB and POR_N are lifted to TopMetal2 and
labelled there. The supplies are wired first, because their wires must run straight down to the buses. A port
that can't be wired is printed and left open, so that the other cells still build and the core's
LVS names it.

The script prints each drop's cuts. From the build at the time of writing (typical cut
resistance):

.. list-table:: Supply drops
   :header-rows: 1

   * - leaf
     - VDD
     - VSS
   * - limiter
     - one cut a level from Metal3, 21.3 Ohm
     - one cut a level from Metal2, 29.2 Ohm
   * - railclamp
     - 3 um stack from TopMetal1, 1.1 Ohm
     - 2 um stack from Metal2, 2.2 Ohm
   * - bias
     - one cut a level from Metal4, 12.3 Ohm
     - one cut a level from Metal4, 11.2 Ohm
   * - por
     - one cut a level from Metal4, 12.3 Ohm
     - one cut a level from Metal4, 11.2 Ohm

Single cuts are enough for the microamps of bias and reset. At the 0.2 mA at which the loop bench
biases the limiter, 29 Ohm costs about 6 mV. A wider VDD or VSS pad, clear of the leaf's own
wiring above it, lets the script place a full stack instead.

The script prints each pin route's resistance: 0.069 Ohm from the core's edge to the bridge, with
all five metals in parallel and each cut array counted once, and 0.116 Ohm more on the bridge's
own pin bus to the middle of MP, 0.185 Ohm in all against the 0.3 Ohm aimed at. It uses the
typical sheet and cut resistances of the kit's Magic extraction rules (Metal1 0.110, Metal2 to
Metal5 0.088, TopMetal1 0.018 and TopMetal2 0.011 Ohm/sq; Via1 to Via4 9, TopVia1 2.2 and TopVia2
1.1 Ohm a cut). The pin symmetry row drives each pin in turn at 915 MHz with the other at AC
ground and reads the extracted capacitance.

.. list-table:: Pin capacitance, extracted core
   :header-rows: 1

   * - corner
     - RF1 (fF)
     - RF2 (fF)
     - asymmetry (%), at most 2
   * - tt
     - 95.5
     - 95.8
     - 0.31
   * - ss_cold
     - 96.9
     - 97.2
     - 0.31
   * - ff_hot
     - 92.6
     - 92.9
     - 0.32

These come from ``signoff run`` on a copy of signoff/core.toml whose schematic leaves out the
wire-load capacitors of frontend.sp, which LVS refuses. In that run every leaf was placed and
DRC, LVS and the row passed at every corner; the extracted core carries 1.34 pF of wiring
capacitance. RF2 reads 0.3 fF
more than RF1, which is MN1's gate crossing on Metal1 against MN2's on Metal2. The bench takes
1.5 s of CPU a corner.

Whole front end, schematic and extracted
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The carrier testbench on the whole front end at 4.5 Vpp, read over the last 400 carrier periods
of 4 us. The extracted figures come from CI's ``signoff run signoff/frontend.toml`` on a clean
clone (extracted core, 0.185 Ohm of pin route in series with each pin), the schematic ones from
``signoff sim signoff/frontend.toml carrier --corner C --schematic`` on the same sources (the
schematic carries no wire loads but the same pin route resistance).

.. list-table:: Carrier at 4.5 Vpp
   :header-rows: 1

   * - figure
     - tt, schematic
     - tt, extracted
     - ss_cold, schematic
     - ss_cold, extracted
   * - supply (V), at least 1.2
     - 1.317
     - 1.302
     - 1.251
     - 1.236
   * - efficiency (%), at least 25
     - 31.2
     - 31.7
     - 28.7
     - 29.1
   * - port power (uW)
     - 123.4
     - 118.9
     - 121.3
     - 116.5
   * - load power (uW)
     - 38.5
     - 37.7
     - 34.8
     - 33.9
   * - time to 1.1 V (us)
     - 1.14
     - 1.15
     - 1.19
     - 1.20
   * - reset release (us)
     - 1.44
     - 1.55
     - 1.61
     - 1.87
   * - CPU of the run (s)
     - 406
     - 716
     - 442
     - 1068

The extraction costs 15 mV of supply at both corners. The efficiency reads 0.4 to 0.5 points
higher on the extracted core, because the port power falls by 4.5 to 4.8 uW, more than the load
power; the bridge alone shows the same (above), and we have not traced it further. The reset
releases 0.1 to 0.26 us later on the extracted bias and reset. The CPU of the schematic runs is
from ``time`` on an otherwise idle machine, that of the extracted runs from the file times of CI's
run folders with 8 runs on 8 cores.

Failures in the layout
~~~~~~~~~~~~~~~~~~~~~~

**Latch-up distance in the MP well.** The first cut had one well tie beside the switches, and DRC
reported LU.a at MP's far end, 21 um from it. A second ntap1 at that end fixed it. Inside
ThickGateOx the tie needs 0.62 um of NWell around it (NW.e1), which set the well's edge.

**Overlapping via arrays.** The core's first pin route stacked Metal3 to TopMetal2 over the end of
the bridge's pin bus, whose own Via3 array lies there. The two arrays interleaved and DRC reported
V3.a and V3.b1. The route's Via3 array now starts at the bridge's edge.

**A supply drop beside the reset's rail.** The first single-cut drops took their spots from a grid
over the port shape's bounding box. On the reset's VDD shape, which is not a rectangle, the
lowest spot fell outside the metal, so the core's VDD missed the reset's whole VDD net and LVS
reported an extra net. A pad off a rectangle must now lie inside the shape.

**The reset's VSS drop past the bus.** The reset is 220 um wide and starts at x = 4 um, so it
reaches past the right end of the supply buses at x = 118 um. The lowest clear spot on its VSS net
was the load's right VSS riser at x = 218.8 um, and the drop came down beside the bus. The reset's
VSS then met the core's VSS only through the substrate. Netgen still matched the netlists, but
signoff's LVS failed on ``xmi`` as a device that reaches its net only through the substrate. A
drop's stack must now stand over the buses' length, and the reset's VSS drop lands at x = 82.3 um.

**Single-cut pads too small.** A stack of one cut a level draws Metal2 to Metal4 pads of 0.29 by
0.29 um, under the 0.144 um2 minimum (M2.d to M4.d), so the script adds a 0.4 um square on each.
