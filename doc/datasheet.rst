UHF RFID power front end
========================

This IP turns the 915 MHz carrier on the two antenna pins of a passive UHF RFID tag (ISO/IEC
18000-63) into the tag's supply. It is built in IHP SG13G2 from sg13_hv devices only. A
complementary bridge rectifier charges a 10 pF MIM capacitor on VDD. Pin clamps and an RC-triggered
rail clamp protect the pins and the supply, a shunt limiter bounds VDD near the reader, and a
MOS-only bias gives the logic a reference current. A power-on reset holds the logic in reset until
VDD has passed about 1 V, however fast VDD rises, and asserts again whenever VDD falls below about
0.8 V, in every reader pulse as on a slow supply. The front end has no trim and no logic, and EN is
its only control pin.

Block diagram
-------------

::

    antenna EMF, floating, 100 Ohm in each lead, 0.1 pF of pad on each pin
      RF1 ──┬─[pinclamp]─┐   ┌────────── bridge ────────────┐
            │            ├───┤ MN1 MN2 gates cross-connected ├── VDD ──┬──────────┬─────────┬─────> VDD (logic)
      RF2 ──┴─[pinclamp]─┘   │ MP1 MP2 diode-connected      │         │          │         │
                             │ C1 2 x 5 pF cap_cmim         │    [railclamp] [limiter] [bias]──> IB
                             └──────────────────────────────┘                     EN ─┴─>[por]──> POR_N
      VSS ──────────────────────────────────────────────────────────────────────────────────────────

In each half-cycle the cross-connected NMOS pull the lower pin to VSS and the diode-connected PMOS
pass the higher pin to VDD, so the current crosses one threshold drop rather than two. The well of
each PMOS follows the higher of its pin and VDD. The reset takes nothing from the bias, and every
path that pulls POR_N toward the reset state works without a transistor above threshold (see
Power-on reset).

Ports
-----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - function
   * - RF1, RF2
     - analog
     - antenna pins, driven by a floating antenna
   * - VDD
     - supply out
     - rectified supply with 10 pF on chip, 1.2 to 2.5 V in operation
   * - VSS
     - ground
     - ground and substrate
   * - EN
     - input, VDD domain
     - high runs the bias and the reset. Tie it to VDD in use. Low pulls POR_N low within 20 ns
       and stops IB
   * - POR_N
     - output, VDD domain
     - low while the logic must stay in reset
   * - IB
     - current out
     - about 30 to 80 nA from a PMOS to the logic's bias input, for example a diode-connected NMOS

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - condition
     - value
   * - carrier frequency
     - 915 MHz
   * - carrier amplitude
     - 1.5 to 6 Vpp of EMF between the pins. The main rows are at 4.5 Vpp and the stress rows at
       6 Vpp
   * - source
     - floating EMF behind 100 Ohm in each lead (200 Ohm in all), 0.1 pF of pad on each pin and
       0.185 Ohm of pin route
   * - carrier onset
     - envelope rising linearly from zero to full amplitude in 1.25 us
   * - load
     - 45 kOhm on VDD for the logic, and one sg13_hv inverter on POR_N
   * - temperature
     - -40 to 85 C

The front end's rows are judged at the four corners below unless a row names fewer, and the
drawn leaves' own rows at tt, ss_cold and ff_hot. The block testbenches (bias, reset, quiescent
current and limiter loop) force the supply given below, while the carrier testbenches make their
own supply.

.. list-table:: Corners
   :header-rows: 1

   * - corner
     - devices
     - temperature (C)
     - resistors, capacitors
     - forced supply (V)
   * - tt
     - tt
     - 27
     - typical
     - 1.5
   * - ss_cold
     - ss
     - -40
     - wcs
     - 1.2
   * - ff_hot
     - ff
     - 85
     - bcs
     - 2.5
   * - sf_hot
     - sf
     - 85
     - typical
     - 2.5

Typical application
-------------------

The two antenna pins go to the tag's antenna through its bond pads. VDD and VSS supply the tag's
logic, EN is tied to VDD, POR_N drives the logic's reset input and IB feeds the logic's bias input.
Nothing else is needed outside the front end, because the storage capacitor is on chip.

