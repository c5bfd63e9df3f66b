* rf_switches: both switch quads of the RF core on their buses
.include build/cells/mixer_quad.spice
.include build/cells/mixer_quad_aux.spice

.subckt rf_switches rf gm_out xip xqp xin xqn aip aqp ain aqn lo0 lo90 lo180 lo270 vss
xmain rf xip xqp xin xqn lo0 lo90 lo180 lo270 vss mixer_quad
xaux gm_out aip aqp ain aqn lo0 lo90 lo180 lo270 vss mixer_quad_aux
.ends rf_switches
