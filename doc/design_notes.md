# Design notes

Each note is a failure that a simulation showed on the way, with its cause and its fix. Figures are from the schematic. Notes under "First cut" describe circuits that the low-noise baseband replaced, and are kept for their lessons.

## Transconductor and bias

- The first transconductor gave 45.5 mS at tt and 38.3 mS at ff_hot. Its 2.65 mA ran through W = 160 um (16.5 uA/um), so gm/Id was 11.5 for the nfet and 7.9 for the pfet, and a fixed current from ibias let gm fall with mobility when hot. We widened both devices (MN nfet_01v8_lvt 420 um, MP pfet_01v8 480 um, both L = 0.15 um, 5 um fingers), which brings the combined gm/Id to about 22 /V.
- Flicker noise of the first cut's nfet_01v8 made up 0.45 of its excess noise factor of 1.96 at 434 MHz, and the noise bench's noisy 225 ohm load another 0.1. The kit's nfet_01v8 at L = 0.15 um gives flicker noise at 434 MHz of 0.3 to 0.5 times its channel noise at 5 to 10 uA/um, while nfet_01v8_lvt gives none. Longer channels did not help, since gamma rose from 1.3 at L = 0.15 um to 1.9 at 0.25 um. The excess factor is now 1.56 at tt (gm_block bench), and the 225 ohm load of both benches is noiseless.
- A constant-gm reference alone overcorrected: with all of the nfet current from it, gm read 78 mS at tt, 64 mS at ss_cold and 89 mS at ff_hot (5.1 mA). Its res_high_po is 10 % high at ss_cold and 11 % low at ff_hot, and the pfet's gm follows the current. MNR now takes half of its current from the constant-gm core (MPC) and half from ib_gm (MPF), and gm holds within 3 % over the three corners.
- With the nfet current from the reference, the fixed share of the pfet replica current (MNF) left the output loop at the end of its range at ff_hot (gm_out 0.85 V against VCM 0.56 V). MPR runs at about 0.8 V Vsd against 1.3 V for MP at ff_hot, so at L = 0.15 um the replica ratio drifts with corner. MNF now carries about a tenth of the MPR current and MNC the rest.
- RP of 40 kohm with the 15 pF CP put a pole at 265 kHz, at the loop crossover, and left 21 to 36 deg of margin. RP is now 0.76 kohm, whose noise at RF is divided by the 24 ohm of CP and adds under 0.5 % to the input noise.
- With CC from ctrl to ground, ctrl slewed at 0.1 V/us after a 2 us supply ramp and the output took 8 us to settle at ss_cold. CC now returns to nref, which rises with the bias. In the powerup deck gm_out is within 5 mV of VCM 3.9 us after the start of the 2 us ramp.
- The output loop kept 48.7 deg at ss_cold but 44.7 deg at ss_cold with a 1.89 V supply (crossed-corner record), with its crossover at 0.56 MHz. There the auxiliary TIAs' input capacitors, seen through the switches, put a second pole on gm_out, and the loop with the LO low kept 59 deg. CC is now 27 pF, which gives 58.5 deg at ss_cold and 57 deg at ss_cold with 1.89 V (loops bench).
- The loop amplifier's offset reached 11 mV in eight mismatch samples with a 2 um x 4 um pair (5.3 mV in the first cut, whose output stage was smaller). The pair and mirror are now 8 um x 8 um, and gm_out lies within -2.6 and +1.3 mV of VCM over ten samples (gm_block bench).
- The coupling capacitors were 2.5 and 3.8 pF, so the gate divider cost 5 % of gm. CN and CP are now 15 pF each.

## Switches

