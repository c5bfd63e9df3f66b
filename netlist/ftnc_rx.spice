* ftnc_rx: the whole receiver

.subckt ftnc_rx rf lo0 lo90 lo180 lo270 out_ip out_in out_qp out_qn
+ code5 code4 code3 code2 code1 code0 phase1 phase0 aux_en test_en test_pol
+ track strobe cmp ibias vdd vss

* BIAS
xbias ibias vcm ib_gm ib_inj ib_mi ib_mq ib_ai ib_aq ib_si ib_sq vdd vss bias

* RF CORE
xcore rf lo0 lo90 lo180 lo270 xip xin xqp xqn gip gin aip ain aqp aqn
+ test_en test_pol vcm ib_gm ib_inj vdd vss rf_core

* MAIN PATH
xtia_mi xip xin gip gin moip moin vcm ib_mi vdd vss tia_main
xtia_mq xqp xqn gqp gqn moqp moqn vcm ib_mq vdd vss tia_main

* AUXILIARY PATH
xtia_ai aip ain aoip aoin vcm ib_ai vdd vss tia_aux
xtia_aq aqp aqn aoqp aoqn vcm ib_aq vdd vss tia_aux

* SUMMERS
* The Q summer takes auxiliary I inverted as its cross term, so one phase
* code rotates both channels the same way.
xsum_i moip moin aoip aoin aoqp aoqn out_ip out_in
+ code5 code4 code3 code2 code1 code0 phase1 phase0 aux_en vcm ib_si vdd vss summer
xsum_q moqp moqn aoqp aoqn aoin aoip out_qp out_qn
+ code5 code4 code3 code2 code1 code0 phase1 phase0 aux_en vcm ib_sq vdd vss summer

* CALIBRATION PATH
* The test response at out_i rises with the code (test_pol high minus low is
* negative below the noise null), and the controller clears a bit when the
* comparator's first decision is low and its second high, which needs the
* opposite sense. The sampler therefore takes out_in on its positive input.
xcds out_in out_ip cdsp cdsn track vcm vdd vss cds_sampler
xcmp cdsp cdsn strobe cmp vdd vss strongarm

* WIRE ESTIMATES
* Summer outputs to the sampler and the pins, about 300 um of metal 2 each
cw_oip out_ip vss 30f
cw_oin out_in vss 30f
cw_oqp out_qp vss 30f
cw_oqn out_qn vss 30f
* TIA outputs to both summers, about 400 um each
cw_moip moip vss 40f
cw_moin moin vss 40f
cw_moqp moqp vss 40f
cw_moqn moqn vss 40f
cw_aoip aoip vss 40f
cw_aoin aoin vss 40f
cw_aoqp aoqp vss 40f
cw_aoqn aoqn vss 40f
* VCM runs to every block
cw_vcm vcm vss 200f
.ends ftnc_rx
