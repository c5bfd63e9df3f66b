Design review
=============

The plan was reviewed against the specification before design work, by
reading and hand calculation only, and a second review of the plan added
cases C1 to C4, also found by reading. Each case that held is listed with the
fix that the design carries and the test or run that covers it.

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
     - README record of CPU time per bench and for the whole run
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
