Bias
====

The bias is a MOS-only beta multiplier. A weak-inversion pair (``xma``, and ``xmb`` eight times
wider) puts a PTAT voltage of about Ut ln 8 (59 mV at 27 C) on the net ``deg``. A triode
sg13_hv_nmos (``xmr``) stands in for the resistor there. A PMOS mirror closes the loop and sources
the same current into a diode (``xmd``) that gives the triode device its gate voltage. The output
``xmpo`` sources a copy of the loop current to the logic through IB.

The triode device needs its own gate diode. With its gate on ``ga``, the pair and the triode device
share one gate and the loop equations hold at any current, so the loop has no operating point at
all (we tried this first, see below). ``xmr`` is two unit devices and ``xmd`` one, so Wr/Wd = 2,
well above K/(K-1) = 1.14. The diode then runs in strong inversion with about 0.2 V of overdrive,
and the loop current goes as the square of the pair's voltage. In weak inversion the triode
device would carry 2(1 - 1/8) = 1.75 times the diode's current at the pair's voltage, so the loop
always leaves the zero-current region once the start-up has pushed it, even with the mismatch of
a few mV that the small units have.

The bias feeds only the logic now. The reset takes its trip and its timing from its own devices
(see the reset notes), so the bias must start at every corner and sample, keep one operating point,
and start within 10 us on nominal devices. IB leaves the front end as a port, and the testbenches
load it with the logic's bias input, a diode-connected 1/2 um NMOS.

.. list-table:: Ports
   :header-rows: 1

   * - pin
     - function
   * - VDD, VSS
     - supply
   * - EN
     - high runs the bias. Low opens the footer ``xen`` under every NMOS of the loop and the
       start-up, which leaves IB at zero
   * - IB
     - PMOS output, about 30 to 80 nA over the corners

.. list-table:: Devices
   :header-rows: 1

   * - devices
     - size
     - matching
   * - ``xmp1``, ``xmp2``, ``xmp3``, ``xmpo``
     - PMOS 2/4 um
     - one row, dummies at both ends
   * - ``xma`` (1 unit), ``xmb`` (8 units)
     - NMOS 2/2 um units
     - 3 by 3 array with ``xma`` in the middle
   * - ``xmd`` (1 unit), ``xmr`` (2 units)
     - NMOS 0.5/20 um units
     - one row ``xmr xmd xmr``, dummies at both ends
   * - ``xen``
     - NMOS 2/0.6 um
     - footer
   * - ``xs1``, ``xs2``, ``xs3``
     - NMOS 0.5/4 um, PMOS 0.5/150 um, NMOS 16/2 um
     - start-up

The bias has 12 MOS, against 21 in the version before. The mirror is half the gate area it was,
and the enable and the start-up take four devices where they took thirteen.

Start-up
--------

``xs2``, a long PMOS with its gate on VSS, holds ``st`` high while the loop is off, so ``xs1``
pulls the mirror's gate ``pg`` down and the loop starts. ``xs3`` mirrors the loop current from
``ga`` at eight times ``xma``'s size and pulls ``st`` low once the loop runs, so the injection
stops. ``xs2`` must lose to ``xs3`` at the highest supply: with a 100 um ``xs2`` and a 2 um
``xs3``, ``xs1`` kept injecting at 2.5 V and IB settled at 218 nA at ff_hot, against 81 nA. Unlike
the start-up before, this one holds no state, so it rearms by itself whenever the loop stops.

Results
-------

From the bias testbench in the clean-clone CI run of e86ee85 (row ``bias_start`` of
signoff/frontend.toml: fast 1 us and slow 1 ms ramps against a reference copy started at its
operating point, the fast one at a step of at most 5 ns), extracted bias, nominal devices:

.. list-table::
   :header-rows: 1

   * - corner
     - start_us
     - ib_na
   * - tt
     - 5.28
     - 54.5
   * - ss_cold
     - 8.99
     - 29.4
   * - ff_hot
     - 3.69
     - 81.3
   * - sf_hot
     - 4.40
     - 74.3

