Power-on reset
==============

The reset compares the supply with a threshold plus a PTAT term, both made in one pair of NMOS.
``xm1`` is a diode fed from VDD through ``ra``. ``xm2`` shares its gate ``a``, is eight times
wider and has ``rc`` in its source. At a small current ``xm2`` carries more than ``xm1``, because
it is wider. At a large current it carries less, because its source rises on ``rc``. The two
currents cross where ``xm2`` drops n Ut ln 8 across ``rc``, which is a PTAT current of 0.1 to
0.2 uA. Since ``xm1`` is fed through ``ra`` from VDD, that happens at

.. math::

   V_{DD} = V_{GS1}(I_x) + \frac{r_a}{r_c}\, n U_T \ln 8 .

The first term falls by about 1.2 mV/K and the second rises with absolute temperature. With
``ra``/``rc`` about 5.8 while the reset is held the two nearly cancel. The resistors enter as a
ratio, so the sheet resistance moves the trip only through the log of ``Ix`` in ``VGS1``, and the
trip follows the NMOS threshold alone.

``b``, the drain of ``xm2`` under ``rb``, is compared with ``ar``, the drain of ``xm1r`` under
``rr``. ``xm1r`` is a copy of ``xm1`` on the same gate and ``rr`` a copy of ``ra``, so once ``a``
has settled ``ar`` equals ``a``, and ``b`` passes ``ar`` exactly where the currents cross. The
replica is there for a fast rise. ``a`` charges through ``ra`` into the gates of the pair, the
replica and the tail, and takes microseconds, while ``b`` and ``ar`` follow their gate within a
few hundred ns. Before ``a`` is up, ``b`` stands far above ``a``, so a comparison of ``b`` with
``a`` itself reads released on any fast rise (see Failures met). ``b`` and ``ar`` both read the
same gate voltage, so ``b`` passes ``ar`` only where that voltage has passed the crossing, and a
rising ``a`` cannot pass the crossing before its settled value has.

The comparator is the pair ``xm3`` (gate ``b``) and ``xm4`` (gate ``ar``) on a tail ``xmt`` that
mirrors ``xm1`` eight times, with ``r3`` pulling ``c`` up. The tail carries nothing until ``a`` is
up, which holds the reset while the detector starts. ``c`` high is the reset state, and the output
stage pulls POR_N up with ``xop`` and down with ``xon`` and ``rd``. Once released, POR_N turns off
``xm4s``, which opens ``xm4``'s drain. Without it ``xm4`` would draw 0.21 uA in use, 3.08 uA in
all at 1.5 V against 2.87 uA (testbench iq on the schematic, a run of our own with ``xm4s``
left out of the cells of 0c4fc08).

While the reset is held, ``h``, POR_N inverted by ``xhp`` and ``xhn``, is high and ``xmh``
shorts ``rc2``, so the PTAT current and the release level are higher. Once released, the whole of
``rc`` is in and the reset asserts again 140 mV lower at ss_cold and 222 mV lower at ff_hot
(extracted). The hysteresis is a share of the PTAT term, so it grows with temperature. ``xmh``
takes ``h`` rather than ``c``, so that ``c`` pulled part of the way down moves no trip (see
Failures met).

.. list-table:: Ports
   :header-rows: 1

   * - pin
     - function
   * - VDD, VSS
     - supply
   * - EN
     - low forces the reset through ``xen``. Tied to VDD in use
   * - POR_N
     - low while the logic must stay in reset

The reset takes no current from the bias. Its release after a supply dip therefore does not wait
for the bias to restart, and a bias that never starts is caught by the bias's own start-up rows.

