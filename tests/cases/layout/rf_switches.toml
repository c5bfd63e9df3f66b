# Layout check of the switch cell alone, from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc tests/cases/layout/rf_switches.tcl
#   signoff run tests/cases/layout/rf_switches.toml --only drc,lvs,pex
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
name = "rf_switches"
layout = "build/gds/rf_switches.gds"
schematic = "tests/cases/layout/rf_switches.spice"
