Power-on reset
==============

The reset is a threshold detector with a resistor load. A divider of 17 equal rhigh segments
(w 0.5 um, l 100 um) puts 16/17 of VDD on ``tap``, the gate of ``xmc`` (1 um by 64 um). A load of
19 rhigh segments (w 0.5 um, l 200 um, about 10 MOhm in all) pulls ``a`` up to VDD. The reset is
held while ``xmc`` sinks less than the load passes with ``a`` at the second stage's threshold
(about 0.5 V). Above the trip level ``a`` falls, the IB copy through ``xpa2`` charges ``b``, and two
inverters drive POR_N high.

The trip takes no reference from IB. Hot, the threshold of ``xmc`` is lower, but its mobility
falls and the rhigh load (-2300 ppm/K) passes more current, so ``xmc`` needs more overdrive. With
``xmc`` at about 0.3 V of overdrive at tt the two nearly cancel. At the fast corner the bcs
resistors (1020 Ohm/sq) raise the current in the same way against the lower threshold, and at
the slow corner the wcs resistors (1700 Ohm/sq) lower it. For example, on the 1 ms ramp the
release is 0.957 V at tt, 1.021 V at ss_cold and 0.968 V at ff_hot. What is left is mostly the
cold end, where the rise of the threshold is not quite made up. The same pairing makes the
crossings with the opposite resistor corner miss (see the open points).

IB still enables the detector and biases the second stage. ``xmt`` (32 times ``xmi``) lets ``xmc``
conduct only once IB flows and stays deep in triode at the trip current. The second stage's
threshold moves by n Ut ln 2 at ``a`` for IB halved, and the first stage divides that by its gain
of about 2.

.. list-table:: Ports
   :header-rows: 1

   * - pin
     - function
   * - VDD, VSS
     - supply
   * - IB
     - bias current in, sunk by ``xmi``
   * - POR_N
     - low while the logic must stay in reset

.. list-table:: Devices
   :header-rows: 1

   * - devices
     - matching
   * - ``xr1`` to ``xr17``, ``xl1`` to ``xl19``
     - straight bars, divider and load interleaved in one array with dummy bars at both ends
   * - ``xmi``, ``xmn``, ``xmt`` (1 um by 2 um units, ``xmt`` 16 fingers of 2 um)
     - one row with ``xmi`` and ``xmn`` in the middle
   * - ``xpb``, ``xpb2``
     - side by side
   * - ``xmc``
     - alone, with dummies at both sides

Hysteresis
----------

While the reset is held, POR_N is low and ``xph`` shorts the top seven load segments. ``xmc`` must
then sink more current to release the reset. Once released, ``xph`` is off, the whole load is in,
and the reset asserts again only when the supply has fallen by about 109 mV at tt (129 to 149 mV
at the other corners, on the 1 ms ramp).

Without the bias
----------------

Only the IB copy ``xpb2`` pulls ``b`` up, and only through ``xpa2`` while ``a`` is low. With no IB
the tail ``xmt`` is off, so ``a`` stays at VDD through the load and ``b`` stays low. This also holds
below the NMOS threshold, where ``xn2`` is too weak to win against a plain current source.

On a fast supply ramp ``a`` lags VDD through the load by about 1 us, and ``b``, ``c`` and POR_N are
left to the junctions until the inverters run. Three small MOS capacitors hold ``b`` and POR_N at
VSS and ``c`` at VDD through that time. In a run of our own (supply ramped to the corner supply in
1 us through 100 Ohm, one bias and reset with EN at VDD and one with EN at VSS, 30 us, schematic,
nominal devices, all four corners), POR_N stayed below half the supply with EN low over the whole
run, and with EN high until IB had reached half its final value. With EN high POR_N rose 0.21 us
(sf_hot) to 0.37 us (ss_cold) after that.

Results
-------

From ``signoff sim signoff/frontend.toml por --corner C --samples 30 --schematic`` (1 ms up and
1 ms down through 1 kOhm onto 10 pF, bias and reset together), schematic. The mismatch columns
give the least and most of the 30 fixed-seed samples at that corner.

.. list-table::
   :header-rows: 1

   * - corner
     - rise_v (V)
     - hyst_mv
     - rise_v over mismatch (V)
     - hyst_mv over mismatch
   * - tt
     - 0.957
     - 108.6
     - 0.950 to 0.963
     - 106.9 to 110.9
   * - ss_cold
     - 1.021
     - 138.4
     - 1.016 to 1.026
     - 132.8 to 147.4
   * - ff_hot
     - 0.968
     - 149.1
     - 0.950 to 0.987
     - 140.9 to 163.6
   * - sf_hot
     - 0.976
     - 129.4
     - 0.965 to 0.988
     - 126.2 to 137.1

