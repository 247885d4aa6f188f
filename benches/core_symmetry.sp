core pins: capacitance of RF1 and RF2 at 915 MHz, each driven in turn

* Two copies of the core on the corner's supply, with EN tied to VDD. In each, one pin is driven
* at 0 V DC with 1 V of AC and the other is held at AC ground; the pin's capacitance is the
* imaginary part of its current over omega.
.param fc=915e6

xleft rf1_a rf2_a vdd_a 0 vdd_a por_a ib_a frontend
xleftb ib_a ib_a 0 0 sg13_hv_nmos w=1u l=2u ng=1
vleft rf1_a 0 dc 0 ac 1
vleft_other rf2_a 0 dc 0 ac 0
vsupply_a vdd_a 0 {vdd}

xright rf1_b rf2_b vdd_b 0 vdd_b por_b ib_b frontend
xrightb ib_b ib_b 0 0 sg13_hv_nmos w=1u l=2u ng=1
vright rf2_b 0 dc 0 ac 1
vright_other rf1_b 0 dc 0 ac 0
vsupply_b vdd_b 0 {vdd}

.control
ac lin 1 915meg 915meg
let omega = 2*pi*915e6
let rf1_ff = 1e15*imag(-i(vleft))/omega
let rf2_ff = 1e15*imag(-i(vright))/omega
let asymmetry_pct = 100*abs(rf1_ff - rf2_ff)/(0.5*(rf1_ff + rf2_ff))
print rf1_ff rf2_ff asymmetry_pct
.endc
.end