For example, with the logic taken as 45 kOhm and 4.5 Vpp on the pins at ss_cold, the supply
crosses 1.1 V 1.19 us after the carrier starts, the reset lets go with VDD at 1.230 V, and VDD
settles at 1.234 V. The logic then gets 33.8 uW of the 117.6 uW that enters the antenna port
(28.8%). These figures are from the CI run described under Results (carrier testbench,
extracted core).

The front end has no modulator. A backscatter switch across the antenna pins is not part of this
IP yet.

Power-on reset
--------------

The reset releases on a rising supply at 0.936 to 1.019 V and asserts again on a falling supply at
0.725 to 0.865 V, with 130 to 235 mV of hysteresis, over the four corners and 30 mismatch samples at
each (1 ms ramps, ``signoff sim signoff/frontend.toml por --samples 30`` on the extracted bias and
reset, CI run of 0c4fc08). The hysteresis grows with temperature, 140 mV at ss_cold and 222 mV
at ff_hot on the nominal devices. A supply held at 1.0 V, as a backscatter reply can leave it,
resets nothing. The CI run's figures are in the results table (rows ``por_rise``, ``por_hyst``,
``por_fall`` and their mismatch rows).

The reset holds on a fast rise too. Its detector compares two drain nodes that follow the supply at
once, so a supply that rises within 0.2 to 2 us to 0.75, 0.80 or 0.84 V and stays there never
releases it, at every corner and over 30 mismatch samples at each, on the extracted cell and on the
schematic (rows ``fast_rise`` and ``fast_rise_mc``, testbench ``fast_ramp``, CI run of 0c4fc08). A
tag at the edge of the reader's field sees exactly that supply. On the whole extracted front end, a
1.25 us carrier onset at 3.2 Vpp (tt), 3.4 Vpp (ss_cold) and 3.0 Vpp (ff_hot, sf_hot) settles the
supply at 0.80 to 0.83 V and leaves POR_N at 5.5% of VDD at most (rows ``edge_held_*``, same run).

In a reader pulse the carrier stops and VDD falls with 10 pF and the logic's load. The reset asserts
in the fall and holds POR_N low while the supply is low, whether or not the bias runs, and releases
once the supply is back past its release level. With the supply falling as 10 pF into 45 kOhm would
to a floor of 0, 0.3 or 0.6 V, 1 us there and a 1 us return, POR_N stood at 4.7% of VDD at most
where VDD passed 0.85 V on the way back, and the reset released 0.45 to 1.63 us after the return
began, at every corner. With a floor of 0.95 V POR_N never went below 99% of VDD (testbench
``dip``, extracted bias and reset, ``signoff sim signoff/frontend.toml dip --at
bottom=0,0.3,0.6,0.95``, same CI run). On the whole extracted front end, a 2 us carrier gap
with an abrupt return left POR_N at 8.2% of VDD at most at 0.85 V (testbench ``gap``, 4.5 and 6
Vpp, same run). EN low pulls POR_N below half of VDD within 16 ns, and POR_N rises again within
0.22 us of EN's return (testbench ``enable``, extracted, same run).

After a supply ramp the bias takes up to 8.99 us to come within 10% of its current (row
``bias_start``, extracted bias, CI run of e86ee85). After EN, and over mismatch, it can take longer
than that, so logic that needs an accurate IB should wait for IB itself rather than a fixed time
after POR_N rises.

The front end keeps the supply only for about 0.2 us once the carrier stops (see Hold-up through a
carrier gap), so a tag that must keep its logic running through a reader pulse needs storage of its
own. Holding 1.0 V from 1.2 V through a pulse of length T takes C = (I + Iq) T / 0.2 V, where I is
the logic's current and Iq the front end's own draw, 2.87 uA at 1.5 V at tt (testbench ``iq``,
extracted, the CI run under Results) and less at 1.0 to 1.2 V. The table is that plain calculation
with Iq left out, so each figure is a lower bound:

.. list-table:: Storage for 1.0 V through a reader pulse, from 1.2 V (pF)
   :header-rows: 1

   * - logic current
     - 2 us
     - 6.25 us
     - 13 us
   * - 1 uA
     - 10
     - 31
     - 65
   * - 3 uA
     - 30
     - 94
     - 195
   * - 10 uA
     - 100
     - 312
     - 650
   * - 27 uA (1.2 V on 45 kOhm)
     - 270
     - 844
     - 1755

