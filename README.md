# baofrontend

baofrontend is the receive front end of a sub-GHz ISM radio SoC on SKY130: a frequency-translational noise-cancelling receiver (FTNC) for 433.92 MHz that trims its own cancellation at start-up. A mixer-first main path gives the 50 ohm match. An auxiliary class-AB transconductor senses the RF node and drives its own passive mixer, and the two paths are recombined at baseband with the weight that cancels the main path's noise (Murphy, Noise in Large-Signal, Time-Varying RF CMOS Circuits, chapters 2 and 3). At start-up a test current injected across the main path's input resistors, a CDS sampler, a StrongARM comparator and a successive-approximation controller find that weight.

```
                 lo0 lo90 lo180 lo270 (25 %, from the SoC)
 rf --+-- mixer_quad (4 x 84 um nfet_01v8) --x-- Rt --g-- main TIA I,Q (ota_main) ---------+
      |            test_injector: floating current across Rt (I)                           +-- summer I (ota_summer, weight_dac) -- out_i -- cds_sampler + strongarm -- cmp
      +=|C|= gm_classab ===== mixer_quad_aux (4 x 540 um nfet_01v8) -- aux TIA I,Q (ota_aux) -+   code[5:0], phase[1:0], aux_en
      |      split gates, gm held by a constant-gm reference, output held at VCM           +-- summer Q -- out_q
 rf_core (drawn in Magic, extracted): gm_classab, mixer_quad, mixer_quad_aux and test_injector
 bias: VCM = VDD/3 from a divider of like resistors, every bias current mirrored from the 20 uA ibias
 ftnc_cal (SystemVerilog): clk, rst_n, start, cmp -> code[5:0], test_en, test_pol, track, strobe, done
```

## Results

