ftnc_rx input match at 400, 435.92, 439.92 and 470 MHz with the LO at 433.92 MHz
.include $ROOT/netlist/tia_main.spice
.include $ROOT/netlist/tia_aux.spice
.include $ROOT/netlist/summer.spice
.include $ROOT/netlist/ftnc_rx.spice
.include $ROOT/benches/frame.inc

vsupply vdd 0 {vdd}
iref vdd ibias 20u

* CONTROLS
* mid code, receiving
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

* FOUR TONES
* -40 dBm each, far below compression. 439.92 MHz lies near the resonance of
* the main TIA's virtual ground with its capacitor at g.
vtone400 ant_s tone1 sin(0 6.325m 400e6)
vtone436 tone1 tone2 sin(0 6.325m 435.92e6)
vtone440 tone2 tone3 sin(0 6.325m 439.92e6)
vtone470 tone3 0 sin(0 6.325m 470e6)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(ant_s) v(ant)
* trapezoidal at reltol 2e-3; the convergence record does not cover this deck
option reltol=2e-3
tran 10p 1.4u 0 100p
wrdata s11.txt v(ant_s) v(ant)
.endc
.end
