# UHF RFID power front end on IHP SG13G2

This is the RF-to-DC power front end of a passive UHF RFID tag (915 MHz, ISO/IEC 18000-63) in the
IHP SG13G2 PDK, built from sg13_hv devices only. A complementary bridge rectifier turns the carrier
on the two antenna pins into the tag's supply on a 10 pF MIM capacitor. Pin clamps and an
RC-triggered rail clamp protect the pins and the supply, a shunt limiter bounds VDD near the reader,
a MOS-only bias gives the logic a reference current, and a power-on reset holds the logic in reset
until VDD has passed about 1 V, however fast VDD rises, and again whenever VDD falls below about
0.8 V, as it does in every reader pulse.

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

Every figure below comes from one run of `.ci/run` on a clean clone of commit e86ee85 with an
empty HOME and CI=true (exit 0, 52 min 35 s on 8 cores, 358 min of user CPU). Unless its line says
otherwise, a figure is from the extracted layout: Magic's extraction of the drawn cells
(capacitance only, parallel fingers merged), with 0.185 Ohm of pin route in series with each pin
on the antenna fixture. The whole-front-end rows ran on the extracted core, and the reset rows on
the extracted bias and reset, in `signoff run signoff/frontend.toml`. The specification holds the
reset on the schematic; its rows ran here on the extracted cells, and the fast-rise rows on both.
doc/datasheet.rst has the results over every row with least, typical and most.

| figure | limit | tt | ss_cold | ff_hot | sf_hot | testbench |
|---|---|---|---|---|---|---|
| supply at 4.5 Vpp, reset released (V) | at least 1.2 | 1.298 | 1.234 | 1.361 | 1.349 | carrier |
| efficiency at 4.5 Vpp (%) | at least 25 | 30.8 | 28.8 | 32.4 | 34.8 | carrier |
| time to 1.1 V after onset (us) | at most 2 | 1.15 | 1.19 | 1.10 | 1.12 | carrier |
| supply at the reset's release in onset (V), own row | at least 0.85 | 1.292 | 1.230 | 1.256 | 1.333 | carrier |
| rail clamp gate peak from onset (V) | at most 0.3 | 0.0025 | 0.0029 | 0.0021 | 0.0025 | carrier |
| rail clamp gate after a 2 us gap, 4.5 Vpp (V), own row | at most 0.3 | 0.036 | 0.034 | 0.038 | 0.036 | gap |
| the same at 6 Vpp (V), own row | at most 0.3 | 0.070 | 0.070 | 0.071 | 0.069 | gap |
| POR_N at 0.85 V after a 2 us gap, 4.5 Vpp (% of VDD), own row | at most 10 | 4.7 | 6.9 | 2.2 | 4.1 | gap |
| the same at 6 Vpp (% of VDD), own row | at most 10 | 6.2 | 8.2 | 4.6 | 6.4 | gap |
| highest supply at 6 Vpp, onset (V) | at most 2.5 | 1.857 | 1.796 | 1.916 | 1.903 | overdrive |
| largest terminal pair at 6 Vpp, onset (V) | at most 3.3 | 2.885 | 2.878 | 2.887 | 2.895 | overdrive |
| settled supply at 6 Vpp, no logic load, EN low (V), own row | at most 2.5 | 2.020 | 1.965 | 2.058 | 2.075 | settled |
| the same, largest terminal pair (V), own row | at most 3.3 | 2.908 | 2.904 | 2.907 | 2.918 | settled |
| reset release on a 1 ms ramp (V) | 0.85 to 1.1 | 0.977 | 0.999 | 0.956 | 1.000 | por |
| reset hysteresis (mV) | at least 50 | 181 | 140 | 222 | 216 | por |
| reset falling level (V), own row | at most 0.95 | 0.797 | 0.859 | 0.734 | 0.784 | por |
| POR_N on a rise in 0.2 to 2 us to 0.75 to 0.84 V (% of VDD), own row | at most 50 | 7.3 | 7.1 | 7.4 | 7.3 | fast_ramp |
| the same, schematic, own row | at most 50 | 7.2 | 6.8 | 7.6 | 7.3 | fast_ramp (signoff/schematic.toml) |
| POR_N through an onset that settles under 0.85 V (% of VDD), own row | at most 50 | 5.4 | 5.5 | 5.2 | 5.2 | edge |
| supply settled in that onset (V), own row | at most 0.85 | 0.824 | 0.829 | 0.817 | 0.800 | edge |
| POR_N at 0.85 V after a dip to 0, 0.3 or 0.6 V (% of VDD), own row | at most 10 | 0.12 | 4.7 | 0.14 | 0.35 | dip |
| reset released after the dip's return began (us), own row | at most 2 | 1.04 | 1.63 | 0.62 | 0.73 | dip |
| lowest POR_N through a dip to 0.95 V (% of VDD), own row | at least 50 | 99.3 | 99.3 | 99.1 | 99.2 | dip |
| EN low to POR_N low (us), own row | at most 0.2 | 0.008 | 0.016 | 0.004 | 0.004 | enable |
| EN back to POR_N high (us), own row | at most 2 | 0.065 | 0.218 | 0.023 | 0.033 | enable |
| bias start-up, worst of a 1 us and a 1 ms ramp (us) | at most 10 | 5.28 | 8.99 | 3.69 | 4.40 | bias |
| limiter loop phase margin (deg) | at least 45 | 180 | 180 | 180 | 180 | loop |
| quiescent current at 1.5 V (uA) | at most 3 | 2.87 |  |  |  | iq |
| substrate share of the rectified current at 4.5 Vpp (%), schematic, own row | at most 10 | 0.0005 | 0.0001 | 0.0012 | 0.0021 | share (signoff/schematic.toml) |
| supply at 3.5 Vpp (V), stretch | at least 1.0 | 0.934 |  |  |  | weak |
| efficiency at 4.5 Vpp (%), stretch | at least 35 | 30.8 |  |  |  | carrier |

