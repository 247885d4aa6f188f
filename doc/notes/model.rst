Envelope model
==============

model/frontend.va describes the front end as seen from VDD, with the carrier's amplitude as a
voltage on AMP (the antenna EMF's peak-to-peak voltage, in V for Vpp). It is continuous-time
Verilog-A, compiled by OpenVAF (``make model``), and has no reset, no EN and no ripple. The bridge
with its pin clamps drives a current into VDD, and the limiter, the bias with the reset and the
rail clamp take theirs out of it:

.. math::

   I_{bridge} &= G(A)\,V_k \ln\left(1 + e^{(V_{oc}(A) - V_{DD})/V_k}\right),
   \qquad V_{oc} = V_{oc0} + k_{oc} A,\quad G = \max(G_0 + k_G A, 0)

   I_{limiter} &= \frac{V_{DD}}{R_{div}} + I_{sh} \ln^2\left(1 + e^{(V_{DD} - V_{sh})/2S_{sh}}\right)

   I_q &= \frac{I_{bias}}{1 + e^{(V_{bias} - V_{DD})/S_{bias}}} + G_{leak} V_{DD}

   C_1 \frac{dV_{DD}}{dt} &= I_{bridge} - I_{limiter} - I_q - I_{load}

Below its knee the bridge is a conductance G into an open-circuit level V_oc, and both grow about
linearly with the amplitude. The knee is rounded over V_k, about 50 mV. The limiter is its
divider and the shunt NMOS in EKV form. The quiescent current is a step near V_bias, where the
bias starts and the reset releases, whose height grows with the supply (i_bias + g_bias V_DD),
because the reset's resistor branches draw current only once it has released, plus a leakage
slope. C1 is the drawn 10 pF, not fitted, so the hold-up at the capacitor
corners is off by their spread.

.. list-table:: Parameters
   :header-rows: 1

   * - parameter
     - meaning
     - tt fit (make sweeps at bd5658f, extracted cells)
   * - voc_offset, voc_gain
     - bridge's open-circuit level, V and V/Vpp
     - -0.3168, 0.3789
   * - g_offset, g_gain
     - bridge's conductance below its knee, S and S/Vpp
     - -3.757e-05, 8.353e-05
   * - knee
     - width of the bridge's knee, V
     - 0.05117
   * - r_divider
     - limiter divider, Ohm
     - 3.239e+06
   * - i_shunt, v_shunt, slope_shunt
     - limiter shunt's specific current, knee and slope
     - 9.51e-05 A, 3.224 V, 0.1578 V
   * - i_bias, v_bias, slope_bias
     - bias and reset current and where it starts
     - 2.944e-07 A, 0.7869 V, 0.05626 V
   * - g_leak
     - leakage slope, S
     - 2.769e-07
   * - g_bias
     - slope of the step, S. Added with the present reset, so not in that fit; 1.02e-06 at tt in
       ``signoff sim signoff/frontend.toml model_fit --schematic``
     - 
   * - c_storage
     - C1, F (not fitted)
     - 10e-12

Fit
---

The model bench (``model`` in signoff/frontend.toml, ``python3 -m frontend.model_bench``) fits
every parameter at each corner from block runs on the netlists that signoff gives it, the merged
extractions in CI:

* the bridge and both pin clamps on the antenna fixture, VDD held by a source at 0.2 to 2.6 V in
  0.1 V steps, at 2.5, 3.5, 4, 5, 5.5 and 6.5 Vpp (benches/model_bridge.sp). Each point starts
  from its own operating point and runs 15 ns, and the mean current over the last ten carrier
  periods is taken. At 4.5 Vpp at tt, 40 ns runs moved the current by at most 1.1% from 1.1 V up,
  where the front end settles, and by up to 4.5% at 0.2 V (plain ngspice runs of the extracted bridge
  made while the bench was written, before any commit of it);
* the limiter on a DC sweep of 0 to 2.6 V (benches/model_limiter.sp);
* the bias, the reset and the rail clamp on a 260 us ramp to 2.6 V (benches/model_quiescent.sp),
  since the bias and the reset hold state and an operating point can find the bias off.

``frontend/fit.py`` fits each block by Levenberg-Marquardt with the residual weighted by the
current plus a floor (5 uA for the bridge, 50 nA for the limiter, 200 nA for the quiescent
current), so the knee, where the front end settles, counts as much as the steep part. The bridge
fit ignores points over 250 uA, which lie far below any settled supply. A fit whose weighted rms
residual is over 0.1, or whose knee, slope or scale is not positive, fails the bench. The bench
then compiles the model, sweeps it on 45 kOhm from 1.5 to 6.5 Vpp by a DC sweep
(benches/model_supply.sp), and fails if the compiled model and the Python equations disagree by
more than 1 mV at any amplitude used.

Comparison with the transistors
-------------------------------

The whole extracted front end (benches/model_frontend.sp, the antenna fixture, 45 kOhm, EN high)
runs at 3, 3.25, 4.5, 5.25, 5.75 and 6 Vpp, none of them a fit amplitude, starting from the
model's own supply at that amplitude. Runs at 4.5 Vpp and above last 0.4 us, and those at 3 and
3.25 Vpp 0.8 us, since the bridge's slope is weak there. The settled supply is the mean of the
last 100 periods, and a run whose supply still drifts by more than 25 mV/us at its end fails the
bench. The bench prints err_mv, the largest difference, and model_supply_v, the model's supply at
4.5 Vpp, and writes compare.csv with the efficiency of each transistor run over its last 100
periods. The six bridge runs, and then the six transistor runs, go side by side, one ngspice
thread each, on a quarter of the cores, since signoff runs the bench at four corners at once.

The row model_supply and its planted fault read the testbench ``model_fit``, the same command with
``--fit-only``: block runs, fit, compiled model and its sweep, without the transistor runs. The
model testbench fits again at the same corner, from the same netlists, before it compares.

.. list-table:: Model minus transistors (mV), make sweeps at bd5658f
   :header-rows: 1

   * - corner
     - 3 Vpp
     - 3.25 Vpp
     - 4.5 Vpp
     - 5.25 Vpp
     - 5.75 Vpp
     - 6 Vpp
     - err_mv
   * - tt
     - 1.2
     - 0.7
     - 5.9
     - 9.3
     - 11.1
     - 11.8
     - 11.8
   * - ss_cold
     - 18.3
     - 11.5
     - 10.8
     - 12.1
     - 12.3
     - 12.3
     - 18.3
   * - ff_hot
     - -1.1
     - -0.8
     - 5.1
     - 7.3
     - 11.6
     - 12.8
     - 12.8
   * - sf_hot
     - 0.5
     - -1.2
     - 5.7
     - 8.8
     - 10.6
     - 11.2
     - 11.2
   * - x_tt_cold
     - 6.8
     - 5.6
     - 9.0
     - 11.1
     - 11.8
     - 12.0
     - 12.0
   * - x_tt_hot
     - 1.1
     - 0.9
     - 5.2
     - 8.3
     - 10.2
     - 10.8
     - 10.8
   * - x_ss_hot
     - 4.9
     - 4.0
     - 7.0
     - 9.2
     - 10.4
     - 10.8
     - 10.8
   * - x_ff_cold
     - 1.0
     - 1.0
     - 9.3
     - 13.2
     - 15.1
     - 15.6
     - 15.6
   * - x_sf_cold
     - 3.3
     - 1.5
     - 20.0
     - 11.3
     - 13.0
     - 13.6
     - 20.0

The corners x_* are each process at its other temperature end with typical resistors and
capacitors, from signoff/crossings/crossings.toml. The worst difference, 20.0 mV at x_sf_cold, is
a third of the 60 mV limit. The model is high at every corner from 4.5 Vpp up. The supply's drift
at the end of every transistor run was under 2.5 mV/us, except at x_sf_cold at 4.5 Vpp, where it
still rose by 6.8 mV/us and the efficiency read 28.7%, a point under the trend of its neighbours
(28.1 to 33.1% from 6 down to 3 Vpp). Something in the front end was still settling in that run.
We have not traced it, and that point holds the corner's 20.0 mV.

Failures
--------

The first bridge fit used the conduction-angle equation of a peak rectifier with a series
resistance, :math:`I = (V_p/\pi R)(\sin\theta - \theta\cos\theta)`. It missed the bridge's current by
20 to 35% over most of the grid at tt, because the bridge here is not diode-limited: behind 200 Ohm and the pins'
reactance, MN's channel sets a conductance that grows with the amplitude, and the current falls
linearly with VDD before a short knee. The softplus form above replaced it, with settled supplies
on 45 kOhm within 14 mV of the block runs' own from 2.5 to 6.5 Vpp (a first fit to plain ngspice
runs of the extracted bridge at tt, made before any commit of the bench).