The limiter at 6 Vpp
--------------------

The limiter is a soft clamp. An rhigh divider puts VDD/5 on the gate of a 16/0.45 um sg13_hv_nmos
from VDD to VSS, with no reference and no amplifier, so its knee follows the NMOS threshold. We
take the knee as the supply at which the limiter draws 2 uA. It is 1.958 V at ff_hot, 2.554 V at tt
and 3.122 V at ss_cold (CI run, testbench knee on the extracted limiter in signoff/limiter.toml).
The limiter is sized for the other end of its range. At 1.9 V, the highest supply at 4.5 Vpp, it
draws at most 1.704 uA at the three corners of row ``shunt_1v9``, so it costs the bridge little at
the main operating point.

At 6 Vpp the 2.5 V limit is held by the bridge's own drop rather than by the limiter. The EMF's
peak is 3.0 V, and MP conducts only while its pin is about a PMOS threshold above VDD. With the
logic load the supply peaks at 1.796 to 1.916 V over the corners (row ``vmax``). With no load and
EN low, the worst case for the limiter, it settles at 1.965 to 2.075 V (row ``vmax_open``), and at
2.078 V at most over the 20 mismatch samples at sf_hot. These are figures of the CI run under
Results, on the extracted core. At those supplies the limiter draws less than it does at 2.4 V,
which is 9.23 uA at ff_hot, 1.22 uA at tt and 0.51 uA at ss_cold (CI run, knee). Note that the
settled testbench still drifts by about 6 mV/us at the end of its 1.5 us at tt and sf_hot. A 4 us
schematic run at sf_hot in the simulation notes ended within 1 mV of the 1.5 us reading.

The limiter's loop is stable where it is active. Biased at 0.2 mA through the bridge's highest
output resistance at 6 Vpp (2.2 kOhm), its DC loop gain is -4.3 to -6.7 dB over the four corners
(CI run, testbench loop on the extracted halves), so it never crosses 0 dB and row
``limiter_pm`` reads 180 degrees. A limiter that holds 2.5 V by itself while drawing under 2 uA at
1.9 V would need a reference or a gain stage ahead of the shunt (see the limiter notes).

Results
-------

Every figure in the table below comes from one CI run (``.ci/run``) on a clean clone of commit
e86ee85 with an empty HOME, which ran ``signoff run`` on each configuration in signoff/ and took
52 min 35 s on 8 cores with 358 min of user CPU. Every row was met and every planted fault was
caught. The netlist column says which netlist made a figure. "extracted" is Magic's extraction of
the drawn cells, capacitance only, which the front end's configuration simulates with parallel
fingers merged. "schematic" is the cells' SPICE files, which carry no wire loads. The model rows
come from the Verilog-A model fitted to the extracted cells and compared with the extracted core.
The whole-front-end rows ran on the extracted core with 0.185 Ohm of pin route in series with
each pin. The table was generated from that run's build/signoff folder by ``python3 -m
frontend.results``.

Least and most are taken over the corners listed, and tt is the typical corner's own value. A
mismatch row gives the least and most over its samples. A stretch row is printed and gates nothing.
Note that the specification holds the reset (``por_rise``, ``por_hyst`` and their mismatch rows) on
the schematic, while these figures are from the extracted bias and reset. No schematic run of those
rows is part of the CI run. The fast-rise rows run on both, the schematic ones in
signoff/schematic.toml.

.. include:: results.rst

Plots
-----

.. figure:: plots/startup.png

   Supply from carrier onset at 4.5 Vpp at ss_cold, the slowest corner, with the 1.1 V start-up
   level and the 1.2 V supply limit. Extracted core, CI run on c9cb0d7 (testbench carrier, the
   record pce.dat). ``make plots BUILD=<that build> PLOTS=startup`` draws it.

