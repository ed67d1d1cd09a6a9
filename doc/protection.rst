Protection
==========

The regulator has four protections: a current limit, a soft start, an
undervoltage lockout and a default for EN. This page gives their design, the
budget each was sized for and the rows that judge them. The plan was reviewed
by hand before the circuit was built (doc/design_review.rst, rows K1 to K5),
and the circuit moved from the plan where a run showed the plan wrong; each
such step is a note in doc/design_failures.rst. Figures marked "estimate" are
hand values from the kit's operating points; the others name their run.

Enable and run
--------------

EN is regenerated on VIN as before (ENR, ENB). A second signal, RUN, is ENR
AND UVOK, where UVOK is the lockout's output (high when VIN is good). The
holds that used to follow ENR follow RUN instead:

.. list-table::
   :header-rows: 1

   * - switch
     - follows
     - with the signal low
   * - XMOFF (GATE to VIN), XMPOUT (ea_out to VIN), XMNCOFF (NC to VIN)
     - RUN
     - pass device and follower off, lag network at rest
   * - soft-start reset XMSR (SS to VFB)
     - RUN
     - the ramp node follows the feedback tap
   * - XMPOFF (bias off), XMNOFF (IBIAS shunt), OFF (discharge device)
     - ENR / ENB
     - every bias off, VOUT pulled to GND

The lockout therefore holds the pass device off and resets the soft start,
but keeps the bias running (its own comparator needs it) and does not
discharge the output. EN low does everything it did before.

A floating EN reads low. A 0.5u/20u keeper (gate ENB1) holds a low pin low,
and a 0.5u/20u leak with its gate on NCAS pulls a released high pin below the
first inverter's threshold while the macro is enabled, after which the keeper
takes over. The leak draws about 0.3 uA at tt and 3.6 V (curves run of the
datasheet) from whatever drives EN high;
the row en_release prints how long a released pin with 1 pF takes to fall
below 0.3 x VIN.

Soft start
----------

A third PMOS, XMPS, sits beside the reference transistor XMP1 of the input
pair, with the same size (40u/1u) and its drain on F1, so the pair follows
the lower of VREF and SS. SS is a 1.5 pF cap_cmim (XCSS) charged by about
25 nA from PBIAS through two 0.5u/20u devices in series, so it rises at about
20 mV/us (20.3 mV/us from the model bench's block run at tt) and passes
0.6 V about 30 us after RUN rises. Two diode-connected NMOS clamp SS near
1.26 V once the ramp is over, so XMPS is then well above VREF, carries no
share of the tail to speak of, and its mismatch does not enter.

While RUN is low the 1u/1u switch XMSR ties SS to VFB, so a re-enable or a
return from the lockout starts the ramp from where the output is, and a cold
start starts from 0 V (P4). Its channel is small on purpose: a 1u/20u switch
put 75 mV of charge back onto SS as it opened (doc/design_failures.rst).

The handover from SS to VREF is not abrupt. In weak inversion the pair
follows -nVt ln(exp(-SS/nVt) + exp(-VREF/nVt)), which leaves SS and joins VREF
over about 100 mV of SS, 4 to 5 us of the ramp, so the charging current
tapers instead of stopping (P1).

Current limit
-------------

A limit sense PMOS, XMSL in ldo_pass, shares gate and source with the pass
device. It is one 1 um finger against the pass device's 5 um fingers,
N_L = 5000, so it adds only 200 ppm to the ground current's share of the load
(row ground_slope). Its drain, LSENSE, enters the core, where ldo_limit
holds it:

- XMCG (20u/1u, well at its source) passes the sense current to an NMOS
  diode, and XMCD (0.5u/1u, well at VOUT), diode-connected from VOUT and
  biased with 0.25 uA from the IBIAS mirror, sets XMCG's gate. At equal
  current density (10 uA in XMCG, which is 50 mA) LSENSE sits at VOUT, so the
  sense device reads right in dropout, where the pass device is in triode. In
  a hard short XMCD's gate falls to GND and LSENSE rises to XMCG's own Vsg,
  about 1 V; the pass and sense devices are then both saturated (P8).
- An NMOS mirror of 4u/8u units divides the sense current by 10, a PMOS
  mirror turns it round into node Y, and XMREF (2 uA, from IBIAS) pulls Y
  down. Below the limit Y sits at GND and neither mirror costs anything.
- Y carries a 0.9 pF NMOS capacitor (XCY), so it integrates I_L/10 - 2 uA.
  Y drives an NMOS source follower, XMCL, from VIN onto ea_out. Past the limit
  Y rises until XMCL holds ea_out up against the amplifier's pull-down (4 uA
  at most), the follower XMF lets GATE rise, and the pass current settles at
  N_L x 10 x 2 uA = 100 mA (estimate; 104 to 110 mA measured).
- While Y is up, XMSY (gate Y) pulls SS down to VFB, so that when the
  overload goes away the output comes back on the soft-start ramp rather than
  at the limit current; without it the output came back from a short 1.6 to
  2.2 % high at 0.1 mA and stayed more than 1 % high for over 100 us.