Figures are from one `.ci/run` on a clean clone of commit 66d5dd3 on 21 December 2026 (`signoff run` on `signoff/ftnc_rx.toml` and `signoff/rf_core.toml`, both SIGNOFF OPEN with every open item listed). The RF core is drawn and every receiver bench simulates its extraction (capacitance only, each device's fingers merged); the other blocks are schematics. The schematic column is the clean-clone run of f28522c, with the core on its schematic and estimated wire loads. The noise figure is an estimate from .noise of the baseband and the switch resistance through the four-phase noise-folding expression (Murphy, sections 3.5.4 and 3.7), with the cancellation of each kind of series source read from a transistor transient at the trimmed code.

| Row | Limit | tt | ss_cold | ff_hot | Schematic (tt, ss_cold, ff_hot) | Status |
|---|---|---|---|---|---|---|
| conversion gain at 2 MHz (dB) | at least 26 | 36.5 | 36.3 | 36.1 | 36.2, 35.8, 35.9 | met with the extracted core |
| S11, 400 to 470 MHz (dB) | at most -8 | -11.8 | -10.2 | -12.0 | -12.2, -10.3, -13.4 | met with the extracted core |
| test residual at the trimmed code (dB) | at most -20 | below -34 (code 40) | below -34 (code 48) | below -34 (code 35) | below -34 (code 36), below -34 (code 42), below -34 (code 32) | met at the two-point trim's code; the rows ask for the model's search, which is pending |
| test residual, ten mismatch samples at tt (dB) | at most -20 | -28.8 worst | | | -37.9 | as above |
| estimated noise figure at 1 MHz (dB) | at most 5 | 3.94 | 3.81 | 4.07 | 3.84, 3.71, 3.96 | met; the stretch of 3.5 dB at tt is missed |
| gain drop with a -10 dBm blocker 20 MHz away (dB) | at most 1 | 0.00 | -0.17 | 0.21 | 0.01, -0.21, 0.22 | met with the extracted core; read over 1.5 to 2.5 us, once the transconductor's bias has recovered (a negative drop is a rise of the gain) |
| supply power (mW) | at most 35 | 30.0 | | | 30.0 | met, and inside the plan's 32 mW |
| self-calibration from reset, residual at the loop's code (dB) | at most -20 | below -34 (code 39) | below -34 (code 46) | below -34 (code 34) | below -34 (code 37), below -34 (code 42), below -34 (code 30) | met; done rises 8.94 us after reset |
| phase margin, worst differential loop (deg) | at least 55 | 65.2 | 65.5 | 59.4 | 68.1, 78.1, 59.4 | met |
| phase margin, worst common-mode or bias loop (deg) | at least 45 | 64.7 | 59.6 | 65.1 | 64.7, 58.5, 65.4 | met |
| VCM after 2 us and 50 us ramps (V) | 0.45 to 0.8 | 0.600 | 0.570 | 0.630 | 0.600, 0.570, 0.630 | met |
| common-mode error after the ramps (mV) | at most 30 | 5.3 | 13.3 | 3.0 | 5.3, 13.3, 3.0 | met |

The extracted core moves the trimmed code up by three to six codes (40, 48 and 35 against 36, 42 and 32), so the auxiliary path needs more weight. Its gm_out node carries 0.69 pF of wiring against the 50 fF estimate, which we suspect, but have not traced. Near the null the benches' 100 ps step limit leaves an error of up to 2 % of the disabled response on the response at the code (convergence record), so a residual below -34 dB is not resolved. The worst mismatch sample reads -28.8 dB against -37.9 dB.

The project adds rows of its own, all met in the same run:

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| ideal series test voltage at the trimmed code, ten samples at tt (dB) | at most -20 | -31.9 worst | | |
| input impedance at 400, 435.92, 439.92 and 470 MHz (ohm) | 35 to 90 | 49.6 to 63.0 | 58.6 to 70.6 | 45.2 to 59.4 |
| settling of every test level to 1 % of its step (ns) | at most 295 | 252 | 272 | 220 |
| largest weight step (% of the weight) | at most 3 | 2.45 | 2.43 | 2.45 |
| trimmed code (null window) | 8 to 55 | 40; samples 38 to 46 | 48 | 35 |

The whole `.ci/run` took 84.0 minutes on 8 cores and 530 CPU minutes, of which the receiver's spec check took 80.6 minutes and the drawn core's configuration about one minute. A second clean-clone run, of 41c47ad (this README, `signoff/pending` and the core's port labelling, whose extraction is the same byte for byte), gave the same figures in 83.1 minutes and 551 CPU minutes. That is inside the plan's 600 CPU minutes but over its 80 minutes, and it is listed in `signoff/pending` (Benches, below). What else is open is listed there too: the model and its search, the controller's bench and flow, two planted faults, the datasheet, and the RF node's capacitance.

### Drawn core

The RF core (`layout/rf_core.tcl`, picture in `doc/rf_core_layout.png`, made by `make layout-png`) is 218 by 264 um, 57,639 um2. Its own configuration, `signoff/rf_core.toml`, found zero DRC errors in KLayout's deck and in Magic's full rules and an LVS match in the same run, and the planted missing via in a main switch's baseband connection failed its LVS (13 s). The design notes (Layout) describe the floorplan.

| Figure (extracted core, core alone) | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| S11 of the core alone, 400 to 470 MHz (dB) | at most -8 | -14.9 | -13.3 | -14.4 |
| RF node with the pad, lo0 high (pF) | plan: at most 1.8 | 2.04 | 2.06 | 2.02 |
| LO line, each phase, switches on / off (fF) | | 1017 / 633 | 1006 / 628 | 1029 / 643 |

The four LO lines agree within 0.1 %. The RF node misses the plan's 1.8 pF (1.61 pF on the schematic) and is listed in `signoff/pending`: the bottom plates of the transconductor's coupling capacitors put about 0.3 pF on its gate nodes, which reach the RF node through the 15 pF capacitors (design notes, Layout). Magic's extraction holds 5.42 pF of wiring capacitance in all.

### Noise

The estimate divides the noise at out_i into shares of the noise factor. At tt the antenna's own noise, with what folds from the LO harmonics, is 1.23 of the factor of 2.48; the transconductor adds 0.73, the auxiliary TIA 0.19, the summer 0.13, the main TIA's Rf 0.12 and its OTA 0.04, and the switches 0.02. At ff_hot, the worst corner (4.07 dB), the transconductor adds 0.71, the auxiliary TIA 0.23, the summer 0.16, the main TIA's Rf 0.14 and its OTA 0.04. The mixer-first path alone gives 7.00 dB at tt.

The auxiliary path's phase is trimmed with phase[1:0], and the receiver uses phase code 0. At the trimmed code a baseband series source at 1 MHz is cancelled by 27.5, 25.7 and 27.6 dB at tt, ss_cold and ff_hot, with the paths 2.4, 2.5 and 2.4 deg apart. Phase codes 1 to 3 cancel 23.3 to 27.1 dB at tt and change the noise figure by -0.005 to +0.05 dB, so code 0 is kept. An RF series source (the switches' noise) cancels only 6.4 dB at phase code 0, because the RF node's capacitance turns the auxiliary path against the 50 ohm source (design notes, Noise estimate).

### Power

The power bench counts each block at tt while receiving: the RF core (transconductor and injector) 6.51 mW, the main TIAs 9.58 mW, the auxiliary TIAs 7.33 mW, the summers 6.51 mW, the bias and comparator together 0.03 mW, in all 30.0 mW. Every OTA's output stage is class AB, with its pull-up's gate coupled to the first stage's output, so it can source more than its rest current under a blocker (design notes, Power).

### Records

Four records are made outside CI by make targets. They were made before the core was drawn, on the schematic with estimated wire loads, and have not been repeated on the extracted core; their configurations now take the core's flat schematic, without the wire-load estimates.

| Record | Result |
|---|---|
| `make convergence` (doc/convergence.md) | at tt, the trim's code and both responses, the residual, the conversion gain and the blocker drop at the CI setting and at reltol 1e-4 agree within 2 % (0.2 dB, one code); every figure agrees. The two trims round to codes 36 and 37 (nulls at 36.45 and 36.75), so the response at the code is compared at code 37, moved along the CI setting's own trim line |
| `make crossed` (doc/crossed.md) | each block's shortest bench at ss_cold with 1.89 V, ff_hot with 1.71 V, ss_cold with the resistors and capacitors low and ff_hot with them high; every bench ran and no row was missed (commit 3e77fca); the worst differential loop keeps 58.5 deg and the worst common-mode or bias loop 57.1 deg |
| `make loop_steps` (doc/loop_steps.md) | each TIA and the summer stepped with the LO running at tt and ff_hot; at most 2.95 % overshoot and no ringing |
| `make blocker_drift` (figures in the design notes) | the blocker bench's tones held for 5 us at its 25 ps step limit, the drop read in 1 us windows every 0.5 us; from 1.4 us on it stays within -0.06 to 0.00 dB at tt, -0.29 to -0.15 dB at ss_cold and 0.13 to 0.23 dB at ff_hot (commit b46f289) |

## Use

| Pin | Direction | Function |
|---|---|---|
| rf | in | RF input, DC-coupled inside the IP; AC-couple it outside (the benches use 100 pF) |
| lo0, lo90, lo180, lo270 | in | 25 % LO phases at 433.92 MHz, 0 to VDD |
| out_ip, out_in, out_qp, out_qn | out | differential I and Q baseband, common mode VDD/3 |
| code5 .. code0 | in | auxiliary weight, from the controller |
| phase1, phase0 | in | static phase correction of the auxiliary path, 0 for none |
| aux_en | in | low disables the auxiliary path (mixer-first mode) |
| test_en, test_pol | in | test current on and its polarity, from the controller |
| track, strobe | in | CDS track and comparator strobe, from the controller |
| cmp | out | comparator decision |
| ibias | in | 20 uA reference current into the pin |
| vdd, vss | supply | 1.71 to 1.89 V |

The controller `ftnc_cal` runs on clk at 13.56 MHz (LO/32). After a rising edge of start it toggles the test current for 16 cycles, then decides bit 5 down to bit 0, each from two strobes with the polarity order reversed. It raises done about 8.95 us after reset is released (selfcal bench at tt) and holds the code.

Two rules bind the SoC during calibration:

- The LO must run before start, because the RF node and the loops settle during the warm-up only.
- From start until done the RF input must see a signal-free 50 ohm termination. A signal at the antenna adds to the CDS difference, and a bit decided wrongly is never revisited.

## Commands

The kit is sky130A under `PDK_ROOT` (default /opt/pdk). The project needs ngspice 45 (with XSPICE and the Icarus co-simulation library), xschem, Magic, KLayout and Netgen, Icarus Verilog, GNU make, Python 3 with numpy, and `signoff`, the sign-off tool. Only the last line `SIGNOFF PASS` of `signoff run` is signed off; `SIGNOFF OPEN` means that every miss is listed in `signoff/pending`. The records' plot also needs matplotlib, which `make loop_steps` installs.

| Command | What it does |
|---|---|
| `make demo` | builds everything and runs the receiver's main job at typical: the self-calibration from reset (code and residual) and a received tone (gain) |
| `make test` | builds everything, runs the unit tests and the calibration-loop test, prints `signoff/pending` and runs `signoff run` on every configuration in `signoff/`; this is what `.ci/run` calls |
| `make convergence` | the convergence record |
| `make crossed` | the crossed-corner record |
| `make loop_steps` | the record of each loop's steps with the LO running |
| `make blocker_drift` | the blocker's tones held for 5 us at tt, ss_cold and ff_hot |
| `make layout` | draws the RF core in Magic (`layout/rf_core.tcl`) into `build/gds/rf_core.gds` |
| `make layout-png` | draws `doc/rf_core_layout.png` from that GDS with KLayout (`layout/render.py`) |

`make` alone netlists the xschem cells into `build/cells/` (with the RF core flattened by `netlist/flatten.py`, its nets named as its extraction names them), draws the core, extracts it through `signoff extract` and merges each device's fingers (`netlist/merge_fingers.py`) into `build/extracted/`, and compiles the controller for ngspice into `build/rtl/`.

## Benches

Every bench feeds the RF pin from a 50 ohm source through a 100 pF block and 0.3 pF of pad, drives the LO through 20 ohm with about 50 ps edges, and loads the outputs with 0.5 pF. The command benches that need the operating code first run the two-point transistor trim, the test response at codes 0 and 63 in one 1.18 us transient, interpolated; it stands in for the model's search until the model is built. Every receiver transient runs with gear integration at reltol 1e-3, the KLU solver and a 100 ps step limit. The settling bench also sets trtol = 1, and the blocker bench steps at 25 ps, because at 100 ps the blocker's swing left an error that moved its reading by up to 0.4 dB (design notes, Benches and Blocker).

The minutes are each run's wall time in the clean-clone run above, with eight runs at a time on 8 cores and one thread a run, so they are close to its CPU minutes.

| Bench | Kind | Simulated | Rows | Minutes a run |
|---|---|---|---|---|
| gain | command: trim, then a tone | 2.58 us | conversion_gain | 7.1 to 7.5 |
| s11 | deck and post script: four tones at once, trapezoidal at reltol 2e-3 | 1.4 us | s11, input_impedance_low, input_impedance_high | 1.6 to 1.8 |
| residual | command: trim, then the test response with aux_en low and at the code for the injector and an ideal series source | 3.54 us | test_residual, test_residual_mismatch, noise_null_mismatch, null_window, null_window_mismatch | 9.6 to 12.6 (13 runs) |
| noise | command: trim, transconductor and switch .noise, baseband .noise, five states of series sources | 7.68 us | noise_figure, noise_figure_stretch | 22.6 to 23.8 |
| blocker | command: trim, a clean tone, then the tone with the blocker above and below the LO, at a 25 ps step limit | 7.58 us | blocker_gain_drop | 28.4 to 28.9 |
| power | command: while receiving | 0.6 us | supply_power | 1.4 (tt only) |
| selfcal | command: from reset with the controller through d_cosim, then the residual at its code | 10.6 us | self_calibration_typical, self_calibration | 34.6 to 38.1 |
| loops | command: Tian's probe in every loop, LO static and LO low; a two-line loop is read as the two eigenvalues of its return-ratio matrix | AC | seven phase-margin rows | 0.8 to 0.9 |
| powerup | deck: 2 us and 50 us ramps with the LO static | 72 us | powerup_vcm, powerup_common_mode | 0.7 |
| settling | command: twelve test levels across codes 0, 63 and 16 | 3.54 us | level_settling | 26.7 to 27.7 |
| weight_dac | deck: operating points of the DAC into the summer | DC | weight_step | 0.1 to 0.2 |
| core_s11 (rf_core) | deck and post script: the extracted core alone, its main baseband nodes on Rt into a held VCM and its auxiliary ones on 330 pF, four tones | 1.4 us | core_s11 | under 0.5 |
| core_nodes (rf_core) | deck: AC at 433.92 MHz into the RF pin and each LO line | AC | rf_node_capacitance | under 0.2 |

signoff starts the runs in the order of the rows. The selfcal runs start after the residual's thirteen, the first two 24 and 25 minutes in, and the last one (ff_hot) only 42 minutes in, when the first noise run ends; it ends the run 80.4 minutes in. The settling runs, whose row is the project's own and so comes last, start 45 to 50 minutes in and end at 72 to 78 minutes. The planted fault reruns the loops bench at each corner (67 s). Against the clean-clone run of f28522c, with the core on its schematic (61.0 minutes in all, about 373 CPU minutes), each run took 20 to 47 % longer. A trim transient at ss_cold, run by hand on an idle machine, took 22 % more CPU time on the extracted core (design notes, Layout), and the rest we have not traced. The plan's 80 minutes are missed by 4.0, which is listed in `signoff/pending`.

## Files

| Folder | Contents |
|---|---|
| cells/ | xschem leaf cells |
| netlist/ | SPICE levels: rf_core, tia_main, tia_aux, summer, ftnc_rx, and the scripts that flatten the core and merge its extracted fingers |
| layout/ | the Magic script of the RF core, its extraction settings and the layout picture's generator |
| rtl/ | the calibration controller |
| benches/ | decks, command benches and their measurement code |
| signoff/ | the receiver's and the drawn core's configurations, the locked limits and the pending list |
| records/ | the records' generator and configurations |
| tests/ | unit tests, test cases and planted faults |
| doc/ | design review, design notes and the records |
