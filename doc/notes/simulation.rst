Simulation time
===============

The RF benches step at most 21.8 ps, 1/50 of the carrier period, which is about 46,000 points per
simulated microsecond. We measured the CPU time of single-thread ngspice runs at tt on an idle
machine (plain ngspice with the corner's model libraries, the same netlists as the benches).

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
the carrier ripple on VDD, so they set the step. The carrier bench (4 us) therefore takes about
5 minutes of CPU at tt and overdrive (2 us) about 2.5 minutes, which keeps a CI run of about 50 RF
runs near the plan's 2 ms per point.

The first pin clamp, with the PDK's dantenna, made the same runs about a hundred times slower (see
the pin clamp's notes).
