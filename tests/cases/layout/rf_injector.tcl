# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc tests/cases/layout/rf_injector.tcl
source layout/injector.tcl
draw_injector
load rf_injector
file mkdir build/gds
gds write build/gds/rf_injector.gds
quit -noprompt
