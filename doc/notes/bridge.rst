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
