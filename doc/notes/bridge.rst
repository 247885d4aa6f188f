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

Failures
--------

**Efficiency of 20% at tt.** The first cut had 20 um NMOS and 240 um PMOS (the plan's sizes) and
gave 1.36 V but only 19.6% at tt in the whole front end, against 25%. The real power into the port
was 210 uW for 41 uW of load. The loss follows the NMOS width (171 uW at 10 um, 208 uW at 20 um,
236 uW at 40 um), so it is spent charging and discharging the pin and gate capacitance through the
NMOS each cycle rather than in the diodes. The fix was the sweep above.
