.subckt tia_aux inp inn outp outn vcm bias vdd vss

* INPUT CAPACITORS
* 509 pF across the inputs and 102 pF from each input to ground. Only one
* auxiliary switch conducts at a time, so the ground capacitors carry the
* transconductor's RF and blocker current back.
xcd inp inn sky130_fd_pr__cap_mim_m3_1 W=30 L=30 m=280
xcip inp vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 m=56
xcin inn vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 m=56

* INPUT ISOLATION
* 5 ohm between the capacitors and the amplifier puts a zero near 30 MHz in the
* feedback factor. Without it the 1.1 nF per side leaves the loop about 52 deg.
xrip inp vp vss sky130_fd_pr__res_high_po W=5.73 L=0.5 m=20
xrin inn vn vss sky130_fd_pr__res_high_po W=5.73 L=0.5 m=20

* AMPLIFIER
xota vp vn outp outn vcm bias vdd vss ota_aux

* FEEDBACK
* 0.9 kohm with 39.3 pF, pole at 4.5 MHz
xrfp outp vn vss sky130_fd_pr__res_high_po W=2.85 L=6.64
xrfn outn vp vss sky130_fd_pr__res_high_po W=2.85 L=6.64
xcfp outp vn sky130_fd_pr__cap_mim_m3_1 W=30 L=29.5 m=22
xcfn outn vp sky130_fd_pr__cap_mim_m3_1 W=30 L=29.5 m=22

* WIRE LOAD ESTIMATES
* Feedback and output routing, about 200 um of metal 2 per net
cw_vp vp vss 20f
cw_vn vn vss 20f
cw_outp outp vss 20f
cw_outn outn vss 20f

.ends tia_aux
