envelope model of the front end through a carrier gap or a reader's data pulse

.include model.spice
.param rlogic=45k vpp=4.5 depth=1 pulse_from=1u width=2u tstop=6u
.csparam tstop={tstop}
.csparam pulse_from={pulse_from}

* The reader cuts the carrier to 1 - depth of its amplitude for the pulse width, with 20 ns edges.
vamplitude amp 0 pwl(0 {vpp} {pulse_from} {vpp} {pulse_from + 20n} {vpp*(1 - depth)}
+ {pulse_from + width} {vpp*(1 - depth)} {pulse_from + width + 20n} {vpp})
nfrontend amp vdd 0 fitted
rlogic vdd 0 {rlogic}

.control
pre_osdi frontend.osdi
save v(vdd)
tran 5n $&tstop 0 5n

* A failed measure keeps the value set here: the supply never fell that far.
let settled_v = 0
let lowest_v = 0
let below_1v0 = 1
let below_0v85 = 1
meas tran settled_v find v(vdd) at=$&pulse_from
meas tran lowest_v min v(vdd)
meas tran below_1v0 when v(vdd)=1.0 fall=1
meas tran below_0v85 when v(vdd)=0.85 fall=1
let hold_1v0_us = 1e6*(below_1v0 - pulse_from)
let hold_0v85_us = 1e6*(below_0v85 - pulse_from)
print settled_v lowest_v hold_1v0_us hold_0v85_us
.endc
.end