The slow ramp settles before VDD reaches the corner supply at every corner. ``signoff sim
signoff/frontend.toml iq --corner tt --schematic`` gives 2.87 uA for the whole front end, of which
the reset's resistor branches take most (see the reset notes).

Failures met
------------

* Triode gate on the pair's diode. The op point and the transient both stayed at zero current. The
  stacked pair and triode device act as one transistor, so the loop is degenerate. The fix was a
  separate gate diode for the triode device.
* Extra current into ``deg`` from a fourth mirror, with the triode gate still on ``ga``. The current
  ran away to several uA. The same degeneracy holds with a fixed current ratio, so this was
  dropped as well.
* Start-up ended too early at ss_cold. A plain capacitor-and-inverter start-up was charged by the
  mirror's leakage while VDD was still below the point where the loop could run. The loop was left
  at about 1 nA and never grew. The fix was the latch pull-down ``xdl``, which holds ``done`` low
  until the loop current exceeds a share of the injected current.
* Start-up never ended. With a 2 um by 2 um injector the loop could not overtake the injection and
  IB stayed at 21 uA. The fix was a long injector (0.5 um by 10 um).
* Slow settling after start-up. The first sizes overshot to 1.8 uA and came back within 10% only
  after about 20 us. Smaller mirrors, a smaller pair and shorter triode devices brought this to
  4.3 us at tt and 5.4 us at ss_cold.
* Loop gain near 1 (first cut, Wr/Wd = 1.25). Over 30 mismatch samples at tt IB spread from a few
  nA to 1.6 uA and some samples had no operating point. See the attempts below.
* Start-up of 64 us with large devices. Sizing every device for matching (8 um by 8 um pair, 8 um
  by 16 um mirrors, 100 um2 diode) put several pF on ``ga`` and ``pg``, and after the kick the
  loop came down from 360 nA only slowly. Smaller units brought it back under 10 us.
* A second operating point at 6 nA. With Wr/Wd = 1.4 one sample in 30 (tt) settled at 6 nA, where
  the mismatch of the 0.5 um by 10 um diode and triode devices took the weak-inversion loop
  gain below one. Wr/Wd = 2 removed it.
* Narrow fingers. With ``xmr`` drawn as two 0.5 um fingers instead of one 1 um device, IB fell
  from 77 to 55 nA at tt and the start-up at ss_cold rose from 4.8 to 7.5 us. The fingers now
  match the diode's width, which is what layout needs, and the start-up stays under 10 us.
* Start-up that did not rearm. The latch start-up above (``done``, ``kick``) ended once, and after a
  supply dip to 0.3 or 0.6 V the loop could be left off with ``done`` still high. While the reset
  took its comparator's tail from IB, it then never released again. The present start-up holds no
  state, and the reset no longer depends on IB.
* IB fourfold at ff_hot. A 0.5/100 um ``xs2`` outran ``xs3`` at 2.5 V (above).

Attempts at the reset over mismatch
-----------------------------------

1. First cut: Wr/Wd = 1.25 and a reset whose trip was the gate voltage of a long NMOS at the IB
   copy. The loop gain (Wr/Wd)(1 - 1/K) was 1.09, so a few mV of mismatch moved IB by a factor of
   two, and the reset passed that on. Over 30 samples at tt the release spread from 0.67 to 1.37 V
   and 6 samples gave no falling level.
2. About 0.9 MOhm of rhigh in place of the triode device. The nominal currents held at every
   corner (57 nA at tt, 30 nA at ss_cold), but its start-up ended at about 0.63 V on the 1 ms ramp,
   before the loop could run, and the reset released at 0.65 to 0.75 V on the leftover nanoamp of
   IB. It was not installed, and a resistor in the loop is not a MOS-only bias.
3. Wr/Wd = 2, which puts the diode in strong inversion and leaves every sample with one operating
   point, with a reset whose trip came from its own rhigh load. Over 30 samples at each of the four
   corners the release stayed within 0.950 to 1.026 V. That reset's trip followed the sheet
   resistance, and it did not hold the logic through a supply dip (see the reset notes).

