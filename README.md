# UHF RFID power front end on IHP SG13G2

This is the RF-to-DC power front end of a passive UHF RFID tag (915 MHz, ISO/IEC 18000-63) in the
IHP SG13G2 PDK, built from sg13_hv devices only. A complementary bridge rectifier turns the carrier
on the two antenna pins into the tag's supply on a 10 pF MIM capacitor. Pin clamps and an
RC-triggered rail clamp protect the pins and the supply, a shunt limiter bounds VDD near the reader,
a MOS-only bias gives the logic a reference current, and a power-on reset holds the logic in reset
until VDD has passed about 1 V and again whenever VDD falls below about 0.85 V, as it does in every
reader pulse.

```
 antenna EMF, floating, 100 Ohm in each lead, 0.1 pF of pad on each pin
   RF1 ──┬─[pinclamp]─┐   ┌────────── bridge ───────────┐
         │            ├───┤ MN1 MN2 gates cross-connected ├── VDD ──┬──────────┬─────────┬────────> VDD (logic)
   RF2 ──┴─[pinclamp]─┘   │ MP1 MP2 diode-connected     │         │          │         │
                          │ C1 2 x 5 pF cap_cmim        │    [railclamp] [limiter] [bias]──> IB
                          └─────────────────────────────┘                     EN ─┴─>[por]──> POR_N
   VSS ───────────────────────────────────────────────────────────────────────────────────────────
```

The bridge is the technique of *A CMOS Complementary Bridge Rectifier for Driving RFID Transponder
Chips* (Park, section II): the cross-connected NMOS pull the lower pin to VSS and the
diode-connected PMOS pass the higher pin to VDD, so each half-cycle crosses one threshold drop
rather than two.

## Ports

| pin | direction | function |
|---|---|---|
| RF1, RF2 | analog | antenna pins |
| VDD | supply out | rectified supply, 10 pF on chip |
| VSS | ground | ground and substrate |
| EN | input | enables the bias and the reset; tied to VDD in use, low pulls POR_N low within 20 ns |
| POR_N | output | low while the logic must stay in reset |
| IB | current out | reference current for the logic, about 30 to 80 nA |

## Results

Every figure below comes from one run of `.ci/run` on a clean clone of commit dc55e26 with an
empty HOME and CI=true (exit 0, 19 min 11 s on 8 cores, 132 min of user CPU). Unless its line says
otherwise, a figure is from the extracted layout: Magic's extraction of the drawn cells
(capacitance only, parallel fingers merged), with 0.185 Ohm of pin route in series with each pin
on the antenna fixture. The whole-front-end rows ran on the extracted core, and the reset rows on
the extracted bias and reset, in `signoff run signoff/frontend.toml`. The specification holds the
reset on the schematic; its rows ran here on the extracted cells instead. doc/datasheet.rst has the
results over every row with least, typical and most.

