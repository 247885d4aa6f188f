limiter loop gain, broken at the shunt gate

* source through the bridge's output resistance at 6 Vpp
vsource source 0 0
rsource source VDD 2.2k
xstore1 VDD 0 cap_cmim w=58u l=58u
xstore2 VDD 0 cap_cmim w=58u l=58u
rlogic VDD 0 45k

* limiter in two halves with the loop broken between them
vsense VDD limit 0
xdivider limit 0 gate limiter_divider
xshunt limit 0 drive limiter_shunt

* The gate copy loads the tap as the shunt does. Its drain follows VDD through a unity
* follower, so its Miller charge is kept while its drain current stays off the supply.
ecopy copy 0 VDD 0 1
xcopy copy 0 gate limiter_shunt

* An idle whole limiter on a grounded rail is placed only so that the cell file, which also
* holds the two halves, is loaded by name.
xidle idle 0 limiter
vidle idle 0 0

* break: closed at DC, open at AC
lbreak gate drive 1G
cinject inject drive 1
vinject inject 0 dc 0 ac 1

.control
* bias search, bounded by the sweep's point count
dc vsource 0 12 0.01
meas dc vsource_v when i(vsense)=2e-4 rise=1
alter vsource dc = $&vsource_v

op
let vdd_bias_v = v(VDD)
let ilimiter_ua = 1e6 * i(vsense)
print vdd_bias_v ilimiter_ua

ac dec 20 1 10G
let loop = -v(gate) / v(drive)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
let dc_gain_db = loop_db[0]
print dc_gain_db

* A loop whose gain stays below 0 dB has no crossing to measure, so its margin is printed
* as 180 degrees with the DC gain beside it.
if dc_gain_db > 0
  meas ac phase_cross find loop_deg when loop_db=0 fall=1
  let pm_deg = 180 + phase_cross
else
  let pm_deg = 180
end
print pm_deg
.endc
.end
