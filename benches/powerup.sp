ftnc_rx start-up after fast and slow supply ramps with the LO static
.param ramp=2u settle=10u
.include $ROOT/netlist/tia_main.spice
.include $ROOT/netlist/tia_aux.spice
.include $ROOT/netlist/summer.spice
.include $ROOT/netlist/ftnc_rx.spice
.include $ROOT/benches/frame.inc
.param lo_run=0

* RAMPED SUPPLY AND REFERENCE
vsupply vdd 0 pwl(0 0 {ramp} {vdd})
iref vdd ibias pwl(0 0 {ramp} 20u)

* CONTROLS
* Logic pins follow the supply.
vcode5 code5 0 pwl(0 0 {ramp} {vdd})
vcode4 code4 0 0
vcode3 code3 0 0
vcode2 code2 0 0
vcode1 code1 0 0
vcode0 code0 0 0
vphase1 phase1 0 0
vphase0 phase0 0 0
vaux_en aux_en 0 pwl(0 0 {ramp} {vdd})
vtest_en test_en 0 0
vtest_pol test_pol 0 0
vtrack track 0 0
vstrobe strobe 0 0
vant ant_s 0 0

.control
set num_threads=1
save v(xrx.vcm) v(rf) v(xrx.xcore.gm_out) v(out_ip) v(out_in) v(out_qp) v(out_qn)
+ v(xrx.moip) v(xrx.moin) v(xrx.moqp) v(xrx.moqn)
+ v(xrx.aoip) v(xrx.aoin) v(xrx.aoqp) v(xrx.aoqn)

foreach ramp_time 2u 50u
  alterparam ramp=$ramp_time
  reset
  let stop = $ramp_time + 10u
  * a 5 ns step limit: the LO is static, and the ramps take 2 us and 50 us
  tran 5n $&stop
  let final = length(time) - 1
  let vcm = v(xrx.vcm)[final]
  let vcm_v = vcm
  print vcm_v
  let errors = vector(10)
  let errors[0] = abs(v(rf)[final] - vcm)
  let errors[1] = abs(v(xrx.xcore.gm_out)[final] - vcm)
  let errors[2] = abs((v(out_ip)[final] + v(out_in)[final]) / 2 - vcm)
  let errors[3] = abs((v(out_qp)[final] + v(out_qn)[final]) / 2 - vcm)
  let errors[4] = abs((v(xrx.moip)[final] + v(xrx.moin)[final]) / 2 - vcm)
  let errors[5] = abs((v(xrx.moqp)[final] + v(xrx.moqn)[final]) / 2 - vcm)
  let errors[6] = abs((v(xrx.aoip)[final] + v(xrx.aoin)[final]) / 2 - vcm)
  let errors[7] = abs((v(xrx.aoqp)[final] + v(xrx.aoqn)[final]) / 2 - vcm)
  let errors[8] = 0
  let errors[9] = 0
  let cm_error_mv = 1e3 * vecmax(errors)
  print cm_error_mv
  print errors
end
.endc
.end
