Bias
====

The bias is a MOS-only beta multiplier. A weak-inversion pair (``xma``, and ``xmb`` eight times
wider) puts a PTAT voltage of about Ut ln 8 (60 mV at 27 C) on the net ``deg``. A triode
sg13_hv_nmos (``xmr``) stands in for the resistor there. A PMOS mirror closes the loop and sources
the same current into a diode (``xmd``) that gives the triode device its gate voltage. The output
``xmpo`` sources a copy of the loop current into the reset through IB.

The triode device needs its own gate diode. With its gate on ``ga``, the pair and the triode device
share one gate and the loop equations hold at any current, so the loop has no operating point at
all (we tried this first, see below). ``xmd`` carries the same current at Wr/Wd = 1.25, a little
above K/(K-1) = 1.14, so the diode settles in moderate inversion. The current then grows with
temperature, from 27 nA at ss_cold to 128 nA at ff_hot, and the reset uses that rise.

.. list-table:: Ports
   :header-rows: 1

   * - pin
     - function
   * - VDD, VSS
     - supply
   * - EN
     - high runs the bias. Low pulls ``pg`` to VDD and the diodes to VSS, resets the start-up and
       leaves IB at zero
   * - IB
     - PMOS output. The reset sinks it

Start-up
--------

At power-up ``done`` sits low on its MOS capacitor ``xcd``, so ``kick`` is high and ``xms`` pulls
``pg`` down, which turns the whole mirror on. ``xmq`` charges ``done`` with a copy of the loop
current. While ``kick`` is high, ``xdl`` sinks a share of the injected current from ``done``, so
``done`` only rises once the loop carries more current than it is being given. A slow supply
therefore can't end the start-up before the loop is able to run. Once ``done`` is high, ``kick``
and ``xdl`` are off and nothing in the start-up conducts.

Results
-------

From ``signoff sim`` on the testbench ``bias`` (fast 1 us and slow 1 ms ramps against a reference
copy started at its operating point), nominal devices:

.. list-table::
   :header-rows: 1

   * - corner
     - start_us
     - ib_na
   * - tt
     - 4.3
     - 58
   * - ss_cold
     - 5.4
     - 27
   * - ff_hot
     - 3.1
     - 128
   * - sf_hot
     - 3.5
     - 110

The slow ramp settles before VDD reaches the corner supply at every corner. From a transient of
our own at 1.5 V, tt, 27 C, the bias draws 233 nA, of which 58 nA leaves through IB, so the core
and start-up take 175 nA.

On a slow falling supply the loop keeps running down to 0.8 V at tt, ff_hot and sf_hot, and to
0.85 V at ss_cold. The current falls with the supply, though. At tt IB is 45 nA at 0.9 V against
58 nA at 1.5 V, so it is within 10% of its 1.5 V value only above 1.22 V. The reset trips on the
current it gets at its own release level, so this does not move the release, but it does not meet
the tighter reading of "IB within 10%".

Open points
-----------

The loop is not robust to mismatch. In a fixed-seed mismatch run of the reset testbench at tt
(seeds 1 to 8, our own runs), one sample drew 1.6 uA at 1.5 V and released at 1.24 V, one came up
with an IB of a few nA and released at 0.67 V, and five gave no value. In the 30-sample run of
``signoff sim`` the failed samples stopped with "timestep too small" or never asserted again. The weak-inversion
loop gain is only (Wr/Wd)(1 - 1/K) = 1.09, so a few percent of mismatch between ``xmd`` and
``xmr`` or in the mirrors removes the operating point or moves the current by a factor of two. A
larger Wr/Wd makes the loop stiffer but raises the diode voltage and the least supply. The start-up
threshold is a ratio of device currents, and a first attempt at larger devices left the start-up
on at every seed.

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
* Line sensitivity. Pair and mirrors at L = 1 to 2 um gave 60% more current at 2.5 V than at
  0.9 V. L = 4 um cut that to under 20% but added capacitance and slowed the start-up. The committed cut
  uses L = 2 um.

Mismatch
--------

Over the 30-sample mismatch run at tt the reset releases anywhere from 0.67 to 1.37 V, and many
samples give no value, so por_rise_mc and por_hyst_mc stay open. The bias is the cause. An EKV
estimate of the present loop (K = 8, Wr/Wd = 1.25) gives about 14% of current per mV of pair
offset and about 19 times any error in Wr/Wd, while the kit's mismatch data give roughly 5 mV of
sigma for the 1/2 um pair device. Stiffness would need the triode device and its diode out of weak
inversion, and the 0.89 V that the bias must run from at ss_cold caps the diode's overdrive at
about 70 mV. The best MOS-only case found (K = 32) still moves about 6% per mV.

A second attempt replaced the triode device with about 0.9 MOhm of rhigh (Ut ln 8 / R, about 2%
per mV), which held the nominal currents at every corner (57 nA at tt, 30 nA at ss_cold). Its
start-up did not work yet: on the 1 ms ramp it ended at about 0.63 V, before the loop could run,
and the reset released at 0.65 to 0.75 V on the leftover nanoamp of IB. That version was not
installed. Two things carry over to the next attempt: the start-up must end only once the loop
itself carries current, and the reset needs a pull-up on its first stage that holds while IB is
small but not zero. The specification asks for a MOS-only bias, so a resistor in the loop is a
change of plan in its own right.
