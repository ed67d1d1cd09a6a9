Design review
=============

The plan was reviewed before the first circuit, by hand calculation, and a
second set of cases was read from the plan and the specification later (R and
C rows). The first circuit was then reviewed on its runs (L rows), and the
compensation scheme that replaced its adaptive amplifier gain was reviewed by
hand from the specification, its plan and the README before it was kept
(D rows). The first release was reviewed on its runs and the plan after it by
hand (F and P rows), and the lean amplifier bias of doc/light_load_bias.rst
was reviewed by hand from the specification, that plan and the README before
it was built (G rows). That revision was then reviewed on its runs (H rows),
and the quiet supply for the mux's switch gates, doc/quiet_gate_supply.rst,
was reviewed by hand from the specification, its plan and the README before
it was built (Q rows). The protection plan, doc/protection.rst, was reviewed by
one helper by hand from the specification, that plan and the README before it
was built (K rows); its report reached the project only up to its fifth
finding, and the rest of it was lost. H1 and H3 figures are from `signoff sim` runs of the
line and nc_junction benches on the final mux (the commit that adds the
clamps) and, for the mux of 3dd3b32, on the same benches with that commit's
cells. The table keeps each finding that held, what was done
about it, and the test or run that covers it now. Severity is the review's. R
and C figures are from the schematic in the CI run of commit d506abc; the
other rows name their own runs. "Signoff run of c592bbd" is `signoff run
signoff/outpost_rail.toml` on that commit's tree, core extracted, verdict SIGNOFF PASS.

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
     - iq bench prints ki_inv; loop bench prints buffer_gain_db (A_f); the model bench prints k_i_ppm (row ground_slope) and logs the buffer's gain and pole at five loads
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
     - The core is drawn by layout/ldo_core.py, and every bench of signoff/outpost_rail.toml simulates its extracted netlist (C only). In the CI run of d3aae92 the lowest phase margin was 72.2 deg against 80.0 deg for the schematic of the same circuit (`signoff sim signoff/outpost_rail.toml loop --schematic`) (ff_cold, 5 mA, 1.2 V range, 10 mOhm), mostly from the cap_cmim's bottom plate on NC (34 fF to GND).
     - every row of signoff/outpost_rail.toml; signoff/ldo_core.toml (DRC, LVS, extraction)
   * - C2
     - A start-up bench that takes its last sample as the final value can call a still-falling output settled.
     - major
     - The startup bench takes the final value from an op with EN high at the same corner, range and load, and a run that ends outside 1 % gives the full 250 us. The project row startup_end holds the output at the end of the run within 1 % of that operating point.
     - startup bench, row startup_end at every corner
   * - C3
     - Most trim codes are never checked, so a swapped tap pair or a reversed trim direction passes every row.
     - major
     - Every code in both ranges is checked against its programmed step on the transistors, and again on the model with EN low and high.
     - codes bench, row trim_codes at tt; `make model` (model/tb_outpost_rail.sv: every code in both ranges against its programmed value and its step from code 8, EN low and high), in CI
   * - L1
     - Phase margin over mismatch: 23.4 to 80.8 deg over 12 samples at tt, 5 mA, 1.2 V range, 10 mOhm, because mismatch leaves a share of the load-proportional IADP at ea_out.
     - serious
     - IADP is removed. A lag network (5 pF cap_cmim in series with XMRC, a PMOS at zero Vds whose gate is the mirror stage's PD node) sets the mid-band gain, and the DC gain is about 340. Attempts and figures in doc/design_failures.rst.
     - project row phase_margin_mismatch (12 samples, tt, 1, 5 and 20 mA, both ranges); `make mismatch-corners` at ss_cold and ff_cold, recorded in doc/crossings.rst
   * - L2
     - Static pins at 0.7 x VIN: VOUT 0 V at ss_cold, tt and ff_hot (3.6 V, 50 mA, 1.8 V range).
     - serious
     - EN, RANGE and T3..T0 pass three inverters before any switch, on VIN, except that the last two of RANGE and T3..T0 sit on the quiet gate supply since H1.
     - project rows pin_levels (at most 3 %) and pin_shift (at most 0.05 %), every corner
   * - L3
     - CI took 56 min, 3354 s of it in the trim bench.
     - major
     - The trim bench carries its solution from point to point.
     - measured wall time of .ci/run in README.md
   * - L4
     - No current limit or soft start: 0.89 A into a short at ff_cold, 3.6 V; 0.27 to 0.86 A inrush.
     - major
     - None in this release; the datasheet states both.
     - doc/datasheet.rst, absolute maximum ratings (curve_short and curve_inrush of `make curves`: 906 mA into a short and 1031 mA inrush at ff_cold, 3.6 V)
   * - L5
     - Output noise 92 uVrms from 10 Hz to 100 kHz at tt, 1 mA.
     - minor
     - The datasheet gives the spectrum.
     - doc/datasheet.rst, noise plot and its integral (curve_noise of `make curves`: 104.5 uVrms at tt, 1 mA, 1.2 V range, core extracted)
   * - L6
     - EN low, no load, ff_hot: VOUT rests at 0.44 V on the pass device's leakage.
     - major
     - Discharge NMOS XMDIS on VOUT, driven by the regenerated enable; shutdown current read from VIN alone.
     - project row shutdown (at most 50 mV, every corner)
   * - L7
     - The adaptive sinks sat in triode at 50 mA and copied IADP at 0.51 to 0.96.
     - minor
     - The adaptive sinks are removed with L1.
     - phase_margin_mismatch, trim rows
   * - L8
     - The ground current left out IBIAS's 1 uA and its 20 MOhm.
     - minor
     - The bench's bias source hangs on VIN behind the ammeter.
     - ground_current
   * - L9
     - The dropout sweep's resistive load read about 7 mV low.
     - minor
     - The sweep draws exactly 50 mA from a sink that eases off near 0 V.
     - dropout
   * - D1
     - XMRC is a current source of Isense/240 (5 to 217 nA) once NC moves more than a few thermal voltages below VIN. After a load release, a RANGE change or an enable, ea_out falls 1 to 1.3 V within microseconds, NC is left that far below VIN for up to a millisecond at light load, and the lag branch is open. With the DC gain of 5000 the margin in that state was 16 deg at 0.1 mA and 8 deg at 1 mA (loop bench with NC held 0.3 V low, tt, schematic).
     - serious
     - The amplifier's DC gain is held near 340 by its load mirror's output resistance, so the loop is stable whatever state XMRC is in: 78 deg or more with NC held 0.5 V low at tt and ff_cold.
     - loop bench with NC forced low and a transient load pulse followed by probe steps (scratch decks, recorded in doc/design_failures.rst); phase_margin at every corner
   * - D2
     - On disable, ea_out is pulled to VIN and XCC lifts NC 1.2 to 2.1 V above VIN, which forward-biases XMRC's drain and injects 2.5 to 7 pC into the substrate.
     - minor
     - XMNCOFF ties NC to VIN while EN is low, once it has caught the edge. Measured (H3): on EN falling at 50 mA, NC still rises 590 to 680 mV above VIN and stays more than 0.3 V above it for 6 to 23 ns; the static junction current of XMRC and XMNCOFF into the VIN well peaks at 3.5 uA and passes at most 18 fC (ss_hot), 3 % of XCC's charge, and 0.02 fC or less at tt and the cold corners (nc_junction bench of `make events`, five corners, both ranges, schematic core, this release's circuit). The first estimate of 2.5 to 7 pC is replaced by these figures.
     - nc_junction bench of `make events` (schematic, outside CI); the line bench prints nc_above_vin_mv
   * - D3
     - The first pin inverters' crowbar current at 0.7 or 0.3 x VIN (4 um long) would add about 5 uA a pin to the ground current.
     - minor
     - 20 um long first stages: 0.7 uA for all six pins at tt, 1.8 V range, 0.1 mA (CI run of d3aae92, core extracted).
     - pin_levels bench prints ignd_pins_ua; shutdown prints ioff_low_pin_ua
   * - D4
     - A pin_levels limit of 3 % cannot see a tree switch left half on.
     - minor
     - Row pin_shift holds the change from rail levels to 0.05 %. A bypassed regeneration of T0 in both trees moved the output by only 0.0047 % at ff_hot (schematic, scratch run), so no planted fault relies on it.
     - project row pin_shift

   * - F1
     - Return to sleep: 50 to 0.1 mA lifts the output up to 42 mV (ss_hot, 1.8 V range) and keeps it more than 1 % high for up to 240 us; 50 to 1 mA overshoots 22 to 38 mV where the first circuit gave 0.6 mV.
     - major
     - Cause found: on a release XCC pushes NC above VIN, where XMRC conducts with NC as its source and its drain junction clamps, so ea_out climbs only at the amplifier's current into XCC (doc/design_failures.rst). XCC is now 0.94 pF. Signoff run of c592bbd: 50 to 0.1 mA at most 25.2 mV, back within 1 % in at most 102 us; 50 to 1 mA 12.1 to 25.5 mV, so the 20 mV aim is missed at the hot corners (signoff/pending). 0.1 to 50 mA at most 23.1 mV.
     - project rows wake_undershoot, wake_settling, sleep_overshoot, sleep_settling (printed) and release_overshoot (stretch, 20 mV aim), every corner, both ranges
   * - F2
     - Ground current 37.3 uA at 0.1 mA (tt) against the 25 uA stretch.
     - serious
     - The amplifier runs on 7.5 uA instead of 27 uA (doc/light_load_bias.rst). Signoff run of c592bbd: 21.2 uA at tt, 19.2 to 22.1 uA over the corners.
     - ground_current, ground_current_stretch (tt); project row ground_current_corners (every corner, at most 40 uA)
   * - F3
     - No current limit or soft start: 903 mA into 0.1 Ohm at ff_cold, 3.6 V; 1031 mA at enable.
     - serious
     - Current limit (ldo_limit: a 1/5000 sense device with its drain held at VOUT, an integrator on Y that pushes ea_out up) and soft start (a third input device on a 1.5 pF ramp), doc/protection.rst. CI run of aa4b727: short current 107.1 to 118.1 mA at 3.6 V, inrush 37.5 to 139.7 mA at 3.6 V.
     - project rows short_current, short_power, limit_onset, limit_onset_mismatch, overload_ripple, short_recovery, short_recovery_overshoot, inrush; datasheet
   * - F4
     - Brown-out to 1.2 V in the 1.8 V range drives 96.7 mA back into VIN, and the model clamps the reverse path.
     - serious
     - Undervoltage lockout (ldo_uvlo, falling 1.815 to 1.831 V) holds GATE and ea_out at VIN and resets the soft start; reverse blocking is still later work. CI run of aa4b727: reverse current during the dip 62 to 127 mA in the 1.8 V range over the five corners (printed by signoff sim runs of the brownout bench on the schematic core before the CI run; 83 to 127 mA at ss_hot, ff_hot and ff_cold in the CI run). The model's pass device now conducts with Vsd below 0.
     - project rows uvlo_falling, uvlo_rising, brownout_settling, brownout_overshoot; brownout bench prints reverse_ma and dip_drop_mv; the model's reverse law (model/tb_outpost_rail.sv)
   * - F5
     - A 10 us supply ramp with EN tied to VIN stops ngspice near VIN = 0.6 V at tt and ff_cold.
     - major
     - Found to be the simulator: with the lockout and soft start the 10 us ramp stopped at a 50 ns step where the lockout releases or the mux's inverters switch at low VIN, and completes at a 10 ns step (doc/design_failures.rst). CI run of aa4b727: every ramp run completes, overshoot at most 0.06 %, supply current at most 144.7 mA.
     - project rows ramp_overshoot and ramp_inrush, 10 and 100 us ramps; make protection-corners at all five corners
   * - F6
     - Output noise 104.5 and 154 uVrms (10 Hz to 100 kHz, tt, 1 mA), from the load mirror's flicker noise; no row.
     - minor
     - The load mirror is 4u/0.45u at 2 uA (was 2u/0.45u at 4 uA). Signoff run of c592bbd: 93.9 and 137.8 uVrms, so the 100 uVrms aim in the 1.8 V range is not met; a larger mirror raises the DC gain, which G1 bounds.
     - project rows noise_total and noise_density (printed, tt, both ranges)
   * - F7
     - A floating EN, RANGE or T pin has no default.
     - minor
     - EN has a 0.5u/20u keeper on ENB1 and a 0.5u/20u leak on NCAS, so a floating EN reads low; RANGE and T3..T0 have no default.
     - shutdown row with EN open; project row en_release (printed)
   * - F8
     - The datasheet claims loads below 0.1 mA, does not say how RANGE is changed, and omits the discharge device's current from an output that another supply holds.
     - minor
     - doc/datasheet.rst states only the loads that were run, the fall time after a RANGE change with EN high and how to change RANGE, and the discharge current (curves run).
     - datasheet; curve_range and curve_discharge of `make curves`
   * - P1
     - A soft start that stops abruptly at VREF leaves an overshoot that only the load discharges.
     - serious
     - The reference follows the soft minimum of SS and VREF, which hands over within about 100 mV of SS, so the charging current tapers over 4 to 5 us. CI run of aa4b727: start-up overshoot at most 0.07 %, start-up end within 0.0004 %.
     - startup, startup_fast, startup_overshoot, startup_end (0.1 and 50 mA, every corner)
   * - P2
     - A VREF-referenced lockout trips on the gate_low bench; a Vth-referenced one moves above the dropout point at ss_cold.
     - serious
     - The lockout compares an rhigh divider of VIN with VREF, and the gate_low bench now drives the loop to its limit from the feedback side (the amplifier's input held at 0.3 V), at ss_cold, 2.6 V, 50 mA.
     - dropout bench (gate_low), rows uvlo_falling and uvlo_rising
   * - P3
     - A gate and well at max(VIN, VOUT) is defeated by the PMOS devices on GATE.
     - serious
     - Open, for the later reverse-blocking step.
     - none yet
   * - P4
     - A ramp from 0 after EN pulls a charged output down, and a slow supply ramp spends the ramp before the lockout releases.
     - serious
     - SS follows VFB through XMSR while RUN is low, so a re-enable and a return from the lockout start from the output. The lockout releases at its falling threshold (no hysteresis), so a slow ramp has the whole soft start after it. CI run of aa4b727: re-enable settles in at most 14.6 us, but falls 2.59 to 4.79 % further against 1 % (signoff/pending, three attempts in doc/protection.rst).
     - project rows reenable_drop (open) and reenable_settling, ramp_overshoot, ramp_inrush
   * - P5
     - The first release's CPU time holds only on a fast machine, and new rows add 80 to 110 CPU-minutes.
     - serious
     - Short protection benches run at every corner; the supply ramps, the lockout's slow sweep and the brown-out run in CI at their binding corners, found by make protection-corners (doc/protection_corners.txt). CI time in the README.
     - measured wall time and CPU minutes of .ci/run in README.md
   * - P6
     - Folding sinks that follow a load-tracking tail add an offset that grows with the load.
     - minor
     - Not applicable: the tail of this revision is fixed, and the lean bias comes from smaller ratios of IBIAS.
     - phase_margin_mismatch, trim rows
   * - P7
     - The ground-current table had no line for protection (2 to 4 uA).
     - minor
     - 21.2 uA at tt leaves 3.8 uA of the 25 uA stretch for the protection step.
     - ground_current_stretch
   * - P8
     - In a hard short the sense drain cannot follow VOUT, and the soft-start peak falls inside the limit window.
     - minor
     - The limit's sense drain follows VOUT through XMCG and XMCD from dropout up; in a hard short it rests at XMCG's Vsg with both devices saturated. CI run of aa4b727: onset 103.8 to 110.2 mA over the corners, 102.4 to 113.4 mA over 12 samples at tt; the soft start draws up to 37.5 to 139.7 mA, inside the limit window only where the limit then slows the ramp.
     - limit_onset, limit_onset_mismatch, inrush, dropout and gate_low
   * - P9
     - A limit on GATE must out-pull the follower; one on ea_out acts through the lag network's slow node.
     - minor
     - The limit pushes ea_out up through the follower XMCL, integrating on Y, so it never fights the gate follower; its loop (Y, 0.9 pF) crossed at 737 kHz with 76 deg in a loop-gain run at tt with an ideal 1 pF (doc/protection.rst).
     - overload_ripple (10 Ohm, last 20 us), short_current settles without ripple
   * - P10
     - A cross-coupled well selector floats the well near the dropout point.
     - minor
     - Open, for the later reverse-blocking step.
     - none yet
   * - G1
     - With XMRC saturated after a large fall of ea_out the lag branch is open, and at a DC gain of 630 the margin there falls to a few degrees (hand estimate at tt, 5 mA, 1.2 V range); no row sees this state, because NC sits at VIN in every operating point.
     - serious
     - The load mirror runs at 2 uA, which holds the DC gain near 300, as the first release's was held near 340. The loop bench holds NC 1 V below VIN through 1 GH (lagdrop = 1) and fails if the hold carries no current. Signoff run of c592bbd: at least 57.2 deg over the corners; 59.3 deg or more over 12 mismatch samples at tt (doc/crossings.rst). A 0.1 to 50 mA step at ff_cold, which passes through this state, rings for one and a half cycles of about 1 mV (scratch probe of the wake_sleep bench, schematic).
     - project row phase_margin_lag_open (5 and 50 mA, 10 mOhm, every corner, both ranges, at least 45 deg)
   * - G2
     - The margin was quoted from schematic runs, while the rows judge the extracted core, and wiring on ea_out costs more with the larger XMRC.
     - major
     - The layout was redrawn (ea_out 25 fF and NC 21 fF of wiring, against 34 and 49 fF before). Signoff run of c592bbd, core extracted: lowest margin 63.7 deg, 67.2 deg over the 12 mismatch samples.
     - phase_margin, phase_margin_mismatch
   * - G3
     - At ff_cold and 3.6 V the start-up may overshoot past the 3 % stretch, because ea_out rises on 3 uA against XCC.
     - major
     - Checked on the runs: at most 1.55 % (signoff run of c592bbd, ff_cold, 1.2 V range).
     - startup_overshoot and startup at every corner
   * - G4
     - 2 uA a side cannot give the 50 uS the plan quoted for the pair; about 41 uS at tt and 31 uS hot.
     - minor
     - The plan now gives the pair's gm as about 45 uS at tt, and the loop and step figures come from the runs.
     - loop and wake_sleep benches at every corner
   * - G5
     - The plan's text on the return to sleep did not add up (50 mA for 3 to 5 us would be 150 to 250 mV).
     - minor
     - The text now says that the excess current falls as ea_out climbs, and gives the measured figures.
     - doc/light_load_bias.rst; wake_sleep bench
   * - H1
     - Supply fall of 0.9 V in 1 us at 0.1 mA: the output rises 18 to 31 mV and stays more than 1 % high for 17 us to beyond the 50 us window; at 50 mA both edges move it 21 to 34 mV (line bench, five corners, both ranges, both ESR, extracted core, mux of 3dd3b32). VFB moves 7 to 14 mV first, because the mux's on switches have their gates at VIN and hang on taps of about 200 kOhm.
     - serious
     - The switch gates swing between GND and QUIET, VIN through 1.18 MOhm of rppd into about 10 pF (12 us) with an NMOS clamp each way, and the last two inverters of each select line on QUIET (doc/quiet_gate_supply.rst). The same runs now give 1.34 to 2.07 mV at 0.1 mA and 1.58 to 2.94 mV at 50 mA, 0 us outside 1 %, and VFB moves 0.6 to 1.2 mV. With the pins tied to VIN the figures are the same at tt.
     - project rows line_transient (at most 60 mV), line_transient_light (0.1 mA, at most 10 mV) and line_settling (at most 10 us), every corner, both ranges, ESR 10 and 300 mOhm, 0.1 and 50 mA
   * - H2
     - With the distribution's own python3 first on PATH, which is externally managed, `pip install` is refused and `.ci/run` stops in its first second.
     - major
     - `make venv` makes build/venv with the distribution's or any python3 and installs pytest and NumPy there; every Python step of the Makefile runs from it, and its bin/ leads PATH, so signoff's command benches (trim, model) use it too. `.ci/run` installs python3-venv where venv or ensurepip is missing.
     - `.ci/run` on a clean clone with PATH=/usr/local/bin:/usr/bin:/bin and an empty HOME
   * - H3
     - EN falling at 50 mA lifts NC 0.48 to 0.52 V above VIN and the supply fall of H1 0.27 to 0.40 V, while D2 credited XMNCOFF with holding NC at VIN.
     - minor
     - Measured and D2 corrected with the figures. The supply fall now lifts NC at most 95 mV (line bench, extracted) or 27 mV (nc_junction bench, schematic), with no junction current to speak of (at most 0.004 fC). The enable fall is unchanged, 590 to 680 mV on the schematic core for at most 23 ns, and passes at most 18 fC, so XMNCOFF and XMPOUT were left as drawn.
     - line bench (nc_above_vin_mv, every run); nc_junction bench at five corners, both ranges, both events
   * - H4
     - Supply rejection at 100 kHz is 32 to 51 dB (ff_hot, 3.6 V, 0.1 to 10 mA), which no row judges.
     - minor
     - None beyond the datasheet's PSRR curve, which shows it.
     - curve_psrr of `make curves`
   * - Q1
     - Review of the quiet gate supply plan: line_transient's 60 mV cannot catch a missing filter, since the mux without it stayed under 34 mV.
     - minor
     - A second row at 0.1 mA holds 10 mV, where the mux without the filter gave 18 to 31 mV.
     - project row line_transient_light
   * - Q2
     - The shifters' off devices leak at 125 C, so QUIET may fall below VIN; the estimate was 60 to 400 mV at ff_hot with the pins at 0.7 x VIN.
     - minor
     - Measured instead, on the inverters that replaced the shifters (see Q3): QUIET's drop below VIN with every pin at 0.3 or 0.7 x VIN is printed at every corner.
     - pin_levels bench prints quiet_drop_mv at every corner
   * - Q3
     - The shifter cannot flip while QUIET is far above VIN, and after a power cycle QUIET holds the old select for a while, so a pin changed across the cycle takes effect late.
     - minor
     - The shifters were built and then replaced by two inverters on QUIET, because with them the trim bench's sweeps no longer converged across a pin change (doc/quiet_gate_supply.rst). Inverters have no state to flip; the second one's 1u/20u PMOS draws tens of nA from QUIET while VIN is a threshold below it (QUIET's steepest fall on a 0.9 V supply step about 10 % faster than its rise at ff_hot). With VIN in its operating range QUIET equals VIN, so a pin change is read at once; after VIN rises from 0 V the selects follow QUIET, and the 10 us supply ramps of `make events` complete at tt, ss_hot and ff_cold.
     - line bench rows; datasheet, pins section
   * - Q4
     - During a brown-out to 1.2 V held 20 us QUIET falls to about 1.5 to 1.65 V, where the switches are near threshold at ss_cold.
     - minor
     - Run instead of estimated: the brownout bench (3.3 to 1.2 V for 20 us, 0.1 mA, five corners, both ranges) leaves the 1.2 V output within 0.40 % after the dip, where the mux of 3dd3b32 left it 1.9 to 2.2 % high for more than 100 us, and the 1.8 V output back within 1 % in at most 1.7 us. The clamps hold QUIET within about a volt of VIN.
     - brownout bench of `make events`; brown-out rows of the protection work to come
   * - Q5
     - The plan gave no area; the filter is about 5,000 um2 drawn by estimate, 46 % of the core.
     - minor
     - The area is given in doc/quiet_gate_supply.rst. The mux is not drawn yet, and its layout will give the figure.
     - none yet; the mux layout to come
   * - K1
     - Inrush at enable: the soft start begins behind the output while ea_out slews from VIN, and the catch-up current is not in the budget (estimated 50 to 600 mA on top of the ramp).
     - serious
     - Not changed: the limit clips the catch-up. CI run of aa4b727: inrush 37.5 to 139.7 mA at 3.6 V over the corners with 100 mOhm of ESR, supply-ramp current at most 144.7 mA. With 10 mOhm the inrush fails 150 mA at ss_cold.
     - inrush (100 mOhm only), ramp_inrush
   * - K2
     - Re-enable after 2 us at 50 mA falls 4 to 8 %: SS reset to VFB starts the reference below VFB, the lockout rebuilds its output, and the bias restarts from IBIAS.
     - serious
     - The lockout keeps its state through EN low (its output node holds), and SS resets through a small switch. The bias restart is left: 2.59 to 4.79 % against 1 %, open in signoff/pending. A 5 us deglitch on EN's falling edge, which the review proposed, was not built: it would hide the case rather than mend it.
     - reenable_drop (open), reenable_settling
   * - K3
     - The lockout may not trip in a 2 us brown-out (the tap lags behind a 2.4 MOhm Thevenin resistance), and a comparator without tail current has no defined output.
     - serious
     - The comparator's reference is filtered, the divider is not compensated; the brown-out trips it at every corner in the runs. The output default is a good supply below about 1.5 V (a default towards the lockout stopped every operating point at ss_cold, doc/design_failures.rst). CI run of aa4b727: back within 1 % after the dip in at most 11.5 us.
     - brownout_settling, brownout_overshoot, uvlo_falling
   * - K4
     - Short current at the high corner: channel-length modulation of the sense device (Vsd 2.5 V against 3.6 V) reads 5 to 11 % low, so a 140 mA corner reaches 147 to 155 mA.
     - major
     - The limit is centred near 107 mA. CI run of aa4b727: 107.1 to 118.1 mA in a 0.1 Ohm short.
     - short_current
   * - K5
     - Leaving the limit at light load: the limit holds ea_out, so at VFB = VREF the pass device still carries about 100 mA; 11 to 17 mV of overshoot that only the load removes.
     - major
     - Found in a run (1.6 to 2.2 % at 0.1 mA). XMSY pulls SS to VFB while the limit acts, so the output returns on the soft-start ramp. CI run of aa4b727: back within 1 % in at most 42.7 us, overshoot at most 0.08 %.
     - short_recovery, short_recovery_overshoot