| figure | limit | tt | ss_cold | ff_hot | sf_hot | testbench |
|---|---|---|---|---|---|---|
| supply at 4.5 Vpp, reset released (V) | at least 1.2 | 1.299 | 1.235 | 1.364 | 1.350 | carrier |
| efficiency at 4.5 Vpp (%) | at least 25 | 31.0 | 28.9 | 32.8 | 35.1 | carrier |
| time to 1.1 V after onset (us) | at most 2 | 1.15 | 1.19 | 1.10 | 1.12 | carrier |
| supply at the reset's release in onset (V), own row | at least 0.85 | 1.286 | 1.229 | 1.124 | 1.304 | carrier |
| rail clamp gate peak from onset (V) | at most 0.3 | 0.0025 | 0.0029 | 0.0021 | 0.0025 | carrier |
| rail clamp gate after a 2 us gap, 4.5 Vpp (V), own row | at most 0.3 | 0.036 | 0.034 | 0.038 | 0.036 | gap |
| the same at 6 Vpp (V), own row | at most 0.3 | 0.070 | 0.070 | 0.071 | 0.069 | gap |
| POR_N at 0.85 V after a 2 us gap, 4.5 Vpp (% of VDD), own row | at most 10 | 2.5 | 5.1 | 1.0 | 2.1 | gap |
| the same at 6 Vpp (% of VDD), own row | at most 10 | 4.0 | 6.5 | 2.6 | 3.9 | gap |
| highest supply at 6 Vpp, onset (V) | at most 2.5 | 1.858 | 1.798 | 1.919 | 1.905 | overdrive |
| largest terminal pair at 6 Vpp, onset (V) | at most 3.3 | 2.885 | 2.878 | 2.888 | 2.896 | overdrive |
| settled supply at 6 Vpp, no logic load, EN low (V), own row | at most 2.5 | 1.930 | 1.859 | 2.016 | 2.012 | settled |
| the same, largest terminal pair (V), own row | at most 3.3 | 2.896 | 2.888 | 2.902 | 2.910 | settled |
| reset release on a 1 ms ramp (V) | 0.85 to 1.1 | 0.971 | 0.963 | 0.993 | 1.024 | por |
| reset hysteresis (mV) | at least 50 | 161 | 98 | 238 | 222 | por |
| reset falling level (V), own row | at most 0.95 | 0.810 | 0.865 | 0.755 | 0.802 | por |
| POR_N at 0.85 V after a dip to 0, 0.3 or 0.6 V (% of VDD), own row | at most 10 | 2.1 | 3.4 | 0.07 | 6.1 | dip |
| reset released after the dip's return began (us), own row | at most 2 | 0.94 | 1.40 | 0.60 | 0.67 | dip |
| lowest POR_N through a dip to 0.95 V (% of VDD), own row | at least 50 | 99.3 | 99.4 | 99.1 | 99.2 | dip |
| EN low to POR_N low (us), own row | at most 0.2 | 0.009 | 0.018 | 0.004 | 0.004 | enable |
| EN back to POR_N high (us), own row | at most 2 | 0.028 | 0.115 | 0.011 | 0.012 | enable |
| bias start-up, worst of a 1 us and a 1 ms ramp (us) | at most 10 | 4.91 | 8.66 | 3.15 | 4.03 | bias |
| limiter loop phase margin (deg) | at least 45 | 180 | 180 | 180 | 180 | loop |
| quiescent current at 1.5 V (uA) | at most 3 | 2.44 |  |  |  | iq |
| substrate share of the rectified current at 4.5 Vpp (%), schematic, own row | at most 10 | 0.0005 | 0.0001 | 0.0011 | 0.0021 | share (signoff/schematic.toml) |
| supply at 3.5 Vpp (V), stretch | at least 1.0 | 0.932 |  |  |  | weak |
| efficiency at 4.5 Vpp (%), stretch | at least 35 | 31.0 |  |  |  | carrier |

The dip rows give the worst of the three floors at each corner.

Over the mismatch runs (extracted, same CI run):

| figure | limit | samples | least | greatest | testbench |
|---|---|---|---|---|---|
| highest supply at 6 Vpp, onset (V) | at most 2.5 | 20 at ff_hot | 1.918 | 1.921 | overdrive |
| largest terminal pair at 6 Vpp, onset (V) | at most 3.3 | 20 at ff_hot | 2.887 | 2.888 | overdrive |
| settled supply at 6 Vpp, no logic load (V), own row | at most 2.5 | 20 at sf_hot | 2.010 | 2.016 | settled |
| the same, largest terminal pair (V), own row | at most 3.3 | 20 at sf_hot | 2.910 | 2.911 | settled |
| reset release (V) | 0.85 to 1.1 | 30 at tt | 0.935 | 0.992 | por |
| reset hysteresis (mV) | at least 50 | 30 at tt | 132 | 181 | por |
| reset release (V), own row | 0.85 to 1.1 | 30 at each of ss_cold, ff_hot, sf_hot | 0.929 | 1.046 | por |
| reset hysteresis (mV), own row | at least 50 | 30 at each of ss_cold, ff_hot, sf_hot | 70 | 259 | por |
| reset falling level (V), own row | at most 0.95 | 30 at each of the four corners | 0.746 | 0.870 | por |

In the reset's own configuration (signoff/reset.toml, same CI run) the drawn bias and reset release
at 0.930 to 1.076 V with 97 to 238 mV of hysteresis at tt, ss_cold, ff_hot and at the crossings of
slow devices with bcs resistors (-40 and 85 C) and of fast devices with wcs resistors (85 C), and
the bias starts within 8.75 us there. The reset takes no current from the bias, so the rows that
moved the bias current under it are gone.

