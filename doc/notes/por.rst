Power-on reset
==============

The reset compares the supply with a threshold plus a PTAT term, both made in one pair of NMOS.
``xm1`` is a diode fed from VDD through ``ra``. ``xm2`` shares its gate ``a``, is eight times
wider and has ``rc`` in its source. At a small current ``xm2`` carries more than ``xm1``, because
it is wider. At a large current it carries less, because its source rises on ``rc``. The two
currents cross where ``xm2`` drops n Ut ln 8 across ``rc``, which is a PTAT current of about
0.1 uA. Since ``xm1`` is fed through ``ra`` from VDD, that happens at

.. math::

   V_{DD} = V_{GS1}(I_x) + \frac{r_a}{r_c}\, n U_T \ln 8 .

The first term falls by about 1.2 mV/K and the second rises with absolute temperature. With
``ra``/``rc`` about 6.6 while the reset is held the two nearly cancel. The resistors enter as a ratio, so the
sheet resistance moves the trip only through the log of ``Ix`` in ``VGS1``, and the trip follows
the NMOS threshold alone. That is what keeps the crossings in range: the slow devices with bcs
resistors and the fast ones with wcs resistors now release at 1.004 to 1.076 V and at 0.875 to
0.929 V, where the earlier detector, whose load current followed the sheet, gave 1.112 to 1.124 V
and 0.816 V (schematic, crossings notes).

``xm3``, a copy of ``xm1`` with ``b`` for its gate, pulls ``c`` down once ``b`` has passed ``a``.
``rb`` equals ``ra``, so ``b`` and ``a`` meet at the trip. ``r3`` pulls ``c`` up otherwise, and
``c`` high is the reset state. The output stage pulls POR_N up with ``xop`` and down with ``xon``
and ``rd``.

While the reset is held, ``c`` is high and ``xmh`` shorts ``rc2``, so the PTAT current and the
release level are higher. Once released, the whole of ``rc`` is in and the reset asserts again
98 mV lower at ss_cold and 238 mV lower at ff_hot (extracted). The hysteresis is a share of the
PTAT term, so it grows with temperature.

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
     - 5/4 um, eight 5/4 um fingers
     - the pair; ``xm1`` between the fingers of ``xm2``
   * - ``xra1`` to ``xra5``, ``xrb1`` to ``xrb5``
     - rhigh 0.5/225 um each
     - ``ra`` and ``rb``, interleaved in one stack
   * - ``xrc1``, ``xrc2``
     - rhigh 0.5/170 and 0.5/245 um
     - ``rc``; ``xmh`` (1/0.6 um) shorts ``xrc2`` while the reset is held
   * - ``xcl``
     - NMOS 0.5/2 um, diode from ``b`` to ``a``
     - keeps ``b`` within a threshold of ``a``, off near the trip
   * - ``xm3``, ``xr31`` to ``xr33``
     - 4/4 um, rhigh 0.5/200 um each
     - comparator and its load
   * - ``xen``
     - PMOS 3/0.5 um
     - EN. It must beat ``xm3``, which is fully on while the reset is released
   * - ``xop``, ``xon``, ``xrd1`` to ``xrd3``
     - PMOS 3/0.5 um, NMOS 1/0.6 um, rhigh 0.5/245 um each
     - output
   * - ``xcc``, ``xcp``
     - cap_cmim 10 by 10 um, 6 by 6 um
     - hold ``c`` to VDD and POR_N to VSS on a fast supply edge

The reset has 8 MOS, 2 MIM capacitors and 18 rhigh segments, against 16 MOS and 36 segments
before. The bias has 12 MOS, against 21, so the two hold 20 MOS where they held 37.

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
bottom=0,0.3,0.6,0.95`` on the extracted bias and reset at commit dc55e26:

.. list-table::
   :header-rows: 1

   * - corner
     - held_pct at 0, 0.3, 0.6 V
     - release_us at 0, 0.3, 0.6 V
     - lowest_pct at 0.95 V
   * - tt
     - 0.06, 0.04, 2.1
     - 0.94, 0.94, 0.94
     - 99.3
   * - ss_cold
     - 0.27, 0.09, 3.4
     - 1.36, 1.30, 1.40
     - 99.4
   * - ff_hot
     - 0.07, 0.05, 0.06
     - 0.57, 0.60, 0.56
     - 99.1
   * - sf_hot
     - 0.13, 0.08, 6.1
     - 0.67, 0.66, 0.62
     - 99.2

The testbench ``enable`` pulls EN low for 1 us through 1 kOhm with 10 ns edges. POR_N falls
through half of VDD 4 ns (ff_hot) to 18 ns (ss_cold) after EN and rises again 11 to 115 ns after
EN returns (the same command for ``enable``, extracted). On the whole extracted front end, the
held-low figure through a 2 us carrier gap with an abrupt return (``gap``, 4.5 and 6 Vpp) read 2.5
and 4.0% at tt, 5.1 and 6.5% at ss_cold, 1.0 and 2.6% at ff_hot and 2.1 and 3.9% at sf_hot (same
commit). The longer hysteresis section lowers the falling level, so a dip to 0.6 V comes closer to
it: at sf_hot it read 2.1% with a 190 um section and 6.1% with the present 245 um.