.. figure:: plots/reset.png

   POR_N and VDD on a 1 ms ramp up to 1.5 V and down again through 1 kOhm onto 10 pF, at tt, on the
   extracted bias and reset, from the record of the testbench por in the CI run of 0c4fc08. This
   run released at 0.977 V and asserted again 181 mV lower. POR_N stays at VSS from the start of
   the ramp. ``make plots BUILD=<that build> PLOTS=reset`` draws it.

.. figure:: frontend.png
   :width: 60%

   The assembled core, 232.8 by 247.6 um (57,646 um2 in signoff's area figure), rendered from
   build/gds/frontend.gds by ``make picture`` at commit 0c4fc08. The bridge sits
   at the bottom on the axis between RF1 and RF2, with a pin clamp on each side, and the two
   capacitors stand above it under the supply buses. The reset stands along the left edge and the
   limiter along the right, and the rail clamp with the bias above it fills the space over the
   buses. ``make plots`` leaves this picture alone.

Open items
----------

The rows and parts below are still open. Each stands in the pending list (signoff/pending), which
CI prints, and no release can be cut while one does. None is marked out of reach.

* The rail clamp has no HBM make target yet. Its testbench fires it with an HBM-like event, and it
  stays on for 0.47 to 0.59 us (row ``hbm_on``), but a standard HBM waveform has not been run.
* A dip from 2.5 V with wcs resistors at 85 C, outside the configured corners, does not reset in
  time on the extracted cell: after 1 us at 0.6 V POR_N is still at 11 to 31% of VDD at 0.85 V
  (0.5 to 5.3% on the schematic), while a dip to 0 V there holds it below 0.4% (runs of our own
  with the dip testbench on the version of 0c4fc08). The reset notes give the cause.
* CI took 52 min 35 s with 358 min of user CPU on 8 cores on a machine about twice as slow as the
  one before, where the carrier testbench of the reset before this one runs 260 s alone rather
  than 130 s. Scaled to the machine of the simulation notes that is about 43 minutes and
  296 CPU minutes, over the 30 minutes and 200 CPU minutes that CI aims at (see the
  simulation notes).

The two stretch rows are missed and stay printed. The efficiency at tt is 30.8% against 35%, and
the supply at 3.5 Vpp at tt is 0.934 V against 1.0 V (CI run, extracted core). With no carrier
the front end draws 2.87 uA at 1.5 V (row ``iq``), against 2.44 uA with the reset before this one,
most of the difference in the replica branch of the reset's detector and its shorter ``ra``.

Model
-----

model/frontend.va is an envelope model of the front end for tag-level simulation: the carrier's
amplitude in Vpp as a voltage on AMP, the supply on VDD. It sinks the bridge's current into VDD
and takes the limiter's and the quiescent current out of it, with C1 as 10 pF. Its equations, its
13 fitted parameters and the fit are in the model notes. It holds no reset, no EN and no ripple.
``make model`` compiles it with OpenVAF, and the model bench fits it at each corner from block
runs on the extracted cells and then compares its settled supply on 45 kOhm with the whole
extracted front end at 3, 3.25, 4.5, 5.25, 5.75 and 6 Vpp, none of which is a fit point.

.. list-table:: Model against the extracted front end, and the model's supply on 45 kOhm
   :header-rows: 1

   * - corner
     - largest difference, 3 to 6 Vpp (mV)
     - 1.5 Vpp (V)
     - 3 Vpp (V)
     - 4.5 Vpp (V)
     - 6 Vpp (V)
   * - tt
     - 11.8
     - 0.216
     - 0.751
     - 1.309
     - 1.873
   * - ss_cold
     - 18.3
     - 0.165
     - 0.691
     - 1.247
     - 1.810
   * - ff_hot
     - 12.8
     - 0.281
     - 0.817
     - 1.375
     - 1.938
   * - sf_hot
     - 11.2
     - 0.239
     - 0.801
     - 1.361
     - 1.921
   * - x_tt_cold
     - 12.0
     - 0.193
     - 0.724
     - 1.285
     - 1.855
   * - x_tt_hot
     - 10.8
     - 0.243
     - 0.782
     - 1.337
     - 1.895
   * - x_ss_hot
     - 10.8
     - 0.200
     - 0.747
     - 1.299
     - 1.852
   * - x_ff_cold
     - 15.6
     - 0.218
     - 0.757
     - 1.327
     - 1.907
   * - x_sf_cold
     - 20.0
     - 0.205
     - 0.743
     - 1.309
     - 1.883

The limit is 60 mV (row ``model``) and the model's own supply at 4.5 Vpp must be at least 1.2 V
(row ``model_supply``). Every figure is from ``make sweeps`` at commit bd5658f, which runs the
model bench at the four corners and at each process's other temperature end (corners x_*, typical
resistors and capacitors) and sweeps each corner's fitted model from 1.5 to 6 Vpp. The
supply figures are the model's, and the differences are model against extracted front end. Below
2.5 Vpp, the lowest fit amplitude, the model extrapolates. From 4.5 Vpp up the model reads higher
than the transistors at every corner, by 5 to 11 mV at 4.5 Vpp at the four main corners. We have
not traced the cause. One difference is that the block runs hold VDD free of the carrier ripple.