- The noise bench read the auxiliary switch from the whole test current, part of which flowed into its own 1 kohm and 100 pF load. Measured with the current into the switch alone, the first cut's five unit quads gave 4.2 ohm at tt and 6.9 ohm at ss_cold, over the 6 ohm budget. The auxiliary quad is now a cell of its own (mixer_quad_aux, 540 um a switch), 3.1 ohm at tt and 5.1 ohm at ss_cold, and the noise bench loads the node with 1 Mohm only.
- The main switch read 34.5 ohm at ss_cold, because VCM then rose to 0.646 V there. It is now 84 um. With VCM at a third of VDD it gives 19.6 ohm at tt and 23.3 ohm at ss_cold, and the auxiliary switch 3.0 and 3.6 ohm (gm_block bench).

## Start of the LO

- The auxiliary test response grew by about 4 % over 1.5 us after the LO started. The RF node's DC falls by 4.6 mV at once and 10 mV within 1 us when the LO starts, because it then sits on the average of all four x nodes, which differ by the test current's drop across Rt. The coupling capacitors pass the step to both gates, and the first cut's 250 ns gate-bias time constant held gm low for about a microsecond. RN is now 3 kohm (46 ns with CN) and RP 0.76 kohm (12 ns), and the auxiliary response is flat within 1 % from the first level.

## OTAs

We budgeted each OTA from its noise target and its 20 MHz output current before sizing. A pfet_01v8_lvt pair at VCM reaches a gm/Id of only 16 to 17 in the kit, so the main pair needs 1.52 mA for 1.5 nV/sqrt(Hz). The output currents in the table are the 20 MHz peaks each stage must source. The first output stages were class A and carried them at rest; they are now class AB, and their rest currents are under Power.

| OTA | Noise target | Pair | Output stage, each side | Reason for the output current |
|---|---|---|---|---|
| ota_main | 1.5 nV/sqrt(Hz) | 1.52 mA | 0.5 mA | 0.3 V a side at the blocker into Rf, Cf and the summer |
| ota_aux | 3 nV/sqrt(Hz) | 0.42 mA | 1.1 mA | 0.44 of the 1.7 mA blocker peak is 0.75 mA, and 1.5 times that is 1.12 mA at ff_hot |
| ota_summer | 2 nV/sqrt(Hz) | 0.81 mA | 0.45 mA | 0.1 V a side at the blocker into Csf and Rsf |

- A pair with its drains straight on degenerated loads gave 54 dB, because pfet_01v8_lvt at L = 0.5 um has a gm/gds near 8. A pfet cascode on the pair raised the gain above 70 dB at tt. It had room only once the pair's body went to vdd, which raises its Vsg by about 0.15 V.
- nfet_01v8 has about ten times the flicker noise of nfet_01v8_lvt at 1 MHz in the kit's models. The loads are lvt devices with 0.27 V of degeneration, and flicker stays under 3 % of each OTA's noise at 1 MHz.
- With the load replica and the CMFB diodes on resistors of their own, the output common mode sat 40 to 160 mV off. The replica and CMFB diode halves now sit on the loads' own source nodes, and the common-mode error is within 27 mV at every corner (block test of each OTA alone).
- The power-up bench read 31.9 mV of output common-mode error at ff_hot in the sign-off run, over the 30 mV row. Each OTA's CMFB pair sat off balance (23.3 against 18.7 uA in the main OTA at ff_hot, 18.5 against 19.6 uA at ss_cold), because the CMFB devices carry only 20 % of the first-stage load and so see five times the few per cent by which the pair current and the fixed loads track apart. CMFB mirror devices at L = 2 cut the error to 24.2 mV but put a pole on the cmfb node and left the main TIA's common-mode loop 34 deg at ss_cold. The CMFB tail is instead set so that its pair balances between ss_cold and ff_hot (40, 40 and 41 uA in the main, auxiliary and summer OTAs), and the error is 7.1, 14.9 and 5.9 mV at tt, ss_cold and ff_hot and at most 22.6 mV at the crossed corners (powerup bench).
- At ff with the resistors high (crossed-corner record) every output common mode sat 95 to 390 mV off and the auxiliary TIA's loop had no DC gain. VCM was then 20 uA into a 30 kohm res_high_po, so it rose to 0.745 V with the resistors, and the 0.35 V of load degeneration rose to about 0.44 V. The summer's loads lost their Vds (0.11 V against a Vdsat of 0.14 V) and every CMFB pair went into triode (24 to 68 mV of Vds). VCM is now a third of VDD from three like resistors (0.57 to 0.63 V at any resistor corner), and the degeneration is 0.27 V at tt, with the load replica's drain resistor scaled with it. With the class-A output stages that corner then kept 64.5 deg or more in every common-mode loop and 11.1 mV of common-mode error (crossed-corner record at commit 5f27a92). The OTAs' input noise at tt rose to 1.47, 2.84 and 2.00 nV/sqrt(Hz) (main, auxiliary, summer) against their budgets of 1.5, 3 and 2 (baseband bench).
- A degenerated CMFB diode put a 4 MHz pole on the cmfb node and left the common-mode loop about 20 deg. The diode halves are plain devices now.
- The auxiliary TIA found an operating point with its outputs at 1.65 V at ss_cold, where the starved tail let the fixed loads win. The tail-dump devices are a quarter of the pair's width with their gates at 0.45 VDD.
- The summer OTA gave 58.2 dB at ff_hot, where its cascode had 0.155 V of Vds against a Vdsat of 0.136 V. Its output devices are nfet_01v8_lvt, which lowers the first-stage output to 0.53 V, and its loads are twice as wide (Vdsat 0.135 V). It gives 63.3 dB at ff_hot (baseband bench).
- Halving the load replica's current cost the receiver its operating point at ss_cold (singular-matrix warnings at the CMFB's dc2 nodes, then a transient operating point), so the replica keeps 25 uA.

