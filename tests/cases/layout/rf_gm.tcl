# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc tests/cases/layout/rf_gm.tcl
file delete -force build/gds/rf_gm.gds
source layout/transconductor.tcl
draw_transconductor
load rf_gm
file mkdir build/gds
gds write build/gds/rf_gm.gds
quit -noprompt
