# baofrontend

baofrontend is the receive front end of a sub-GHz ISM radio SoC on SKY130: a frequency-translational noise-cancelling receiver (FTNC) for 433.92 MHz that trims its own cancellation at start-up. A mixer-first main path gives the 50 ohm match. An auxiliary class-AB transconductor senses the RF node and drives its own passive mixer, and the two paths are recombined at baseband with the weight that cancels the main path's noise (Murphy, Noise in Large-Signal, Time-Varying RF CMOS Circuits, chapters 2 and 3). At start-up a test current injected across the main path's input resistors, a CDS sampler, a StrongARM comparator and a successive-approximation controller find that weight.

```
                 lo0 lo90 lo180 lo270 (25 %, from the SoC)
 rf --+-- main quad (4 x nfet_01v8) --x-- Rt --g-- main TIA I,Q ------------------+
      |                 test_injector: floating current across Rt (I)           +-- summer I -- out_i -- cds_sampler + strongarm -- cmp
      +=|C|= gm_classab ===== aux quads (5 x 4 nfet_01v8) -- aux TIA I,Q --------+   weight_dac: code[5:0], phase[1:0], aux_en
      |      split gates, current from ibias, output held at VCM by a slow loop  +-- summer Q -- out_q
 bias: VCM (about 0.6 V) and every bias current from the 20 uA ibias
 ftnc_cal (SystemVerilog): clk, rst_n, start, cmp -> code[5:0], test_en, test_pol, track, strobe, done
```

## Results

Figures are from `.ci/run` on a clean clone on 20 December 2026 (`signoff run signoff/ftnc_rx.toml`), on the schematic with estimated wire loads (the core is not drawn yet). The noise figure is an estimate from .noise of the baseband and the switch resistance through the four-phase noise-folding expression (Murphy, sections 3.5.4 and 3.7).

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| conversion gain at 2 MHz (dB) | at least 26 | 29.5 | 29.8 | 28.7 | met |
| S11, 400 to 470 MHz (dB) | at most -8 | -13.0 | -9.9 | -15.5 | met |
| test residual at the trimmed code (dB) | at most -20 | -42.4 | -43.7 | -39.5 | met at the two-point trim's code, pending the model's search |
| test residual, ten mismatch samples at tt (dB) | at most -20 | -22.9 (worst) | | | as above |
| estimated noise figure at 1 MHz (dB) | at most 5 | 18.9 | 18.9 | 19.7 | not met |
| gain drop with a -10 dBm blocker 20 MHz away (dB) | at most 1 | 0.74 | -1.26 | -0.23 | met; 1.10 dB at tt in the run of 19 December with tighter simulator settings, and the blocker raises the 2 MHz output at ss_cold and ff_hot (design notes, Blocker) |
| supply power (mW) | at most 35 | 21.9 | | | met |
| self-calibration from reset, residual (dB) | at most -20 | -33.4 | -38.5 | -19.6 | met at tt (self_calibration_typical); not met at ff_hot. From selfcal bench runs with the tanh clock; the clean-clone run with a pulse clock read -42.4, -38.5 and -21.4 |
| phase margin, worst differential loop (deg) | at least 55 | 66.0 | 70.1 | 61.1 | met |
| phase margin, worst common-mode or bias loop (deg) | at least 45 | 57.0 | 58.6 | 58.0 | met |
| VCM after 2 us and 50 us ramps (V) | 0.45 to 0.8 | 0.614 | 0.646 | 0.559 | met |
| common-mode error after the ramps (mV) | at most 30 | 4.7 | 11.8 | 2.1 | met |
| ideal series test voltage at the trimmed code, mismatch samples (dB) | at most -20 | -27.4 (worst) | | | met (project row) |

The model, the controller's bench and flow, and the drawn core are not built, and their rows stand in `signoff/pending` with every miss above.

## Use

| Pin | Direction | Function |
|---|---|---|
| rf | in | RF input, DC-coupled inside the IP; AC-couple it outside (the benches use 100 pF) |
| lo0, lo90, lo180, lo270 | in | 25 % LO phases at 433.92 MHz, 0 to VDD |
| out_ip, out_in, out_qp, out_qn | out | differential I and Q baseband, common mode about 0.6 V |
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

