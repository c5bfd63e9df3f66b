* Receiver testbench frame. The deck adds the supply (vdd), the 20 uA
* reference into ibias, the antenna source (into ant_s) and every control pin.

* SETTINGS
.param flo=433.92e6 tlo={1/flo} tclk={32*tlo} tedge=50p rdrive=20
.param lo_run=1

* ANTENNA PORT
* 50 ohm source, off-chip DC block and pad
rsource ant_s ant 50
cblock ant rf 100p
cpad rf 0 0.3p

* LO DRIVERS
* Smooth 25 % pulses, about 50 ps from 10 to 90 %. Each phase is high while
* the cosine about its centre exceeds cos(pi/4). lo0 is centred on t = 0, so
* the operating point sees lo0 on, as a running LO's average does nearly. lo_run=0
* holds lo0 high.
.param lo_sharp=23 lo_on=0.70711
blo0 lo0_drive 0 v = {vdd}*(lo_run*0.5*(1+tanh(lo_sharp*(cos(2*pi*flo*time)-lo_on))) + 1-lo_run)
blo90 lo90_drive 0 v = {vdd}*lo_run*0.5*(1+tanh(lo_sharp*(cos(2*pi*flo*(time-0.25*tlo))-lo_on)))
blo180 lo180_drive 0 v = {vdd}*lo_run*0.5*(1+tanh(lo_sharp*(cos(2*pi*flo*(time-0.5*tlo))-lo_on)))
blo270 lo270_drive 0 v = {vdd}*lo_run*0.5*(1+tanh(lo_sharp*(cos(2*pi*flo*(time-0.75*tlo))-lo_on)))
rlo0 lo0_drive lo0 {rdrive}
rlo90 lo90_drive lo90 {rdrive}
rlo180 lo180_drive lo180 {rdrive}
rlo270 lo270_drive lo270 {rdrive}

* RECEIVER
xrx rf lo0 lo90 lo180 lo270 out_ip out_in out_qp out_qn
+ code5 code4 code3 code2 code1 code0 phase1 phase0 aux_en test_en test_pol
+ track strobe cmp ibias vdd 0 ftnc_rx

* NEXT STAGE
* Baseband filter inputs of the SoC, about 0.5 pF each
cnext_ip out_ip 0 0.5p
cnext_in out_in 0 0.5p
cnext_qp out_qp 0 0.5p
cnext_qn out_qn 0 0.5p

* OPERATING POINT
* Every signal node rests near VCM. Without these guesses the operating point
* falls back to a pseudo-transient at ss_cold.
.nodeset v(xrx.vcm)=0.6
.nodeset v(rf)=0.6
.nodeset v(xrx.xip)=0.6
.nodeset v(xrx.xin)=0.6
.nodeset v(xrx.xqp)=0.6
.nodeset v(xrx.xqn)=0.6
.nodeset v(xrx.gip)=0.6
.nodeset v(xrx.gin)=0.6
.nodeset v(xrx.gqp)=0.6
.nodeset v(xrx.gqn)=0.6
.nodeset v(xrx.aip)=0.6
.nodeset v(xrx.ain)=0.6
.nodeset v(xrx.aqp)=0.6
.nodeset v(xrx.aqn)=0.6
.nodeset v(xrx.moip)=0.6
.nodeset v(xrx.moin)=0.6
.nodeset v(xrx.moqp)=0.6
.nodeset v(xrx.moqn)=0.6
.nodeset v(xrx.aoip)=0.6
.nodeset v(xrx.aoin)=0.6
.nodeset v(xrx.aoqp)=0.6
.nodeset v(xrx.aoqn)=0.6
.nodeset v(out_ip)=0.6
.nodeset v(out_in)=0.6
.nodeset v(out_qp)=0.6
.nodeset v(out_qn)=0.6
.nodeset v(xrx.xcore.gm_out)=0.6
.nodeset v(xrx.xsum_i.sp)=0.6
.nodeset v(xrx.xsum_i.sn)=0.6
.nodeset v(xrx.xsum_q.sp)=0.6
.nodeset v(xrx.xsum_q.sn)=0.6
