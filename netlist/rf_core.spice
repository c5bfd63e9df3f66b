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

.ends rf_core
