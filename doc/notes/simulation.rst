Simulation time
===============

The RF testbenches step at most 21.8 ps, 1/50 of the carrier period, which is about 46,000 points
per simulated microsecond. signoff runs one testbench a core, so CI's wall time is about the sum
of the CPU time of every run over the number of cores, plus the longest single run and the drawn
blocks' DRC and LVS.

Cost per point
--------------

We measured the CPU time of single-thread ngspice runs at tt on an idle machine in the first cut
(plain ngspice with the corner's model libraries, the same netlists as the testbenches).

.. list-table::
   :header-rows: 1

   * - run
     - simulated
     - CPU
     - per point
   * - bridge and pin clamps only, 4.5 Vpp onset
     - 3 us
     - 51 s
     - 0.37 ms
   * - whole front end, 4.5 Vpp onset
     - 2 us
     - 142 s
     - 1.5 ms
   * - whole front end without bias and reset
     - 2 us
     - 58 s
     - 0.63 ms

The bias and the reset more than double the cost. Their nodes carry tens of nanoamps and follow
the carrier ripple on VDD, so they set the step.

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

Changes for CI time
-------------------

Each change below keeps its rows, corners and sample counts. The figures are from ``signoff sim
signoff/frontend.toml BENCH --corner C`` on the schematic.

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

Budget of CI
------------

The table gives every run of CI on a clean clone of the final state of this layout work (`.ci/run`
with an empty HOME on 8 cores, exit 0). The time of a run is the time from signoff writing its deck
to ngspice's last line of log, read from the file times of each run folder. signoff keeps 8 runs
going on 8 cores, one thread each, so this is close to each run's CPU time: the runs add up to
412 minutes, and the shell's ``time`` gave 414 minutes of user CPU for the whole of CI.

.. list-table:: Runs of CI and their time
   :header-rows: 1

   * - configuration, testbench
     - netlist
     - runs
     - s a run, mean (largest)
     - CPU (min)
   * - frontend, carrier (4 us onset at 4.5 Vpp)
     - extracted core
     - 4
     - 800 (1068, ss_cold)
     - 53.3
   * - frontend, overdrive (2 us onset at 6 Vpp)
     - extracted core
     - 24: 4 corners, 20 samples at ff_hot
     - 362 (592, ss_cold)
     - 144.7
   * - frontend, settled (1.5 us at 6 Vpp from 2.0 V)
     - extracted core
     - 24: 4 corners, 20 samples at sf_hot
     - 227 (263)
     - 90.7
   * - frontend, gap (2.7 us)
     - extracted core
     - 8: 4 corners, 4.5 and 6 Vpp
     - 266 (289)
     - 35.4
   * - frontend, weak
     - extracted core
     - 1
     - 388
     - 6.5
   * - frontend, por (1 ms ramps)
     - extracted bias and reset
     - 124: 4 corners, 30 samples at each corner
     - 18.5 (26)
     - 38.3
   * - frontend, trip
     - extracted bias and reset
     - 4
     - 157 (273)
     - 10.5
   * - frontend, bias, loop, iq
     - extracted cells
     - 9
     - 16 at most
     - 1.1
   * - frontend, fault limiter_divider_swap (row job_tt)
     - extracted core, rebuilt
     - 1
     - 637
     - 10.6
   * - frontend, faults por_hyst_phase_load and bias_startup_gate
     - extracted bias and reset, rebuilt
     - 8
     - 20
     - 2.6
   * - schematic, share (1.5 us at 4.5 Vpp)
     - schematic
     - 4
     - 155 (165)
     - 10.3
   * - reset, with its two faults
     - extracted bias and reset
     - 9
     - 28 (34)
     - 4.2
   * - bridge, railclamp, core, limiter, pinclamp
     - extracted cells
     - 21
     - 46 at most
     - 4.0

CI's own time was 68 min 17 s (real) and 414 min of user CPU, of which ``signoff run
signoff/frontend.toml`` took 51 min for its rows and 11 min for its faults, and the layout, the
extraction, the merge, the rules and the leaf configurations about 6 min. A second clean-clone run, after
only notes and a layout script change that leaves the GDS identical, took 69 min 38 s and 422
min of user CPU and printed the same figures. This is 2.3 times the
30 minutes that CI aims at, and the item ci_time in signoff/pending keeps it open.

The four RF testbenches on the extracted core take 324 of the 412 minutes; alone they need 41
minutes on 8 cores. The 40 mismatch samples of the limiter rows (overdrive at ff_hot, settled at
sf_hot) take about 190 minutes of that. The extraction doubles the cost of the whole front end: the
carrier run at tt took 716 s on the extracted core against 406 s on the schematic, and 1068 s
against 442 s at ss_cold (see the bridge notes).

The model bench came after this table. It runs six bridge runs of 375 ns (3 to 12 s each), the
limiter and quiescent sweeps and the model (seconds), and six runs of the whole extracted front
end from the model's supply, 0.4 us each and 0.8 us below 3.5 Vpp, which take about nine tenths
of its time. One run of the bench took 542 to 702 s in ``make sweeps`` (nine corners, eight at
once), about 9.5 CPU minutes a corner. CI runs it at the four corners and again at each corner for
the limiter fault on row model_supply. In CI on a clean clone of commit 8500c5d (empty HOME, 8
cores) the four model runs took 556 to 647 s each and the fault's model runs 641 to 717 s each,
and CI took 84 min 58 s with 485 min of user CPU. signoff ran the spec rows of
signoff/frontend.toml in 56 min and its faults in 23 min, and the fault's model runs went one
corner after another, so they alone hold the last 30 minutes or so of CI once its fault runs at
every corner (in that run it stopped at sf_hot, see the model notes). On a clean clone of commit
a94c52f, with that fault at all four corners, CI took 80 min 57 s with 473 min of user CPU: 53 min
for the spec rows of signoff/frontend.toml and 22 min for its faults, every configuration SIGNOFF
PASS. That is 2.7 times the 30 minutes CI aims at. The run on 8500c5d ended in SIGNOFF FAIL for signoff/frontend.toml on two faults: the
model fault at sf_hot, and bias_startup_gate, whose build failed because the PDK's PCell library
writes its preprocessed modules under fixed names in the temporary folder, and two fault builds
ran side by side. ``make layout`` now gives KLayout a temporary folder of its own. Ways that keep the figures: a step limit larger than 1/50 of the carrier period where a run
shows the figures move less than their margin allows, and a bias and a reset whose nodes do not
follow the carrier ripple. Neither has been tried yet.
