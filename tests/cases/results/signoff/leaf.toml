# made-up drawn leaf for the results tests
kind = "analog"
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

[library]
cells = ["bridge"]
layout = "build/gds/{cell}.gds"
schematic = "cells/{cell}.sp"

[[spec]]
name = "bridge_supply"
figure = "bridge_supply.vdd_v"
min = 1.2
unit = "V"
about = "bridge alone at 4.5 Vpp"
