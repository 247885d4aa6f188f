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
``ra``/``rc`` about 6.6 (rising) the two nearly cancel. The resistors enter as a ratio, so the
sheet resistance moves the trip only through the log of ``Ix`` in ``VGS1``, and the trip follows
the NMOS threshold alone. That is what keeps the crossings in range: the slow devices with bcs
resistors and the fast ones with wcs resistors now release at 1.004 to 1.077 V and at 0.875 to
0.930 V, where the earlier detector, whose load current followed the sheet, gave 1.112 to 1.124 V
and 0.816 V (schematic, crossings notes).

``xm3``, a copy of ``xm1`` with ``b`` for its gate, pulls ``c`` down once ``b`` has passed ``a``.
``rb`` equals ``ra``, so ``b`` and ``a`` meet at the trip. ``r3`` pulls ``c`` up otherwise, and
``c`` high is the reset state. The output stage pulls POR_N up with ``xop`` and down with ``xon``
and ``rd``.

While the reset is held, ``c`` is high and ``xmh`` shorts ``rc2``, so the PTAT current and the
release level are higher. Once released, the whole of ``rc`` is in and the reset asserts again
80 mV lower at ss_cold and 210 mV lower at ff_hot (schematic). The hysteresis is a share of the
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
     - rhigh 0.5/170 and 0.5/190 um
     - ``rc``; ``xmh`` (1/0.6 um) shorts ``xrc2`` while the reset is held
   * - ``xm3``, ``xr31`` to ``xr33``
     - 4/4 um, rhigh 0.5/200 um each
     - comparator and its load
   * - ``xen``
     - PMOS 3/0.5 um
     - EN. It must beat ``xm3``, which is fully on while the reset is released
   * - ``xop``, ``xon``, ``xrd1`` to ``xrd4``
     - PMOS 3/0.5 um, NMOS 1/0.6 um, rhigh 0.5/245 um each
     - output
   * - ``xcc``, ``xcp``
     - cap_cmim 10 by 10 um, 6 by 6 um
     - hold ``c`` to VDD and POR_N to VSS on a fast supply edge

The reset has 7 MOS, 2 MIM capacitors and 19 rhigh segments, against 16 MOS and 36 segments
before. The bias has 12 MOS, against 21, so the two hold 19 MOS where they held 37.

Through a supply dip
--------------------

In a reader pulse the carrier stops and VDD falls with 10 pF and 45 kOhm (0.45 us), to a floor
between 0 and 1 V, and comes back when the carrier returns, within about 1 us on a reader's
envelope or within tens of ns where the carrier comes back at full amplitude. Below about 0.6 V
(0.8 V at -40 C) no MOS in the reset conducts, so whatever pulls toward the reset state must
work without them. ``r3`` pulls ``c`` to VDD and ``rd`` pulls POR_N to VSS, both resistors.
``xon`` takes over from ``rd`` once ``c`` is up, and ``rd`` is short enough (four 245 um bars)
that POR_N empties faster than the supply falls, so it reaches the floor near 0 V.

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
bottom=0,0.3,0.6,0.95 --schematic`` (schematic, nominal devices):

.. list-table::
   :header-rows: 1

   * - corner
     - held_pct at 0, 0.3, 0.6 V
     - release_us at 0, 0.3, 0.6 V
     - lowest_pct at 0.95 V
   * - tt
     - 0.02, 0.02, 0.03
     - 0.87, 0.89, 0.97
     - 99.5
   * - ss_cold
     - 0.05, 0.03, 1.5
     - 1.24, 1.18, 1.43
     - 99.5
   * - ff_hot
     - 0.03, 0.03, 0.03
     - 0.52, 0.57, 0.55
     - 99.3
   * - sf_hot
     - 0.06, 0.05, 1.3
     - 0.61, 0.62, 0.61
     - 99.4

The testbench ``enable`` pulls EN low for 1 us through 1 kOhm with 10 ns edges. POR_N falls
through half of VDD 5 ns (ff_hot) to 16 ns (ss_cold) after EN and rises again 5 to 124 ns after EN
returns (``signoff sim signoff/frontend.toml enable --schematic``). The same held-low figure on the whole front end through a 2 us carrier gap
with an abrupt return (``gap``, 4.5 and 6 Vpp) read 1.1 and 2.8% at tt, 4.9 and 6.6% at ss_cold,
0.5 and 1.6% at ff_hot and 1.0 and 2.8% at sf_hot (schematic).

Slow ramps
----------

From ``signoff sim signoff/frontend.toml por --corner C --samples 30 --schematic`` (1 ms up and
1 ms down through 1 kOhm onto 10 pF, bias and reset together), schematic. The mismatch columns
give the least and most of the 30 fixed-seed samples at each corner.

.. list-table::
   :header-rows: 1

   * - corner
     - rise_v (V)
     - fall_v (V)
     - hyst_mv
   * - tt
     - 0.971
     - 0.832
     - 138
   * - ss_cold
     - 0.963
     - 0.882
     - 81
   * - ff_hot
     - 0.994
     - 0.785
     - 208
   * - sf_hot
     - 1.024
     - 0.830
     - 194
   * - over 30 samples at each corner
     - 0.942 to 1.053
     - 0.774 to 0.889
     - 68 to 230

The falling level stays at or below 0.889 V, so a backscatter reply that holds the supply at
1.0 V resets nothing. At the crossings of the specification's ranges (``signoff sim
signoff/crossings/crossings.toml por``, schematic, nominal devices) the release lies within 0.875
to 1.077 V and the falling level at or below 0.925 V (crossings notes).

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
  and less over mismatch. It is 190 um now.

Open points
-----------

A dip from 2.5 V at 85 C with wcs resistors, a case outside the configured corners (the fast
corners run with bcs resistors), does not reset (runs of our own with the dip testbench, 1 us at a
0.6 V floor, schematic): POR_N stood at 99% of VDD at 0.85 V at ff, 93% at sf and 97% at tt.
Node ``b`` sits near 2 V before the dip and falls only through ``rb`` (about 4 MOhm hot with wcs
resistors), so it is still above ``a`` at the end of the floor, which itself lies only 0.14 V
below the falling level there. After a dip to 0 V the same cases stood at 8 to 18%. An NMOS
diode from ``b`` to ``a``, which keeps ``b`` within a threshold of ``a``, brought the 0.6 V case
to 3 to 5% in one trial, together with a tail on ``xm3``, but the tail moved the release by up to
120 mV and left no hysteresis at tt. From 1.2 V at the crossings, a dip to 0.6 V with fast devices
and wcs resistors at -40 C left 14.7% (crossings notes). Both are listed in signoff/pending
(dip_wcs).

The bias takes 3.4 to 7.6 us to settle within 10% of its current after a 1 us ramp, and the reset
releases 0.4 to 1.4 us after a dip, so IB can still be settling when the logic leaves reset. The
datasheet says so.
