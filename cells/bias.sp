* bias: MOS-only beta multiplier with start-up and enable

.subckt bias VDD VSS EN IB

* enable
xen foot EN VSS VSS sg13_hv_nmos w=2u l=0.6u ng=1

* pmos mirror and output
xmp1 ga pg VDD VDD sg13_hv_pmos w=2u l=4u ng=1
xmp2 pg pg VDD VDD sg13_hv_pmos w=2u l=4u ng=1
xmp3 gr pg VDD VDD sg13_hv_pmos w=2u l=4u ng=1
xmpo IB pg VDD VDD sg13_hv_pmos w=2u l=4u ng=1

* weak-inversion pair, K = 8
xma ga ga foot VSS sg13_hv_nmos w=2u l=2u ng=1
xmb pg ga deg VSS sg13_hv_nmos w=16u l=2u ng=8

* triode resistor and its gate diode
* Wr/Wd = 2 puts the diode in strong inversion, so the loop gain stays well above 1 over mismatch.
xmd gr gr foot VSS sg13_hv_nmos w=0.5u l=20u ng=1
xmr deg gr foot VSS sg13_hv_nmos w=1u l=20u ng=2

* start-up
* xs2 holds st high until the loop runs, and xs3 then sinks more than xs2 can give. xs2 is long
* so that it still loses at 2.5 V, where a 100 um one kept xs1 injecting and IB rose fourfold.
xs1 pg st foot VSS sg13_hv_nmos w=0.5u l=4u ng=1
xs2 st VSS VDD VDD sg13_hv_pmos w=0.5u l=150u ng=1
xs3 st ga VSS VSS sg13_hv_nmos w=16u l=2u ng=1
.ends bias
