# The transconductor cell alone: signoff run tests/cases/layout/rf_gm.toml --only drc,lvs,pex
# after tests/cases/layout/rf_gm.tcl has written its GDS.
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
name = "rf_gm"
layout = "build/gds/rf_gm.gds"
schematic = "tests/cases/layout/rf_gm.spice"
ports = "rf gm_out vcm bias vdd vss"
