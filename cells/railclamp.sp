* railclamp: RC-triggered rail clamp with a supply-level threshold and an on-timer

.subckt railclamp VDD VSS

* detector, about 72 ns
xrd VDD rc VSS rppd w=0.5u l=36u b=3
xcd VSS rc VSS VSS sg13_hv_nmos w=15u l=15u ng=1

* trigger with level threshold
* The diode stack sits in series with the trigger device, so it conducts only while the
* detector fires, and the trigger then reaches the timer only when VDD also clears about 3.3 V
* (3 V at ff_hot). Each diode has its own well.
xp1 top rc VDD VDD sg13_hv_pmos w=8u l=0.4u ng=2
xs1 stack1 stack1 top top sg13_hv_pmos w=8u l=0.5u ng=2
xs2 stack2 stack2 stack1 stack1 sg13_hv_pmos w=8u l=0.5u ng=2
xs3 trig trig stack2 stack2 sg13_hv_pmos w=8u l=0.5u ng=2
xrt trig VSS VSS rhigh w=0.5u l=18.4u

* timer discharge
xf timer trig VSS VSS sg13_hv_nmos w=20u l=0.45u ng=4

* on-timer
* The weak device recharges the timer in about 1 us. The keeper holds it at VDD while the clamp
* is off, so supply edges cannot couple it down, and lets go once the timer has fallen.
xtw timer VSS VDD VDD sg13_hv_pmos w=0.5u l=20u
xts timer hold VDD VDD sg13_hv_pmos w=1u l=2u
xhp hold timer VDD VDD sg13_hv_pmos w=1u l=0.4u
xhn hold timer VSS VSS sg13_hv_nmos w=0.5u l=0.45u

* gate driver
xgp gate timer VDD VDD sg13_hv_pmos w=200u l=0.4u ng=20
xgn gate timer VSS VSS sg13_hv_nmos w=20u l=0.45u ng=4

* gate coupling and hold-down
* The level-gated trigger needs about a nanosecond, while an HBM event lifts VDD past 4 V in
* less. In the PDK's model the clamp snaps back from about 3.6 V with its gate near 1 V, so the
* capacitor lifts the gate on edges faster than about 1 V/ns. The resistor (about 500 Ohm)
* holds the gate down on slower edges and while VDD is below a threshold, where nothing else
* drives it.
xcg VDD gate cap_cmim w=28u l=28u
xrg gate VSS VSS rppd w=2u l=3.85u

* clamp
xmc VDD gate VSS VSS sg13_hv_nmos w=2000u l=0.45u ng=80

.ends railclamp
