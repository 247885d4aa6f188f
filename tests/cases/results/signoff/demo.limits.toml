# made-up limits for the results tests
kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.5
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.2
temp = -40

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 2.5
temp = 85

[[spec]]
name = "supply"
figure = "carrier.vdd_v"
min = 1.2
unit = "V"
about = "supply at 4.5 Vpp"

[[spec]]
name = "vmax_mc"
figure = "overdrive.vdd_max_v"
max = 2.5
unit = "V"
samples = 3
corners = ["ff_hot"]
about = "highest supply at 6 Vpp over mismatch"

[[spec]]
name = "model"
figure = "model.err_mv"
max = 60
unit = "mV"
about = "model against transistors"

[[spec]]
name = "pce_tt"
figure = "carrier.pce_pct"
min = 35
unit = "%"
corners = ["tt"]
stretch = true
