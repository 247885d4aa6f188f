bias and reset with EN pulled low for 1 us
* EN is driven through 1 kOhm with 10 ns edges; it falls at 10 us, once the bias has settled.
vsupply supply 0 pwl(0 0 1u {vdd})
rsupply supply VDD 100
cstore VDD 0 10p
ven drive 0 pwl(0 0 1u {vdd} 10u {vdd} 10.01u 0 11.01u 0 11.02u {vdd})
ren drive EN 1k

xbias VDD 0 EN IB bias
xdut VDD 0 EN POR_N por

* logic inputs
xlogicp logic POR_N VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1
xlogicn logic POR_N 0 0 sg13_hv_nmos w=0.5u l=0.6u ng=1
xlogicb IB IB 0 0 sg13_hv_nmos w=1u l=2u ng=1

.control
save v(VDD) v(POR_N) v(EN)
tran 2n 15u 0 10n
let level = v(POR_N) - 0.5*v(VDD)
let enable = v(EN) - 0.5*v(VDD)

* ready before EN falls, as a share of the supply
meas tran ready_v find v(POR_N) at=9.9u
meas tran supply_v find v(VDD) at=9.9u
let ready_pct = 100*ready_v/supply_v

* assertion and release against EN's own crossings of half the supply; none prints 5 us
let assert_us = 5
let release_us = 5
let t_en_low = 0
let t_en_high = 0
let t_assert = 0
let t_release = 0
meas tran t_en_low when enable=0 fall=1 td=5u
meas tran t_en_high when enable=0 rise=1 td=10.5u
meas tran t_assert when level=0 fall=1 td=5u
meas tran t_release when level=0 rise=1 td=10.05u
if t_assert > t_en_low
  let assert_us = 1e6*(t_assert - t_en_low)
end
if t_release > t_en_high
  let release_us = 1e6*(t_release - t_en_high)
end
print ready_pct assert_us release_us
.endc
.end
