Rail clamp
==========

The rail clamp is a 2000 um sg13_hv_nmos from VDD to VSS. It is switched on by an ESD event and
held on for about a microsecond. That is on an unpowered supply. Fired while the carrier feeds VDD,
it does not let go: it holds VDD far below 1.2 V, with the reset asserted, until the carrier stops.
A short RC detector (rppd and an NMOS capacitor) notices a fast rise of VDD. Its trigger device
feeds a stack of three PMOS diodes, so the trigger only gets through when VDD is also above a level
between about 3 V (ff_hot) and 3.6 V (ss_cold). The trigger then discharges a timer node, an
inverter drives the clamp gate from the timer, and a weak PMOS recharges the timer in about 1 us. A
MIM capacitor from VDD to the gate covers the first nanosecond of an HBM event, before the trigger
chain has caught up.

In normal operation the detector follows VDD, the trigger device is off, the stack carries no
current, the timer sits at VDD and the gate is held at VSS by the driver and a 500 Ohm resistor.
The cell's only idle current is leakage.

Detector and level threshold
----------------------------

The detector is 74 kOhm of rppd from VDD to ``rc`` and an NMOS capacitor of 15 by 15 um from
``rc`` to VSS. From 1.2 V up it is in inversion and gives 0.92 to 1.02 pF.

.. list-table:: Detector time constant, from the PDK's models (operating point and 1 MHz AC)
   :header-rows: 1

   * - corner
     - rppd (kOhm)
     - MOS capacitor (pF)
     - time constant (ns)
   * - tt
     - 74.4
     - 0.94 to 0.99
     - 70 to 73
   * - ss_cold
     - 81.0
     - 0.92 to 0.95
     - 74 to 77
   * - ff_hot
     - 67.7
     - 0.98 to 1.02
     - 66 to 69
   * - sf_hot
     - 75.2
     - 0.92 to 0.96
     - 69 to 72

At the 2.5 V/us start-up ramp the detector lags VDD by about 0.18 V, far below the trigger PMOS
threshold. When the carrier returns after a gap, though, VDD rises by 1.3 V in 10 ns or by
2.5 V in 20 ns, and the detector lags by nearly all of it. The trigger PMOS (``xp1``) then
turns on, but its current has to pass three diode-connected PMOS (``xs1`` to ``xs3``, each in
its own well) before it lifts ``trig`` across 50 kOhm of rhigh. The timer device ``xf`` only wins
against the timer keeper once ``trig`` is near an NMOS threshold. Because the stack is in series
with ``xp1``, it carries no current while the detector is quiet.

The whole front end was run the same way on the bench ``gap``: from 1.3 V in steady state the
carrier stops for 2 us, VDD falls to 0.03 to 0.08 V through the logic load, and the carrier
returns at full amplitude at once. The clamp gate peaked at 0.037 to 0.041 V at 4.5 Vpp and 0.074
to 0.077 V at 6 Vpp over the four corners (``signoff sim signoff/frontend.toml gap``, schematic,
one corner a run), against 0.3 V in the rows gap_clamp and gap_clamp_6.

We measured the threshold with a 10 ns step of the supply to a fixed level through 10 Ohm, one
level at a time, and counted the clamp as fired when its gate passed 1 V.

.. list-table:: Lowest step that fires the clamp (levels tried: 2.5 to 4.6 V in 0.3 V steps)
   :header-rows: 1

   * - corner
     - does not fire
     - fires
   * - tt
     - 3.1 V
     - 3.4 V
   * - ss_cold
     - 3.4 V
     - 3.7 V
   * - ff_hot
     - 2.8 V
     - 3.1 V
   * - sf_hot
     - 2.8 V
     - 3.1 V

In operation VDD stays at or below 2.5 V, so the threshold is clear of it at every corner. ff_hot
has the lowest thresholds.

On-timer and gate driver
------------------------

``xf`` pulls the timer low. ``xgp`` (200 um) and ``xgn`` (20 um) drive the gate from it. While the
clamp is off, the keeper ``xts`` holds the timer at VDD so that supply edges cannot couple it
down. It is driven by its own small inverter (``xhp``, ``xhn``), because the gate itself may sit
well below VDD while the clamp is on. Once the timer has fallen, the keeper lets go and only
``xtw`` (0.5 by 20 um) recharges it. With a sustained 5 V step behind 50 Ohm the clamp stays on
for as long as the step lasts.

The hv NMOS in the PDK's model snaps back once its gate sits between about 0.5 and 1.2 V and its
drain is high. The jump comes at 3.6 V with the gate at 1.0 V, at 4.25 V at 0.7 V and at 6.2 V at
0.5 V, with about 25 mV of hysteresis, and there is none up to 8 V with the gate at 1.5 V or more.
An HBM event into 10 pF lifts VDD by 4 V in well under a nanosecond, faster than the trigger chain.
The 28 by 28 um MIM from VDD to the gate (about 1.2 pF) therefore lifts the gate on any edge
faster than about 1 V/ns, and the chain takes over within a few nanoseconds. On the carrier
return (0.13 V/ns) the same capacitor, the clamp's overlap and the 500 Ohm resistor give the gate
about 0.1 V.

