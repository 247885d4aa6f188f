Pin clamp
=========

Each antenna pin has its own clamp pair. A 2 by 2 um dpantenna leads from the pin to VDD, and an
off sg13_hv NMOS (10/0.6 um, gate, source and body at VSS) catches the pin below VSS with its
drain junction and, further down, its channel. The up diode is kept small because it conducts
beside MP once the pin rises about 0.6 V over VDD, and its forward current is injected into the
substrate on silicon, which the model leaves out.

Failures
--------

**RF benches a hundred times slower with dantenna.** The first cut used the PDK's dantenna from VSS
to the pin. Its area model carries a transit time of 0.7 us, so any forward current early in the
carrier onset (both pins float below the NMOS threshold there and one is pushed under VSS) leaves
a stored charge that ngspice follows with tiny steps. The bridge with both clamps took over four
minutes for the 100 to 200 ns of onset that took half a second without the down diode, and 2 by
2 um or 10 by 10 um made little difference. We replaced the down diode with the off NMOS, whose
junction and channel give the same path to VSS without the stored charge. The dpantenna has a
1 ps transit time and stays.

Layout
------

layout/pinclamp.py draws the pair in an 8.4 by 17 um cell, one per pin, and the core places the
two mirrored about the axis between RF1 and RF2. The down clamp sits in the lower half. Its two
fingers of 5 um share the middle strip, which carries the pin, and the gates are joined by a poly
strap below the channel, contacted into the same Metal1 plate as the two outer source strips, so
gate, source and body meet VSS at the ring. The up diode sits in its own n-well in the upper half,
beside an ntap1 that ties the well to VDD. A row of substrate ties separates the two halves, and a
P+ ring on VSS surrounds the cell. Its left side abuts the bridge's outer ring in the core, so the
two rings share their VSS.

The kit's dpantenna draws its Metal1 flush with its contacts, so the script widens it by 0.05 um
on every side (rule M1.c1). A Metal3 bar joins the NMOS drain to the anode, and the core's pin
route lands on it.

.. list-table:: Ports
   :header-rows: 1

   * - port
     - metal
     - where
   * - RF
     - Metal3
     - the bar from the NMOS drain to the anode
   * - VDD
     - Metal2
     - over the well tie
   * - VSS
     - Metal1
     - the ring

The clamp's own row in signoff/pinclamp.toml forces the pin 1 V below VSS, and 1 V and 0.7 V
above the corner's VDD, in one operating point. The figures below come from ``signoff run
signoff/pinclamp.toml`` (extracted) and ``signoff sim signoff/pinclamp.toml pinclamp_forward
--corner C --schematic`` (schematic).

.. list-table:: Forward currents of one clamp pair
   :header-rows: 1

   * - figure
     - limit
     - netlist
     - tt
     - ss_cold
     - ff_hot
   * - down clamp, pin 1 V below VSS (mA)
     - at least 0.3
     - extracted
     - 0.602
     - 0.504
     - 0.725
   * -
     -
     - schematic
     - 0.547
     - 0.484
     - 0.633
   * - up diode, pin 0.7 V above VDD (nA)
     - at most 2900
     - extracted
     - 145
     - 0.84
     - 1027
   * - up diode, pin 1 V above VDD (uA)
     -
     - extracted
     - 5.91
     - 3.56
     - 8.04

The 2900 nA limit is a tenth of the 29 uA that the logic load draws at 1.3 V, the share that the
substrate-share row allows. The up diode's figures are the same on both netlists, because the
drawn diode is the schematic's. The down clamp reads about 10% higher after extraction, where the
netlist carries the drawn junction areas and perimeters (pre_layout=0) in place of the kit's
pre-layout estimate. The bench takes 0.15 s of CPU a corner (ngspice alone on signoff's deck).
