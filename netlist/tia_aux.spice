.subckt tia_aux inp inn outp outn vcm bias vdd vss

* INPUT CAPACITORS
* 273 pF from each input to ground, about 280 pF with the OTA's gate
* capacitance. Only one auxiliary switch conducts at a time, so the
* capacitance must return to ground, not across the inputs.
xcip inp vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 m=150
xcin inn vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 m=150

* INPUT SERIES RESISTORS
* 19 ohm between the capacitors and the amplifier. The main path sees the
* mixer's 380 ohm beside its capacitor at g, this path about 1.2 kohm, and
* R Ca makes up the difference in their first-order terms, the main OTA's
* 290 MHz gain-bandwidth included. Without it the paths differ by about 3 deg
* at 1 MHz.
xrip inp vp vss sky130_fd_pr__res_high_po W=5.73 L=1 m=7
xrin inn vn vss sky130_fd_pr__res_high_po W=5.73 L=1 m=7

* AMPLIFIER
xota vp vn outp outn vcm bias vdd vss ota_aux

* FEEDBACK
* 1.0 kohm with 26 pF, the main TIA's Rf Cf
xrfp outp vn vss sky130_fd_pr__res_high_po W=2.85 L=7.6
xrfn outn vp vss sky130_fd_pr__res_high_po W=2.85 L=7.6
xcfp outp vn sky130_fd_pr__cap_mim_m3_1 W=30 L=27 m=16
xcfn outn vp sky130_fd_pr__cap_mim_m3_1 W=30 L=27 m=16

* WIRE LOAD ESTIMATES
* Feedback and output routing, about 200 um of metal 2 per net
cw_vp vp vss 20f
cw_vn vn vss 20f
cw_outp outp vss 20f
cw_outn outn vss 20f

.ends tia_aux