## TIAs and summer

- With the switches open, g carries only Cg and the main TIA's loop had 47 deg at tt. 26 ohm between g and the OTA input adds a zero near 34 MHz, which gave 64 deg at tt and 55.7 deg at ff_hot. That loop crosses above the Rf Cf zero, where its phase still rises with frequency, so more gain-bandwidth buys margin. The main OTA's Miller capacitors are 5.5 pF (291 MHz at tt), and the loop keeps 60.5 deg at ff_hot (loops bench).
- The main TIA's input sees about 380 ohm beside Cg, the auxiliary TIA's about 1 kohm beside Ca, and that difference alone put the paths 3 deg apart at 1 MHz. A resistor between Ca and the auxiliary OTA makes up their first-order terms. It is 19 ohm with the faster main OTA, and with Rf Cf equal in both TIAs the paths are within 0.1 deg at 1 MHz at every corner (baseband bench).
- With Csf 34.6 pF the test levels settled to 1 % in 305 ns at ss_cold (block test). Csf is 29 pF, a pole at 5.5 MHz at tt.

## Settling with the LO running

The loops bench reads each phase margin with the LO static. With the LO running, each TIA and the summer were stepped by the test current's polarity and by a code step from 0 to 63 (loop_steps record at tt and ff_hot, doc/loop_steps.md). After a running average over one LO period, the largest overshoot is 1.6 % (main TIA), 1.5 % (auxiliary TIA) and 0.3 % (summer) at tt, and 3.4 %, 2.1 % and 1.5 % at ff_hot. No loop swings back by more than 1 % of its step after its first overshoot, so none rings.

![Steps with the LO running](loop_steps.png)

## Power

