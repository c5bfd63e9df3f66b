Design review
=============

The plan was reviewed against the specification before design work, by
reading and hand calculation only, and a second review of the plan added
cases C1 to C4, also found by reading. The first whole receiver was then
measured and its plan reviewed again (R10 to R23, from its runs and by hand
calculation). Each case that held is listed with the fix that the design
carries and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With the capacitor on the OTA side of Rt the mixer nodes hold no
       charge, so the pin sees Rsw + Rt. With Rt = 150 ohm that is 170 ohm
       and S11 is about -5 dB.
     - serious
     - Rt is 50 ohm less Rsw (about 30 ohm), capacitor at g only.
     - s11 bench at every corner, printing S11 at each tone and Zin
   * - R2
     - Static offsets at out_i (about 15 mV sigma) keep their sign when the
       test polarity flips, so the search stops anywhere inside them.
     - serious
     - CDS sampler ahead of the StrongARM, and two comparisons per trial code
       with the polarity order reversed.
     - cal_loop test with static offsets of both signs, selfcal bench,
       test_residual_mismatch
   * - R3
     - The 100 pF auxiliary input capacitor diverts only 13 to 16 % of the
       20 MHz blocker current, so the auxiliary OTA and out_i clip.
     - serious
     - At least 0.5 nF differential at the auxiliary TIA input, OTA output
       current at least 1.5 times its blocker share, a second pole in the
       summer.
     - blocker bench at every corner, with the transconductor output swing
   * - R4
     - With VCM at the inverter trip point the nfet switches have no
       overdrive at ss_cold.
     - serious
     - VCM of about 0.6 V.
     - s11 and gain benches at ss_cold, noise bench printing Rsw
   * - R5
     - A self-biased inverter stacks both thresholds under 1.71 V and its gm
       falls to a quarter at ss_cold.
     - serious
     - Split-gate transconductor, current from ibias, output held at VCM by a
       slow loop, weight span from the simulated gm spread.
     - noise bench (gm) and residual rows at every corner,
       gm_bias_loop_phase_margin
   * - R6
     - An nfet input pair at the trip point leaves its tail about 50 mV.
     - serious
     - pfet_01v8_lvt input pairs at the low VCM.
     - loops bench printing every tail Vsd, phase-margin and powerup rows at
       ss_cold
   * - R7
     - A DC-coupled inverter amplifies its trip-point mismatch by about 8
       into the auxiliary TIA inputs.
     - moderate
     - AC-coupled gates and the output loop of R5.
     - powerup_common_mode, test_residual_mismatch
   * - R8
     - The DC block is still charging when the first strobe comes, so the
       MSB is kept wrongly.
     - serious at ff_hot
     - 16-cycle warm-up with the test current toggling, and the rule that
       the LO runs before start.
     - selfcal bench, which starts the LO and the controller together
   * - R9
     - The CPU budget left out the mismatch runs and a slow ramp with the LO
       running.
     - moderate
     - Budget recounted, settle of 4 cycles, powerup with the LO static.
       Still open: the transistor receiver costs about 4 CPU minutes a
       simulated microsecond, and the clean-clone CI run of 20 December
       took 136 minutes on 8 cores with 860 minutes of runs, against 170 CPU
       minutes (shorter test-response schedules, reltol = 2e-3 and xtrtol = 7
       in the selfcal deck brought it there from a run that did not finish in
       two hours).
     - README record of CPU time per bench and for the whole run; see R17
       and R23 for the present budget
   * - C1
     - With the source and sink on opposite sides, a 3 % source-sink mismatch
       flips sign with the polarity, survives the CDS and moves the trim to
       0.6 of the noise-cancelling weight, while the residual rows still pass.
     - serious
     - The polarity exchanges source and sink between g and x on the same
       side, so the mismatch current is constant and the CDS removes it.
     - noise_null bench in the ten mismatch samples: the two-point trim with
       the injector, then an ideal series test voltage at that code (row
       noise_null_mismatch)
   * - C2
     - A -40 dBm signal 2 MHz from the LO during start-up adds up to 180 mV to
       a CDS difference of 30 mV, so a bit goes wrong and done still rises.
     - serious
     - Interface rule: from start until done the RF input must see a
       signal-free 50 ohm termination.
     - not built yet: the model case for the tolerated input level is on the
       pending list
   * - C3
     - Once the model's search replaces the transistor trim, every mismatch
       sample gets the nominal code, so test_residual_mismatch never tests a
       trim.
     - serious
     - The model's search must take, for each sample, the test response at
       two codes from that sample's own netlist.
     - not built yet: the model is on the pending list with this rule
   * - C4
     - Only one auxiliary switch conducts at a time, so a purely differential
       input capacitor gives the transconductor's RF current no return path.
     - serious
     - At least 100 pF from each auxiliary baseband node to ground beside
       the differential capacitor.
     - loops bench (auxiliary TIA with both capacitors), blocker bench
   * - R10
     - The first cut's noise estimate read 18.9 dB at tt: its OTAs referred
       16 to 19 nV/sqrt(Hz) to their inputs (folded-cascode sinks, 200 uA
       of 1.5 mA in the pair), the auxiliary TIA's noise gain was 6.4 and
       the summer's 2 kohm followed only 19 dB of gain.
     - serious
     - Low-noise two-stage OTAs in three sizings (1.44, 2.79 and 1.95
       nV/sqrt(Hz) at tt), main Rf 4 kohm with 164 pF at g, auxiliary Rf
       1 kohm with 273 pF to ground, summer resistors 1 kohm, a
       transconductor of 81 mS.
     - noise bench at every corner with each contribution printed; baseband
       bench for each OTA's input noise
   * - R11
     - Cancellation at 1 MHz was 11 dB where the settled levels nulled to
       -42 dB, so the paths differed at the IF.
     - serious
     - The two TIAs' poles placed alike (Rf Cf and Rf/wu times the input
       capacitance), 19 ohm beside Ca for the source resistance; the paths
       are within 0.1 deg at 1 MHz. The noise bench measures the
       cancellation of a baseband and an RF series source on transistors at
       every phase code.
     - baseband bench (phase difference), noise bench
   * - R12
     - The estimate cancelled Rf and the OTA's share that flows into Cg.
     - moderate
     - Each main-TIA source cancels only in its series share, from AC runs
       of that source and of a series source.
     - noise bench; unit tests of the share with a known answer
   * - R13
     - Test levels did not settle within 4 clock cycles, and the CI setting
       read them up to 20 mV off.
     - serious
     - Matched path dynamics; gear integration at reltol 1e-3, which came
       within 1.4 mV of reltol 1e-4 (trapezoidal at 2e-3: 21 mV); the
       settling bench adds trtol = 1.
     - settling bench at every corner (row level_settling); convergence
       record (make convergence)
   * - R14
     - The null sat near codes 51 to 54 at ff_hot and the loop ended at 60.
     - serious
     - Weight (32 + code)/52 from like resistor units, transconductor held
       at 80 to 82 mS over the corners.
     - rows null_window and null_window_mismatch on the trim code;
       selfcal bench; crossed-corner record (make crossed)
   * - R15
     - Loop stability was shown only with the LO static.
     - moderate
     - Each TIA and the summer settle in a transient with the LO running.
     - design notes (Settling with the LO running); settling bench
   * - R16
     - The blocker drop depended on the simulator setting.
     - moderate
     - Converged setting; the rise of the gain under the blocker traced to
       the transconductor's gm expansion.
     - blocker bench at every corner; convergence record
   * - R17
     - The sign-off run took 860 CPU minutes and 136 minutes on 8 cores.
     - serious
     - selfcal first, the noise null read inside the residual run, a lean
       weight DAC (24 MOSFETs), a two-level trim.
     - README record of each bench's CPU minutes from the clean-clone run
   * - R18
     - The planted Miller fault found no operating point at ss_cold.
     - moderate
     - Every operating point converges by Newton or gmin stepping and a run
       fails on a transient operating point. The fault moved to the summer,
       whose feedback factor makes a small Miller capacitor unstable; the
       main TIA's feedback factor above 10 MHz is 0.036, so its loop keeps
       59 deg with a tenth of its Miller capacitors.
     - faults check at every corner
   * - R19
     - OTAs at 1.5 nV/sqrt(Hz) everywhere did not fit the power.
     - serious
     - Noise targets of 1.5, 3 and 2 nV/sqrt(Hz), each OTA's current
       budgeted from its noise and its 20 MHz output current.
     - power bench with each block's share; baseband bench
   * - R20
     - The main TIA's inductive virtual ground resonates with Cg near 6 MHz.
     - moderate
     - Rt 25.7 ohm, 26 ohm between g and the OTA.
     - s11 bench printing the input impedance at each tone and corner
   * - R21
     - The noise split did not match the auxiliary sizing.
     - moderate
     - Re-split at w near 1.3, Rf_a 1 kohm, 273 pF a side.
     - noise and blocker benches at every corner
   * - R22
     - One LSB near code 8 could leave the residual above -20 dB.
     - moderate
     - Base of 32 units, one step at most 2.5 % of the weight in codes 8
       to 55.
     - weight_dac bench (row weight_step); test_residual rows
   * - R23
     - The CI budget did not close.
     - moderate
     - 500 CPU minutes and 65 minutes on 8 cores, each bench's simulated
       time and CPU minutes recorded.
     - README record from the clean-clone run
   * - R24
     - VCM, 20 uA into one res_high_po, followed the resistor corner. At
       ff with the resistors high it reached 0.745 V, the loads'
       degeneration 0.44 V, and every CMFB pair left saturation.
     - serious
     - VCM a third of VDD from three like resistors; 0.27 V of load
       degeneration.
     - crossed-corner record (make crossed); powerup and loops rows
   * - R45
     - The README quoted residuals at the code down to -81.9 dB, below what
       the 100 ps step limit resolves near the null.
     - minor
     - Figures below -34 dB read "below -34", with the code.
     - convergence record (make convergence)
