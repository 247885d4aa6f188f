Simulation time
===============

The RF testbenches step at most 21.8 ps, 1/50 of the carrier period, which is about 46,000 points
per simulated microsecond. signoff runs one testbench a core, so CI's wall time is about the sum
of the CPU time of every run over the number of cores, plus the longest single run and the drawn
blocks' DRC and LVS.

What a run costs
----------------

The CPU time of a run is its Newton iterations times the cost of one iteration, and an iteration
is mostly device evaluation (ngspice's load time) and the factorisation of the matrix. We measured
both with ``rusage all`` at the end of copies of signoff's own decks, one thread a run, eight runs
side by side on the 8 cores. Runs that share the machine take more CPU than a run alone, because
they share its 8 MB of cache: the first 0.5 us of the carrier testbench on the schematic took
36.6 s alone and 43.7 to 49.1 s as one of eight, so the times below compare with each other and
not with CI's.

Three things set the cost.

* The number of points. With ``method=gear reltol=1e-4``, as before, ngspice's truncation error
  control cut the step below the 21.8 ps limit and rejected about a fifth of its steps: the
  carrier testbench at tt took 294,897 points for 4 us, where the limit alone gives 183,495.
* The sparse solver. ngspice 45 uses Sparse 1.3 unless told otherwise. The extracted core's 576
  coupling capacitors give a matrix of 864 equations whose factorisation took 324 of the 962 s
  of that run, against 50 s on the schematic. KLU factorises the same matrix in 90 s and gives the
  same numbers to the last digit printed.
* The devices. Every PSP instance costs about the same on every iteration, whatever it carries,
  and ngspice's bypass does not apply to OSDI devices (``nobypass`` changed nothing). The bias
  and the reset hold 42 of the core's 66 merged MOS and 36 of its 48 rhigh segments. On the
  schematic at tt, the first 0.5 us of the carrier testbench took 39.8 s with them, 34.9 s with
  the reset's rhigh segments as ideal resistors, and 16.2 s without the bias and the reset at all,
  with the same 22,944 points and 69,375 iterations each time. So the bias and the reset cost more
  than half of every RF run by their device count alone, and a bias or reset redesign should count
  its instances.

Tolerances and solver
---------------------

.. list-table:: Carrier testbench at tt on the extracted core, 4 us, eight runs side by side
   :header-rows: 1

   * - options (all method=gear)
     - CPU (s)
     - points (rejected)
     - iterations
     - factorisation (s)
     - supply (V)
     - efficiency (%)
     - reset release supply (V)
   * - reltol=1e-4, Sparse (as before)
     - 962
     - 294,897 (65,576)
     - 976,226
     - 324
     - 1.30224
     - 31.703
     - 1.28158
   * - reltol=1e-4 abstol=1e-10
     - 964
     - 295,007 (65,696)
     - 935,123
     - 320
     - 1.30222
     - 31.700
     - 1.28149
   * - reltol=1e-4, KLU
     - 677
     - 294,907 (65,584)
     - 976,249
     - 90
     - 1.30224
     - 31.703
     - 1.28158
   * - reltol=1e-4 trtol=20, KLU (chosen)
     - 420
     - 206,125 (13,921)
     - 671,955
     - 56
     - 1.30252
     - 31.737
     - 1.28318
   * - reltol=5e-4, KLU
     - 392
     - 193,408 (7,564)
     - 616,109
     - 53
     - 1.30308
     - 31.874
     - 1.28241
   * - reltol=1e-4 trtol=50, KLU
     - 387
     - 183,620 (6)
     - 597,938
     - 53
     - 1.30349
     - 31.970
     - 1.28251
   * - reltol=1e-3, KLU
     - 389
     - 183,495 (0)
     - 582,846
     - 52
     - 1.30351
     - 31.973
     - 1.28275

trtol=20 with KLU takes 44% of the CPU time of the old options and moves the supply by 0.3 mV,
the efficiency by 0.03 points and the supply at the reset's release by 1.6 mV. Looser settings
take 40% but move the efficiency by 0.17 to 0.27 points, close to the 0.3 points that we allow a
tolerance to move a figure. abstol changes nothing. Every other testbench of the front end's
configuration moved as little, at the same options (signoff sim, one corner, the old options and
the new side by side):

.. list-table:: Old options (reltol=1e-4, Sparse) against the new (trtol=20, KLU), extracted
   :header-rows: 1

   * - testbench, corner
     - figure
     - old
     - new
     - CPU old, new (s)
   * - carrier, ss_cold
     - supply (V), efficiency (%), release supply (V), time to 1.1 V (us)
     - 1.2358, 29.127, 1.2232, 1.1960
     - 1.2362, 29.143, 1.2236, 1.1954
     - 1517, 529
   * - overdrive, tt
     - highest supply, largest pair (V)
     - 1.8603, 2.8845
     - 1.8607, 2.8836
     - 565, 323
   * - overdrive, ss_cold
     - highest supply, largest pair (V)
     - 1.7974, 2.8784
     - 1.7986, 2.8779
     - 820, 281
   * - settled, tt
     - highest supply, largest pair (V)
     - 2.1071, 2.9171
     - 2.1067, 2.9174
     - 403, 197
   * - settled, ss_cold
     - highest supply, largest pair (V)
     - 2.0310, 2.9107
     - 2.0308, 2.9108
     - 472, 220
   * - gap, tt, 4.5 and 6 Vpp
     - clamp gate (V)
     - 0.03650, 0.07195
     - 0.03653, 0.07202
     - 487, 296 (mean)
   * - gap, ss_cold, 4.5 and 6 Vpp
     - clamp gate (V)
     - 0.03459, 0.07175
     - 0.03466, 0.07175
     - 520, 270 (mean)
   * - por, tt
     - release (V), hysteresis (mV)
     - 0.96008, 117.228
     - 0.96008, 117.230
     - 30, 22
   * - trip, tt
     - release moved by half and by twice the bias current (mV)
     - 3.457, 1.651
     - 3.457, 1.655
     - 162, 35
   * - bias, tt
     - start-up (us)
     - 6.489
     - 6.485
     - 28, 21
   * - loop, iq, tt
     - phase margin (deg), DC loop gain (dB), quiescent current (uA)
     - 180, -5.503, 1.128
     - 180, -5.503, 1.128
     -

The configurations of the whole front end (signoff/frontend.toml and signoff/schematic.toml) carry
the new options. The leaves' own configurations keep reltol=1e-4 with Sparse, because their runs
are short.

What did not help
-----------------

* A filtered supply for the bias and the reset. On the schematic at tt we fed both through 2 kOhm
  and 5 pF (a 10 ns time constant, ideal parts in a study copy). The carrier testbench took
  301,329 points and 1,002,879 iterations against 305,776 and 1,019,852 without the filter, and
  the same 183,495 points with reltol=1e-3. Their nodes do not set the step. The cost is their
  device count (above), which a filter does not change.
* A larger step limit. With the old options it saved nothing, because the error control took
  smaller steps anyway (571, 624 and 628 s at 21.8, 54.6 and 109 ps in an earlier measurement).
  With looser tolerances it does save time, but gear's damping at the carrier then shows in the
  efficiency: at reltol=1e-3 with KLU the carrier testbench read 31.973% at 21.8 ps, 31.385% at
  32.7 ps and 30.507% at 43.6 ps. The trapezoidal rule holds the efficiency at 32.21, 32.27 and
  32.37% over the same steps, about half a point above gear at any step, so it moves that figure
  by more than we allow. In the gap testbench at trtol=20 (KLU, tt, 6 Vpp) step limits of 32.7,
  43.6 and 109 ps moved the clamp gate by -0.5, -1.1 and -2.1 mV and the returned supply by
  -1.3, -2.8 and -2.9 mV. That testbench now takes the default trtol instead (below).
* A larger step in the reset testbench. One run at tt read the same release and hysteresis
  within 0.1 mV at 500 ns and took 4 s instead of 22 s. Over its 124 runs, though, 15 stopped
  with "timestep too small" where the reset switches at 500 ns, and 4 to 5 at 200 ns whatever
  trtol. It keeps 100 ns.

Changes for CI time
-------------------

Each change keeps its rows, corners, sample counts and faults.

* The stand-in runs are gone. The carrier rows now carry their reason, so signoff runs carrier,
  overdrive and loop once a corner, where CI used to run them twice.
* The gap testbench starts its gap 0.1 us after the preset start (was 0.5 us) and ends 0.6 us after
  the return (was 1.4 us), 2.7 us in all (was 3.5 us). At tt the clamp gate read 0.0385 V at
  4.5 Vpp and 0.0756 V at 6 Vpp, against 0.039 and 0.075 V before. One run took 145 s (was 211 s).
* The 6 Vpp rows without the logic load have their own testbench, settled. It holds EN low, starts
  from 2.0 V with the carrier on at full amplitude and reads the last 100 periods of 1.5 us. One run
  takes about 114 s, against about 158 s for the 2 us onset run that these rows used before. See
  below for the settled level.
* The substrate share has its own testbench, share, which starts from 1.3 V and runs 1.5 us
  (138 s at tt) on the schematic. The carrier testbench no longer saves device currents.
* KLU and trtol=20 in the configurations of the whole front end (above).
* The carrier testbench runs 3 us (was 4 us). The reset releases by 1.87 us at every corner, and
  between 3 and 4 us the supply rose 0.6 mV and the efficiency 0.13 points at tt and at ss_cold
  (new options), so the shorter run reads both slightly low.
* The reset and trip testbenches stop once every crossing that they measure has passed (ngspice's
  ``stop when``): the reset testbench once POR_N is low again on the falling ramp, the trip
  testbench once all three resets have released. The figures are the same to the last digit, and
  the runs are 16 to 36% (reset) and 14 to 61% (trip) shorter in simulated time. The reset's own
  configuration does the same, and its testbench now steps 100 ns like the front end's (was
  50 ns): 0.9600819 V against 0.9600809 V at tt, 17 s against 42 s.