- The receiver drew 33.1 mW at tt with class-A output stages (power bench in the clean-clone run of 20 December), over the plan's 32 mW and inside the specification's 35 mW. The transconductor takes 6.45 mW, the main TIAs 9.66, the auxiliary TIAs 10.18 and the summers 6.70. Under a -10 dBm blocker 20 MHz away every class-A output stage already works near its limit: the summer's output devices reach cut-off at tt and ff_hot, the main stage keeps 1.3 times its 20 MHz peak at tt and 1.1 times at ff_hot, and the auxiliary stage 1.3 times. Only the auxiliary pair had room under its noise target, and at 0.42 mA it saved 0.37 mW. The remaining 1.1 mW needs output stages whose peak current exceeds their rest current (class AB), or less blocker current reaching the OTAs.
- Each OTA's pull-up M7 (M8) is now a push-pull device. Its gate follows f1 (f2), which also drives M5 (M6), through a 1.8 pF MIM capacitor CU1 (CU2), and takes its DC bias from `bias` through 400 kohm RU1 (RU2). The corner lies near 180 kHz in the auxiliary OTA and 190 kHz in the others at tt, well below the crossover of every OTA loop (1.66 MHz and up). At L = 2 the auxiliary pull-up had tens of pF of gate, so the pull-ups are now L = 0.5, with 0.26 to 0.43 pF of gate. At L = 0.5 the mirror from MB (L = 2) gives 2.2 times the current per W/L, 2.15 to 2.17 over tt, ss_cold and ff_hot, and the widths are set from that ratio.
- The auxiliary stage now rests at 0.76 mA a side instead of 1.15 mA. The main stage keeps 0.51 mA and the summer 0.45 mA, and both gain linearity. The receiver draws 30.0 mW at tt (power bench): the transconductor takes 6.46 mW, the main TIAs 9.58, the auxiliary TIAs 7.33 and the summers 6.51.
- Narrowing M5 with the rest current, which holds f1 where it was, cost the auxiliary OTA 3.6 dB of DC gain at ff_hot (64.2 to 60.6 dB) and left the main OTA at 59.9 dB with a 0.4 mA stage, under the 60 dB budget (baseband bench). Rf loads each output far more than the devices' own conductance, and below the coupling corner M5 alone drives it, so the loaded gain follows gm of M5. A pull-up at L = 1 gave back only 0.3 dB for three to five times the coupling capacitance. M5 keeps its class-A width in every OTA, which lowers f1 in the auxiliary OTA by 22 mV at tt, and the main stage keeps its current. The DC gain at ff_hot is now 61.6, 61.9 and 66.6 dB (main, auxiliary, summer), and 67.1, 67.1 and 70.1 dB at tt.
- Under a -10 dBm blocker 20 MHz above the LO (a scratch transient of the receiver, I channel, read over 0.3 to 0.5 us), the auxiliary pull-up rises to 1.02, 1.04 and 1.06 mA at tt, ss_cold and ff_hot, 1.4 times its rest current, while M5 keeps at least 0.19, 0.19 and 0.15 mA. The class-A stage at 1.15 mA kept 0.28, 0.27 and 0.18 mA. The lowest M5 current of the main stage rose from 0.09, 0.16 and 0.04 mA to 0.22, 0.27 and 0.16 mA, and that of the summer from cut-off to 0.05, 0.09 and 0.03 mA. With the blocker 3.5 dB stronger at ff_hot, the class-A main and summer stages cut off and the auxiliary one kept 0.04 mA. The class-AB stages keep 0.06, 0.06 and 0.02 mA there, and the main stage sources 0.75 mA against the class-A stage's 0.51 mA.
- With the class-AB stages every loop keeps its margin (loops bench). The worst differential loop has 68.1, 78.1 and 59.4 deg at tt, ss_cold and ff_hot (69.5, 79.1 and 60.9 deg before), the auxiliary TIA at ff_hot being the lowest, and the worst common-mode or bias loop 64.7, 58.5 and 65.4 deg. Every operating point converges without the transient fallback. The OTAs' input noise at tt is 1.47, 2.84 and 2.00 nV/sqrt(Hz) (main, auxiliary, summer) as before, and the paths stay within 0.04 deg at 1 MHz (baseband bench). The estimated noise figure at tt is 3.84 dB at code 36, as with the class-A stages (noise bench). The common-mode error after the ramps is 5.3, 13.3 and 3.0 mV (powerup bench), and the test levels settle within 267 ns at ss_cold (settling bench).
- The auxiliary OTA runs at about 105 MHz against the plan's 75 MHz, so it takes about half of the blocker current. Lowering it would move the paths apart again, because the main path's second-order term follows the faster main OTA.

## Weight DAC and injector