Figures
-------

The testbench ``clamp`` drives VDD through 10 Ohm with 10 pF on VDD, and holds four copies of
the cell, one for each test:

* a start-up ramp from 0 to 2.5 V at 2.5 V/us (``ramp_gate_v``, the gate peak),
* a carrier return of 0 to 1.3 V in 10 ns, then a fall to 0 V and 0 to 2.5 V in 20 ns
  (``return_gate_v``),
* a 2 kV HBM discharge (100 pF and 1.5 kOhm, 10 ns rise, 1.33 A peak) into the unpowered supply
  (``esd_vdd_max_v``, and ``esd_on_us``, the time from the gate's first rise through 1 V to its
  last fall),
* the corner supply, settled, averaged from 5 to 6 us (``iq_na``).

The gate must stay below 0.3 V on the first two. The testbench also prints the two crossing
times and the idle supply current behind ``esd_on_us`` and ``iq_na``.

.. list-table:: ``signoff sim`` on the schematic, nominal, one run at each corner
   :header-rows: 1

   * - corner
     - ramp_gate_v
     - return_gate_v
     - esd_vdd_max_v
     - esd_on_us
     - iq_na (at the corner supply)
   * - tt (1.5 V)
     - 0.0024
     - 0.117
     - 4.44
     - 0.52
     - 0.096
   * - ss_cold (1.2 V)
     - 0.0027
     - 0.136
     - 4.69
     - 0.59
     - 0.0001
   * - ff_hot (2.5 V)
     - 0.0020
     - 0.099
     - 4.26
     - 0.47
     - 24.7
   * - sf_hot (2.5 V)
     - 0.0024
     - 0.116
     - 4.40
     - 0.55
     - 3.8

The on-time in the HBM test is shorter than the timer's, because the discharge is over by then.
Once the HBM current has decayed, the clamp pulls VDD below 1 V and the gate, driven from VDD,
follows it. The timer keeps the gate at VDD throughout the 150 ns decay. Outside signoff, with
the cell alone on ngspice, the idle current at 1.8 V and ff_hot was 18.8 nA. Mismatch was not
run.

A harsher current pulse (1.33 A peak, 4 ns rise time constant, 150 ns decay) was also run outside
signoff at every corner, and peaked at 4.61 to 4.87 V.

Design failures
---------------

* **HBM run stopped with "timestep too small".** The first cut charged a 0.3 pF timer capacitor
  tied to VDD, which held the timer at VDD on a fast edge, so the gate sat near 0.5 V while VDD
  passed 5 V, inside the model's snapback. We removed the capacitor, put in the keeper, and added
  the MIM from VDD to the gate. A 0.6 pF MIM passed the HBM test at every corner but still stopped
  on the 4 ns pulse at ss_cold. A 1.2 pF MIM passes both.
* **Gate rose 0.20 V on the ramp and 0.40 V on the return.** While VDD was below a threshold
  nothing held the gate, and the clamp's drain overlap lifted it. The level node's pull-down, an
  NMOS with its gate on VDD, also coupled the level node up to 0.74 V on the 10 ns edge and let
  the trigger through. We added the gate resistor and replaced the pull-down with rhigh.
* **Idle current of 2.1 uA at 1.8 V and ff_hot.** The diode stack first hung from VDD on its own
  and conducted at 1.8 V, where three hot, fast PMOS thresholds add to only about 1.5 V. With the
  stack in series with the trigger PMOS, the idle current is 0.1 nA at tt and 19 nA there.
* **Timer let go after 40 ns.** With the keeper driven from the clamp gate, the clamp pulled VDD
  to 1.65 V while the gate reached only 1 V. The keeper then turned on and the clamp relaxed into
  an oscillation. The keeper now has its own inverter, and ``xgp`` was doubled to 200 um.
* **Threshold above 4 V at tt.** A 1 by 0.4 um keeper took more current than the stack could
  give. We lengthened it to 2 um and doubled the trigger resistor to 50 kOhm.

Open points
-----------

* The clamp's response in the first nanosecond rests on the gate coupling, and the margin
  against the model's snapback is small. A 0.6 pF MIM already stopped the 4 ns pulse at ss_cold,
  so an edge faster than those tried may stop the run rather than show a snapback. A standard HBM
  waveform with its series inductance has not been run.
* The HBM test is on the schematic. The clamp's drain and the MIM to the gate will gain wiring
  capacitance after extraction.

Layout
------

