# Design notes

Each note is a failure that a simulation showed on the way, with its cause and the fix that the design now carries. Figures are from the schematic.

## Bias and transconductor

- The transconductor output sat at 0.67 V at tt and 0.85 V at ff_hot, with the bias loop at the end of its range. The pfet replica runs at about 0.9 V Vsd against 1.2 V for the main pfet, so at L = 0.15 um the mirror ratio came out near 1:30 instead of 1:20, and the fixed 75 % share of the pfet current was too large. We cut the fixed share (MNF W = 1.5 um) and widened the share that the loop controls (MNC W = 10 um, L = 1 um).
- The loop amplifier gave 9 mV of offset in a mismatch sample. A pair of W = 2 um, L = 4 um brings it to 5.3 mV for one degree less phase margin.

## Injector

- The sink came out 46 % stronger than the source. The sink's reference mirror bypassed the always-on copy of the enable switch, which drops 40 mV. Both reference mirrors now sit behind one copy of double width, at L = 1 um, and the source-sink difference fell from 60 to 30 uA at tt.
- The difference that remains (8 to 47 uA over corners and two mismatch samples) is harmless because the polarity exchanges source and sink between g and x on the same side. It is a constant common-mode current into the main TIA, which moves by less than 0.4 uA when test_pol flips, so the CDS removes it.

## OTA, TIAs and summer

- A plain lvt pair with a common-source second stage gave 35 dB into 1 kohm, because gm/gds of pfet_01v8_lvt is about 20 at L = 0.5 um. The first stage is now a folded cascode.
- The main TIA latched at its top rail at ss_cold through positive common-mode feedback once the input pair turned off. Two tail-dump transistors with their gates at 0.45 VDD now catch the pair before it turns off.
- The output common mode was 35 to 60 mV off, because the CMFB carried every mirror error. A 1/10 replica now supplies 80 % of the fold current and the resistive sense only 20 %, with identical mirror fingers. A replica with different finger widths was 10 % off.
- The cascoded replica diode could start dead. Its currents are now injected at the top of the cascode.
- The auxiliary TIA's common-mode margin was 44 deg with 30 % CMFB authority. At 20 % it is 57 deg.
- The auxiliary TIA's differential margin was 52 deg, because 1.1 nF per side puts the crossover close to the zero of Cf. A 5 ohm resistor between the input capacitors and the OTA adds a zero near 30 MHz and gives 68 deg.
- The summer's differential margin was 45 to 48 deg at ss_cold, because Csf takes the high-frequency feedback factor to one. 330 ohm in series with Csf holds it below one.

## Comparator and CDS

- An lvt input pair of 8 x 0.5 um had about 13 mV offset sigma, because pfet_01v8_lvt matches about twice as badly as pfet_01v8. The pair is now 48 um2.
- A pfet_01v8 pair matched better but made no decision within 20 ns at ss_cold, because at a 0.6 V input common mode it has no overdrive. The pair is lvt again.
- With a strong tail the offset sigma stayed near 7 mV. The small reset transistors were still on while the tail turned on, so their mismatch decided which side was released first. The tail gate is now delayed by two inverters and the resets are 1 x 0.5 um, which gives 2.5 mV sigma.

## Calibration loop

- The first self-calibration at tt to finish (selfcal bench of 20 December) ended with done high at 8.96 us and code 0. The test response at out_i rises with the code (test_pol high minus low: -190.7 mV at code 0, +126.3 mV at code 63), while the controller, like the behavioural plant of its loop test, clears a bit when the response at high polarity lies below the low level, which it takes as a code above the null. Every trial was cleared. The CDS sampler now takes out_in on its positive input and out_ip on its negative one, which gives the controller the sense that its loop test checks.

- At ff_hot the loop ends far from the two-point trim's code 51: code 54 (-21.4 dB) with a pulse clock in the clean-clone run, and code 60 (-19.6 dB, over the limit) with the tanh clock (selfcal bench of 20 December). At ff_hot the test response at code 63 is only 40 mV (126 mV at tt), so a code step moves it by about 3.5 mV, and the decisions of the lower bits lie within the error that the clock's phase alone changes. The row self_calibration is open at ff_hot; the cause is not traced to the sampler, the comparator or the settling of the levels.

## Blocker

- The blocker bench read a drop of 0.74 dB at tt in the sign-off run of 20 December (reltol 2e-3, a 100 ps limit, 0.4 us of settling before a 1 us window), against 1.10 dB in the run of 19 December (default tolerances, a 50 ps limit, 0.6 us of settling). The row is met only in the faster setting, 0.26 dB inside its limit, and the difference between the two runs is not traced.
- The blocker raises the 2 MHz output instead of lowering it at ss_cold (by 1.4 dB above the LO and 1.3 dB below) and at ff_hot (by 6.4 dB above the LO). The row reads the worse side, and its cause is not traced. The transconductor output swings 98 to 104 mV at ss_cold, against the plan's 60 mV (47 to 49 mV at tt, 27 to 28 mV at ff_hot).

## Noise