The dip rows give the worst of the three floors at each corner. The onset amplitudes that settle
the supply under 0.85 V are 3.2 Vpp at tt, 3.4 at ss_cold and 3.0 at ff_hot and sf_hot.

Over the mismatch runs (extracted unless said, same CI run):

| figure | limit | samples | least | greatest | testbench |
|---|---|---|---|---|---|
| highest supply at 6 Vpp, onset (V) | at most 2.5 | 20 at ff_hot | 1.915 | 1.917 | overdrive |
| largest terminal pair at 6 Vpp, onset (V) | at most 3.3 | 20 at ff_hot | 2.887 | 2.888 | overdrive |
| settled supply at 6 Vpp, no logic load (V), own row | at most 2.5 | 20 at sf_hot | 2.073 | 2.078 | settled |
| the same, largest terminal pair (V), own row | at most 3.3 | 20 at sf_hot | 2.917 | 2.918 | settled |
| reset release (V) | 0.85 to 1.1 | 30 at tt | 0.960 | 0.995 | por |
| reset hysteresis (mV) | at least 50 | 30 at tt | 170 | 192 | por |
| reset release (V), own row | 0.85 to 1.1 | 30 at each of ss_cold, ff_hot, sf_hot | 0.936 | 1.019 | por |
| reset hysteresis (mV), own row | at least 50 | 30 at each of ss_cold, ff_hot, sf_hot | 130 | 235 | por |
| reset falling level (V), own row | at most 0.95 | 30 at each of the four corners | 0.725 | 0.865 | por |
| POR_N on the fast rises (% of VDD), own row | at most 50 | 30 at each of the four corners | 7.1 | 7.5 | fast_ramp |
| the same, schematic, own row | at most 50 | 30 at each of the four corners | 6.8 | 7.7 | fast_ramp (signoff/schematic.toml) |

In the reset's own configuration (signoff/reset.toml, same CI run) the drawn bias and reset release
at 0.898 to 1.076 V with 140 to 222 mV of hysteresis at tt, ss_cold, ff_hot and at the crossings of
slow devices with bcs resistors (-40 and 85 C) and of fast devices with wcs resistors (85 C), and
the bias starts within 8.98 us there. The reset takes no current from the bias.

The limiter's loop gain stays below 0 dB at its 0.2 mA bias point, so its margin reads 180
degrees, and at 6 Vpp the supply is held under 2.5 V by the bridge's own drop rather than by the
limiter (see the limiter notes). Each drawn leaf also passed DRC, LVS and a short row of its own in
the same CI run, at tt, ss_cold and ff_hot. The assembled core is 232.8 by 247.6 um, and the
extracted capacitances of RF1 and RF2 differ by 0.32% at most (limit 2%). Every planted fault was
caught: the six entries of the front end's configuration and the four of the bridge's, the
limiter's and the reset's.

The Verilog-A envelope model (model/frontend.va, see the model notes) is fitted at each corner
from block runs on the extracted cells and compared with the whole extracted front end at 3,
3.25, 4.5, 5.25, 5.75 and 6 Vpp, off its fit amplitudes. In the same CI run the largest
difference was 11.4 mV at tt, 18.8 mV at ss_cold, 13.7 mV at ff_hot and 12.3 mV at sf_hot (limit
60 mV), and the model's own supply at 4.5 Vpp into 45 kOhm was 1.304, 1.245, 1.366 and 1.354 V
(our own row, at least 1.2 V).

CI took 52 min 35 s on 8 cores on this machine, on which the carrier testbench of the reset before
this one runs 260 s alone, against 130 s on the machine of the run before. The simulation notes
hold its budget and the scaling between machines. What is still open is listed with its reason
in signoff/pending, which CI prints.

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