* The gap testbench keeps ngspice's default trtol (7) and a 0.5 ns step limit, since the carrier
  is off for 2 of its 2.7 us. It took 46,423 to 55,191 points against 126,320 to 129,455 at
  21.8 ps, and 165 to 184 s against 270 to 296 s a run. Against the old options the clamp gate
  moved by -0.40 and -0.98 mV at tt (4.5 and 6 Vpp) and -0.22 and -0.68 mV at ss_cold, and the
  supply after the return by -1.4, -0.5, -0.6 and -0.9 mV.
* The largest terminal pair is read at the peak between samples (frontend/stress.py): a parabola
  through the pair's voltage at each local maximum and its two neighbours. At 21.8 ps a 2.9 V
  peak at 915 MHz can fall up to 5.7 mV between two samples, so the highest sample moved with
  the step pattern. In the first CI run with the new options the highest sample at ff_hot read
  2.8855 V against 2.889 V before, and the peak between samples 2.8885 V. Over the overdrive and
  settled runs at the four corners of that run the peak between samples lies 0.03 to 3.0 mV above
  the highest sample.
* The model's fit has a testbench of its own, model_fit, for the row model_supply and its planted
  fault, so that fault no longer runs the six comparisons with the whole front end. The model
  testbench fits again before it compares. It runs its six bridge runs and then its six
  comparisons side by side, one thread each, on a quarter of the cores (two at a time on 8),
  because signoff runs it at four corners at once beside its other runs.
