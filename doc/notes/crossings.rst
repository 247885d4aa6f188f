Crossings
=========

The four corners of the limits pair each process with one temperature and one set of passives.
We also ran each block's shortest testbench once at the crossings that the specification's ranges
allow, outside CI: every process at both temperature ends, fast and hot at the lowest supply in
use, and the passives against the transistors (slow devices with bcs resistors and capacitors,
fast devices with wcs). The corners are in signoff/crossings/crossings.toml, which includes the
front end's configuration, and ``make crossings`` runs them all. Every crossing forces 1.2 V where a
testbench uses the corner's supply, the least supply that the front end guarantees at 4.5 Vpp.

Every figure below is from the schematic, from ``signoff sim signoff/crossings/crossings.toml
BENCH --corner C`` with the testbench named in each table.

Bridge, pin clamp, rail clamp and limiter
-----------------------------------------

.. list-table::
   :header-rows: 1

   * - crossing
     - bridge supply (V)
     - bridge efficiency (%)
     - down clamp (mA)
     - up diode at VDD + 0.7 V (nA)
     - clamp gate, ramp (V)
     - clamp gate, return (V)
     - HBM on-time (us)
     - limiter at 1.9 V (uA)
     - limiter knee (V)
   * - tt, -40 C
     - 1.296
     - 31.4
     - 0.564
     - 0.84
     - 0.0024
     - 0.117
     - 0.52
     - 0.51
     - 2.80
   * - tt, 85 C
     - 1.351
     - 37.9
     - 0.581
     - 1027
     - 0.0024
     - 0.116
     - 0.52
     - 0.83
     - 2.30
   * - ss, -40 C
     - 1.255
     - 31.7
     - 0.484
     - 0.84
     - 0.0023
     - 0.117
     - 0.59
     - 0.50
     - 3.11
   * - ss, 85 C
     - 1.312
     - 38.0
     - 0.535
     - 1027
     - 0.0024
     - 0.117
     - 0.58
     - 0.70
     - 2.61
   * - ff, -40 C
     - 1.337
     - 31.0
     - 0.656
     - 0.84
     - 0.0024
     - 0.117
     - 0.46
     - 0.52
     - 2.48
   * - ff, 85 C
     - 1.391
     - 37.5
     - 0.633
     - 1027
     - 0.0024
     - 0.116
     - 0.47
     - 1.48
     - 2.00
   * - sf, -40 C
     - 1.320
     - 33.4
     - 0.523
     - 0.84
     - 0.0024
     - 0.117
     - 0.55
     - 0.50
     - 2.95
   * - sf, 85 C
     - 1.375
     - 40.0
     - 0.557
     - 1027
     - 0.0024
     - 0.116
     - 0.55
     - 0.74
     - 2.45
   * - fs, -40 C
     - 1.272
     - 29.4
     - 0.608
     - 0.84
     - 0.0024
     - 0.118
     - 0.49
     - 0.51
     - 2.64
   * - fs, 85 C
     - 1.328
     - 35.8
     - 0.606
     - 1027
     - 0.0024
     - 0.116
     - 0.50
     - 1.03
     - 2.15
   * - ff, 85 C, wcs passives
     - 1.391
     - 37.5
     - 0.633
     - 1027
     - 0.0028
     - 0.133
     - 0.47
     - 1.35
     - 2.02
   * - ff, -40 C, wcs passives
     - 1.337
     - 31.0
     - 0.656
     - 0.84
     - 0.0028
     - 0.135
     - 0.46
     - 0.42
     - 2.50
   * - ss, -40 C, bcs passives
     - 1.255
     - 31.7
     - 0.484
     - 0.84
     - 0.0020
     - 0.099
     - 0.59
     - 0.67
     - 3.07
   * - ss, 85 C, bcs passives
     - 1.312
     - 38.0
     - 0.535
     - 1027
     - 0.0020
     - 0.099
     - 0.58
     - 0.92
     - 2.55