.. figure:: plots/supply.png

   Supply against amplitude into 45 kOhm: the fitted model (lines) and the whole extracted front
   end (dots), from ``make sweeps`` at bd5658f. ``make plots PLOTS=supply`` draws it.

.. figure:: plots/efficiency.png

   Efficiency of the whole extracted front end against amplitude, over the last 100 carrier
   periods of each comparison run of ``make sweeps`` at bd5658f. ``make plots PLOTS=efficiency``
   draws it.

Hold-up through a carrier gap
-----------------------------

When the carrier stops, C1 alone feeds the logic. With 10 pF and 45 kOhm the supply falls from
its level at 4.5 Vpp to 1.0 V in 0.096 to 0.135 us and to 0.85 V, the lowest level at which the
reset may release, in 0.168 to 0.204 us. A reader's data pulse is far longer, 2 us at the least
and about 13 us at the longest Tari. Every pulse at 80% modulation depth or more takes the supply
below 0.1 V. The front end therefore
does not hold the logic's supply through a reader's data pulse, and its reset holds the logic in
reset through such a gap (see Power-on reset). A tag that must keep its state needs much more
storage than 10 pF.

.. list-table:: Fitted model at 4.5 Vpp through a 2 us gap and reader pulses
   :header-rows: 1

   * - corner
     - settled supply (V)
     - to 1.0 V after the gap starts (us)
     - to 0.85 V (us)
     - lowest supply, 2 us pulse at 80% depth (V)
     - lowest supply, 12.5 us pulse at 90% depth (V)
   * - tt
     - 1.309
     - 0.116
     - 0.186
     - 0.046
     - 0.000
   * - ss_cold
     - 1.247
     - 0.096
     - 0.168
     - 0.024
     - 0.000
   * - ff_hot
     - 1.375
     - 0.135
     - 0.204
     - 0.096
     - 0.011
   * - sf_hot
     - 1.361
     - 0.132
     - 0.202
     - 0.018
     - 0.000
   * - x_tt_cold
     - 1.285
     - 0.109
     - 0.180
     - 0.036
     - 0.001
   * - x_tt_hot
     - 1.337
     - 0.124
     - 0.194
     - 0.058
     - 0.000
   * - x_ss_hot
     - 1.299
     - 0.112
     - 0.182
     - 0.013
     - 0.000
   * - x_ff_cold
     - 1.327
     - 0.123
     - 0.194
     - 0.049
     - 0.002
   * - x_sf_cold
     - 1.309
     - 0.117
     - 0.188
     - 0.040
     - 0.001

These are model figures from ``make holdup`` at commit bd5658f, on the fits of ``make sweeps``.
C1 is taken as 10 pF at every corner, so the capacitor corners' spread is not in them.

Efficiency loss breakdown
-------------------------

Where the real power into the antenna port goes at 4.5 Vpp, as a share of that power. The figures
come from ``make losses`` at commit 1bb41ba, one run at each corner on the schematic, because
device probes do not survive extraction. The losses notes describe how each part is measured.

