# Layout check of the whole RF core, from the project root after make layout:
#   signoff run tests/cases/layout/rf_core.toml --only drc,lvs,pex
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.71
temp = -40
res = "high"
cap = "high"

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.89
temp = 85
res = "low"
cap = "low"

[[cell]]
name = "rf_core"
layout = "build/gds/rf_core.gds"
schematic = "tests/cases/layout/rf_core.spice"
