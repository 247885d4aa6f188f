Power-on reset
==============

The reset compares a divided VDD with the gate voltage that a long NMOS needs to carry a copy of
the bias current. The divider is 19 equal rhigh segments (w 0.5 um, l 100 um, about 300 kOhm
each). The comparator ``xmc`` (0.5 um by 16 um) has its gate on ``tap``. A PMOS copy of IB pulls
its drain ``a`` up, and a tail ``xmt`` of twice IB limits it. While VDD is low, ``a`` is high and
the second stage holds ``b`` low. Above the trip level ``xmc`` pulls ``a`` low, and a second copy
of IB charges ``b``. Two inverters drive POR_N.

``xmc`` runs in strong inversion. Its overdrive grows with the bias current, which rises with
temperature, and this cancels most of the fall of its threshold. In a run of our own at tt, a
0.5 um by 20 um NMOS carrying IB needed 0.789, 0.798 and 0.812 V at -40, 27 and 85 C, against a
fall of about 1 mV/K at a fixed current. Through the divider that would be about 27 mV of release
over the range. ``xmc`` itself (16 um) was not swept over temperature at tt on the testbench.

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

Hysteresis
----------

While the reset is held, ``tap`` is 16/19 of VDD. The first inverter output ``c`` goes low on
release and turns on ``xph``, which shorts the top two segments, so ``tap`` becomes 16/17 of VDD.
The reset asserts again only when the supply has fallen by about 12% (120 mV).

Without the bias
----------------

Only IB copies pull ``a`` and ``b`` up, and ``b`` only through ``xpa2``, which is off while ``a``
is high. With no IB the tail ``xmt`` is off, so ``a`` stays high through ``xlk`` and the PMOS
junctions, and ``b`` stays low. This also holds below the NMOS threshold, where ``xn2`` is too weak
to win against a plain current source.

Results
-------

From ``signoff sim`` on the testbench ``por`` (1 ms up and 1 ms down through 1 kOhm), nominal
devices:

.. list-table::
   :header-rows: 1

   * - corner
     - rise_v (V)
     - hyst_mv
   * - tt
     - 0.955
     - 120
   * - ss_cold
     - 0.991
     - 126
   * - ff_hot
     - 0.933
     - 119
   * - sf_hot
     - 1.002
     - 128

The reset draws 392 nA from VDD at 1.5 V, tt, 27 C (our own transient). With the 58 nA it sinks
from IB that makes 450 nA.

The mismatch rows do not hold yet. A 30-sample run at tt gave release levels from 0.67 to 1.37 V,
and 14 samples gave no value. The spread comes from the bias, whose current moves by a factor of
two or more between samples (see the bias notes). ``xmc`` in strong inversion passes that on as
overdrive. We have not yet run the fast-ramp check that POR_N stays low until the bias has
started.

Failures met
------------

* Release at 0.69 V at ss_cold. Below the NMOS threshold, ``xn2`` could not pull ``b`` down against
  the IB copy, so POR_N rose with VDD while the bias was starting. The fix was ``xpa2`` in series
  with the pull-up, gated by ``a``.
* "Timestep too small" at release at sf_hot with a 10 um hysteresis switch. A 4 um switch runs
  through, and the hysteresis moved by less than 2 mV at tt and ss_cold.
* With the hysteresis switch on the wrong phase (the planted fault), the reset oscillates between
  the two trip levels near 0.86 V at tt, and ngspice stops there with "timestep too small". The
  testbench then reports no value for rise_v and hyst_mv.

Testbench step
--------------

With the hysteresis switch on the wrong phase the reset forms a ring around the comparator and
oscillates near 0.86 V. The first testbench had nothing on VDD but the 1 kOhm feed and let ngspice
take 0.5 us steps, and that run stopped with "timestep too small", which reads as no value rather
than a failed row. The testbench now carries the front end's 10 pF on VDD and a 5 ns step limit.
With 20 ns the faulty reset ran through at tt (-98 mV of hysteresis) but still stopped at
ff_hot. With 5 ns it reads -508 mV at ff_hot, and the correct one still
releases at 0.956 V with 120 mV of hysteresis. With the 10 pF but the old 0.5 us step even the
correct reset stopped at its release, so the step limit is what matters.