- The weight DAC's switches are driven straight from the code pins, with one aux_en switch in each side's common path, so the cell has 24 MOSFETs against 79. Every switch is built of 2 um fingers, one a unit, so its on-resistance scales with its branch. The effective base and divisor are about 33.2 and 54.3 instead of 32 and 52 (weight_dac bench at tt), and one step stays between 1.0 % and 2.5 % of the weight.
- The weight_dac bench first read a weight spread of 0.39 to 1.71 at code 8 over ten mismatch samples, because one step carried the summer's own offset. Every figure is now the difference of two steps of opposite sign.
- The test current is 12.5 times the 20 uA reference (250 uA), with every source and sink finger matching its reference finger.

## Calibration

- The settling bench judges each level against a later copy of the same state, so every state of its schedule appears twice.
- At ff_hot the first cut's loop ended at code 60 (-19.6 dB), with the null near codes 51 to 54, and its levels never settled (first cut's selfcal bench). The weight is now (32 + code)/52, and the two paths' dynamics match.
- The first self-calibration at tt ended at code 0, because the comparator path had the controller's opposite sense. The CDS sampler takes out_in on its positive input.

## Noise estimate

- The first estimate cancelled the main TIA's whole output noise, Rf and the share of its OTA noise that flows into Cg included. It now cancels each source only in the share of it that the mixer carries to the RF node, from AC runs of that source and of a series source.
- The baseband model's ratio of the two paths missed the transistors' by about 40 %. At the trimmed code 37 at tt the model gave -7.1 dB of cancellation at 1 MHz, while a transient with an ideal 1 MHz series current across Rt gave -26 to -27 dB at the same code (noise bench and a reltol 1e-4 run). The model takes a baseband series source to reach the auxiliary path as an RF one does, and on transistors the two kinds null at weights about 20 % apart. The estimate now reads its gain and both cancellations from one transistor transient at the code.
- An RF series source (the switch noise) cancels only 8.5 dB at phase code 0, because the RF node's 1.7 pF turns the auxiliary path by about 19 deg against 50 ohm. Phase code 3 turns it back to 3.6 deg and 13.8 dB (noise bench at tt).

## Blocker

- At block level the new transconductor's gm expands under a -10 dBm blocker 20 MHz away: the 2 MHz tone rises by 0.7 dB at tt and 2.2 dB at ss_cold, against 0.1 and 0.7 dB for the first cut (reltol 1e-4 runs of the transconductor with its quad and stand-ins for both TIAs). The wider devices run at 7 to 9 uA/um, in moderate inversion, where a class-AB stage's gain grows with a large signal. At reltol 1e-3 the same decks read anything from +4.7 to -19 dB.
- The blocker bench first read the gain over 0.4 to 1.4 us after the tones start, and that reading was not a settled one. Held for 5 us and read over 1 us windows (blocker_drift record at the 100 ps step limit), the drop wandered over -0.76 to 0.13 dB at tt, -1.77 to 0.25 dB at ss_cold and 0.04 to 1.04 dB at ff_hot. Two causes were found, one in the circuit and one in the bench.
- As the blocker starts, the transconductor's output falls by 120 mV at tt and 170 mV at ss_cold (its devices rectify the swing), and its bias loop brings it back within about 1.5 us, with a small overshoot at ss_cold and a slow tail at ff_hot. The first window fell inside that recovery.
- At the 100 ps step limit the blocker's swing at the switches leaves a broadband error at out_i, about 2.5 mV rms below 10 MHz against 0.9 mV without the blocker, which moved the 2 MHz reading by up to 0.4 dB from window to window. It falls to 0.19 mV with a 25 ps limit and to 0.07 mV at reltol 1e-4 with a 50 ps limit, and the gain at 25 ps is within 0.02 dB of the latter (hand runs of the bench's deck at tt, tones above the LO, held for 2.5 us). trtol = 1 at 100 ps gave 0.36 mV but took 16 minutes against 9 at 25 ps.
- The blocker bench now runs its clean and blocked decks with a 25 ps step limit and reads the blocked gain over 1.5 to 2.5 us. At ss_cold and ff_hot that reading is within 0.06 dB of one taken a microsecond later (hand runs, 3.5 us). It also prints what is left of the transconductor's output shift over the window, up to 1.4, 2.0 and -4.6 mV at tt, ss_cold and ff_hot (gm_out_shift, clean-clone run of f28522c). At ff_hot the output is still creeping back through the window, and the drift record below shows that the drop moves by less than 0.1 dB while it does.
- With the class-A output stages and the settled reading, the blocker raised the gain by 0.33 dB at tt (tone above the LO, blocker bench run by hand at commit dcacc01), and by about 0.9 dB at ss_cold in a hand run of the deck. That is the transconductor's expansion of the first note, which reaches the output through the auxiliary path, largest at ss_cold where its devices sit deepest in moderate inversion.
- With the class-AB output stages (Power) the expansion is mostly gone. Held for 5 us at the 25 ps limit (blocker_drift record at commit b46f289), the drop read over 1 us windows from 1.4 us on stays within -0.06 to 0.00 dB at tt, -0.29 to -0.15 dB at ss_cold and 0.13 to 0.23 dB at ff_hot, with both tones. Each corner's readings lie within 0.14 dB of each other, so the reading is settled. The class-A summer and main stages reached cut-off or came close to it under the blocker, and the class-AB stages keep conducting, which is the change that moved the figures. We have not split what remains (a rise of 0.2 dB at ss_cold, a loss of 0.2 dB at ff_hot) between the transconductor and the baseband.