.. list-table::
   :header-rows: 1

   * - part
     - tt (%)
     - ss_cold (%)
   * - load, the efficiency
     - 31.34
     - 28.79
   * - PMOS MP1, MP2 forward drop
     - 14.70
     - 16.27
   * - NMOS MN1, MN2 channels, forward
     - 15.48
     - 15.12
   * - reverse conduction (all in MN1, MN2)
     - 20.35
     - 21.75
   * - gate resistance of the bridge devices
     - 2.98
     - 2.98
   * - pin clamps
     - 8.44
     - 8.23
   * - well switches
     - 0.17
     - 0.14
   * - bias and reset
     - 0.65
     - 0.38
   * - limiter
     - 0.44
     - 0.27
   * - pin routes
     - 0.06
     - 0.07
   * - junctions, C1, rail clamp, the logic's inverter
     - 0.00
     - 0.00
   * - residual, not seen by the probes
     - 5.39
     - 6.00
   * - port power
     - 123.0 uW
     - 121.0 uW

The NMOS lose most, more than a third of the port power with their reverse conduction around the
carrier's zero crossings, where a pin has left VSS while the opposite pin still holds its gate
above threshold. The pin clamps' 8% is the charging current of the up diodes' junction
capacitance through their series resistance. These schematic runs read an efficiency 0.4 points
under the extracted core's at tt and 0.3 points under at ss_cold (31.7% and 29.1% over 4 us in
the CI run on commit 8500c5d).

Port note
---------

The bridge is the technique of *A CMOS Complementary Bridge Rectifier for Driving RFID Transponder
Chips* (Park). The paper simulates it in SPICE with the parameters of a standard 0.5 um CMOS
process (section 3). Its input is two cross-connected NMOS with their substrates at the chip's
ground, and its output is diode-connected PMOS, with their substrates on their sources, and
diode-connected NMOS beside them (section 2). Here its input stage and the PMOS of its output
stage drive the specification's load from a real antenna source at 915 MHz, at -40 to 85 C and
up to 6 Vpp. The table sets the two side by side.

.. list-table::
   :header-rows: 1

   * - part
     - the paper
     - this front end
   * - process and devices
     - standard 0.5 um CMOS, SPICE (section 3)
     - IHP SG13G2, sg13_hv devices only, ngspice on the extracted layout
   * - input NMOS
     - M1, M2 at 10/0.5 um (section 3, Table 1)
     - MN1, MN2 at 4/0.6 um, one finger
   * - output diodes
     - PMOS M3, M4 and NMOS M5, M6, all 1.0/0.5 um (section 3, Table 1)
     - PMOS MP1, MP2 at 200/0.5 um in 20 fingers, no NMOS
   * - PMOS body
     - on each PMOS's source (section 2)
     - each well switched to the higher of its pin and VDD by two 2/0.5 um PMOS
   * - storage capacitor
     - 10 pF at 915 MHz and 2.45 GHz, 500 pF at 13.56 MHz (section 3, Table 1)
     - 10 pF as two 5 pF cap_cmim of 58 by 58 um
   * - load
     - 45 kOhm, from 1.5 V at 50 uW (section 3)
     - 45 kOhm, at least 1.2 V at 4.5 Vpp
   * - source
     - a voltage source placed directly on the antenna ports (section 2)
     - floating EMF behind 200 Ohm, 0.1 pF of pad on each pin
   * - frequency and amplitude
     - 13.56 MHz, 915 MHz and 2.45 GHz, 0.5 to 4 Vpp (section 3)
     - 915 MHz, 1.5 to 6 Vpp

Because the paper drives the ports without a source impedance or pad capacitance, its output
figures (section 3) can't be set against ours.

Devices for peak inverse voltage and gate stress
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At 6 Vpp the pins swing 3 V apart. Each MN's gate sits on the opposite pin, so it sees about 3 V
while its own drain is near VSS, and an MP whose pin is low stands off VDD less the pin. The largest
voltage between two terminals of any device is 2.896 V with the logic load and 2.945 V without it
(rows ``vpair`` and ``vpair_open_mc``, CI run, extracted core), against the 3.3 V limit. Every
device is therefore sg13_hv. The SG13G2 process specification rates their gates for 3.3 V only at
a length of at least 0.6 um for NMOS and 0.5 um for PMOS, so every device whose gate can see more
than 2.5 V uses those lengths (design review R11). MN1 and MN2 are 0.6 um long, and MP and the well
switches 0.5 um. The limiter's shunt is 0.45 um long, because
its gate stays near VDD/5.

