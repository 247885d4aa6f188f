# UHF RFID power front end on IHP SG13G2

This is the RF-to-DC power front end of a passive UHF RFID tag (915 MHz, ISO/IEC 18000-63) in the
IHP SG13G2 PDK, built from sg13_hv devices only. A complementary bridge rectifier turns the carrier
on the two antenna pins into the tag's supply on a 10 pF MIM capacitor. Pin clamps and an
RC-triggered rail clamp protect the pins and the supply, a shunt limiter bounds VDD near the reader,
and a MOS-only bias feeds a power-on reset that holds the logic in reset until VDD has passed about
0.95 V.

```
 antenna EMF, floating, 100 Ohm in each lead, 0.1 pF of pad on each pin
   RF1 ──┬─[pinclamp]─┐   ┌────────── bridge ───────────┐
         │            ├───┤ MN1 MN2 gates cross-connected ├── VDD ──┬──────────┬─────────┬────────> VDD (logic)
   RF2 ──┴─[pinclamp]─┘   │ MP1 MP2 diode-connected     │         │          │         │
                          │ C1 2 x 5 pF cap_cmim        │    [railclamp] [limiter] [bias]─IB─>[por]──> POR_N
                          └─────────────────────────────┘                        EN ─^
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
| EN | input | enables the bias and the reset; tied to VDD in use, low holds POR_N low |
| POR_N | output | low while the logic must stay in reset |

## Results

Every figure below is from the schematic (sg13_hv transistors and the PDK's passives, with the top
level's estimated wire loads). The reset, bias, iq and mismatch figures come from CI's `signoff
run signoff/frontend.toml`; the carrier, overdrive and loop figures come from CI's stand-in runs,
`signoff sim signoff/frontend.toml carrier overdrive loop --corner C`, one corner at a time. The
substrate share, the gap rows and the mismatch run without the logic load come from `signoff sim
signoff/frontend.toml B --corner C` with B the bench named in the table, run while building them;
CI's `signoff run` holds the same rows at every corner. Nothing has been drawn or extracted yet, and no
figure comes from a model.

| figure | limit | tt | ss_cold | ff_hot | sf_hot | bench |
|---|---|---|---|---|---|---|
| supply at 4.5 Vpp, reset released (V) | at least 1.2 | 1.314 | 1.248 | 1.380 | 1.366 | carrier |
| efficiency at 4.5 Vpp (%) | at least 25 | 31.3 | 28.8 | 33.4 | 35.5 | carrier |
| time to 1.1 V after onset (us) | at most 2 | 1.14 | 1.19 | 1.09 | 1.11 | carrier |
| reset release after onset (us) | | 2.11 | 2.40 | 1.93 | 2.22 | carrier |
| rail clamp gate peak from onset (V) | at most 0.3 | 0.003 | 0.003 | 0.002 | 0.003 | carrier |
| substrate share of the rectified current at 4.5 Vpp (%) | at most 10 | 0.0004 | 0.00007 | 0.001 | 0.002 | carrier |
| rail clamp gate after a 2 us gap, 4.5 Vpp (V) | at most 0.3 | 0.039 | 0.037 | 0.041 | 0.039 | gap |
| the same at 6 Vpp (V) | at most 0.3 | 0.075 | 0.075 | 0.077 | 0.074 | gap |
| highest supply at 6 Vpp (V) | at most 2.5 | 1.873 | 1.810 | 1.936 | 1.921 | overdrive |
| the same without logic load (V) | at most 2.5 | 2.089 | 2.014 | 2.137 | 2.152 | overdrive |
| largest terminal pair at 6 Vpp (V) | at most 3.3 | 2.878 | 2.871 | 2.882 | 2.889 | overdrive |
| the same without logic load (V) | at most 3.3 | 2.910 | 2.903 | 2.909 | 2.920 | overdrive |
| reset release on a slow ramp (V) | 0.85 to 1.1 | 0.956 | 0.991 | 0.933 | 1.003 | por |
| reset hysteresis (mV) | at least 50 | 120 | 127 | 119 | 128 | por |
| bias start-up (us) | at most 10 | 4.33 | 5.35 | 3.12 | 3.49 | bias |
| limiter loop phase margin (deg) | at least 45 | 180 | 180 | 180 | 180 | loop |
| quiescent current at 1.5 V (uA) | at most 3 | 1.09 | | | | iq |
| supply at 3.5 Vpp (V), stretch | at least 1.0 | 0.943 | | | | weak |

The limiter's loop gain stays below 0 dB at its 0.2 mA bias point (-4.3 to -6.7 dB), so the
margin reads 180 degrees. Over 20 mismatch samples at ff_hot the highest supply at 6 Vpp stays
within 1.932 to 1.939 V and the largest pair within 2.881 to 2.883 V. Without the logic load,
over 20 samples at sf_hot, the supply stays within 2.141 to 2.164 V and the pair within 2.918 to
2.921 V. The gap bench starts from 1.3 V, cuts the carrier for 2 us, in which VDD falls to 0.03 to
0.08 V, and brings it back at full amplitude at once. Over 30 mismatch samples at
tt the reset releases anywhere from 0.67 to 1.37 V, which misses the specification; that row and
every part not built yet are listed with their reasons in signoff/pending.

## Getting started

The PDK is expected under `$PDK_ROOT` (ihp-sg13g2), with ngspice 45 and `signoff` on the path.

```
make extract     # every cell drawn into build/gds, extracted, parallel fingers merged
make carrier     # the main job: carrier onset at 4.5 Vpp at the typical corner
make test        # the tests of the measurements (pytest)
```

`make sim BENCH=por CORNER=ss_cold` runs any other bench at one corner, and `bash .ci/run` runs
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
| frontend | Python product code: efficiency over whole carrier periods, largest terminal pair, our own measurement of rules LU.b and the wide-metal spacing, and the merge of parallel fingers in extracted netlists |
| signoff | the configurations, the locked limits and the pending list |
| tests | pytest cases, written test inputs in tests/cases, planted faults in tests/faults |
| doc | the design review table and a note a block, with the failures met |
