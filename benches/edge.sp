carrier onset at the edge of the field, settling just under the release window
* The amplitude vpp is set by the row at each corner so that the supply settles just under
* 0.85 V. The reset must hold POR_N low throughout.

.param vpp=3.2 tramp=1.25u rlogic=45k
.include cells/frontend.sp
.include benches/antenna.inc

.control
save v(vdd) v(por_n)
* 4 us covers the onset and the supply's settling. At tt the supply at 4 us lies within 0.1 mV of
* its value at 5 us.
tran 20p 4u 0 21.8p

* settled supply, last 200 carrier periods
let window = 200/915e6
meas tran vdd_v avg v(vdd) from=(4u-window) to=4u

* highest share of the supply on POR_N over the run
let share = 100*v(por_n)/(v(vdd) + 1e-3)
meas tran high_pct max share
print vdd_v high_pct
.endc
.end
