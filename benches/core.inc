* RF core testbench frame: the core between the antenna port and its next
* stages, with the bias currents from a copy of the bias cell's mirror. The
* deck adds the antenna source (into ant_s) and the LO drivers (into lo0 to
* lo270).

* SETTINGS
.param flo=433.92e6 vcm_level={vdd/3}

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
vvcm vcm 0 {vcm_level}
iref vdd ibias 20u
xmref ibias ibias 0 0 sky130_fd_pr__nfet_01v8 L=2 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.048 nrs=0.048 sa=0 sb=0 sd=0 mult=1 m=1
xmgm ib_gm ibias 0 0 sky130_fd_pr__nfet_01v8 L=2 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.048 nrs=0.048 sa=0 sb=0 sd=0 mult=1 m=1
xminj ib_inj ibias 0 0 sky130_fd_pr__nfet_01v8 L=2 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.048 nrs=0.048 sa=0 sb=0 sd=0 mult=1 m=1

* ANTENNA PORT
* 50 ohm source, off-chip DC block and pad
rsource ant_s ant 50
cblock ant rf 100p
cpad rf 0 0.3p

* CORE
vtest_en test_en 0 0
vtest_pol test_pol 0 0
xcore rf lo0 lo90 lo180 lo270 xip xin xqp xqn gip gin aip ain aqp aqn
+ test_en test_pol vcm ib_gm ib_inj vdd 0 rf_core

* MAIN TIA INPUTS
* Rt of each main TIA input into its virtual ground, held at VCM
xrtip xip vcm 0 sky130_fd_pr__res_high_po W=5.73 L=1.89 m=7
xrtin xin vcm 0 sky130_fd_pr__res_high_po W=5.73 L=1.89 m=7
xrtqp xqp vcm 0 sky130_fd_pr__res_high_po W=5.73 L=1.89 m=7
xrtqn xqn vcm 0 sky130_fd_pr__res_high_po W=5.73 L=1.89 m=7
vgip gip vcm 0
vgin gin vcm 0

* AUXILIARY TIA INPUTS
xcaip aip 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 m=150
xcain ain 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 m=150
xcaqp aqp 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 m=150
xcaqn aqn 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 m=150

* OPERATING POINT
.nodeset v(rf)=0.6 v(xcore.gm_out)=0.6 v(aip)=0.6 v(ain)=0.6 v(aqp)=0.6 v(aqn)=0.6
