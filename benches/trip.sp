reset release against its bias current, fed at 0.5, 1 and 2 times the current of its own bias

* supply, up in 1 ms
vsupply supply 0 pwl(0 0 1m {vdd})
rsupply supply VDD 1k
cstore VDD 0 10p

* bias with its own reset as load
xbias VDD 0 VDD IB bias
vsense IB IBload 0
xload VDD 0 IBload loadout por

* The three resets under test take ideal copies of the bias current, so that each sees the
* current that the bias gives at the same supply, scaled.
fhalf VDD IBhalf vsense 0.5
fone VDD IBone vsense 1
fdouble VDD IBdouble vsense 2
xhalf VDD 0 IBhalf outhalf por
xone VDD 0 IBone outone por
xdouble VDD 0 IBdouble outdouble por

* logic inputs
xhalfp logichalf outhalf VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1
xhalfn logichalf outhalf 0 0 sg13_hv_nmos w=0.5u l=0.6u ng=1
xonep logicone outone VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1
xonen logicone outone 0 0 sg13_hv_nmos w=0.5u l=0.6u ng=1
xdoublep logicdouble outdouble VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1
xdoublen logicdouble outdouble 0 0 sg13_hv_nmos w=0.5u l=0.6u ng=1

* each output against half the supply, for the end of the run
blevelhalf levelhalf 0 v = v(outhalf) - 0.5*v(VDD)
blevelone levelone 0 v = v(outone) - 0.5*v(VDD)
bleveldouble leveldouble 0 v = v(outdouble) - 0.5*v(VDD)

.control
* The run ends once all three resets have released, after the crossings that the measures
* below read. A reset that never releases runs the whole ramp.
stop when v(levelhalf) > 0.1 when v(levelone) > 0.1 when v(leveldouble) > 0.1
tran 0.5u 1m 0 100n

* each output against half the supply
let level_half = v(outhalf) - 0.5*v(VDD)
let level_one = v(outone) - 0.5*v(VDD)
let level_double = v(outdouble) - 0.5*v(VDD)

* A failed measure keeps the value set here, so a reset that never releases prints 0.
let t_half = 0
let t_one = 0
let t_double = 0
meas tran t_half when level_half=0 rise=1 td=0.1m
meas tran t_one when level_one=0 rise=1 td=0.1m
meas tran t_double when level_double=0 rise=1 td=0.1m

let rise_half_v = 0
let rise_one_v = 0
let rise_double_v = 0
if t_half > 0
  meas tran rise_half_v find v(VDD) at=t_half
end
if t_one > 0
  meas tran rise_one_v find v(VDD) at=t_one
end
if t_double > 0
  meas tran rise_double_v find v(VDD) at=t_double
end

* Moves are printed as magnitudes. Where a reset never released they read 1000 mV.
let half_mv = 1000
let double_mv = 1000
if rise_one_v > 0
  if rise_half_v > 0
    let half_mv = 1000*abs(rise_half_v - rise_one_v)
  end
  if rise_double_v > 0
    let double_mv = 1000*abs(rise_double_v - rise_one_v)
  end
end

print rise_half_v rise_one_v rise_double_v
print half_mv double_mv
.endc
.end