.. list-table:: Devices
   :header-rows: 1

   * - devices
     - size
     - purpose
   * - ``xm1``, ``xm2``
     - 5/2 um, eight 5/2 um fingers
     - the pair; ``xm1`` between the fingers of ``xm2``
   * - ``xm1r``
     - 5/2 um
     - replica of ``xm1``, beside it
   * - ``xra1`` to ``xra3``, ``xrb1`` to ``xrb3``, ``xrr1`` to ``xrr3``
     - rhigh 0.5/225 um each
     - ``ra``, ``rb`` and ``rr``, interleaved in one stack
   * - ``xrc1``, ``xrc2``
     - rhigh 0.5/93 and 0.5/155 um
     - ``rc``; ``xmh`` (1/0.6 um) shorts ``xrc2`` while the reset is held
   * - ``xcl``
     - NMOS 0.5/2 um, diode from ``b`` to ``a``
     - keeps ``b`` within a threshold of ``a``, off near the trip
   * - ``xm3``, ``xm4``, ``xmt``
     - 4/4 um, 4/4 um, eight 5/2 um fingers
     - comparator pair and its tail
   * - ``xm4s``
     - PMOS 1/0.5 um
     - ``xm4``'s drain switch, off once released
   * - ``xhp``, ``xhn``
     - PMOS 1/0.5 um, NMOS 1/0.6 um
     - ``h``, POR_N inverted, for ``xmh``
   * - ``xr31`` to ``xr34``
     - rhigh 0.5/200 um each
     - ``r3``, the comparator's load
   * - ``xen``
     - PMOS 3/0.5 um
     - EN. It must beat ``xm3``, which is fully on while the reset is released
   * - ``xop``, ``xon``, ``xrd1`` to ``xrd3``
     - PMOS 3/0.5 um, NMOS 1/0.6 um, rhigh 0.5/245 um each
     - output
   * - ``xcc``, ``xcp``
     - cap_cmim 10 by 10 um, 6 by 6 um
     - hold ``c`` to VDD and POR_N to VSS on a fast supply edge

The reset has 14 MOS, 2 MIM capacitors and 18 rhigh segments, against 8 MOS before. With the
bias's 12 MOS the two hold 26 MOS.

Through a supply dip
--------------------

In a reader pulse the carrier stops and VDD falls with 10 pF and 45 kOhm (0.45 us), to a floor
between 0 and 1 V, and comes back when the carrier returns, within about 1 us on a reader's
envelope or within tens of ns where the carrier comes back at full amplitude. Below about 0.6 V
(0.8 V at -40 C) no MOS in the reset conducts, so whatever pulls toward the reset state must
work without them. ``r3`` pulls ``c`` to VDD and ``rd`` pulls POR_N to VSS, both resistors.
``xon`` takes over from ``rd`` once ``c`` is up, and ``rd`` is short enough (three 245 um bars)
that POR_N empties faster than the supply falls, so it reaches the floor near 0 V.

A dip from a high supply is slow to reach the trip, because ``b`` sits near VDD less 0.3 V while
the reset is released and falls only through ``rb`` once VDD has gone. ``xcl`` keeps ``b`` within
an NMOS threshold of ``a``, so from 2.5 V it starts near 1 V rather than 2 V. Near the trip ``b``
lies below ``a``, and ``xcl`` is off.

A fast return is the hard case, because ``c`` then lags VDD through ``r3`` and its own
capacitance, and ``xop`` would pull POR_N up before the detector has decided. ``xcc`` couples
``c`` to VDD and ``xcp`` holds POR_N to VSS through that edge. Larger values hurt: ``xcp`` at
9 um kept POR_N high through a dip to 0.6 V at ss_cold (18%), because it holds whatever charge
POR_N has when the supply falls.

The testbench ``dip`` runs the bias and the reset on the corner's vdd until the bias has settled,
lets the supply fall as 10 pF into 45 kOhm would to the floor ``bottom``, holds it there for 1 us
and returns it to vdd on a 1 us ramp (``tret``). It prints POR_N as a share of VDD where VDD
rises back through 0.85 V (``held_pct``), the time from the start of the return to the release
(``release_us``) and the lowest share of VDD on POR_N from the start of the dip
(``lowest_pct``). From ``signoff sim signoff/frontend.toml dip --corner C --at
bottom=0,0.3,0.6,0.95`` on the extracted bias and reset, the same figures as in the CI run of
0c4fc08:

.. list-table::
   :header-rows: 1

   * - corner
     - held_pct at 0, 0.3, 0.6 V
     - release_us at 0, 0.3, 0.6 V
     - lowest_pct at 0.95 V
   * - tt
     - 0.12, 0.08, 0.09
     - 1.04, 0.90, 0.82
     - 99.3
   * - ss_cold
     - 1.9, 1.4, 4.7
     - 1.63, 1.36, 1.25
     - 99.3
   * - ff_hot
     - 0.14, 0.10, 0.08
     - 0.62, 0.52, 0.45
     - 99.1
   * - sf_hot
     - 0.35, 0.19, 0.30
     - 0.73, 0.60, 0.51
     - 99.2

The release after a dip waits for ``a`` to come back past the crossing, which takes longest at
ss_cold after a dip to 0 V. That is why the pair has L = 2 um and ``ra`` three bars.