The testbenches are bridge_supply (the bridge alone into 45 kOhm at 4.5 Vpp from 1.3 V, 1 us),
pinclamp_forward (operating points), clamp (the rail clamp's ramp, carrier return and HBM event)
and knee (a DC sweep of the limiter). These four blocks keep working at every crossing, and none misses
a row. The lowest bridge supply is 1.255 V with slow devices at -40 C, the corner of the limits. The
fs crossing at -40 C gives 1.272 V, because its slow PMOS sets the drop. The rail clamp's gate stays
below 0.14 V on the ramp and the carrier return, and it holds for 0.46 to 0.59 us after the HBM
event. The limiter draws at most 1.48 uA at 1.9 V, at ff and 85 C, against the 2 uA that the bridge
can spare at 4.5 Vpp. The up diode's current depends on temperature only, because the kit's diode
model has no process corners.

Bias and reset
--------------

.. list-table::
   :header-rows: 1

   * - crossing
     - reset release (V)
     - hysteresis (mV)
     - falling level (V)
     - POR_N on the fast rises (% of VDD)
     - bias start-up (us)
     - IB (nA)
     - POR_N at 0.85 V after a dip to 0, 0.3, 0.6 V (% of VDD)
   * - tt, -40 C
     - 0.962
     - 143
     - 0.819
     - 7.2
     - 7.14
     - 32
     - 0.05, 0.03, 0.03
   * - tt, 85 C
     - 0.981
     - 214
     - 0.767
     - 7.3
     - 2.32
     - 67
     - 0.04, 0.03, 0.02
   * - ss, -40 C
     - 1.017
     - 144
     - 0.873
     - 7.2
     - 7.82
     - 29
     - 0.19, 0.07, 0.06
   * - ss, 85 C
     - 1.039
     - 214
     - 0.825
     - 7.3
     - 3.14
     - 63
     - 0.06, 0.05, 0.03
   * - ff, -40 C
     - 0.905
     - 143
     - 0.762
     - 7.2
     - 6.59
     - 34
     - 0.03, 0.02, 0.02
   * - ff, 85 C
     - 0.921
     - 214
     - 0.707
     - 7.3
     - 1.34
     - 72
     - 0.03, 0.03, 0.02
   * - sf, -40 C
     - 0.982
     - 144
     - 0.838
     - 7.2
     - 7.12
     - 31
     - 0.08, 0.04, 0.04
   * - sf, 85 C
     - 0.998
     - 213
     - 0.785
     - 7.3
     - 2.31
     - 65
     - 0.05, 0.04, 0.03
   * - fs, -40 C
     - 0.941
     - 142
     - 0.799
     - 7.2
     - 7.16
     - 33
     - 0.03, 0.02, 0.02
   * - fs, 85 C
     - 0.962
     - 213
     - 0.749
     - 7.3
     - 2.18
     - 69
     - 0.04, 0.03, 0.02
   * - ff, 85 C, wcs passives
     - 0.898
     - 211
     - 0.687
     - 6.9
     - 1.34
     - 72
     - 0.03, 0.03, 0.04
   * - ff, -40 C, wcs passives
     - 0.888
     - 140
     - 0.748
     - 6.8
     - 6.59
     - 34
     - 0.03, 0.02, 0.14
   * - ss, -40 C, bcs passives
     - 1.044
     - 149
     - 0.895
     - 7.6
     - 7.82
     - 29
     - 0.10, 0.04, 0.03
   * - ss, 85 C, bcs passives
     - 1.076
     - 221
     - 0.855
     - 7.7
     - 3.14
     - 63
     - 0.06, 0.05, 0.02

The testbenches are por (1 ms ramps to 1.2 V and back through 1 kOhm, with the bias), fast_ramp
(nine supplies rising in 0.2, 1 or 2 us to 0.75, 0.80 or 0.84 V and held), bias (1 us and 1 ms
ramps against a copy started at its operating point) and dip (the supply falling from 1.2 V as
10 pF into 45 kOhm would, 1 us at the floor, a 1 us return), from ``signoff sim
signoff/crossings/crossings.toml BENCH --corner x_... --schematic`` on the bias and reset of commit
0c4fc08 (runs of our own, schematic; the bias column from the bias testbench of e86ee85, which runs
the 1 us ramp at a step of at most 5 ns, on the same cells). The reset's trip follows the NMOS
threshold and a resistor ratio, so the crossings with the resistor corner against the devices'
corner release at 0.888 to 1.076 V. The hysteresis stays at 140 mV or more and the falling level at
0.895 V or less. The fast rises leave POR_N at 7.7% of VDD at most, which is its share in the first
tens of ns of the ramp, and every dip holds POR_N under 0.2% of VDD. The bias starts within 7.82 us
everywhere.

A dip from 2.5 V with wcs resistors at 85 C, outside the crossings above, still misses on the
extracted cell (reset notes, signoff/pending dip_wcs).

An earlier version of this reset, with a 190 um hysteresis section, four bars in its output
resistor and no clamp on b, was also held over 30 mismatch samples at each crossing, which the
specification does not ask for: the release spanned 0.856 to 1.108 V, with one sample of 420 over
1.1 V (ss, 85 C, bcs). The present version was not.