The limiter's loop gain stays below 0 dB at its 0.2 mA bias point, so its margin reads 180
degrees, and at 6 Vpp the supply is held under 2.5 V by the bridge's own drop rather than by the
limiter (see the limiter notes). Each drawn leaf also passed DRC, LVS and a short row of its own in
the same CI run, at tt, ss_cold and ff_hot. The assembled core is 229.2 by 247.6 um, and the
extracted capacitances of RF1 and RF2 differ by 0.32% at most (limit 2%). Every planted fault was
caught: the five entries of the front end's configuration and the four of the bridge's, the
limiter's and the reset's.

The Verilog-A envelope model (model/frontend.va, see the model notes) is fitted at each corner
from block runs on the extracted cells and compared with the whole extracted front end at 3,
3.25, 4.5, 5.25, 5.75 and 6 Vpp, off its fit amplitudes. In the same CI run the largest
difference was 11.2 mV at tt, 18.6 mV at ss_cold, 13.3 mV at ff_hot and 12.0 mV at sf_hot (limit
60 mV), and the model's own supply at 4.5 Vpp into 45 kOhm was 1.305, 1.245, 1.368 and 1.356 V
(our own row, at least 1.2 V).

CI takes about 19 minutes on 8 cores here. On the machine of the simulation notes, where the
carrier testbench runs 1.65 times slower, that is about 32 minutes, against the 30 it aims at; the
simulation notes hold its budget. What is still open is listed with its reason in
signoff/pending, which CI prints.

## Getting started

The PDK is expected under `$PDK_ROOT` (ihp-sg13g2), with ngspice 45, OpenVAF and `signoff` on the path.

```
make carrier     # the main job: carrier onset at 4.5 Vpp at the typical corner, extracted core
make test        # the tests of the measurements and the model fit (pytest)
make extract     # every cell drawn into build/gds, extracted, parallel fingers merged
make model       # the Verilog-A model compiled by OpenVAF into build/model
make sweeps      # the model fitted and compared at nine corners, swept from 1.5 to 6 Vpp
make holdup      # the fitted models through a carrier gap and reader pulses
make losses      # where the port power goes at 4.5 Vpp, schematic, tt and ss_cold
make plots       # the datasheet's plots from build results
```

`make carrier` draws and extracts every cell first (`make extract`, under a minute), then runs
the carrier testbench once on the extracted core. On a fresh clone with an empty HOME it took
374 s on an idle 8-core machine, and `make test` then took 4 s (commit a4d81c1). The figures and
the row verdicts are printed, and the run folder is build/signoff/frontend.sim.carrier. `make sim
BENCH=por CORNER=ss_cold` runs any other bench at one corner the same way, and `bash .ci/run` runs
what CI runs.

## Sign-off

The project needs `signoff`, the sign-off command installed on these machines. `signoff run
signoff/frontend.toml` simulates every row of the specification at every corner and mismatch run,
plants the faults in tests/faults in a copy and checks that each is caught. Only a run whose last
line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in
signoff/pending, which is not a sign-off.

Every drawn leaf has a configuration of its own (signoff/bridge.toml, pinclamp.toml,
railclamp.toml, limiter.toml, reset.toml), with DRC, LVS and a short row on the extracted cell, and
signoff/core.toml checks the assembled core and the symmetry of its pins. signoff/schematic.toml
holds the one row that needs device currents, which extraction renumbers. `make crossings` runs
each block's shortest testbench at the crossings of the specification's ranges, outside CI.

## Layout of the repository

| folder | contents |
|---|---|
| cells | one hand-written SPICE subcircuit a block, and the top level frontend.sp |
| layout | one KLayout script a cell, placing the PDK's PCells with straight wires (`make layout`) |
| benches | ngspice testbenches, one a bench of the configuration |
| frontend | Python product code: efficiency over whole carrier periods, largest terminal pair, loss breakdown, the model's fit and bench, the long model runs, results table and plots, our own measurement of rules LU.b and the wide-metal spacing, and the merge of parallel fingers in extracted netlists |
| model | the Verilog-A envelope model |
| signoff | the configurations, the locked limits and the pending list |
| tests | pytest cases, written test inputs in tests/cases, planted faults in tests/faults |
| doc | the datasheet, the design review table and a note a block, with the failures met |
