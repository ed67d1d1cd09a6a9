Design review
=============

The plan was reviewed before the first circuit, by hand calculation, and a
second set of cases was read from the plan and the specification later. The
table keeps each finding that held, what was done about it, and the test or
run that covers it now. Severity is the review's. Measured figures are from
the schematic, in the CI run of commit d506abc, unless a row names another
run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - covering test or run
   * - R1
     - Cff of 1 to 3 pF puts its zero and pole below 1 MHz; at a 50 mA crossover beta is already near 1 and less than 8 deg of lead is left.
     - serious
     - Cff is one 18 x 18 um cap_cmim (about 0.5 pF) from VOUT to VFB. Its zero sits at 0.7 to 0.9 MHz, at the heavy-load crossover of this design, which is 0.5 to 1 MHz because the amplifier gain falls with load (R2).
     - loop bench, row phase_margin, every corner, both ESR, both ranges, five loads
   * - R2
     - The 50 mA crossover at ff_cold is 3.5 to 5.4 MHz with a fixed A0 of 150, and the follower adds 30 to 70 fF to ea_out, so the amplifier pole falls near 1 MHz; PM 12 to 33 deg.
     - serious
     - The amplifier's output conductance grows with the load (IADP from the mirror stage into both folding nodes), so A0 falls from about 500 at 0.1 mA to 115 at 50 mA and p_ea rises to 4 MHz. The follower is 30 um, not 45 um, to keep ea_out light. The hand calculation is in doc/loop_hand_calculation.rst.
     - loop bench at ff_cold (71 deg at the sizing case); doc/loop_hand_calculation.rst
   * - R3
     - K_I of 1/1000 puts the gate pole at 4 to 5.6 MHz against a 1.8 to 3.5 MHz crossover, and the sense path cuts A_f to 0.6.
     - serious
     - Pull-up 1.5 x (Isense + 2 uA) with Isense = Io/1000, so K_I is about 1/254 (measured). A_f is measured, not assumed.
     - iq bench prints ki_inv; loop bench prints buffer_gain_db (A_f)
   * - R4
     - With 0.8 V of headroom gate_low reads the regulating gate; forced low, the sense device stays saturated while the pass device is in triode and doubles Isense.
     - serious
     - gate_low is read with VREF raised to 0.9 V through its 10 kOhm and a 50 mA sink at VIN = 2.6 V. Degeneration devices MD1 and MD2 in the sense mirror saturate near 70 uA and clamp the sensed current.
     - dropout bench, row gate_low at ss_cold
   * - R5
     - At 0.1 mA, ff_hot, the pass device needs only 0.12 to 0.15 V of Vsg; a gate held at VIN - 0.4 V lets 10 to 20 mA through.
     - major
     - The pull-up is a current mirror that can take GATE to VIN. At 0.1 mA, ff_hot, the loop holds GATE at VIN - 0.30 V with ea_out at VIN - 0.70 V, inside the swing of both, and VOUT is within 0.01 % (function bench, CI run).
     - function and trim benches at 0.1 mA, ff_hot
   * - R6
     - With EN low the amplifier output floats toward 0 V and the follower holds the pass device on.
     - major
     - EN low shunts IBIAS, pulls PBIAS, ea_out and GATE to VIN and leaves every mirror off.
     - startup bench prints ioff_ua and vout_off_v before the enable edge
   * - R7
     - At 0.1 mA the gate rises only on the small adaptive pull-up after the inrush, so 26 to 32 nC too much reaches the output.
     - major
     - K_I is about 1/254. The start-up, RANGE-step and dropout-recovery runs show no overshoot above 0.02 %.
     - startup rows; RANGE-step and dropout-recovery runs of benches/mode_change.sp in doc/crossings.rst
   * - R8
     - One trim unit cannot give 0.5 % steps in both ranges.
     - major
     - The string has 1200 units; each tap is placed at round(600 or 400 / (1 + 0.005 (k - 8))) units, within 0.12 % of its programmed value.
     - codes bench, row trim_codes (every code, both ranges); feedback bench, row tap_ratio; trim rows
   * - R9
     - About 384 runs would take 29 to 80 minutes of CI.
     - major
     - Rows on one bench and condition share runs; each trim sample is one ngspice session; the divider's long runs are single devices, so an op takes well under a second.
     - measured wall time of .ci/run in README.md
   * - R10
     - The mirror's reference branch and the amplifier's top sources were left out of the ground current.
     - minor
     - Counted; 36 uA measured at 0.1 mA against 40.
     - iq bench, rows ground_current and ground_current_stretch
   * - R11
     - Trimming at 0.1 mA puts the whole load regulation on one side.
     - minor
     - Trim at 5 mA.
     - trim bench
   * - C1
     - The locked rows are judged on the schematic only, while layout wiring on ea_out lowers p_ea.
     - serious
     - The core is not drawn yet. Until the decks include the extracted core, the item stands in signoff/pending (extracted_core).
     - none yet
   * - C2
     - A start-up bench that takes its last sample as the final value can call a still-falling output settled.
     - major
     - The startup bench takes the final value from an op with EN high at the same corner, range and load, and a run that ends outside 1 % gives the full 250 us. The project row startup_end holds the output at the end of the run within 1 % of that operating point.
     - startup bench, row startup_end at every corner
   * - C3
     - Most trim codes are never checked, so a swapped tap pair or a reversed trim direction passes every row.
     - major
     - Every code in both ranges is checked against its programmed step on the transistors. The model's sweep and EN low come with the model.
     - codes bench, row trim_codes at tt; model part in signoff/pending (model_codes)
