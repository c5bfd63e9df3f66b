# baofrontend

baofrontend is the receive front end of a sub-GHz ISM radio SoC on SKY130: a frequency-translational noise-cancelling receiver (FTNC) for 433.92 MHz that trims its own cancellation at start-up. A mixer-first main path gives the 50 ohm match. An auxiliary class-AB transconductor senses the RF node and drives its own passive mixer, and the two paths are recombined at baseband with the weight that cancels the main path's noise (Murphy, Noise in Large-Signal, Time-Varying RF CMOS Circuits, chapters 2 and 3). At start-up a test current injected across the main path's input resistors, a CDS sampler, a StrongARM comparator and a successive-approximation controller find that weight.

```
                 lo0 lo90 lo180 lo270 (25 %, from the SoC)
 rf --+-- mixer_quad (4 x 84 um nfet_01v8) --x-- Rt --g-- main TIA I,Q (ota_main) ---------+
      |            test_injector: floating current across Rt (I)                           +-- summer I (ota_summer, weight_dac) -- out_i -- cds_sampler + strongarm -- cmp
      +=|C|= gm_classab ===== mixer_quad_aux (4 x 540 um nfet_01v8) -- aux TIA I,Q (ota_aux) -+   code[5:0], phase[1:0], aux_en
      |      split gates, gm held by a constant-gm reference, output held at VCM           +-- summer Q -- out_q
 bias: VCM = VDD/3 from a divider of like resistors, every bias current mirrored from the 20 uA ibias
 ftnc_cal (SystemVerilog): clk, rst_n, start, cmp -> code[5:0], test_en, test_pol, track, strobe, done
```

## Results

Figures are from one `.ci/run` on a clean clone of commit a51db84 on 20 December 2026 (`signoff run signoff/ftnc_rx.toml`, SIGNOFF OPEN, every open item listed), on the schematic with estimated wire loads; the RF core is not drawn yet. The noise figure is an estimate from .noise of the baseband and the switch resistance through the four-phase noise-folding expression (Murphy, sections 3.5.4 and 3.7), with the cancellation of each kind of series source read from a transistor transient at the trimmed code.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| conversion gain at 2 MHz (dB) | at least 26 | 36.2 | 36.0 | 35.8 | met |
| S11, 400 to 470 MHz (dB) | at most -8 | -12.5 | -10.6 | -13.7 | met |
| test residual at the trimmed code (dB) | at most -20 | -42.4 (code 37) | -41.2 (code 43) | -73.2 (code 31) | met at the two-point trim's code; the rows ask for the model's search, which is pending |
| test residual, ten mismatch samples at tt (dB) | at most -20 | -41.5 worst | | | as above |
| estimated noise figure at 1 MHz (dB) | at most 5 | 3.84 | 3.71 | 3.94 | met; the stretch of 3.5 dB at tt is missed |
| gain drop with a -10 dBm blocker 20 MHz away (dB) | at most 1 | -0.13 | -0.68 | 0.68 | met as the bench reads it, over 0.4 to 1.4 us (a negative drop is a rise of the gain); held for 5 us the reading wanders, up to 1.04 dB at ff_hot (design notes, Blocker) |
| supply power (mW) | at most 35 | 33.1 | | | met; the plan's 32 mW is missed |
| self-calibration from reset, residual at the loop's code (dB) | at most -20 | -53.2 (code 36) | -40.4 (code 41) | -42.2 (code 31) | met; done rises 8.94 us after reset |
| phase margin, worst differential loop (deg) | at least 55 | 69.5 | 79.1 | 60.9 | met |
| phase margin, worst common-mode or bias loop (deg) | at least 45 | 63.2 | 58.5 | 63.9 | met |
| VCM after 2 us and 50 us ramps (V) | 0.45 to 0.8 | 0.600 | 0.570 | 0.630 | met |
| common-mode error after the ramps (mV) | at most 30 | 7.1 | 14.9 | 5.9 | met |

