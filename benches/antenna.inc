* antenna fixture around the whole front end
* Needs vpp, rlogic, tramp and the frontend subcircuit. The EMF is floating, behind 100 Ohm in
* each lead, with 0.1 pF of pad on each pin; its envelope rises linearly from zero over tramp. A
* bench may cut the carrier from gap_from to gap_to; the defaults lie past the end of every bench.
* enable=0 holds EN low.
.param fc=915e6 gap_from=1 gap_to=1 enable=1 rroute=0.185

bemf emf1 emf2 v = 0.5*vpp*min(time/tramp, 1)*(1 - (time > gap_from)*(time < gap_to))
+ *sin(2*pi*fc*time)
vsense emf1 source1 0
rsource1 source1 rf1 100
rsource2 emf2 rf2 100
cpad1 rf1 0 0.1p
cpad2 rf2 0 0.1p

* Pin routes from the core's edge to the middle of MP, from the layout script's sheet and via
* resistance, because the extraction carries capacitance only.
rroute1 rf1 core1 {rroute}
rroute2 rf2 core2 {rroute}
xdut core1 core2 vdd 0 en por_n ib frontend

* enable, tied to VDD in use
een en_drive 0 vdd 0 {enable}
ren en_drive en 1k

* logic, with its bias input on IB
rlogic vdd 0 {rlogic}
xlogicp logic por_n vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1
xlogicn logic por_n 0 0 sg13_hv_nmos w=0.5u l=0.6u ng=1
xlogicb ib ib 0 0 sg13_hv_nmos w=1u l=2u ng=1