The testbench ``enable`` pulls EN low for 1 us through 1 kOhm with 10 ns edges. POR_N falls
through half of VDD 4 ns (ff_hot) to 16 ns (ss_cold) after EN and rises again 23 to 218 ns after
EN returns (the same command for ``enable``, extracted).

Slow ramps
----------

From ``signoff sim signoff/frontend.toml por --corner C --samples 30`` (1 ms up and 1 ms down
through 1 kOhm onto 10 pF, bias and reset together) on the extracted bias and reset, the same
figures as in the CI run of 0c4fc08. The last line gives the least and most of the 30 fixed-seed
samples at each corner. The CI run's figures are in the datasheet's results table.

.. list-table::
   :header-rows: 1

   * - corner
     - rise_v (V)
     - fall_v (V)
     - hyst_mv
   * - tt
     - 0.977
     - 0.797
     - 181
   * - ss_cold
     - 0.999
     - 0.859
     - 140
   * - ff_hot
     - 0.956
     - 0.734
     - 222
   * - sf_hot
     - 1.000
     - 0.784
     - 216
   * - over 30 samples at each corner
     - 0.936 to 1.019
     - 0.725 to 0.865
     - 130 to 235

The falling level stays at or below 0.865 V, so a backscatter reply that holds the supply at
1.0 V resets nothing. At the crossings of the specification's ranges (``signoff sim
signoff/crossings/crossings.toml por``, schematic, nominal devices) the release lies within 0.888
to 1.076 V and the falling level at or below 0.895 V (crossings notes).

Fast rise
---------

The supply can rise within a microsecond or two and settle under the release window, as it does
for a tag at the edge of the reader's field. The reset must then stay asserted, although its
detector is still charging. The testbench ``fast_ramp`` runs nine copies of the reset, each with
an inverter on POR_N and fed through 1 kOhm onto 10 pF from a linear ramp of 0.2, 1 or 2 us to
0.75, 0.80 or 0.84 V, held 10 us. It prints the highest share of VDD on POR_N over the run and the
nine supplies (``high_pct``), which the rows ``fast_rise`` and ``fast_rise_mc`` hold under 50% at
every corner and over 30 mismatch samples at each, on the extracted cell in the front end's
configuration and on the schematic in signoff/schematic.toml. In the CI run of 0c4fc08 it read
7.1 to 7.5% at the four corners and over the samples on the extracted cell, and 6.8 to 7.7% on
the schematic, which is POR_N's share in the first tens of ns of the ramp, before VDD reaches
0.1 V.

The testbench ``edge`` runs the whole extracted front end on the antenna fixture through the
datasheet's 1.25 us onset, at the amplitude that settles the supply just under 0.85 V: 3.2 Vpp at
tt, 3.4 at ss_cold and 3.0 at ff_hot and sf_hot. The supply settles at 0.824, 0.829, 0.817 and
0.800 V, and POR_N stays at or below 5.5% of VDD throughout (rows ``edge_held_*`` and
``edge_supply_*``, extracted core, CI run of 0c4fc08).

Closer to the window, ramps of 0.2 to 2 us to 0.86, 0.88 and 0.90 V also hold the reset at the
four corners (the same testbench with those levels, schematic, runs of our own). At the crossings
the 0.75 to 0.84 V cases hold everywhere (crossings notes).

Failures met
------------

* The first cut drove POR_N with a plain inverter from ``c``. After a dip to 0 or 0.3 V at
  ss_cold POR_N stood at 77 to 88% of VDD at 0.85 V: POR_N kept the charge it had when VDD fell,
  and neither MOS of the inverter conducts below about 0.8 V at -40 C. The fix was ``rd``.
* The first cut took its comparator tail from IB, so that the logic would wait for the bias. After
  a dip the reset then waited for the bias to restart, and after a dip to 0.3 or 0.6 V some runs
  never released, because the bias's start-up had not rearmed. The tail was removed.
* EN through a 0.5/0.5 um PMOS could not pull ``c`` up against ``xm3`` at tt, ff_hot and sf_hot,
  so EN low did nothing. ``xen`` is now 3/0.5 um.
* With ``r3`` of five 245 um bars and no capacitors, the abrupt return after a carrier gap left
  POR_N at 37% of VDD at 0.85 V at tt and 95% at ff_hot: ``c`` lagged VDD through ``r3`` and its
  own capacitance, and ``xop`` turned on. The fix was ``xcc``, ``xcp`` and three shorter bars in
  ``r3``. Three bars raised the release by about 50 mV, and ``ra`` and ``rb`` went from 245 to
  225 um to bring it back.
