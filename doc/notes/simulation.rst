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
