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
level's estimated wire loads), simulated by `signoff sim signoff/frontend.toml BENCH --corner C`.
Nothing has been drawn or extracted yet, and no figure comes from a model.

| figure | limit | tt | ss_cold | run |
|---|---|---|---|---|
| supply at 4.5 Vpp, reset released (V) | at least 1.2 | 1.314 | 1.248 | carrier |
| efficiency at 4.5 Vpp (%) | at least 25 | 31.3 | 28.8 | carrier |
| time to 1.1 V after onset (us) | at most 2 | 1.14 | 1.19 | carrier |
| reset release after onset (us) | | 2.11 | 2.40 | carrier |
| rail clamp gate peak during onset (V) | at most 0.3 | 0.003 | 0.003 | carrier |
| highest supply at 6 Vpp (V) | at most 2.5 | 1.873 | | overdrive |
| largest terminal pair at 6 Vpp (V) | at most 3.3 | 2.878 | | overdrive |
| supply at 3.5 Vpp (V), stretch | at least 1.0 | 0.943 | | weak |
| quiescent current at 1.5 V (uA) | at most 3 | 1.09 | | iq |
| reset release on a slow ramp (V) | 0.85 to 1.1 | 0.956 | 0.991 | por |
| reset hysteresis (mV) | at least 50 | 120 | 126 | por |
| bias start-up (us) | at most 10 | 4.33 | 5.35 | bias |

The reset and bias figures at ss_cold were taken on the first cut of those blocks; CI's run of
`signoff run` prints every row at all four corners (tt, ss_cold, ff_hot, sf_hot) and the mismatch
runs. Rows not met yet, and every part not built yet, are listed with their reasons in
signoff/pending. The reset's mismatch rows are among them.

## Getting started

The PDK is expected under `$PDK_ROOT` (ihp-sg13g2), with ngspice 45 and `signoff` on the path.

```
make carrier     # the main job: carrier onset at 4.5 Vpp at the typical corner
make test        # the efficiency and stress measurements' tests (pytest)
```

`make sim BENCH=por CORNER=ss_cold` runs any other bench at one corner, and `bash .ci/run` runs
what CI runs.

## Sign-off

The project needs `signoff`, the sign-off command installed on these machines. `signoff run
signoff/frontend.toml` simulates every row of the specification at every corner and mismatch run,
plants the faults in tests/faults in a copy and checks that each is caught. Only a run whose last
line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in
signoff/pending, which is not a sign-off.

## Layout of the repository

| folder | contents |
|---|---|
| cells | one hand-written SPICE subcircuit a block, and the top level frontend.sp |
| benches | ngspice testbenches, one a bench of the configuration |
| frontend | Python measurements: efficiency over whole carrier periods, largest terminal pair |
| signoff | the configuration, the locked limits and the pending list |
| tests | pytest cases, written test inputs in tests/cases, planted faults in tests/faults |
| doc | the design review table and a note a block, with the failures met |