* With ``xcc`` and ``xcp`` alone, POR_N stood at 11% of VDD at 0.85 V after the gap at 6 Vpp at
  ss_cold. It had followed VDD down to the floor, because ``rd`` and POR_N's capacitance had the
  supply's own time constant. One bar less in ``rd`` brought it to 6.6%.
* A PMOS from VDD to ``c`` with its gate on POR_N, meant to latch the reset state, coupled POR_N
  up with VDD through its gate and made every dip worse (23 to 48% at 0.85 V). It was dropped.
* A narrow hysteresis section (150 um) gave 63 mV of hysteresis at ss_cold on the nominal devices
  and less over mismatch. At 190 um the extracted reset gave 79 mV at ss_cold and 53 mV at worst
  over 30 samples there (CI run of 2dad81f). At 245 um, the longest bar of the stack, it gave 98
  and 70 mV, before ``xmh`` took ``h``.
* The first drawn reset, extracted, left POR_N at 16 and 20% of VDD at 0.85 V after the gap at tt
  (4.5 and 6 Vpp), against 1 and 3% on the schematic. Its POR_N track ran beside the VDD track
  along the whole cell, 20.7 fF between them, which pulled POR_N up on the abrupt return. POR_N's
  track now lies beside VSS (1.2 fF to VDD).
* The extracted core then read 12% at ss_cold, 6 Vpp: POR_N, with its wiring, still emptied about
  as slowly as the supply. ``rd`` went from four bars to three (7.3%).
* The extracted reset left 14% after a dip from 2.5 V to 0.6 V at sf_hot, against 1.3% on the
  schematic. ``b`` fell slowly from 2 V through ``rb``, and the wiring coupled it by 9.7 fF to ``a``,
  which its 0.8 pF of gates holds. Moving the tracks apart alone gave 12.6%. ``xcl`` brought it to
  2.1%, with the release and the falling level unchanged within 1 mV.

* The reset compared ``b`` with ``a`` itself, through ``xm3`` alone against ``r3``. On a supply
  that rose within 0.2 to 2 us to 0.75 to 0.84 V it released, with POR_N at 99% of VDD, at every
  corner and on the extracted cell, and on the whole extracted front end at 3.0 to 3.4 Vpp, where
  the supply settles at 0.80 to 0.83 V. ``a`` charges through ``ra`` into the pair's gates and
  took microseconds (0.27 V after 1 us at tt), while ``b``, with ``xm2`` still off, rose toward VDD
  through ``rb``. ``xm3`` pulled ``c`` down, ``xmh`` put the whole of ``rc`` in, and the reset took
  its falling level, under the supply. The attempts, in runs of our own on versions that were not
  committed, on the schematic unless said:

  * A capacitor from ``b`` to VSS (0.25 to 0.86 pF) held the fast rises at the four corners, but
    ``b`` then fell too slowly in a dip, and after a dip to 0.6 V POR_N stood at 92 to 99% of VDD
    at 0.85 V.
  * A capacitor from VDD to ``a``, to charge ``a`` with the supply, held the fast rises from
    0.5 pF. It coupled ``a`` down in a dip too, and after a dip to 0.6 V POR_N stood at 92 to 98%
    of VDD at tt, ff_hot and sf_hot with 0.5 pF, and at 13 to 16% at tt and ff_hot with 0.9 pF.
    The release after a dip at ss_cold took 2.2 to 2.4 us.
  * A capacitor from ``b`` to ``a`` did not hold the fast rises.
  * A tail on ``xm3`` gated by ``a`` (20/1 um), shorted by a switch on POR_N once released, held
    the fast rises until the release was brought back into the window, and then released at
    0.84 V in 0.2 us at ff_hot: ``b``, high from the ramp, came down through ``xm2`` only after
    ``a`` had settled. A weaker tail (10/1 um) kept the reset from releasing at all at ss_cold.
  * The replica ``xm1r`` and ``rr`` with the pair held the fast rises, but with the pair at
    L = 4 um and five bars in each resistor the release after a dip to 0 V at ss_cold took 2.8 to
    2.9 us, because the tail waits for ``a``. L = 2 um and four bars gave 1.97 us on the
    extracted cell, and three bars, with ``xm4s`` to keep the current at 1.5 V under 3 uA, 1.65 us.
  * With ``xmh`` still on ``c``, that version released at 0.84 V at ff, -40 C (with typical and
    with wcs passives), whose release on a slow ramp was 0.869 to 0.881 V. The pair's partial share
    of the tail pulled ``c`` part of the way down, ``xmh`` let ``rc2`` in a little, and the trip
    fell under the supply. ``xmh`` now takes ``h``, POR_N inverted, so only a full decision moves
    the trip. The hysteresis then grew by about 100 mV, and ``rc1`` went from 93 to 116 um to bring
    the release back.
  * A switch on POR_N that shorted the tail once released, meant to keep the falling level free of
    the tail, moved it by 4 to 11 mV only, and its gate loaded POR_N. It was dropped.

