bias start-up on fast and slow supply ramps

* fast ramp
vfast fastsupply 0 pwl(0 0 1u {vdd})
rfast fastsupply fast 100
xfast fast 0 fast fastib bias
vfastib fastib fastload 0
xfastload fastload fastload 0 0 sg13_hv_nmos w=1u l=2u ng=1

* slow ramp
vslow slowsupply 0 pwl(0 0 1m {vdd})
rslow slowsupply slow 100
xslow slow 0 slow slowib bias
vslowib slowib slowload 0
xslowload slowload slowload 0 0 sg13_hv_nmos w=1u l=2u ng=1

* reference, started at its operating point
vref refsupply 0 {vdd}
rref refsupply ref 100
xref ref 0 ref refib bias
vrefib refib refload 0
xrefload refload refload 0 0 sg13_hv_nmos w=1u l=2u ng=1
.ic v(xref.pg)={vdd-0.6} v(xref.ga)=0.5 v(xref.gr)=0.8 v(xref.deg)=0.05 v(xref.st)=0

.control
* Two runs of the same circuits. The 1 ms ramp and the reference run to 1.03 ms at steps of up
* to 0.2 us, which read the 1 us ramp's start-up 0.33 to 0.54 us early at the four corners
* (extracted bias, CI runs of 0c4fc08 and e86ee85), so the 1 us ramp runs again for 30 us at a
* step of at most 5 ns.
tran 10n 1.03m 0 0.2u

* reference current, at the end of the long run
meas tran ib_ref find i(vrefib) at=1.029e-3
let ib_na = 1e9*ib_ref

* Settling is the last time outside the 10% band, less the end of the ramp (1 us and 1 ms).
* A bias that never starts stays outside until the end, so it reads the whole remaining run.
let slow_error = abs(i(vslowib) - ib_ref)/ib_ref
let slow_last = vecmax(time*(slow_error gt 0.1))
let slow_us = 1e6*(slow_last - 1e-3)

tran 1n 30u 0 5n
let ib_ref = tran1.ib_ref
let ib_na = tran1.ib_na
let slow_us = tran1.slow_us
let fast_error = abs(i(vfastib) - ib_ref)/ib_ref
let fast_last = vecmax(time*(fast_error gt 0.1))
let fast_us = 1e6*(fast_last - 1e-6)

if fast_us < 0
  let fast_us = 0
end
if slow_us < 0
  let slow_us = 0
end
let start_us = fast_us
if slow_us > fast_us
  let start_us = slow_us
end

print fast_us slow_us
print start_us ib_na
.endc
.end
