* shunt limiter: rhigh divider on the gate of a wide hv NMOS

* divider, five equal rhigh segments of about 650 kOhm
* Four segments sit above the tap and one below it, so the gate sees VDD/5. At 1.9 V of supply
* (ff_hot) that is 0.38 V, where the shunt still draws under 1 uA. Equal segments keep the ratio
* free of the resistor corner and temperature, and they can be interleaved in the layout.
.subckt limiter_divider VDD VSS gate
xtop1 VDD top1 VSS rhigh w=0.5u l=200u b=0
xtop2 top1 top2 VSS rhigh w=0.5u l=200u b=0
xtop3 top2 top3 VSS rhigh w=0.5u l=200u b=0
xtop4 top3 gate VSS rhigh w=0.5u l=200u b=0
xbottom1 gate VSS VSS rhigh w=0.5u l=200u b=0
.ends limiter_divider

* shunt
* Minimum length, because drain-induced lowering steepens the knee. The gate stays near 0.5 V,
* so the 0.6 um rule for high gate voltage does not apply.
.subckt limiter_shunt VDD VSS gate
xshunt VDD gate VSS VSS sg13_hv_nmos w=16u l=0.45u ng=4
.ends limiter_shunt

.subckt limiter VDD VSS
xdivider VDD VSS gate limiter_divider
xshunt VDD VSS gate limiter_shunt
.ends limiter