The release keeps at least 73 mV from either limit in every sample. From ``signoff sim
signoff/frontend.toml trip --corner C --schematic``, the release moves as follows when the reset
is fed through ideal copies of its own bias's current at 0.5, 1 and 2 times (same 1 ms ramp):

.. list-table::
   :header-rows: 1

   * - corner
     - IB halved (mV)
     - IB doubled (mV)
   * - tt
     - +3.4
     - -1.6
   * - ss_cold
     - +2.1
     - -1.0
   * - ff_hot
     - +25.5
     - -13.1
   * - sf_hot
     - +13.9
     - -6.4

The second stage runs on IB, and at ff_hot the first stage has the least gain, so that corner
moves most. In a transient of our own at 1.5 V, tt, 27 C, the reset draws 444 nA from VDD besides
the 55 nA it sinks from IB.

Ramp rate
---------

The release and the hysteresis depend on how fast the supply moves. Near the trip ``b`` is a
high-impedance node that only moves once ``a`` has passed the second stage's threshold by a few
n Ut, and ``a`` follows VDD with a gain of only about 2. From runs of our own (the por testbench
with its ramps changed, schematic, nominal devices):

.. list-table::
   :header-rows: 1

   * - corner
     - ramps up and down
     - rise_v (V)
     - hyst_mv
   * - tt
     - 200 us
     - 0.968
     - 144.0
   * - tt
     - 1 ms
     - 0.957
     - 108.6
   * - tt
     - 4 ms
     - 0.953
     - 97.7
   * - ss_cold
     - 200 us
     - 1.039
     - 189.4
   * - ss_cold
     - 1 ms
     - 1.021
     - 138.4
   * - ss_cold
     - 4 ms
     - 1.011
     - 111.0

The 200 us ramps move the release by 11 to 18 mV and the hysteresis by 35 to 51 mV against the
1 ms ramps, well over the 5 mV that would allow them, so the testbench keeps its 1 ms ramps. On a
supply four times slower the hysteresis at ss_cold is 111 mV, still twice the specification's.

Testbench step
--------------

The first cut ran the testbench at a 5 ns step limit. In a run of our own of the first cut's
bias, reset and testbench at tt it took 215.2 s of CPU and read 0.9557 V and 120.0 mV. With the
present reset the same 5 ns testbench (run of our own, tt) took 235.5 s and read 0.956551 V and
108.652 mV. At the 100 ns limit it now uses, it reads 0.956550 V and 108.646 mV,
and ``signoff sim signoff/frontend.toml por --corner C --samples 0 --schematic`` took 14.0 s (tt),
17.5 s (ss_cold), 13.7 s (ff_hot) and 15.6 s (sf_hot) of user CPU, with other jobs on the
machine. At 200 ns an earlier version of the reset (8 times IB in ``xmt``, no power-up
capacitors) stopped with "timestep too small" at its release in 3 of 30 mismatch samples at
ff_hot and 2 at sf_hot, and at 500 ns the planted fault stopped at tt. The present reset runs at
200 ns with its nominal devices at ff_hot and sf_hot (8.5 s each) on the schematic. On the
extracted bias and reset, with KLU, the testbench's 124 runs at 200 ns stopped with "timestep too
small" where the reset switches in 4 or 5 runs (the nominal ff_hot among them with ngspice's
default trtol), and in 15 runs at 500 ns, so the testbench keeps 100 ns. It ends once the reset
has asserted again on the falling ramp, which reads the same figures in 16 to 36% less simulated
time (simulation notes).

With the hysteresis switch on the wrong phase (tests/faults/por_hyst_phase_load.patch, applied
to a copy), the reset oscillates between its two trip levels and the testbench reads -72.6 mV of
hysteresis at tt (``signoff sim signoff/frontend.toml por --corner tt --samples 0 --schematic`` in
the copy). In runs of our own with the same testbench it read -6.4, -128.1 and -102.7 mV at
ss_cold, ff_hot and sf_hot, and every run went through.

Failures met
------------

* Release at 0.69 V at ss_cold (first cut). Below the NMOS threshold, ``xn2`` could not pull ``b``
  down against the IB copy, so POR_N rose with VDD while the bias was starting. The fix was ``xpa2``
  in series with the pull-up, gated by ``a``.
