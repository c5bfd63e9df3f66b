.subckt tia_main xp xn gp gn outp outn vcm bias vdd vss

* INPUT RESISTORS
* Rt is 25.7 ohm. With the switch it sets the match; the capacitor sits at g only.
xrtp xp gp vss sky130_fd_pr__res_high_po W=5.73 L=1.89 m=7
xrtn xn gn vss sky130_fd_pr__res_high_po W=5.73 L=1.89 m=7

* VIRTUAL-GROUND CAPACITORS
* 164 pF each, about 180 pF with the OTA's gate capacitance. x keeps only
* parasitics so the mixer stays resistive.
xcgp gp vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 m=90
xcgn gn vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 m=90

* INPUT SERIES RESISTORS
* 26 ohm between g and the amplifier puts a zero near 34 MHz in the feedback
* factor. With the switches open, g has nothing but Cg, and the loop needs
* the zero for its margin at ff_hot.
xrip gp vp vss sky130_fd_pr__res_high_po W=5.73 L=1 m=5
xrin gn vn vss sky130_fd_pr__res_high_po W=5.73 L=1 m=5

* AMPLIFIER
xota vp vn outp outn vcm bias vdd vss ota_main

* FEEDBACK
* 4.0 kohm with 6.6 pF, pole at 6 MHz. Rf Cf equals Rf Cf of the auxiliary TIA,
* whose series resistors make up the rest, so the two paths share their poles.
xrfp outp vn vss sky130_fd_pr__res_high_po W=2.85 L=33.5
xrfn outn vp vss sky130_fd_pr__res_high_po W=2.85 L=33.5
xcfp outp vn sky130_fd_pr__cap_mim_m3_1 W=30 L=27 m=4
xcfn outn vp sky130_fd_pr__cap_mim_m3_1 W=30 L=27 m=4

* WIRE LOAD ESTIMATES
* Feedback and output routing, about 200 um of metal 2 per net
cw_vp vp vss 20f
cw_vn vn vss 20f
cw_outp outp vss 20f
cw_outn outn vss 20f

.ends tia_main