The kit is sky130A under `PDK_ROOT` (default /opt/pdk). The project needs ngspice 45 (with XSPICE and the Icarus co-simulation library), xschem, Icarus Verilog, GNU make, Python 3 with numpy, and `signoff`, the sign-off tool. Only the last line `SIGNOFF PASS` of `signoff run` is signed off; `SIGNOFF OPEN` means that every miss is listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make demo` | builds everything and runs the receiver's main job at typical: the self-calibration from reset (code and residual) and a received tone (gain) |
| `make test` | builds everything, runs the unit tests and the calibration-loop test, prints `signoff/pending` and runs `signoff run` on every configuration in `signoff/`; this is what `.ci/run` calls |

`make` alone netlists the xschem cells into `build/cells/` and compiles the controller for ngspice into `build/rtl/`.

## Benches

Every bench feeds the RF pin from a 50 ohm source through a 100 pF block and 0.3 pF of pad, drives the LO through 20 ohm with about 50 ps edges, and loads the outputs with 0.5 pF. The command benches that need the operating code first run the two-point transistor trim (the test response at codes 0 and 63 in one transient, interpolated), which stands in for the model's search until the model is built.

The minutes below are the wall time of each run in the sign-off run of 20 December (eight runs in parallel on an 8-core machine, one thread a run), for one corner or one mismatch sample.

| Bench | Kind | Rows | Minutes a run |
|---|---|---|---|
| gain | command: trim, then a 1.4 us tone | conversion_gain | 15 to 20 |
| s11 | deck and post script: three tones for 1.4 us | s11 | 7 to 9 |
| residual | command: trim, then the test response with aux_en low and at the code (1.47 us) | test_residual, test_residual_mismatch | 15 to 20 (16 to 18 a sample) |
| noise_null | command: trim, then the same for an ideal series test voltage, in the mismatch samples | noise_null_mismatch (project row) | 16 to 19 a sample |
| noise | command: trim, transconductor and switch decks, baseband .noise | noise_figure, noise_figure_stretch | 9 to 12 |
| blocker | command: trim, three 1.4 us tones | blocker_gain_drop | 25 to 36 |
| power | deck: 0.6 us while receiving | supply_power | 3 |
| loops | command: Tian's probe in every loop, LO static and LO low | seven phase-margin rows | 3 to 5 |
| powerup | deck: 2 us and 50 us ramps with the LO static | powerup_vcm, powerup_common_mode | 11 to 14 with a 1 ns step limit; 2.4 at ss_cold alone with the 5 ns limit it has now |
| selfcal | command: 9.1 us from reset with the controller through d_cosim, then the residual at its code | self_calibration_typical, self_calibration | 65 to 69 with a pulse clock; 56 at tt with the tanh clock it has now |

The trim is the test response at codes 0 and 63 in one transient of 1.77 us. Every receiver transient runs with reltol = 2e-3 and a 100 ps step limit, and the selfcal deck sets xtrtol = 7 (design notes, Benches). The receiver costs about 4 CPU minutes a simulated microsecond. The clean-clone `.ci/run` of 20 December took 136 minutes on 8 cores, with 860 minutes of runs, against the plan's budget of 170 CPU minutes; a 2-core machine would not finish it inside two hours. The selfcal runs start only after every earlier row's runs (42 minutes in) and set the end of the run, and the planted fault adds 12 minutes after it. The selfcal clock and calibration length, the powerup step limit and the loops time limit changed after that run; from the runs above they should save about 20 minutes, which no whole run has confirmed yet.

## Files

| Folder | Contents |
|---|---|
| cells/ | xschem leaf cells |
| netlist/ | SPICE levels: rf_core, tia_main, tia_aux, summer, ftnc_rx |
| rtl/ | the calibration controller |
| benches/ | decks, command benches and their measurement code |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | unit tests, test cases and planted faults |
| doc/ | design review and design notes |