## Layout

The RF core is drawn by `layout/rf_core.tcl` from the kit's device generators and placed and wired by hand. The switch row sits at the bottom: sixteen segments, each switch split in two, main and auxiliary segments alternating and each quad in ABCD DCBA order, with the gm_out bus (metal3) and the rf bus (metal4) over the fingers, both fed at the middle of the row. The transconductor sits above it with its inverter over the rf feed and a coupling capacitor on each side, the Miller capacitor and the bias loop above. The injector sits east of the switch row, with its matched sources and sinks in two-row common-centroid arrays and a dummy finger at each segment end. The core is 218 by 264 um (57,639 um2).

- Magic extracts one transistor a finger: 661 in the core against 66 in the schematic. The receiver's s11 run at ss_cold on that netlist had used 3.5 CPU minutes when it was stopped, against about 1 minute for the whole run on the schematic. `netlist/merge_fingers.py` merges the fingers that share every net, width and length back into one multi-finger device with the junctions drawn on each net, and keeps every capacitor, so the core has 75 transistors (the extra ones are the dummies). The receiver's trim transient at ss_cold then costs 22 % more than on the schematic (62 s against 51 s for 0.4 us, run by hand), of which 10 % is more time points and the rest each point's cost. Removing every coupling capacitor moved it by less than 1 %.
- With one instance a finger the transconductor drew 4 % less current at ss_cold and 2 % more at ff_hot than the schematic, and splitting the schematic's MN and MP into 5 um instances gave the same shift, because the kit's corner terms follow each instance's width. The merged netlist writes the devices as the schematic does, which removes the shift.
- The RF node carries 2.02 to 2.06 pF with the pad on the extracted core (core_nodes bench), against the plan's 1.8 pF and 1.61 pF on the schematic with its wire-load estimate. The bottom plates of the coupling capacitors put 155 and 159 fF on the two gate nodes, which the 15 pF capacitors pass to the RF node nearly whole, and the rf wiring adds about 0.1 pF, half of it the coupling between each main switch's own source and drain strips. S11 holds at every corner, so the miss is listed in `signoff/pending` and not yet mended. Smaller coupling capacitors would cut both parts but lose gm in the gate divider.
- Magic also puts about 55 fF across every 25 um MIM unit (4.6 % of each capacitor), from the metal4 contact over the bottom plate, which the plate itself shields. It is kept, because the simulated netlist is Magic's.
- The kit's generator draws a res_high_po body 0.16 um shorter than its L, so RP at L = 0.5 um broke the 0.35 um minimum in Magic's rules (KLayout's deck passes it). RP is now 0.51 um in the schematic and the layout.
- `port make` refuses a label when another label lies under the box, and the supply labels first covered whole straps with other pins on them. Every port label now covers only one end of its metal.
- Metal3 wider than 3 um needs 0.4 um to other metal3, and a MIM 1.34 um to unrelated metal3 (Magic) or 1.2 um from its bottom plate (KLayout). The gm_out bus and the channel tracks above CP were moved back accordingly.
- The first vss link between the switches and the transconductor crossed its vdd strap on metal2 and touched its own metal2, and LVS reported vdd shorted to vss. vss now meets the foot of the transconductor's metal2 vss rail at its east edge.
- The switch row's tap rows stopped 0.04 um short of the vss columns, so the switches' bodies sat on a net of their own until LVS found it.
- At L = 0.15 um the generator alternates a multi-finger device's gate contacts between top and bottom. The injector's switch pairs, enables and gates need them on one side, so they are drawn with the generator's min_allc 0 and min_effl 0.31 options (0.6 um pitch).
- Wire resistance is not extracted. By hand, an auxiliary baseband track adds up to 3.2 ohm to its farthest segment (the switch is 3.1 ohm), a main track up to 6.4 ohm, the rf bus up to 2.3 ohm and the gm_out bus 0.5 ohm.

## Benches

- The first trim deck left the antenna port floating, so the RF node saw no 50 ohm. Every test-response deck now drives the antenna port, and a run fails on a singular-matrix warning.
- Trapezoidal integration at reltol 2e-3, the first cut's setting, read the test levels of the low-noise receiver up to 21 mV from a reltol 1e-4 run at tt, in slow bumps that the baseband's own settling holds for 200 ns, and the ideal-source residual at -16.7 dB where the injector's read -34 dB. On the settling schedule at tt (3.54 us):

| Setting | Largest level error | CPU minutes |
|---|---|---|
| trapezoidal, reltol 2e-3 | 21.4 mV | 2.6 |
| trapezoidal, reltol 1e-3 | 9.0 mV | 5.1 |
| trapezoidal, reltol 5e-4 | 6.8 mV | 6.7 |
| gear, reltol 2e-3 | 5.6 mV | 5.9 |
| trapezoidal, reltol 2e-3, trtol 1 | 1.8 mV | 8.7 |
| gear, reltol 1e-3 | 1.4 mV | 9.2 |
| gear, reltol 2e-3, trtol 1 | 0.4 mV | 15.4 |

  Every receiver transient now runs with gear integration at reltol 1e-3 and a 100 ps step limit. The settling bench, which judges levels to 1 % (under a millivolt), also sets trtol = 1.
- At the first cut's setting the transconductor's block decks under a blocker read from +4.7 to -19 dB for the same tone, so blocker runs need the same care.
- The first cut's receiver found no operating point by Newton, gmin or source stepping at ss_cold, even with the comparator and the CDS sampler taken out, and fell back to a transient operating point in the s11 deck. The low-noise receiver converges by gmin stepping at ss_cold and ff_hot, and every run now fails on a transient operating point, plain decks through their post script.
- On the trim schedule at tt (1.18 us, gear at reltol 1e-3) the KLU solver took 179 s against 212 s for the default solver, with the same 54,700 time points, and moved no test level by more than 1.3 mV. A 200 ps step limit saved nothing (the LO edges set the step, about 31 ps on average, and a third of the steps are rejected), and looser abstol and vntol saved 3 %. Every receiver transient uses KLU; the convergence record holds its figures against reltol 1e-4.
- The clean-clone run of 20 December took 69.6 minutes on 8 cores and 454 CPU minutes, against the plan's 65 minutes and 500 CPU minutes. Putting the selfcal bench first in the configuration did not move it forward, because signoff starts the runs in the order of the rows. The last selfcal run (ff_hot, 30 minutes) started 41 minutes in, once a noise or blocker run ended, and ran alone for its last 10 minutes. The clean-clone run of f28522c on 21 December, with the class-AB stages and the longer blocker bench, took 61.0 minutes and about 373 CPU minutes on the same machine. Its gain, residual and noise runs were 1.4 to 1.9 times faster than before, which we have not traced, and its last selfcal run started 29 minutes in.
- ngspice lowers trtol from 7 to 1 in any deck with an XSPICE device. The selfcal deck sets xtrtol = 7.
- LO pulses made eight breakpoints in every LO cycle, and the clock four. The bench LO and clock are tanh-shaped pulses with about 50 ps edges, which have no breakpoints.
- With two LO phases at half swing at t = 0 the operating point left the transconductor output at 0.36 V. lo0 is centred on t = 0, so the operating point sees the static LO state.
- The noise bench first returned its terminations to VCM, then a 30 kohm node, and read 16 mS instead of 45 mS. Its terminations return to a buffered copy of VCM.
- `signoff sim` starts the ten mismatch samples of a row at once unless `--samples 0` is given, and two runs of one bench need their own `--out`.
- ngspice lower-cases the file name in the d_cosim model line, so the benches copy the built controller beside the deck under a lower-case name.
- The crossed-corner record of the class-AB stages (commit f28522c) failed at ff_hot with the resistors and capacitors high. The loops bench read the auxiliary TIA's differential loop, with the LO static, at -179 deg and 76 dB at 100 Hz, which would be positive feedback. The circuit is not unstable. A 1 us pulse of 20 uA into the two outputs of that TIA, in a transient from the same operating point, settled with no growth over 20 us. With lo0 high only one of the TIA's inputs reaches gm_out, which the transconductor's bias loop holds, while the other floats on its 330 pF. The two outputs then see different sources, the differential and common-mode loops couple, and the antiphase reading of Tian's probe is no loop gain. It sat near a pole of Tian's formula, where the current run's probe current is within 0.03 % of the injected 1 A, and the class-AB stage's output resistance moved it across. The bench now forms the 2 x 2 return-ratio matrix from the four probe runs (antiphase and in-phase, voltage and current) and reads the differential and common-mode loops as its two eigenvalues. In the 36 symmetric states of two runs (ff_hot, and ff_hot with the passives high) both loops equal the old readings within 0.02 deg, and in the other four, where an I-path TIA has its switch on, they move by up to 0.3 deg. At the failing state they give 82.5 and 69.0 deg (loops bench at ff_hot with the passives high, schematic, commit 3e77fca).

## First cut

- A plain lvt pair with a common-source second stage gave 35 dB into 1 kohm, so the first OTA had a folded-cascode first stage. Its sinks (W = 60 um, L = 1 um) gave more output noise than the input pair, half of it flicker at 1 MHz, and only 200 uA of its 1.5 mA reached the pair. With the auxiliary TIA's 0.56 nF input capacitance making its noise gain about 7, the estimate read 18.9 dB at tt.
- The first cut's main TIA latched at its top rail at ss_cold through positive common-mode feedback once the pair turned off. Tail-dump devices at 0.45 VDD catch the pair, in the new OTAs too.
- The first injector's sink came out 46 % stronger than its source, because the sink's reference mirror bypassed the always-on copy of the enable switch. Both reference mirrors sit behind one copy now, and the polarity exchanges source and sink on the same side, so what remains is a constant current that the CDS removes.
- An lvt comparator pair of 8 x 0.5 um had about 13 mV offset sigma. It is 48 um2. With a strong tail the offset stayed near 7 mV, because the reset transistors were still on while the tail turned on. The tail gate is delayed by two inverters and the resets are 1 x 0.5 um, which gives 2.5 mV sigma.
- The first blocker runs read 0.74 dB at tt at reltol 2e-3 and 1.10 dB at the defaults, and a rise of 1.4 dB at ss_cold and 6.4 dB at ff_hot. None of the first cut's transient figures was converged (Benches above).
