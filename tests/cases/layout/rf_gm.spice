* rf_gm: the transconductor as drawn, for layout-versus-schematic
.include ../../../build/cells/gm_classab.spice

.subckt rf_gm rf gm_out vcm bias vdd vss
xgm rf gm_out vcm bias vdd vss gm_classab
.ends rf_gm
