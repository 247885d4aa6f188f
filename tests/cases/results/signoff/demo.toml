# made-up configuration for the results tests
include = "signoff/demo.limits.toml"

[vars]
extracted = "build/merged/{cell}.spice"

[library]
cells = ["frontend"]
extracted = "$extracted"

[[spec]]
name = "gap_clamp_6"
figure = "gap.clamp_gate_v"
max = 0.3
unit = "V"
at = {vpp = "6"}
about = "clamp gate after a gap at 6 Vpp"

[[spec]]
name = "pce"
figure = "carrier.pce_pct"
min = 25
unit = "%"
about = "efficiency at 4.5 Vpp"

[[spec]]
name = "model_supply"
figure = "model.model_supply_v"
min = 1.2
unit = "V"
about = "the model's supply at 4.5 Vpp"
