reset release and hysteresis on a slow supply ramp

* supply, 1 ms up and 1 ms down
vsupply supply 0 pwl(0 0 1m {vdd} 2m 0)
rsupply supply VDD 1k
cstore VDD 0 10p

xbias VDD 0 VDD IB bias
xdut VDD 0 VDD POR_N por
xlogicb IB IB 0 0 sg13_hv_nmos w=1u l=2u ng=1

* logic input
xloadp logic POR_N VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1
xloadn logic POR_N 0 0 sg13_hv_nmos w=0.5u l=0.6u ng=1

.control
* A 100 ns step limit reads the same release and hysteresis as 5 ns to within 0.01 mV, and it
* runs through the oscillation of a reset whose hysteresis switch has the wrong phase. At
* 200 ns a few mismatch samples at tt, ff_hot and sf_hot stop with "timestep too small" where
* the reset switches.
* The run ends once the reset has asserted again on the falling supply, which is after every
* crossing that the measures below read.
stop when time > 1m when v(POR_N) < 0.1
tran 0.5u 2m 0 100n

* POR_N against half the supply
let level = v(POR_N) - 0.5*v(VDD)

* A failed measure keeps the value set here, so a reset that never releases prints 0.
let t_rise = 0
let t_fall = 0
meas tran t_rise when level=0 rise=1 td=0.1m
meas tran t_fall when level=0 fall=1 td=1m

* A reset that never asserts again on the falling ramp prints a falling level of 10 V.
let rise_v = 0
let fall_v = 10
if t_rise > 0
  meas tran rise_v find v(VDD) at=t_rise
end
if t_fall > 0
  meas tran fall_v find v(VDD) at=t_fall
end

let hyst_mv = 0
if rise_v > 0
  if t_fall > 0
    let hyst_mv = 1000*(rise_v - fall_v)
  end
end

print rise_v hyst_mv fall_v

* waveform for the datasheet's plot
set wr_singlescale
set wr_vecnames
wrdata por.dat v(VDD) v(POR_N)
.endc
.end