- The noise estimate reads about 19 dB at tt, against the specification's 5 dB, with the mixer-first estimate at about 24 dB. The baseband .noise shows the cause: the folded-cascode sinks of the OTA (XM3, XM4, W = 60 um, L = 1 um) give more output noise than the input pair, half of it flicker at 1 MHz. The auxiliary TIA adds to it, because its input capacitors (0.5 nF differential and 100 pF to ground per side) lower the impedance at its input to about 150 ohm at 1 MHz, which raises the OTA's noise gain to about 7. Both are open. The OTA needs sinks with far less transconductance (longer, degenerated), and the auxiliary OTA an input noise near 1 nV/sqrt(Hz).

## Benches

- The first trim deck left the antenna port floating. ngspice warned of a singular matrix at node ant, the RF node saw no 50 ohm, and the test response grew with the weight instead of nulling. Every test-response deck now drives the antenna port, and the runner fails a run on a singular-matrix warning.
- With trtol = 20 and a 200 ps step limit the conversion gain at code 39 read 26.9 dB, against 29.7 dB with the defaults and a 100 ps limit, and 30.04 dB with 50 ps and 25 ps. Every receiver transient then used the default tolerances and a 50 ps step limit.
- LO pulses made eight breakpoints in every LO cycle, and the simulator restarted with small steps at each. The bench LO is a tanh-shaped 25 % pulse with about 50 ps edges, which has no breakpoints and needs about half the time points.
- With the LO phases placed so that two of them stood at half swing at t = 0, the operating point left the transconductor output at 0.36 V. Its bias loop took about 3 us to bring it back to 0.61 V, and the test response drifted through the first levels of every transient (the residual at the trimmed code read -17 dB at tt). lo0 is now centred on t = 0, so the operating point sees the static LO state, and the output starts within 20 mV of its final value.
- The noise bench first returned its terminations to VCM, which is a 30 kohm node. Its AC voltage made the transconductance read 16 mS instead of 45 mS. The bench terminations now return to a buffered copy of VCM, and the AC shorts to ground.
- The sign-off run of the first cut did not finish within CI's two hours. The receiver has about 490 MOSFETs, each with the kit's body-resistor network (2889 circuit equations), and a transient took about 4 ms an iteration and 100,000 iterations a microsecond at the 50 ps limit; the benches simulated about 33 us a corner and 7.1 us a mismatch sample, and the selfcal run at tt had not finished after 52 minutes. Three fixes, each checked at tt on the two-point trim (trim decks of 19 and 20 December, codes 0 and 63 in one transient):
  - The time step is set by the truncation error, not by the step limit: 100 ps instead of 50 ps saved only 21 % of the iterations, and 200 ps none. reltol = 2e-3 halved them, and with a 100 ps limit it gave the same code (37) and responses within 4 % of the defaults at 50 ps (-193.1 and 138.6 mV against -193.3 and 132.8 mV), in 43 % of the CPU time. trtol = 14 moved the code to 40, a 200 ps limit to 39, and gear integration doubled the iterations. Every receiver transient now runs with reltol = 2e-3 and a 100 ps limit.
  - ngspice lowers trtol from 7 to 1 in any deck that holds an XSPICE device, even an adc_bridge on a DC node, and prints 'Reducing trtol to 1 for xspice 'A' devices'. The median step of the receiver fell from 44 ps to 8 ps. The selfcal deck sets xtrtol = 7, which gave 1502 time points in 80 ns against 1579 with no XSPICE device and 4088 without it.
  - Each state of a test-response transient was one settling level and three read levels. The settling level is now read too: at tt it moved the responses at codes 0 and 63 by 1.2 % and 0.9 %, so the trim is 6 levels (1.77 us) instead of 8.
  - Reading codes 0 and 63 over two levels each, with the code switched at 590 ns, gave code 40 and a residual of -25.8 dB at tt (residual bench of 20 December): the response at code 63 read 105.8 mV, against 126.3 mV with the switch at 885 ns and 131.6 mV with it at 1180 ns. The auxiliary path's response still grows for about a microsecond after the LO starts; its cause is not traced to a block yet. A state that holds the auxiliary response now comes late in a transient and takes three levels. The residual reads the disabled state first, over two levels (the main path alone, about 330 mV), and the code after it, so a residual transient is 5 levels.
- With xtrtol = 7 the selfcal deck still took 61,000 iterations a simulated microsecond against 41,000 for a test-response deck, and selfcal runs of about an hour set the end of the sign-off run. The clock was a pulse source, with four breakpoints in every cycle. A tanh-shaped clock with about 50 ps edges, like the LO, cut the iterations by 21 % (0.6 us from reset at tt), and the calibration transient now stops at 9.1 us instead of 9.4 us, since done rises at about 8.95 us.
- The powerup deck took 11 to 14 minutes a corner in the sign-off run, because its print step of 1 ns also limited the time step over 62 us. With a 5 ns limit it gave the same VCM (0.6463 V) and largest common-mode error (11.80 mV) at ss_cold in 2.4 minutes.
- ngspice lower-cases the file name in the d_cosim model line, so a project path with capitals broke the controller. The benches copy the built controller beside the deck under a lower-case name.
- ngspice's `compose ... values` misread values with a suffix such as 50m, so the calibration-loop bench prints the plant's measured null and offset instead of the set ones.