The project adds rows of its own, all met in the same run:

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| ideal series test voltage at the trimmed code, ten samples at tt (dB) | at most -20 | -40.5 worst | | |
| input impedance at 400, 435.92, 439.92 and 470 MHz (ohm) | 35 to 90 | 52.3 to 68.0 | 61.8 to 74.4 | 46.4 to 61.8 |
| settling of every test level to 1 % of its step (ns) | at most 295 | 243 | 268 | 206 |
| largest weight step (% of the weight) | at most 3 | 2.45 | 2.43 | 2.45 |
| trimmed code (null window) | 8 to 55 | 37; samples 30 to 45 | 43 | 31 |

The whole `.ci/run` took 69.6 minutes on 8 cores and 454 CPU minutes, of which the sign-off's spec check took 67.7 minutes. That is inside the plan's 500 CPU minutes but over its 65 minutes, and the miss is listed in `signoff/pending` with the parts not built yet: the model and its search, the controller's bench and flow, the drawn RF core, three planted faults and the datasheet.

### Noise

The estimate divides the noise at out_i into shares of the noise factor. At tt the antenna's own noise, with what folds from the LO harmonics, is 1.23 of the factor of 2.42; the transconductor adds 0.69, the auxiliary TIA 0.18, the summer 0.13, the main TIA's Rf 0.13 and its OTA 0.05, and the switches 0.01. At ff_hot, the worst corner (3.94 dB), the transconductor adds 0.65, the auxiliary TIA 0.21, the summer 0.16 and the main TIA's Rf 0.15. The mixer-first path alone gives 7.05 dB at tt.

The auxiliary path's phase is trimmed with phase[1:0], and the receiver uses phase code 0. At the trimmed code a baseband series source at 1 MHz is cancelled by 28.3, 26.0 and 28.9 dB at tt, ss_cold and ff_hot, with the paths 2.0, 2.4 and 2.0 deg apart. Phase codes 1 to 3 cancel 24.3 to 26.4 dB at tt and raise the noise figure by up to 0.06 dB, so code 0 is kept. An RF series source (the switches' noise) cancels only 8.8 dB at phase code 0, because the RF node's 1.7 pF turns the auxiliary path against the 50 ohm source (design notes, Noise estimate).

### Power

The power bench counts each block at tt while receiving: the transconductor 6.45 mW, the main TIAs 9.66 mW, the auxiliary TIAs 10.18 mW, the summers 6.70 mW, the injector, bias and comparator together 0.10 mW, in all 33.1 mW.

### Records

Four records are made outside CI by make targets, on the schematic:

| Record | Result |
|---|---|
| `make convergence` (doc/convergence.md) | at tt, the trim's code and both responses, the residual, the conversion gain and the blocker drop at the CI setting and at reltol 1e-4 agree within 2 % (0.2 dB, one code); every figure agrees |
| `make crossed` (doc/crossed.md) | each block's shortest bench at ss_cold with 1.89 V, ff_hot with 1.71 V, ss_cold with the resistors and capacitors low and ff_hot with them high; every bench ran and no row was missed, after two fixes (design notes) |
| `make loop_steps` (doc/loop_steps.md) | each TIA and the summer stepped with the LO running at tt and ff_hot; at most 3.4 % overshoot and no ringing |
| `make blocker_drift` (figures in the design notes) | the blocker bench's tones held for 5 us, the drop read in windows every 0.5 us; it wanders between -1.77 and 1.04 dB over the corners |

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

The kit is sky130A under `PDK_ROOT` (default /opt/pdk). The project needs ngspice 45 (with XSPICE and the Icarus co-simulation library), xschem, Icarus Verilog, GNU make, Python 3 with numpy, and `signoff`, the sign-off tool. Only the last line `SIGNOFF PASS` of `signoff run` is signed off; `SIGNOFF OPEN` means that every miss is listed in `signoff/pending`. The records' plot also needs matplotlib, which `make loop_steps` installs.

