.subckt rf_core rf lo0 lo90 lo180 lo270 xip xin xqp xqn gip gin aip ain aqp aqn
+ test_en test_pol vcm ib_gm ib_inj vdd vss

* TRANSCONDUCTOR
xgm rf gm_out vcm ib_gm vdd vss gm_classab

* MAIN QUAD
xmain rf xip xqp xin xqn lo0 lo90 lo180 lo270 vss mixer_quad

* AUXILIARY QUAD
xaux gm_out aip aqp ain aqn lo0 lo90 lo180 lo270 vss mixer_quad_aux

* TEST CURRENT INJECTOR
xinj gip gin xip xin test_en test_pol ib_inj vdd vss test_injector

* WIRE LOAD ESTIMATES
* These capacitors stand in for routing until the core is drawn and extracted.
cw_rf rf vss 50f
cw_gm gm_out vss 50f
cw_lo0 lo0 vss 100f
cw_lo90 lo90 vss 100f
cw_lo180 lo180 vss 100f
cw_lo270 lo270 vss 100f
cw_xip xip vss 20f
cw_xin xin vss 20f
cw_xqp xqp vss 20f
cw_xqn xqn vss 20f
cw_gip gip vss 20f
cw_gin gin vss 20f
cw_aip aip vss 20f
cw_ain ain vss 20f
cw_aqp aqp vss 20f
cw_aqn aqn vss 20f

.ends rf_core
