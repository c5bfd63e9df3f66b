test injector: currents, headroom and settling of each polarity

* SUPPLY AND REFERENCES
vsupply vdd 0 {vdd}
vvcm vcm 0 0.6
ibias bias 0 20u
ibias_gm bias_gm 0 20u

* TERMINATIONS
* g and x held at VCM through ammeters, as the main TIA and the switches hold them
vgp gp 0 0.6
vgn gn 0 0.6
vxp xp 0 0.6
vxn xn 0 0.6

* REST OF THE CORE
* The injector is read inside the drawn core, with the LO low.
vlo lo 0 0
rrf rf vcm 1meg
rqp qp vcm 1meg
rqn qn vcm 1meg
raip aip vcm 1meg
rain ain vcm 1meg
raqp aqp vcm 1meg
raqn aqn vcm 1meg

* CONTROLS
* test_en rises at 100 ns, test_pol toggles every 295 ns (four clock cycles) from 400 ns
vtest_en test_en 0 pwl(0 0 100n 0 100.1n {vdd})
vtest_pol test_pol 0 pulse(0 {vdd} 400n 100p 100p 294.9n 590n)

xcore rf lo lo lo lo xp xn qp qn gp gn aip ain aqp aqn
+ test_en test_pol vcm bias_gm bias vdd 0 rf_core

.control
set num_threads=1
save v(vdd) i(vgp) i(vgn) i(vxp) i(vxn) v(xcore.xinj_src1) v(xcore.xinj_snk1) v(xcore.xinj_src_s1) v(xcore.xinj_snk_s1)
tran 20p 1.6u 0 100p

* CURRENTS
* test_pol is low from 695 to 990 ns and high from 990 to 1285 ns; each
* level is read over its last 35 ns
let into_gp = i(vgp)
let into_xp = i(vxp)
meas tran raw_g_high avg into_gp from=1.24u to=1.275u
meas tran raw_x_high avg into_xp from=1.24u to=1.275u
meas tran raw_x_low avg into_xp from=0.95u to=0.985u
meas tran raw_g_low avg into_gp from=0.95u to=0.985u
let source_high_ua = 1e6 * raw_g_high
let sink_high_ua = -1e6 * raw_x_high
let source_low_ua = 1e6 * raw_x_low
let sink_low_ua = -1e6 * raw_g_low
let test_current_ua = (source_high_ua + sink_high_ua + source_low_ua + sink_low_ua) / 4
let source_sink_ua = (source_high_ua - sink_high_ua + source_low_ua - sink_low_ua) / 2

* HEADROOM
meas tran raw_src avg v(xcore.xinj_src1) from=1.24u to=1.275u
meas tran raw_snk avg v(xcore.xinj_snk1) from=1.24u to=1.275u
meas tran raw_src_s avg v(xcore.xinj_src_s1) from=1.24u to=1.275u
meas tran raw_snk_s avg v(xcore.xinj_snk_s1) from=1.24u to=1.275u
meas tran raw_vdd avg v(vdd) from=1.24u to=1.275u
let source_vsd = raw_src_s - raw_src
let sink_vds = raw_snk - raw_snk_s
let source_enable_drop = raw_vdd - raw_src_s
let sink_enable_drop = raw_snk_s

* SETTLING
* floating part across Rt on the p side, from the low level to the high one
let floating = (into_gp - into_xp) / 2
meas tran raw_float_high avg floating from=1.24u to=1.275u
meas tran raw_float_low avg floating from=0.95u to=0.985u
let band = 0.01 * abs(raw_float_high - raw_float_low)
let error = abs(floating - raw_float_high)
meas tran raw_settled when error=band cross=last from=0.99u to=1.28u
let settle_ns = 1e9 * (raw_settled - 0.99u)

print test_current_ua source_sink_ua source_high_ua sink_high_ua source_low_ua sink_low_ua
print source_vsd sink_vds source_enable_drop sink_enable_drop settle_ns
.endc
