carrier gap and abrupt return into the logic load

* The front end starts in steady state: VDD is set to 1.3 V and the carrier is on at full
* amplitude. The carrier stops for 2 us, so VDD falls through 45 kOhm and 10 pF to some tens of
* mV, and then returns at full amplitude at once, the fastest rise of VDD that the carrier can
* give. Both edges fall on whole carrier periods, so the EMF itself stays continuous.
.param vpp=4.5 tramp=1p rlogic=45k
.include cells/frontend.sp
.include benches/antenna.inc
* after the fixture, whose own gap lies past the end
.param gap_from={92/915e6} gap_to={1922/915e6}
.ic v(vdd)=1.3

* Without the carrier there is nothing for 21.8 ps steps to follow, so this testbench takes
* ngspice's default trtol and a 0.5 ns step limit. The truncation error then keeps the steps
* short while the carrier is on, and the 2 us gap costs few points.
.options trtol=7

.control
save v(vdd) v(por_n) v(xdut.xrc.gate)
tran 20p 2.7u 0 0.5n

* the clamp gate from the return on
meas tran clamp_gate_v max v(xdut.xrc.gate) from=2.1u to=2.7u
meas tran low_v min v(vdd) from=0.1u to=2.1u
meas tran return_vdd_v avg v(vdd) from=2.5u to=2.7u

* POR_N as a share of the supply where the supply rises back through 0.85 V after the gap
let held_pct = 100
let t_back = 0
meas tran t_back when v(vdd)=0.85 rise=1 td=2.1u
let share = v(por_n)/v(vdd)
if t_back > 0
  meas tran held_share find share at=t_back
  let held_pct = 100*held_share
end
print clamp_gate_v low_v return_vdd_v held_pct
.endc
.end