The present reset takes nothing from the bias, so IB's spread over mismatch no longer reaches the
release.

Layout
------

The layout script (``layout/bias.py``) draws the bias in two rows around a channel of Metal3
tracks, one track a net (``TRACKS`` in the script). The lower row stands on a substrate rail and
holds the matched NMOS. The upper row holds the PMOS in one well under a well-tie rail and, to the
right of the well, NMOS under a substrate rail of their own. The long start-up PMOS ``xs2``
(0.5/150 um) lies over the VDD rail in the same well and sets the cell's width. Lower-row
strips and gates come up to their tracks on Metal2, and upper-row ones come down on Metal4, so the
drops of the two rows never meet. A strip on its row's rail runs straight to it on Metal1, and
every other gate is taken out on a Metal1 tab to the left of its device. The script stops with an
error when two drops of different nets come too close, because such a short would only show up
later in LVS.

The matched devices are placed as follows.

* The pair is a 3 by 3 array of 2/2 um units with ``xma`` in the centre and the eight units of
  ``xmb`` around it. Each unit row has its gates joined on Metal1 above it, and ``xmb``'s sources on a
  Metal2 strap along the bottom of the units and its drains on one along the top. ``xma``'s drain joins
  its gate line, and its source drops to the substrate rail on Metal4. One thick-oxide area covers
  the array.
* The triode device's two 0.5/20 um fingers sit either side of the diode ``xmd`` (``xmr``,
  ``xmd``, ``xmr``), with a dummy of the same size at each end.
* The four mirror devices are single 2/4 um fingers in the schematic, so they can't share a
  centroid without being split. They stand in one row with the diode ``xmp2`` among them and a
  dummy at each end.
* The footer ``xen``, the injector ``xs1`` and ``xs3`` join the lower row. ``xs3`` is drawn as two
  8 um fingers so that it fits the row's height, and LVS merges them.

The dummies have every terminal on their row's rail, and LVS drops them. Extraction gives each
finger of ``xmb`` and ``xmr`` as a device of its own, which LVS merges again.

.. list-table:: Ports
   :header-rows: 1

   * - port
     - layer
     - where
   * - VDD
     - Metal1
     - the well-tie rail on top
   * - VSS
     - Metal1
     - the substrate rail at the bottom
   * - EN, IB
     - Metal3
     - their tracks

The cell is 158.7 by 32.1 um (5102 um2 in signoff's area figure). ``signoff run
signoff/reset.toml --only drc,lvs`` passes DRC and LVS (12 devices and 4 ports match). The
farthest N+ outside a well lies 10.8 um from a substrate tie (``python3 -m frontend.rules
build/gds/bias.gds``). In signoff/reset.toml the bias has a row of its own, ``start``, from the
bias testbench.

The fault ``bias_startup_gate`` ties the gate of the injector ``xs1`` to VSS in the cell file and
in the layout script alike, so the drawn cell still matches its schematic. In a copy of the project
with the patch applied, ``make layout CELLS="bias por"`` built and ``signoff run
signoff/reset.toml --only drc,lvs`` passed. signoff/reset.toml expects the row ``start`` to catch
it, and the front end's configuration the row ``bias_start``.

Two layout failures were met on the way:

* TGO.e in the pair array. Each unit's own thick-oxide area stood 0.36 um from the next one's,
  under the 0.86 um that the rule asks for. One area over the whole array fixed it.
* Cnt.b at the corners of the substrate ring. Where the rail's ptap abutted a side column's, the
  two PCells' contacts came closer than 0.18 um. The rail now ends 0.4 um short of each column,
  joined by its Metal1.

EN as a test pin
----------------

EN low opens the bias's footer and, in the reset, pulls ``c`` up directly, so POR_N follows EN
within tens of ns whatever the bias does (see the reset notes). IB then stops and restarts with
EN. After EN it can take longer to settle than after a supply ramp (see the datasheet's reset
section).
