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
     - bias start-up (us)
     - IB (nA)
   * - tt, -40 C
     - 0.984
     - 120
     - 7.16
     - 32
   * - tt, 85 C
     - 0.950
     - 121
     - 4.65
     - 67
   * - ss, -40 C
     - 1.058
     - 138
     - 7.33
     - 30
   * - ss, 85 C
     - 1.025
     - 128
     - 4.74
     - 63
   * - ff, -40 C
     - 0.908
     - 104
     - 6.85
     - 34
   * - ff, 85 C
     - 0.872
     - 115
     - 4.61
     - 72
   * - sf, -40 C
     - 1.004
     - 113
     - 7.25
     - 31
   * - sf, 85 C
     - 0.974
     - 124
     - 4.81
     - 66
   * - fs, -40 C
     - 0.962
     - 128
     - 7.05
     - 33
   * - fs, 85 C
     - 0.925
     - 120
     - 4.76
     - 69
   * - ff, 85 C, wcs passives
     - 0.816 (misses)
     - 102
     - 4.49
     - 72
   * - ff, -40 C, wcs passives
     - 0.874
     - 104
     - 6.82
     - 34
   * - ss, -40 C, bcs passives
     - 1.112 (misses)
     - 138
     - 7.34
     - 30
   * - ss, 85 C, bcs passives
     - 1.124 (misses)
     - 156
     - 4.88
     - 63

The testbenches are por (1 ms ramps to 1.2 V and back through 1 kOhm, with the bias) and bias (1 us
and 1 ms ramps against a copy started at its operating point). The bias starts within 7.4 us at
every crossing. The reset misses its release range at three crossings, all with the rhigh corner
against the devices' corner. Its trip is set by the current that the rhigh load passes, so slow
devices with bcs resistors (1020 Ohm/sq) release late, at 1.112 and 1.124 V, and fast devices with
wcs resistors (1700 Ohm/sq) hot release early, at 0.816 V. The corners of the limits pair slow
devices with wcs passives and fast ones with bcs, where the two effects cancel. These three cases
stand in signoff/pending until a trip that does not follow the resistor's absolute value is found.
