.subckt tia_main xp xn gp gn outp outn vcm bias vdd vss

* INPUT RESISTORS
* Rt is 30 ohm so that Rt plus the main switch (about 20 ohm) is 50 ohm.
xrtp xp gp vss sky130_fd_pr__res_high_po W=5.73 L=1.89 m=6
xrtn xn gn vss sky130_fd_pr__res_high_po W=5.73 L=1.89 m=6

* VIRTUAL-GROUND CAPACITORS
* 51 pF each at g only; x keeps only parasitics so the mixer stays resistive.
xcgp gp vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 m=28
xcgn gn vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 m=28

* AMPLIFIER
xota gp gn outp outn vcm bias vdd vss ota_main

* FEEDBACK
* 2 kohm with 17.7 pF, pole at 4.5 MHz
xrfp outp gn vss sky130_fd_pr__res_high_po W=2.85 L=16.29
xrfn outn gp vss sky130_fd_pr__res_high_po W=2.85 L=16.29
xcfp outp gn sky130_fd_pr__cap_mim_m3_1 W=30 L=29.2 m=10
xcfn outn gp sky130_fd_pr__cap_mim_m3_1 W=30 L=29.2 m=10

* WIRE LOAD ESTIMATES
* Feedback and output routing, about 200 um of metal 2 per net
cw_gp gp vss 20f
cw_gn gn vss 20f
cw_outp outp vss 20f
cw_outn outn vss 20f

.ends tia_main