Layout
------

The layout script (``layout/por.py``) puts the resistor bars in one stack at the bottom and the
detector rows above them, around a channel of Metal3 tracks, with the row code of the bias. The
cell is 247.6 by 48.6 um (12029 um2 in signoff's area figure), and its 245 um bars set its length.
In the core it stands along the left edge.

* The stack holds, from the bottom, a dummy, ``ra``, ``rb`` and ``rr`` interleaved A B R R B A A
  B R, ``rc1`` and ``rc2``, ``r3``, ``rd`` and dummies. The pattern puts the centroids of ``rb``
  and ``rr`` a third of a pitch either side of ``ra``'s. Each chain starts from VDD at the right
  end of its lowest bar and ends on the left, where ``a``, ``b`` and ``ar`` rise to the channel in
  lanes of their own. Heads of one net that are not neighbours are joined by a Metal2 strap, moved
  out to a lane where it would overlap another net's. Where the bar length changes the gap widens
  to 1.32 um for the salicide-block rules.
* ``xm1`` and ``xm1r`` stand between the two four-finger halves of ``xm2``, then ``xm3``, ``xm4``,
  the tail ``xmt``, ``xcl`` and a dummy at each end of the row. ``xen``, ``xop``, ``xm4s`` and
  ``xhp`` sit in the well, ``xmh``, ``xhn`` and ``xon`` beside it.
* ``xcc`` and ``xcp`` lie over the channel, their bottom plates on a via stack down to their
  net's track.
* The tracks are ordered VSS, POR_N, a, s, b, sc, h, c, t, ar, v4, EN, VDD. POR_N lies beside VSS
  and a, b and c are kept apart, because the wiring between them decided the dips (see Failures
  met).

``signoff run signoff/reset.toml --only drc,lvs`` passes DRC and LVS, and ``python3 -m
frontend.rules`` finds the farthest N+ outside a well 7.0 um from a substrate tie. Three faults patch the cell file and the layout script alike, and
each built and matched LVS in a patched copy: ``por_hyst_phase_load`` (``xmh`` on POR_N instead of
``h``), ``por_pulldown_resistor`` (``rd`` left out, its bars drawn as dummies) and
``por_replica_gate`` (``xm4`` on ``a`` instead of ``ar``). In the CI run of 0c4fc08 the first read
-60 to -122 mV of hysteresis, the second left POR_N at 34 to 75% of VDD at 0.85 V after a dip to
0.6 V at tt, ss_cold and sf_hot (43 to 55% after dips to 0 and 0.3 V at ss_cold), and the third
left POR_N at 99% of VDD on the fast rises at ff_hot. The third is caught at ff_hot alone: at the
other corners the tail, which waits for ``a``, still holds the reset.

Open points
-----------

A dip from 2.5 V at 85 C with wcs resistors, a case outside the configured corners (the fast
corners run with bcs resistors), still misses on the extracted cell after 1 us at a 0.6 V floor:
POR_N stood at 31% of VDD at 0.85 V at ff, 12% at sf and 11% at tt, against 5.3, 0.8 and 0.5% on
the schematic (``signoff sim`` of the dip testbench on a configuration of our own with those three
corners at 2.5 V, this version). A dip to 0 V there holds POR_N below 0.4%. ``b`` falls only
through ``rb`` from the clamped 1 V, so it is still above ``ar`` at the end of the floor, which
itself lies close under the falling level there (0.69 V at ff, 85 C with wcs passives, crossings
notes). It is listed in signoff/pending (dip_wcs).

The reset releases 0.4 to 1.7 us after a dip, so IB can still be settling when the logic leaves
reset. The datasheet's reset section gives the bias's start-up and what the logic should do.