Slow ramps
----------

From ``signoff sim signoff/frontend.toml por --corner C --samples 30`` (1 ms up and 1 ms down
through 1 kOhm onto 10 pF, bias and reset together) on the extracted bias and reset of commit
dc55e26. The last line gives the least and most of the 30 fixed-seed samples at each corner. The
CI run's figures are in the datasheet's results table.

.. list-table::
   :header-rows: 1

   * - corner
     - rise_v (V)
     - fall_v (V)
     - hyst_mv
   * - tt
     - 0.971
     - 0.810
     - 161
   * - ss_cold
     - 0.963
     - 0.865
     - 98
   * - ff_hot
     - 0.993
     - 0.755
     - 238
   * - sf_hot
     - 1.024
     - 0.802
     - 222
   * - over 30 samples at each corner
     - 0.929 to 1.046
     - 0.746 to 0.870
     - 70 to 259

The falling level stays at or below 0.870 V, so a backscatter reply that holds the supply at
1.0 V resets nothing. At the crossings of the specification's ranges (``signoff sim
signoff/crossings/crossings.toml por``, schematic, nominal devices) the release lies within 0.875
to 1.076 V and the falling level at or below 0.905 V (crossings notes).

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
  over 30 samples there (CI run of 2dad81f). At 245 um, the longest bar of the stack, it gives 98
  and 70 mV.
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

Layout
------

The layout script (``layout/por.py``) puts the resistor bars in one stack at the bottom and the
detector rows above them, around a channel of Metal3 tracks, with the row code of the bias. The
cell is 247.6 by 44.9 um (11113 um2 in signoff's area figure), and its 245 um bars set its length.
In the core it stands along the left edge.

* The stack holds, from the bottom, a dummy, ``ra`` and ``rb`` interleaved A B B A A B B A A B,
  ``rc1`` and ``rc2``, ``r3``, ``rd`` and dummies. Five bars each can't share a centroid exactly,
  and the pattern puts those of ``ra`` and ``rb`` 0.2 of a pitch apart. Where the bar length
  changes the gap widens to 1.32 um for the salicide-block rules.
* ``xm1`` stands between the two four-finger halves of ``xm2``, with ``xm3``, ``xcl`` and a dummy
  at each end of the row. ``xen`` and ``xop`` sit in the well, ``xmh`` and ``xon`` beside it.
* ``xcc`` and ``xcp`` lie over the channel, their bottom plates on a via stack down to their
  net's track.
* The tracks are ordered VSS, POR_N, a, s, b, sc, c, EN, VDD. POR_N lies beside VSS and a, b and
  c are kept apart, because the wiring between them decided the dips (see Failures met).

``signoff run signoff/reset.toml --only drc,lvs`` passes DRC and LVS, and ``python3 -m
frontend.rules`` finds the farthest N+ outside a well 7.0 um from a substrate tie. The faults
``por_hyst_phase_load`` (``xmh`` on POR_N instead of ``c``) and ``por_pulldown_resistor`` (``rd``
left out, its bars drawn as dummies) patch the cell file and the layout script alike, and each
built and matched LVS in a patched copy. In the CI run of dc55e26 the second left POR_N at 65 to
73% of VDD at 0.85 V after a dip to 0.6 V at tt, ss_cold and sf_hot, where the row allows 10%.

Open points
-----------

A dip from 2.5 V at 85 C with wcs resistors, a case outside the configured corners (the fast
corners run with bcs resistors), still misses after 1 us at a 0.6 V floor (runs of our own with
the dip testbench at commit dc55e26): POR_N stood at 67% of VDD at 0.85 V at ff and 21% at sf and
at tt on the schematic, and 95, 44 and 44% on the extracted cell. A dip to 0 V there holds POR_N
below 0.2%. Before ``xcl`` the 0.6 V case read 93 to 99% on the schematic, and with ``xcl`` and the
190 um hysteresis section 14 to 42%.
Even from the clamped 1 V, ``b`` falls only through ``rb`` (about 4 MOhm hot with wcs resistors),
so it is still above ``a`` at the end of the floor, which itself lies only 0.10 V below the falling
level there. A tail on ``xm3`` gated by ``a`` with ``xcl`` brought it to 3 to
5% in one trial, but the tail moved the release by up to 120 mV and left no hysteresis at tt. It is
listed in signoff/pending (dip_wcs).

The bias takes 3.4 to 7.6 us to settle within 10% of its current after a 1 us ramp, and the reset
releases 0.4 to 1.4 us after a dip, so IB can still be settling when the logic leaves reset. The
datasheet says so.