| Command | What it does |
|---|---|
| `make demo` | builds everything and runs the receiver's main job at typical: the self-calibration from reset (code and residual) and a received tone (gain) |
| `make test` | builds everything, runs the unit tests and the calibration-loop test, prints `signoff/pending` and runs `signoff run` on every configuration in `signoff/`; this is what `.ci/run` calls |
| `make convergence` | the convergence record |
| `make crossed` | the crossed-corner record |
| `make loop_steps` | the record of each loop's steps with the LO running |
| `make blocker_drift` | the blocker's tones held for 5 us at tt, ss_cold and ff_hot |

`make` alone netlists the xschem cells into `build/cells/` and compiles the controller for ngspice into `build/rtl/`.

## Benches

Every bench feeds the RF pin from a 50 ohm source through a 100 pF block and 0.3 pF of pad, drives the LO through 20 ohm with about 50 ps edges, and loads the outputs with 0.5 pF. The command benches that need the operating code first run the two-point transistor trim, the test response at codes 0 and 63 in one 1.18 us transient, interpolated; it stands in for the model's search until the model is built. Every receiver transient runs with gear integration at reltol 1e-3, the KLU solver and a 100 ps step limit, and the settling bench also sets trtol = 1 (design notes, Benches).

The minutes are each run's wall time in the clean-clone run above, with eight runs at a time on 8 cores and one thread a run, so they are close to its CPU minutes.

| Bench | Kind | Simulated | Rows | Minutes a run |
|---|---|---|---|---|
| gain | command: trim, then a tone | 2.58 us | conversion_gain | 9.8 to 10.2 |
| s11 | deck and post script: four tones at once, trapezoidal at reltol 2e-3 | 1.4 us | s11, input_impedance_low, input_impedance_high | 1.7 to 1.8 |
| residual | command: trim, then the test response with aux_en low and at the code for the injector and an ideal series source | 3.54 us | test_residual, test_residual_mismatch, noise_null_mismatch, null_window, null_window_mismatch | 10.2 to 14.3 (13 runs) |
| noise | command: trim, transconductor and switch .noise, baseband .noise, five states of series sources | 7.68 us | noise_figure, noise_figure_stretch | 21.7 to 22.1 |
| blocker | command: trim, three tones | 5.38 us | blocker_gain_drop | 16.0 to 16.6 |
| power | command: while receiving | 0.6 us | supply_power | 2.1 (tt only) |
| selfcal | command: from reset with the controller through d_cosim, then the residual at its code | 10.6 us | self_calibration_typical, self_calibration | 27.2 to 30.3 |
| loops | command: Tian's probe in every loop, LO static and LO low | AC | seven phase-margin rows | 0.7 to 0.8 |
| powerup | deck: 2 us and 50 us ramps with the LO static | 72 us | powerup_vcm, powerup_common_mode | 0.6 to 0.8 |
| settling | command: twelve test levels across codes 0, 63 and 16 | 3.54 us | level_settling | 18.3 to 19.1 |
| weight_dac | deck: operating points of the DAC into the summer | DC | weight_step | 0.2 |

signoff starts the runs in the order of the rows, so the three selfcal runs start after the residual's thirteen, and the last one (ff_hot) ends the run alone. The planted fault reruns the loops bench at each corner.

## Files

| Folder | Contents |
|---|---|
| cells/ | xschem leaf cells |
| netlist/ | SPICE levels: rf_core, tia_main, tia_aux, summer, ftnc_rx |
| rtl/ | the calibration controller |
| benches/ | decks, command benches and their measurement code |
| signoff/ | the configuration, the locked limits and the pending list |
| records/ | the records' generator and configurations |
| tests/ | unit tests, test cases and planted faults |
| doc/ | design review, design notes and the records |