The first run at ss_cold stopped at its first bridge point, because the bench took ngspice's
"Dynamic gmin stepping failed" warning for a failed measure. The operating point at 0.2 V held
and -40 C falls back to a transient operating point, which serves a run that settles for 15 ns
anyway. The bench now fails only on errors and on failed measures.

The next run at ss_cold stopped at 3 Vpp with the supply still falling 45.5 mV/us after 0.4 us
(0.677 V against the model's 0.691 V start). Near 0.68 V the bridge's slope is weak, and the
supply settled with a time constant of about 0.12 us. The runs below 3.5 Vpp now take 0.8 us.

The first CI run with the model (commit 8500c5d, clean clone) caught the limiter fault at tt and
ss_cold (the model's supply at 4.5 Vpp fell to 1.008 and 1.060 V) but stopped at sf_hot: the
limiter fit started its shunt at the top of the sweep and its divider from every point under 1 V,
while the swapped divider turns the shunt on from about 0.6 V. It ended with a negative scale,
so the fault's row gave no value and signoff could not count it as caught. The divider line now
comes from the points up to 0.3 V and the shunt fit from eight starts around the supply at which
it takes a tenth of its largest current, keeping the best. On the CI run's own limiter records
this gives the same fits to four digits at the four corners and fits the fault at all four, where
the worst weighted residual, 0.096 at ss_cold, lies just under the 0.1 at which a fit is refused.
A test recovers such a low knee.

With the present reset the quiescent fit stopped at every corner with a scale that was not
positive (``signoff sim signoff/frontend.toml model_fit --schematic``). The reset's resistor
branches draw about 1.25 uA/V once it has released and nearly nothing before, so the current is
a step whose height grows with the supply, and a fixed step plus a leakage slope could only fit it
with a negative step. The step now carries a conductance, g_bias, and its offset may be of either
sign. The fit leaves a weighted residual of 0.071 to 0.078 at the four corners on the schematic,
under the 0.1 at which a fit is refused, and the CI run of dc55e26 fitted at every corner.

CPU
---

One run of the model bench took 542 to 702 s in ``make sweeps`` (nine corners, eight running at
once, one thread each), of which the six runs of the whole extracted front end take about nine
tenths. The bridge runs take 3 to 12 s each, and the limiter, quiescent and model runs a few
seconds together. CI runs the bench once at each of the four corners. The limiter fault on row
model_supply runs only ``model_fit``, about 80 s a corner in CI (the simulation notes keep the
budget).