The thick-oxide devices cost headroom. The process specification gives the hv PMOS a threshold of
0.65 V (0.71 V slow) at 27 C, the plan expects about 0.1 V more at -40 C, and this threshold sets
most of the bridge's drop at ss_cold. The paper puts about 0.7 V on each diode-connected MOS as
well (section 2).

Sizing against gate-coupling reverse leakage
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The paper notes that the capacitive coupling of the cross-connected gates reduces the charging
current by a leakage current (section 2), and that larger transistors leak more and make the
operation unstable at microwave frequencies (section 3). Behind 200 Ohm at 915 MHz this loss sets
the NMOS width. Each cycle the pin and gate capacitance is charged and discharged through the NMOS,
and the power spent there grows with MN's width far faster than the supply does. Our first cut, with
the plan's 20 um NMOS and 240 um PMOS, reached only 19.6% at tt against the 25% required (whole
front end, schematic, recorded in the bridge notes).

We sized both devices with a width sweep of the bridge alone with both pin clamps, 0.13 pF on each
pin and 45 kOhm on VDD, on the carrier onset at 4.5 Vpp. It ran on the schematic in plain ngspice
at the corners' device models, with typical resistors and capacitors, and is recorded in the bridge
notes (the commit of that run is not recorded).

.. list-table:: Bridge alone at 4.5 Vpp, schematic
   :header-rows: 1

   * - MP width (um)
     - MN width (um)
     - supply at tt (V)
     - efficiency at tt (%)
     - supply at ss_cold (V)
     - efficiency at ss_cold (%)
   * - 240
     - 20
     - 1.366
     - 19.9
     - 1.297
     - 19.5
   * - 160
     - 10
     - 1.332
     - 24.3
     - 1.267
     - 23.1
   * - 240
     - 5
     - 1.332
     - 29.6
     - 1.263
     - 27.0
   * - 200
     - 4
     - 1.318
     - 32.1
     - 1.250
     - 29.2
   * - 160
     - 4
     - 1.306
     - 32.3
     - 1.240
     - 29.5
   * - 200
     - 3
     - 1.307
     - 34.5
     - 1.240
     - 31.2

We kept MN at 4/0.6 um and MP at 200/0.5 um in 20 fingers of 10 um. In the sweep this costs
47 mV of supply at ss_cold against the first cut's sizes and gains 9.7 points of efficiency. A
3 um NMOS would gain 2 points more but lose another 10 mV at ss_cold, where the whole front end
keeps only 36 mV over the limit (1.236 V, row ``supply``, CI run, extracted core). MP is far wider
than the paper's PMOS (200 against 1.0 um) because it must pass the load's current with a small
drop at ss_cold, where its threshold is highest. On its own testbench the extracted bridge alone
gives 1.243 V at ss_cold (row ``bridge_supply``, CI run).

The paper ties each PMOS's substrate to its source (section 2). In our bridge MP's source is the
pin, which falls below VDD every half-cycle, and a well on the pin would then forward-bias MP's
drain junction at VDD. Each well therefore follows the higher of its pin and VDD through two small
PMOS. The forward current of these junctions and of the up clamp diodes is at most 0.002% of the
logic's current at every corner (row ``diode_share``, CI run, schematic). Our output has no NMOS
diodes beside MP, as the plan has none, and we have not simulated the paper's parallel NMOS.

Storage capacitor
~~~~~~~~~~~~~~~~~

The paper gives its storage capacitor only as a value, 10 pF at 915 MHz (section 3, Table 1). We
keep 10 pF and draw it as two cap_cmim of 58 by 58 um, 5 pF each at the kit's 1.5 fF/um2. The kit
allows at most 5625 um2 for one MIM device (rule MIM.g), and a single 82 by 82 um device would have
broken it (design review R10). The two devices sit above the bridge's device row and their top
plates join VDD on TopMetal1. With 45 kOhm the ripple of the bridge alone at 4.5 Vpp is 2.5 to 2.8
mV (CI run, testbench bridge_supply on the extracted bridge at tt, ss_cold and ff_hot). The same 10
pF sets how long the supply holds through a carrier gap, which the hold-up section will give.
