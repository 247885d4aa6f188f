reset release on a rising supply, bias and reset together

* supply, up in 1 ms
vsupply supply 0 pwl(0 0 1m {vdd})
rsupply supply VDD 1k
cstore VDD 0 10p

xbias VDD 0 VDD IB bias
xdut VDD 0 VDD POR_N por
xlogicb IB IB 0 0 sg13_hv_nmos w=1u l=2u ng=1

* logic input
xloadp logic POR_N VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1
xloadn logic POR_N 0 0 sg13_hv_nmos w=0.5u l=0.6u ng=1

* POR_N against half the supply, for the end of the run
blevel level 0 v = v(POR_N) - 0.5*v(VDD)

.control
* The run ends once the reset has released. One that never releases runs the whole ramp.
stop when v(level) > 0.1
tran 1u 1m 0 100n

* a reset that never releases prints 0
let t_rise = 0
meas tran t_rise when v(level)=0 rise=1 td=0.1m
let rise_v = 0
if t_rise > 0
  meas tran rise_v find v(VDD) at=t_rise
end
print rise_v
.endc
.end