* CI runs the configurations of the leaves, the core and the schematic one after another on one
  core beside the front end's, and prints their output after it. With six comparisons at a time
  and these on two cores, CI took 57 min 15 s and 410 min of user CPU; with two and one, 50 min
  18 s and 361 min (budget below).

Settled supply at 6 Vpp
-----------------------

Without the logic load the supply at 6 Vpp approaches its level slowly, because near the top the
bridge conducts only at the carrier peaks. The level also depends on what the bias and the reset
draw. With EN high, a run started from a preset supply can find the bias in its zero-current state
(its start-up has already ended at the operating point), and the supply then settles about 15 mV
higher than with the bias running. With EN low both draw nothing, the state is unique and the
supply is at its highest, so the testbench holds EN low.

.. list-table:: Settled supply without the logic load, schematic
   :header-rows: 1

   * - run
     - tt
     - ss_cold
     - ff_hot
     - sf_hot
   * - onset, EN high, highest supply in 2 us (first cut)
     - 2.089
     - 2.014
     - 2.137
     - 2.152
   * - settled, EN low, from 2.0 V, 1.5 us
     - 2.125
     - 2.047
     - 2.155
     - 2.191
   * - drift at the end of that run (mV/us)
     - 6.5
     - 5.5
     - 0.1
     - 6.1
   * - EN low, from 1.9 V, 4 us
     -
     -
     -
     - 2.192