The limit acts on ea_out, not on GATE, so it never fights the follower (P9).
Because Y integrates, the current held in a short equals the onset current,
whatever the amplifier's pull-down and the load resistance.

Limit loop (tt, 3.3 V, 0.1 Ohm short, loop broken at XMCL's gate by a 1 MH
choke with a 1 F injection capacitor, schematic): with an ideal 1 pF on Y the
loop crosses at 737 kHz with 76 deg of margin; the gate pole (follower at the
mirror's clamped 108 uA, about 12 pF) and ea_out, held at XMCL's source
impedance, sit above 10 MHz. The first circuit wired XCY as a drain (8 fF),
crossed at 15.7 MHz and oscillated in a short (doc/design_failures.rst).

Undervoltage lockout
--------------------

The lockout is its own block, ldo_uvlo, outside the core, simulated from its
schematic (it is drawn with the mux and the assembly of the macro). A divider
of VIN in rhigh (1360 ohm/sq, 91 units of about 121 kOhm, 11 MOhm, 0.3 uA at
3.3 V) feeds a PMOS comparator (0.2 uA tail) against VREF, which reaches the
comparator through about 1 MOhm and 0.46 pF because the amplifier's input pair
kicks VREF whenever RUN switches. The divider's foot is an NMOS with its gate
on IBIAS, so it draws nothing while EN is low. The tap sits at 29 of 91
units (0.6 x 91/29 = 1.88 V), and a 25 nA pull-up on the comparator's output
takes about 60 mV off, so VIN trips the lockout near 1.82 V. One resistor
type and the bench's VREF set the ratio, so it does not move with process or
temperature; only the comparator's offset does.

The lockout has no hysteresis. A regenerative loop gives the DC solution a
fold, and at ss_cold, where ngspice finds the operating point only by source
stepping, no operating point converged with it. Its rising and falling
thresholds differ only by the comparator's delay on the slow sweep.

Below about 1.5 V the comparator has no headroom, and its output pull-up then
reads as a good supply. The first circuit defaulted to the lockout there, and
during the operating point's source stepping (which scales VREF with VIN) it
left RUN half on near VIN = 0.9 V, where no operating point converged at
ss_cold. A dip through the threshold trips the lockout on the way down while
the comparator still works; the brown-out bench's dip to 1.2 V shows the
consequences of the pull-up default below 1.5 V in its reverse current and
its return (rows brownout_settling and brownout_overshoot).

A VREF-referenced comparator would trip on the old gate_low bench, which
raised VREF to 0.9 V; that bench now drives the loop to its limit from the
feedback side (the amplifier's input pulled to 0.3 V), at the same condition
(P2).

The rhigh string is about 3.7 mm of 0.5 um resistor, about 3,000 um2
(estimate), where rppd would need about 15,000 um2.

Ground current
--------------

.. list-table::
   :header-rows: 1

   * - share at 0.1 mA, tt
     - estimate
   * - lockout divider at 3.3 V
     - 0.30 uA
   * - lockout comparator and its bias
     - 0.40 uA
   * - limit: XMCD bias
     - 0.25 uA
   * - limit: mirrors, I_ref
     - 0 (off below the limit)
   * - soft start (clamp current)
     - 0.03 uA
   * - total
     - about 1 uA (budget 2 uA)

The function bench's operating points give 22.21 uA at tt in the 1.8 V range
against 21.2 uA before (schematic); the EN leak's current comes from the EN
driver, not from VIN.

Rows
----

Project rows in signoff/outpost_rail.toml, none of them locked:

.. list-table::
   :header-rows: 1

   * - row
     - condition
     - limit
   * - short_current, short_power (printed)
     - VOUT to GND through 0.1 ohm at 3.6 V, both ranges, settled
     - at most 150 mA
   * - short_recovery, short_recovery_overshoot
     - after the short is removed, 0.1 mA
     - 50 us, 3 %
   * - limit_onset, limit_onset_mismatch (12 samples at tt)
     - load where the output is 2 % below its 0.1 mA value, ramped up from 50 mA
     - at least 60 mA
   * - overload_ripple
     - 10 ohm, the last 20 us of the run
     - under 1 %
   * - inrush
     - start-up bench at 3.6 V, both ranges, 0.1 and 50 mA
     - at most 150 mA
   * - reenable_drop, reenable_settling
     - 50 mA, EN low for 2 us, then high
     - 1 % further fall, back within 1 % in 50 us
   * - ramp_overshoot, ramp_inrush
     - supply from 0 V in 10 and 100 us, EN tied to VIN
     - 3 %, 150 mA
   * - uvlo_falling, uvlo_rising
     - VIN 3.3 to 1.4 V and back, 400 us each way
     - 1.7 to 1.95 V, below 2.5 V
   * - brownout_settling, brownout_overshoot
     - 3.3 to 1.2 V in 2 us, 20 us, back in 2 us, 0.1 mA
     - 50 us, 3 %
   * - shutdown (existing row), en_release (printed)
     - EN left open; EN released from VIN
     - 50 mV

The short benches run at every corner. The supply ramps, the lockout's slow
sweep and the brown-out run in CI at the corners where they bind. Those
corners were chosen from `signoff sim` runs of the three benches at all five
corners on the schematic core during the design (the figures of the
Undervoltage lockout and Re-enable sections come from the same kind of run).
`make protection-corners` repeats that sweep on the extracted core and writes
doc/protection_corners.txt; it was started for this revision and stopped
unfinished to leave the machine to CI, so that file does not exist yet.

Measured
--------

Figures of the CI run of aa4b727 (a clean clone, `.ci/run`; core extracted,
ldo_pass, ldo_divider, ldo_mux and ldo_uvlo from their schematics), over the
corners each row runs at:

.. list-table::
   :header-rows: 1

   * - row
     - tt
     - every corner of the row
     - limit
   * - short_current (3.6 V)
     - 116.9 mA
     - 107.1 to 118.1 mA
     - at most 150 mA
   * - short_power (printed)
     - 419.6 mW
     - 384.4 to 423.8 mW
     -
   * - short_recovery, short_recovery_overshoot
     - 34.3 us, 0.06 %
     - 28.2 to 42.7 us, at most 0.08 %
     - 50 us, 3 %
   * - limit_onset
     - 107.8 to 108.1 mA
     - 103.8 to 110.2 mA
     - at least 60 mA
   * - limit_onset_mismatch (12 samples, tt)
     - 102.4 to 113.4 mA
     -
     - at least 60 mA
   * - overload_ripple
     - under 1e-5 %
     - under 1e-5 %
     - under 1 %
   * - inrush (3.6 V)
     - 42.0 to 96.5 mA
     - 37.5 to 139.7 mA (ss_cold, 1.8 V range, 50 mA)
     - at most 150 mA
   * - reenable_drop
     - 3.03 to 3.59 %
     - 2.59 to 4.79 %
     - at most 1 % (open)
   * - reenable_settling
     - 8.2 to 8.4 us
     - 5.4 to 14.6 us
     - 50 us
   * - ramp_overshoot, ramp_inrush (tt, ss_cold)
     - at most 0.05 %, 47.5 to 128.5 mA
     - at most 0.06 %, at most 144.7 mA (ss_cold, 10 us, 1.8 V, 50 mA)
     - 3 %, 150 mA
   * - uvlo_falling (ff_cold, ss_hot), uvlo_rising (ss_cold)
     -
     - 1.815 to 1.831 V, 1.850 V
     - 1.7 to 1.95 V, below 2.5 V
   * - brownout_settling, brownout_overshoot (ff_hot, ss_hot, ff_cold)
     -
     - at most 11.5 us, at most 0.30 %
     - 50 us, 3 %
   * - en_release (printed)
     - 8.5 us
     - 7.5 to 9.0 us
     -

The start-up rows of the specification moved with the soft start: 29.6 to
48.7 us to within 1 % (35.6 to 35.8 us at tt), overshoot at most 0.07 %, against
4.6 to 13.2 us and 1.52 % without it. The ground current at 0.1 mA is 21.53
and 22.25 uA at tt (ground_current, 1.2 and 1.8 V range) against 21.2 uA
before, and K_I is 3844 to 3894 ppm (ground_slope) with the limit's sense
device.

Re-enable
---------

The row reenable_drop is missed at every corner. After EN rises the bias
starts from the bench's 1 uA: IBIAS settles in about 0.16 us and PBIAS in
0.3 us, and ea_out then slews from VIN to its working level in about 0.2 us,
so the pass device carries no current for about 0.6 us, while 1 % allows
0.24 us at 50 mA in the 1.2 V range. The first circuit without any
protection fell 1.46 to 2.15 % further on the same bench (tt and ss_cold,
schematic). Three attempts are recorded:

1. SS reset to VFB through a 1u/1u switch, the plan's circuit: 2.6 to 3.0 %
   at tt (schematic).
2. A 1u/20u switch, so that the ramp capacitor does not empty into VFB at
   once: its channel charge put SS 75 mV low as it opened, 2.1 to 7.8 %;
   with half-size dummies on RUN on both sides, and the soft-start current
   source and the lockout's bias made smaller on PBIAS and IBIAS, 1.5 to
   3.5 %. The dummy on VFB then made a return from a brown-out overshoot in
   the 1.2 V range (1.6 to 2 %, stuck above 1 % at 0.1 mA), so it was removed.
3. XMPS at half of XMP1's width, which would start the reference above VFB:
   no operating point converged at ss_cold, so it was reverted.

The circuit kept is attempt 1's switch with the smaller bias loads of attempt
2: 2.59 to 4.79 % over the corners, 3.03 to 3.59 % at tt, back within 1 % in
5.4 to 14.6 us (CI run of aa4b727, core extracted). Keeping the bias alive
while EN is low, which would remove most of the 0.6 us, was not tried; it
adds about 1.5 uA of shutdown current. The row stays open in signoff/pending.
