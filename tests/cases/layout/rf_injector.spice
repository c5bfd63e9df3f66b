* rf_injector: the test current injector as drawn, for layout-versus-schematic
.include ../../../build/cells/test_injector.spice

.subckt rf_injector gip gin xip xin test_en test_pol bias vdd vss
xinj gip gin xip xin test_en test_pol bias vdd vss test_injector
.ends rf_injector