The layout script (``layout/railclamp.py``) stacks the cell in four bands, 109.5 by 77.7 um in
all (8520 um2 in signoff's area figure).

* The clamp ``xmc`` (80 fingers of 25 um) sits at the bottom between two substrate rails. Its
  sources run straight down into the bottom VSS rail, which is 2.5 um of ptap under Metal1 and
  Metal2. Its drains are strapped by an 11 um Metal2 bus with a Metal3 bus over it, which is the
  cell's VDD. One poly strap, contacted along its length, joins all 80 gates at the top.
* The MIM ``xcg`` is placed to the right of the clamp. Its bottom plate (Metal5) is the gate, fed
  from the end of the clamp's gate strap, and its top plate (TopMetal1) reaches down to the VDD bus
  through a via stack beside it.
* The NMOS row stands on the second rail, 1.5 um of ptap. It holds the detector capacitor ``xcd``,
  the trigger load ``xrt``, ``xf``, ``xhn``, ``xgn``, the hold-down resistor ``xrg`` and, beside
  them, the three diode PMOS ``xs1`` to ``xs3``. Each diode PMOS has a well of its own with an
  ntap tied to its source, and its drain is joined to its gate strap on Metal1.
* The PMOS row holds the detector resistor ``xrd``, turned to lie along the row and kept out of
  every well, and then one VDD well with ``xp1``, ``xtw``, ``xts``, ``xhp`` and ``xgp`` under an
  ntap rail. A 2 um Metal4 strap brings VDD from that rail down across the channel to the clamp's
  bus.

Between the two rows a channel of ten Metal3 tracks, one a net (``TRACKS`` in the script), carries
every connection between devices. Each terminal comes to its track on a Metal2 drop. The script
checks the spacing between the Metal2 of different nets while it builds and stops on a conflict,
because a short there would only show up later as an LVS mismatch. The clamp gate rises to the
lowest track on Metal3, next to the NMOS row.

.. list-table:: Ports
   :header-rows: 1

   * - port
     - layer
     - where
   * - VDD
     - Metal3
     - the drain bus over the clamp
   * - VSS
     - Metal2
     - the bottom rail under the clamp

The clamp gate keeps the name ``gate`` in the extracted netlist without a label of its own, so the
testbenches can still probe ``v(xdut.xrc.gate)``. ``signoff run signoff/railclamp.toml`` passes
DRC, LVS (17 devices and two ports) and extraction, with 499 fF of wiring capacitance. The largest
parts are VDD to VSS (157 fF), gate to VSS (149 fF) and VDD to gate (76 fF), the last mostly from
the MIM's bottom plate over the VDD bus. The farthest N+ outside a well lies 16.5 um from a
substrate tie (``python3 -m frontend.rules build/gds/railclamp.gds``).

The cell's own rows come from the testbench ``clamp`` described above, run on the extracted
netlist at tt, ss_cold and ff_hot:

.. list-table:: Rows of ``signoff/railclamp.toml``
   :header-rows: 1

   * - row
     - figure
     - limit
   * - ramp_off
     - ``ramp_gate_v``
     - at most 0.3 V
   * - return_off
     - ``return_gate_v``
     - at most 0.3 V
   * - hbm_on
     - ``esd_on_us``
     - at least 0.15 us, the decay of the 2 kV HBM discharge

.. list-table:: ``signoff sim signoff/railclamp.toml clamp --corner C``, extracted, nominal
   :header-rows: 1

   * - corner
     - ramp_gate_v
     - return_gate_v
     - esd_vdd_max_v
     - esd_on_us
     - iq_na (at the corner supply)
     - CPU (s)
   * - tt (1.5 V)
     - 0.0023
     - 0.116
     - 4.28
     - 0.52
     - 0.076
     - 24.8
   * - ss_cold (1.2 V)
     - 0.0027
     - 0.135
     - 4.51
     - 0.59
     - 0.0003
     - 24.1
   * - ff_hot (2.5 V)
     - 0.0022
     - 0.099
     - 4.08
     - 0.47
     - 24.5
     - 24.5

The CPU column is the user and system time of the whole ``signoff sim`` command. The same figures
came out of ``signoff run signoff/railclamp.toml`` for the three rows. Against the schematic run
above, the gate peaks move by at most 0.2 mV on the ramp and 1 mV on the return, the on-time is
unchanged, and the HBM peak is 0.16 to 0.18 V lower. The extraction adds 76 fF from VDD to the gate, which we expect is the
cause, but that was not tested on its own. sf_hot, mismatch and a standard HBM waveform with its
series inductance were not run on the drawn cell.

Layout failures
---------------

* **Minimum area of Metal2 to Metal4 in four via stacks.** Where a stack only joins two distant
  layers (the clamp gate's riser, the MIM's bottom plate, the VSS track's tie to the ring, the
  VDD strap on the rail), the kit's via stack draws pads under the 0.144 um2 minimum. The script
  now fills every metal in between over the whole box.
* **Via2 of the wrong width on the rc track.** A drop from each row landed 0.06 um apart on the
  same track, and the two Via2 merged into one shape. The detector resistor was moved 1.5 um to
  the right, and the script now stops on two drops of one net that land within 0.5 um of each
  other.
* **SalBlock too close to the contacts of the NMOS row's rail.** Widening the bottom rail to
  2.5 um also widened the rail under the NMOS row, whose contacts then came within 0.2 um of the
  resistor heads of ``xrt`` and ``xrg``. That rail stays at 1.5 um.
* **Diode stack drop against the VSS drop of ``xtw``.** The first placement put the source drop of
  ``xs1`` 0.01 um from the gate drop of ``xtw``, which the script's own check stopped. The stack
  moved 3 um to the right.