The 1.5 us reading at sf_hot is within 1 mV of the 4 us run, whose drift at the end was
0.03 mV/us. The 6 Vpp onset run with the logic load drifted 7.8 mV/us at 2 us at sf_hot
(1.927 V), so its reading is within a few mV of its level too.

Extraction
----------

Magic extracts every finger of a device as a device of its own. The rail clamp's 2000 um clamp
becomes 80 PSP instances and its gate driver 24, so the extracted rail clamp holds 121 MOS in place
of 13. The extracted netlists are therefore merged before simulation (``make extract``, which runs
``python3 -m frontend.merge``): fingers with the same model, length and nets become one device with
the summed width, ng fingers and the summed junction areas and perimeters. signoff checks the
merged netlist against the schematic before each run, as it does for any netlist of our own.

.. list-table:: CPU of one run at tt, ``signoff sim ... --corner tt``, measured with ``time``
   :header-rows: 1

   * - testbench
     - schematic
     - extracted as Magic writes it
     - extracted and merged
   * - clamp (the rail clamp alone, 6 us)
     - 4.5 s
     - 20.4 s
     - 6.7 s
   * - share (the whole front end, 1.5 us), with only the rail clamp extracted
     - 138 s
     - 392 s
     - not run

Budget of CI
------------

The table gives every run of CI on a clean clone of commit b6124b2 (``.ci/run`` with an empty
HOME on 8 cores, exit 0, every configuration SIGNOFF PASS), from ``python3 -m frontend.budget
build/signoff/*``. A run's minutes are the time from signoff writing its command line to the last
line of its log, read from the file times of its folder. They are wall times: signoff keeps 8 runs
going, the other configurations run beside the front end's on one core, and the model testbench
runs two simulations side by side at each corner, so at times more runs than cores shared the
machine. The runs add up to 449 minutes against 361 minutes of user CPU, and the column ranks
the testbenches rather than measuring their CPU exactly.

.. list-table:: Runs of CI on commit b6124b2
   :header-rows: 1

   * - configuration, testbench
     - netlist
     - runs
     - s a run, mean (largest)
     - run minutes
   * - frontend, overdrive (2 us onset at 6 Vpp)
     - extracted core
     - 24: 4 corners, 20 samples at ff_hot
     - 302 (328)
     - 120.9
   * - frontend, settled (1.5 us at 6 Vpp from 2.0 V)
     - extracted core
     - 24: 4 corners, 20 samples at sf_hot
     - 231 (360)
     - 92.2
   * - frontend, model (fit, then six comparisons two at a time)
     - extracted cells and core
     - 4
     - 867 (909), the sum of its simulations
     - 57.8
   * - frontend, por (1 ms ramps, ends after the reset asserts)
     - extracted bias and reset
     - 124: 4 corners, 30 samples at each
     - 18 (25)
     - 36.6
   * - frontend, carrier (3 us onset at 4.5 Vpp)
     - extracted core
     - 4
     - 429 (452, ff_hot)
     - 28.6
   * - frontend, gap (2.7 us, trtol 7)
     - extracted core
     - 8: 4 corners, 4.5 and 6 Vpp
     - 187 (200)
     - 24.9
   * - frontend, weak (3 us at 3.5 Vpp)
     - extracted core
     - 1
     - 589
     - 9.8
   * - frontend, model_fit, bias, trip, iq, loop
     - extracted cells
     - 17
     - 52 at most
     - 7.7
   * - frontend, the four faults (builds and reruns)
     - rebuilt and extracted again
     - 13 runs and 4 builds
     - 325 (carrier at tt, limiter fault)
     - 19.1
   * - schematic, share (1.5 us at 4.5 Vpp)
     - schematic
     - 4
     - 412 (551)
     - 27.5
   * - bridge, core, limiter, pinclamp, railclamp, reset, with their faults
     - extracted cells
     - 34
     - 163 at most
     - 23.7

CI's own line read 50 min 18 s and 361 min of user CPU, the same as ``/usr/bin/time``. signoff
ran the front end's rows in 44 min and its faults in 6 min, and the other configurations ended
before, beside it. Three clean-clone runs of this version are recorded:

.. list-table:: Clean-clone CI runs, 8 cores, empty HOME, every configuration SIGNOFF PASS
   :header-rows: 1

   * - commit
     - what it adds
     - wall time
     - user CPU (min)
   * - a4d81c1
     - KLU and trtol=20, 3 us carrier, stops in por and trip, model_fit, configurations side by side
     - 55 min 58 s
     - 398
   * - 97b7fd2
     - the gap testbench at trtol 7, the terminal pair at the peak between samples
     - 57 min 15 s
     - 410
   * - b6124b2
     - the model's comparisons two at a time, the other configurations on one core
     - 50 min 18 s
     - 361

The first run's own line read 0 min of user CPU, because ``times`` ran in a pipe and saw no
children; .ci/run now writes it to a file first, and the figure above is from ``/usr/bin/time``.
Every figure of the three runs is the same to the digit where the testbench did not change. The
review of the previous version measured 71 to 81 min and 423 to 473 min of user CPU, on other
runs of the same kind of machine.

That is still well over the 30 minutes and 200 CPU minutes that CI aims at, and ci_time stays in
signoff/pending with the best of the three figures. Three things account for the gap between the
side-by-side measurements above, which cut the RF runs to 40 to 60% of their CPU, and CI's total:

* A run in CI takes more CPU than the same run alone. The carrier testbench at tt, 3 us on the
  extracted core, took 312 s of CPU alone on the idle machine, 518 s in CI on 97b7fd2 and 425 s
  on b6124b2, with the same figures. Runs that share the cores share the 8 MB of cache, and the
  third run, with fewer runs at once, cost 12% less CPU in all and ended 7 minutes sooner.
* More than half of every iteration of an RF run goes to the 42 MOS of the bias and the reset
  (above). No tolerance or testbench change reaches that. A bias and reset built from fewer
  transistors cut every RF run at once, and is the first thing to weigh when the reset is
  redesigned.
* The 40 mismatch runs at 6 Vpp (overdrive at ff_hot and settled at sf_hot) are two thirds of the
  RF runs, and each simulates the whole core for 1.5 to 2 us.

Reserve for the work that follows. The pins, the reset, the backscatter switch and the limiter
near the reader add about 120 CPU minutes of benches at this cost. At 361 plus 120 CPU minutes, CI
would take about an hour on 8 cores and about two hours on 4, over the 120 minutes in which a
landing must finish, so that work must first pay for its benches, and a reset with fewer
transistors is where the CPU is.

The smaller bias and reset
--------------------------

The bias and the reset now hold 20 MOS in their schematics (12 and 8) where they held 37, and 18
rhigh segments where they held 36. After merging, the extracted core holds 47 devices where it
held 66. Every RF testbench of the whole front end evaluates these devices on every iteration, so
each RF run is cheaper. On this machine, with the machine otherwise idle, the carrier testbench at
tt on the extracted core (``signoff sim signoff/frontend.toml carrier --corner tt --samples 0``)
took 189 s of user CPU on commit d3ae7e9 and 130 s with the new bias and reset, 31% less. The same
run of d3ae7e9 took 312 s on the machine of the table above, so figures of this machine scale to
that one by about 1.65.

The new testbenches are short block runs on the extracted bias and reset, and entered this budget
before CI ran them:

.. list-table:: New testbenches, extracted bias and reset, one run at tt
   :header-rows: 1

   * - testbench
     - runs in CI
     - CPU a run (s)
   * - dip (11 to 17 us, four floors)
     - 16: 4 corners, 4 floors
     - 2.5
   * - enable (15 us)
     - 4
     - 2.7

The gap testbench gained a figure and no run. The trip testbench and its 4 runs at about 35 s each
are gone with the reset's bias input, and the reset's own configuration now runs the por and bias
testbenches at its six corners.

The table gives the runs of CI on a clean clone of commit dc55e26 (``.ci/run`` with an empty HOME
and CI=true on 8 cores, exit 0, every configuration SIGNOFF PASS), from ``python3 -m
frontend.budget``, beside the same testbenches in the CI run of b6124b2 above. Both columns are
wall times from the file times of the run folders, as above, and the two runs were made on
different machines, so the last column scales this machine's figure by 1.65.

.. list-table:: Runs of CI on commit dc55e26 against b6124b2
   :header-rows: 1

   * - configuration, testbench
     - runs
     - s a run, mean (largest)
     - b6124b2, s a run
     - scaled by 1.65
   * - frontend, overdrive
     - 24
     - 115 (128)
     - 302
     - 190
   * - frontend, settled
     - 24
     - 91 (138)
     - 231
     - 150
   * - frontend, model
     - 4
     - 294 (306)
     - 867
     - 485
   * - frontend, carrier
     - 4
     - 162 (164)
     - 429
     - 267
   * - frontend, gap
     - 8
     - 69 (76)
     - 187
     - 114
   * - frontend, weak
     - 1
     - 181
     - 589
     - 299
   * - frontend, por
     - 124
     - 5 (7)
     - 18
     - 8
   * - frontend, dip and enable
     - 20
     - 1 (1)
     - new
     -
   * - frontend, the five faults
     - 5 builds and their runs
     - 50 (145)
     - 325 (largest, four faults)
     -
   * - schematic, share
     - 4
     - 127 (147)
     - 412
     - 210
   * - reset, with its faults
     - 30
     - 112 at most (a fault's por run)
     -
     -

The runs add up to 177 CPU minutes of wall time against 132 minutes of user CPU. CI's own line
read 19 min 11 s and 132 min of user CPU, the same as ``/usr/bin/time``. A first clean-clone run
on 2dad81f, with a shorter hysteresis section in the reset and otherwise the same, took 20 min 19 s
and 142 min. Scaled to the machine of the table above, the run of dc55e26 comes to about 32 minutes
and 218 CPU minutes, against 50 minutes and 361 CPU minutes for b6124b2 there. The aim of 30
minutes and 200 CPU minutes is missed by a few minutes on that machine and met on this one, so
ci_time stays in signoff/pending with these figures.

The RF runs in CI fell by more than the 31% of the carrier testbench alone. Some of that is the
scaling between the two machines, which rests on one testbench; we have not measured the rest.

The reset with a replica
------------------------

The reset that holds through a fast rise has 14 MOS where the one before had 8 (reset notes), so
the bias and the reset hold 26 MOS, and after merging the extracted core holds 54 devices where
it held 47. The carrier testbench at tt on the extracted core (``signoff sim
signoff/frontend.toml carrier --corner tt --samples 0``) took 298 s of user CPU with this reset
(the cells of 0c4fc08) and 260 s with the one before (9f4f3ab), the two runs side by side on an
otherwise idle machine. That
machine is about twice as slow as the one of the section above, where the reset before took
130 s, and about 1.2 times as slow as the one of the budget table (260 s against 130 s times
1.65). Every RF testbench of the whole front end costs about 15% more with this reset.

The new testbenches:

.. list-table:: New testbenches, one run at tt alone
   :header-rows: 1

   * - testbench
     - runs in CI
     - CPU a run (s)
   * - fast_ramp (12.2 us, nine copies of the reset), extracted
     - 124: 4 corners, 30 samples at each
     - 4.4
   * - fast_ramp, schematic
     - 124: 4 corners, 30 samples at each
     - 4.4
   * - edge (4 us onset of the whole extracted front end)
     - 4
     - about 340 (wall, beside one other run)

The fast_ramp testbench steps at most 100 ns, which halves its cost on the extracted cell against
20 ns with the same figures, and edge runs 4 us rather than 5 with the same figures at tt.

Two clean-clone CI runs of this version on this machine (``.ci/run`` with an empty HOME and
CI=true on 8 cores, exit 0, every configuration SIGNOFF PASS) took 54 min 1 s with 351 min of user
CPU (752dfa7) and 64 min 18 s with 431 min (0c4fc08, the same but for the cheaper fast_ramp and
edge). The second ran every testbench slower, the old ones too, so the machine's speed varied by
about a fifth between them. The table gives both, from ``python3 -m frontend.budget`` (wall
times from the file times of the run folders, as above).

.. list-table:: Runs of CI on commits 752dfa7 and 0c4fc08
   :header-rows: 1

   * - configuration, testbench
     - runs
     - 752dfa7, s a run, mean
     - 0c4fc08, s a run, mean
   * - frontend, overdrive
     - 24
     - 264
     - 286
   * - frontend, settled
     - 24
     - 205
     - 349
   * - frontend, model
     - 4
     - 595
     - 1073
   * - frontend, carrier
     - 4
     - 411
     - 333
   * - frontend, gap
     - 8
     - 171
     - 255
   * - frontend, edge (5 us, then 4 us)
     - 4
     - 411
     - 431
   * - frontend, fast_ramp (20 ns, then 100 ns)
     - 124
     - 5
     - 3
   * - frontend, por
     - 124
     - 13
     - 18
   * - schematic, fast_ramp
     - 124
     - 8
     - 7
   * - schematic, share
     - 4
     - 295
     - 482

Scaled by 1.21, the ratio of the carrier testbench of the reset before this one here (260 s) to
the machine of the budget table (130 s times 1.65), the two runs come to about 45 and 53 minutes
and 290 and 356 CPU minutes there, against 30 minutes and 200 CPU minutes that CI aims at, so
ci_time stays in signoff/pending. About 15% of that is the reset's six more MOS in every RF run,
and the new testbenches took about 50 minutes of run time in each run. On a machine of this speed
with 2 cores a run would take about three and a half hours, over the 120 minutes in which a
landing must finish.

The bias testbench runs its 1 us ramp a second time, for 30 us at a step of at most 5 ns, so that
the last point outside the band lies within 5 ns of the crossing. ``signoff sim
signoff/frontend.toml bias --corner tt`` took 13.2 s of user CPU with it and 8.1 s with the single
run at a step of up to 0.2 us (the whole command, extracted bias, runs of our own with the
testbenches of e86ee85 and 5bfe6a2, on the machine of the section above). The testbench runs at the
front end's four corners and the reset's six, so the second run adds about a minute of CPU to CI. A
clean-clone CI run of e86ee85, which has it, took 52 min 35 s with 358 min of user CPU (exit 0,
every configuration SIGNOFF PASS), with the carrier testbench at 312 s a run against 333 s in the
run of 0c4fc08 (``python3 -m frontend.budget``), so the machine ran faster than in that run.
