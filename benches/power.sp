ftnc_rx supply power while receiving, LO drivers excluded
.include $ROOT/netlist/rf_core.spice
.include $ROOT/netlist/tia_main.spice
.include $ROOT/netlist/tia_aux.spice
.include $ROOT/netlist/summer.spice
.include $ROOT/netlist/ftnc_rx.spice
.include $ROOT/benches/frame.inc

vsupply vdd 0 {vdd}
iref vdd ibias 20u

* CONTROLS
vcode5 code5 0 {vdd}
vcode4 code4 0 0
vcode3 code3 0 0
vcode2 code2 0 0
vcode1 code1 0 0
vcode0 code0 0 0
vphase1 phase1 0 0
vphase0 phase0 0 0
vaux_en aux_en 0 {vdd}
vtest_en test_en 0 0
vtest_pol test_pol 0 0
vtrack track 0 0
vstrobe strobe 0 0

* ANTENNA
* -50 dBm at a 2 MHz IF
vant ant_s 0 sin(0 2e-3 435.92e6)

.control
set num_threads=1
save vsupply#branch v(vdd)
* the accuracy of every receiver transient (design notes, Benches)
option reltol=2e-3
tran 10p 0.6u 0 100p
meas tran supply_current avg i(vsupply) from=0.3u to=0.6u
meas tran supply_voltage avg v(vdd) from=0.3u to=0.6u
let power_mw = -supply_current * supply_voltage * 1e3
print power_mw
.endc
.end
