.subckt summer mp mn ap an cp cn outp outn code5 code4 code3 code2 code1 code0
+ phase1 phase0 aux_en vcm bias vdd vss

* MAIN INPUTS
* Rsm is 52 of the weight DAC's 52 kohm units (1 kohm), so the auxiliary
* weight (32 + code)/52 is a ratio of like resistors at every corner. mp
* drives the node that feeds outp.
xrmp mp sn vss sky130_fd_pr__res_high_po W=0.35 L=51.3 m=52
xrmn mn sp vss sky130_fd_pr__res_high_po W=0.35 L=51.3 m=52

* AUXILIARY WEIGHT AND PHASE
* ap and cp land on sp, the node that feeds outn, which gives the auxiliary
* path the opposite sign to the main path.
xdac ap an cp cn sp sn code5 code4 code3 code2 code1 code0 phase1 phase0
+ aux_en vcm vdd vss weight_dac

* AMPLIFIER
xota sp sn outp outn vcm bias vdd vss ota_summer

* FEEDBACK
* Rsf is 1 kohm, 52 of the weight DAC's units like Rsm. Csf 29 pF
* puts the second baseband pole at 5.5 MHz, 4.6 MHz at ss_cold, where the test
* levels then settle to 1 % in 265 ns. The 310 ohm in series with Csf holds
* the feedback factor below one at high frequency, which the loop needs for
* its phase margin.
xrfp outp sn vss sky130_fd_pr__res_high_po W=0.35 L=51.3 m=52
xrfn outn sp vss sky130_fd_pr__res_high_po W=0.35 L=51.3 m=52
xcfp outp cfp sky130_fd_pr__cap_mim_m3_1 W=30 L=30 m=16
xcfn outn cfn sky130_fd_pr__cap_mim_m3_1 W=30 L=30 m=16
xrsp cfp sn vss sky130_fd_pr__res_high_po W=2.85 L=1.64
xrsn cfn sp vss sky130_fd_pr__res_high_po W=2.85 L=1.64

* WIRE LOAD ESTIMATES
* Summing nodes gather about 300 um of metal 2 from the DAC and both TIAs
cw_sp sp vss 30f
cw_sn sn vss 30f
cw_outp outp vss 20f
cw_outn outn vss 20f

.ends summer