* "Timestep too small" at release at sf_hot with a 10 um hysteresis switch (first cut). A 4 um
  switch runs through.
* Release spread of 0.67 to 1.37 V over mismatch (first cut). The trip was the gate voltage of a
  long NMOS at the IB copy. A 0.5 um by 16 um NMOS needs about 92 mV more gate voltage for twice
  the current at tt, which is about 110 mV at VDD. The fix was the present detector, whose trip
  comes from its own load.
* Weak-inversion detector. A wide, short ``xmc`` would move only n Ut ln 2 for IB halved, but its
  gate voltage at a fixed current spreads by 0.24 V from ss_cold to ff_hot, about 0.4 V at VDD.
  It was not built.
* Cold corner high. The first sizes released 75 mV higher at ss_cold than at tt. A longer ``xmc``
  with a shorter load (1 um by 64 um, 12 segments held) brought ss_cold within 65 mV of tt.
* Small hysteresis. With four load segments shorted the hysteresis was 54 mV on a static sweep
  with an ideal IB (65 mV on the 1 ms ramp) at tt. Seven segments give 108.6 mV on the 1 ms ramp
  and 97.7 mV on a 4 ms ramp.
* IB sensitivity at ff_hot. With ``xmt`` at 8 times IB, half the bias current moved the release by
  48 mV at ff_hot on the ramp and 40 mV on a static sweep with an ideal IB. At 32 times it moves
  25.5 mV.
* POR_N high for about 1 us on a 1 us supply ramp with EN low. ``a`` lags VDD through the load,
  ``xn2`` stays off and ``b`` took 60% of VDD from the junctions. The fix was the power-up
  capacitors ``xcb``, ``xcc`` and ``xcp``.
* "Timestep too small" at the release at ff_hot and sf_hot with a 200 ns step limit (3 of 30
  samples at ff_hot, 2 of 30 at sf_hot, and the nominal devices at ff_hot), with the earlier
  version. 100 ns runs through.

Open points
-----------

The trip depends on the absolute sheet resistance of rhigh, because the load sets the current
that ``xmc`` must sink. The four corners pair slow transistors with wcs resistors and fast ones
with bcs, where the two cancel. Against the opposite resistor corner they add. We ran the por
testbench once at each crossing of the crossings configuration (a run of our own with the same
testbench and models, supply ramped to 1.2 V, schematic, nominal devices):

.. list-table::
   :header-rows: 1

   * - crossing
     - rise_v (V)
     - hyst_mv
   * - x_tt_cold, x_tt_hot
     - 0.984, 0.950
     - 120.5, 121.3
   * - x_ss_cold, x_ss_hot
     - 1.057, 1.025
     - 138.1, 127.9
   * - x_ff_cold, x_ff_hot
     - 0.908, 0.872
     - 104.5, 115.4
   * - x_sf_cold, x_sf_hot
     - 1.004, 0.974
     - 113.0, 123.7
   * - x_fs_cold, x_fs_hot
     - 0.962, 0.925
     - 128.5, 119.6
   * - x_ss_cold_bcs, x_ss_hot_bcs
     - 1.112, 1.124
     - 137.8, 155.8
   * - x_ff_cold_wcs, x_ff_hot_wcs
     - 0.874, 0.816
     - 103.9, 101.7

Three crossings miss the release window: ss with bcs resistors at both temperatures (12 and
24 mV over 1.1 V) and ff hot with wcs resistors (34 mV under 0.85 V). x_ff_hot keeps only 22 mV
below, less than the spread over mismatch at ff_hot. The spread from x_ff_hot_wcs to
x_ss_hot_bcs is 308 mV against a 250 mV window, so recentring alone cannot mend it. The load
would need a current that does not follow the rhigh sheet, and we have not found one that keeps
the temperature compensation. No mismatch run was made at the crossings.

Layout
------

