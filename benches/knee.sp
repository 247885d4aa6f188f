limiter knee: DC sweep of the supply

xdut VDD 0 limiter
vsupply VDD 0 {vdd}

.control
* The sweep runs past 2.5 V so that the knee is found at every corner.
dc vsupply 0 4 0.01
let ilimiter = -1e6 * i(vsupply)

* limiter current in uA
meas dc i1v5_ua find ilimiter at=1.5
meas dc i1v8_ua find ilimiter at=1.8
meas dc i1v9_ua find ilimiter at=1.9
meas dc i2v4_ua find ilimiter at=2.4
meas dc i2v5_ua find ilimiter at=2.5

* knee: supply where the limiter draws 2 uA
meas dc knee_v when ilimiter=2 rise=1
.endc
.end
