pin clamp: forward current of the down and up clamps

* The down clamp sees the pin 1 V below VSS. The up diode sees the pin 1 V above the corner's
* VDD, and 0.7 V above it, about the highest that the pin rises over VDD at 4.5 Vpp.
xdown down vdd_down 0 pinclamp
vdown down 0 -1
vsupply_down vdd_down 0 {vdd}

xup up vdd_up 0 pinclamp
vup up 0 {vdd + 1}
vsupply_up vdd_up 0 {vdd}

xpeak peak vdd_peak 0 pinclamp
vpeak peak 0 {vdd + 0.7}
vsupply_peak vdd_peak 0 {vdd}

.control
op
let down_ma = 1000*i(vdown)
let up_ua = -1e6*i(vup)
let up_peak_na = -1e9*i(vpeak)
print down_ma up_ua up_peak_na
.endc
.end
