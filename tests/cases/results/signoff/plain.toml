# made-up schematic configuration for the results tests
kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.5
temp = 27

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 2.5
temp = 85

[library]
cells = ["bridge"]
schematic = "cells/{cell}.sp"

[[spec]]
name = "diode_share"
figure = "share.diode_share_pct"
max = 10
unit = "%"
about = "substrate share"
