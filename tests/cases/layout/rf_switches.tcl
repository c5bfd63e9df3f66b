drc off
source layout/switches.tcl
draw_switches
load rf_switches
file mkdir build/gds
gds write build/gds/rf_switches.gds
quit -noprompt