The layout script (``layout/por.py``) stacks the cell in three parts. The load's 19 bars
(0.5 by 200 um) lie at the bottom, the divider's 17 bars (0.5 by 100 um) lie over them, and the
detector rows stand above both on a substrate rail of their own. The rows are drawn as in the bias
(the row code is shared with ``layout/bias.py``): NMOS below a channel of Metal3 tracks, PMOS in
one well above it and, right of the well, the NMOS of the second stage and the output under a
substrate rail. The cell is 219.9 by 93.2 um (20494 um2 in signoff's area figure), and the 200 um
bars set its width.

Each stack has a dummy bar at both ends. In the divider ``xr1``, the only segment above the tap,
sits in the middle, so it shares its centroid with the sixteen below the tap. In the load the seven
segments that ``xph`` shorts (``xl1`` to ``xl7``, at places 3, 6, 8, 9, 10, 12 and 15 of 0 to 18)
share their centroid with the other twelve, so a linear gradient moves neither the trip ratio nor
the hysteresis. The two strings have different lengths, so they are interleaved each within its
own stack rather than in one array.

The tables ``LOAD`` and ``DIVIDER`` list the bars from the bottom up with the net at the left and
the right end of each, and the wiring is drawn from them alone. Along a chain of segments the two
nets of each bar alternate between the ends, so both ends of a net lie on the same side. Each
side has Metal2 columns, shared by nets whose bars do not overlap. The five nets that rise to the
channel (VSS, VDD, ``tap``, ``load7`` and ``a``) each keep a column of their own, at the same place in
both stacks, and climb on Metal4.

The detector devices are placed as follows.

* ``xmt`` is drawn as two halves of eight 2 um fingers with ``xmi`` and ``xmn`` between them, and a
  2/2 um dummy at each end of the row.
* ``xmc`` lies alone between two dummies of its own size (1 by 64 um), one below it and one above,
  along its long sides. The dummies are tied on Metal1, gate and strips, to a VSS spine on their
  right, so nothing of theirs crosses the drops of ``xmc``. One thick-oxide area covers the three.
* ``xpb`` and ``xpb2`` stand side by side between two 4/2 um dummies in the well.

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
     - the substrate rail under the detector rows
   * - IB, POR_N
     - Metal3
     - their tracks

``signoff run signoff/reset.toml`` passes DRC, LVS (24 devices after merging, on both sides)
and extraction, with 872 fF of wiring capacitance, most of it from the bars to the substrate.
The farthest N+ outside a well lies 8.0 um from a substrate tie (``python3 -m frontend.rules
build/gds/por.gds``).

The configuration ``signoff/reset.toml`` holds the drawn bias and reset together in one row,
``release_ramp``, from the testbench ``reset_release``. That testbench is the rising half of
``por``: the supply ramps to the corner's vdd in 1 ms through 1 kOhm onto 10 pF, the bias takes
EN from VDD and feeds IB, and the reset drives a logic input. It ran with a 50 ns step limit in
place of 5 ns for the table below, and now runs with ``por``'s 100 ns and ends once the reset
has released: 0.9600819 V against 0.9600809 V at tt, in 17 s against 42 s (simulation notes).
The row holds the release to 0.85 to 1.1 V.

.. list-table:: ``signoff sim signoff/reset.toml reset_release --corner C``, nominal, 50 ns
   :header-rows: 1

   * - corner
     - rise_v, extracted (V)
     - rise_v, schematic (V)
     - CPU, extracted (s)
   * - tt
     - 0.960
     - 0.956
     - 28.3
   * - ss_cold
     - 1.028
     - 1.021
     - 38.9
   * - ff_hot
     - 0.971
     - 0.968
     - 23.1

The extracted figures are the same in ``signoff run signoff/reset.toml``, and the schematic ones
come from the same command with ``--schematic``. They agree with the ``por`` testbench's figures
above to within 1 mV, so the coarser step limit costs nothing here, and the extracted wiring
raises the release by 3 to 7 mV. The CPU column is the user and system time of the whole
``signoff sim`` command on the extracted cells (14 to 18 s on the schematic). The hysteresis, the falling supply, sf_hot and
mismatch were not run on the drawn cells.

The fault ``por_hyst_phase_load`` gives ``xph`` its gate from ``c`` in the cell file and in the
table ``PMOS`` of the layout script alike. In a copy of the project with the patch applied, ``make
layout CELLS="bias por"`` built, ``signoff run signoff/reset.toml --only drc,lvs`` passed, and
with only the cell file patched LVS failed, as it must. The full run in that copy gave a release of
0.875 V at tt, 0.964 V at ss_cold and 0.834 V at ff_hot (extracted), so ``release_ramp`` catches it
at ff_hot. ``signoff run signoff/reset.toml`` plants it, and the bias's start-up fault, and
reported both as caught.

Layout failures met:

* LVS short between ``load7`` and ``a``. Both rose from the right end of the load, and the shared
  column put their risers on the same line. Rising nets now keep columns of their own.
* LVS short between VDD and VSS. The load's VDD riser passed through the divider at the x of the
  divider's VSS column and met the Metal4 of its stack. The rising nets' columns are now fixed by
  net, the same in both stacks.
