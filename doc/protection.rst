Protection
==========

The regulator gains four protections: a current limit, a soft start, an
undervoltage lockout and a default for EN. This page gives their design, the
budget each was sized for and the rows that judge them. Figures marked
"estimate" are hand values from the kit's operating points; the measured
figures are added below them with the run that made each.

Enable and run
--------------

EN is regenerated on VIN as before (ENR, ENB). A second signal, RUN, is ENR
AND UVOK, where UVOK is the lockout's output (high when VIN is good). The
three holds that used to follow ENR follow RUN instead:

.. list-table::
   :header-rows: 1

   * - switch
     - follows
     - with the signal low
   * - XMOFF (GATE to VIN), XMPOUT (ea_out to VIN), XMNCOFF (NC to VIN)
     - RUN
     - pass device and follower off, lag network at rest
   * - soft-start reset (SS to VFB)
     - RUN
     - the ramp node follows the feedback tap
   * - XMPOFF (bias off), XMNOFF (IBIAS shunt), OFF (discharge device)
     - ENR / ENB
     - every bias off, VOUT pulled to GND

So the lockout holds the pass device off and resets the soft start but keeps
the bias running (the lockout's own comparator needs it) and does not
discharge the output. EN low does everything it did before.

A floating EN reads low: an NMOS stack from EN to GND with its gates on VIN
(about 0.15 uA at 3.3 V, estimate) pulls the pin down. Its current flows
from whatever drives EN high, so the ground-current bench feeds EN from VIN
behind the ammeter.

Soft start
----------

A third PMOS, XMPS, sits beside the reference transistor XMP1 of the input
pair, with the same size (40u/1u) and its drain on F1. The pair's reference
side therefore follows the lower of VREF and SS. The ramp node SS is a 1.5 pF
cap_cmim to GND charged by about 33 nA from the PMOS bias (three 1u/20u
devices in series on PBIAS), so it rises at about 22 mV/us and passes 0.6 V
about 27 us after RUN rises. Two diode-connected NMOS in series clamp SS near
0.9 to 1.5 V, so that it does not charge to VIN: XMPS is then 0.3 V or more
above VREF, carries under 0.1 % of the tail and moves the output by less than
0.1 mV. Its mismatch does not enter while it is off.

While RUN is low an NMOS switch ties SS to VFB, so a re-enable, or a return
from the lockout, starts the ramp from where the output is, and a cold start
starts from 0 V.

Budgets (estimate): the output ramps at 44 mV/us in the 1.2 V range and
66 mV/us in the 1.8 V range, so the 1 uF draws 44 to 66 mA on top of the load
(at most 116 mA at 50 mA, 1.8 V). The handover from SS to VREF is not abrupt:
in weak inversion the pair follows -nVt ln(exp(-SS/nVt) + exp(-VREF/nVt)),
which leaves SS and joins VREF over about 100 mV of SS, 4 to 5 us of the
ramp, so the charging current tapers over that time instead of stopping
(P1). With equal devices, SS = VFB at a re-enable puts the reference 8 mV
below VFB at the worst (VREF - VFB = 50 mV); the ramp lifts it by 22 mV/us.

Current limit
-------------

A limit sense PMOS, XMSL in ldo_pass, shares gate and source with the pass
device. It is one finger 1 um wide against the pass device's 5 um fingers,
N_L = 5000, so it adds only 200 ppm to the ground current's share of the load
(row ground_slope). Its drain, LSENSE, enters the core:

- XMCG (20u/1u, well at its source) passes the sense current on to an NMOS
  diode, and XMCD (0.5u/1u, well at VOUT), diode-connected from VOUT and
  biased with 0.25 uA from the IBIAS mirror, sets XMCG's gate. At equal
  current density (about 10 uA in XMCG, that is 50 mA) LSENSE sits at VOUT,
  so the sense device reads right in dropout, where the pass device is in
  triode. In a hard short XMCD's gate falls to GND and XMCG's source rises to
  its own Vsg, about 0.9 V; the pass device and the sense device are then both
  saturated, and the reading holds (P8).
- An NMOS mirror divides the sense current by k = 10, a PMOS mirror turns it
  round into node Y, and an NMOS sink (2 uA, from IBIAS) pulls Y down. Below
  the limit Y sits at GND and neither mirror costs anything at light load.
- Y carries a 1 pF NMOS capacitor, so it integrates the difference
  I_L/k - I_ref. Y drives an NMOS source follower, XMCL, from VIN onto ea_out.
  Past the limit Y rises until XMCL pushes ea_out up against the amplifier's
  pull-down (4 uA at most), the follower XMF lets GATE rise, and the pass
  current falls back to N_L k I_ref = 5000 x 10 x 2 uA = 100 mA.

The limit acts on ea_out, not on GATE, so it never fights the follower, which
sinks milliamps with ea_out at its low rail (P9). Because Y integrates, the
current held in a short equals the onset current whatever the amplifier's
pull-down, and the short does not depend on the load resistance.

Limit loop (estimate, 100 mA, tt): GATE to pass current gm_p = 0.5 S, the
follower 0.85, XMCL 0.8, so L(s) = gm_p x 0.85 x 0.8 / (N_L k s C_Y) crosses
at 1.1 MHz with C_Y = 1 pF. With XMCL conducting, ea_out is held at its
source impedance (about 8 kOhm at 4 uA), so the lag network's 0.94 pF gives a
pole near 20 MHz; the gate pole (follower at the mirror's clamped 108 uA,
about 12 pF) is near 13 MHz. The phase margin is about 80 deg. At 0.3 to
0.8 S (70 to 140 mA, corners) the crossover moves from 0.6 to 1.8 MHz.

Spread (estimate): XMSL's 6.7 mV Vth sigma at about 5.7/V of gm/I gives 3.8 %
of limit sigma, the k mirror (4u/8u units) 1.9 %, I_ref 1 %; about 4.5 %
sigma in all, so 3 sigma is 86 to 114 mA before the corners. The window is
60 mA (onset) to 150 mA (short).

Undervoltage lockout
--------------------

The lockout is its own block, ldo_uvlo, outside the core. A divider of VIN in
rhigh (1360 ohm/sq, 91 units of about 121 kOhm, 11 MOhm, 0.3 uA at 3.3 V)
feeds a PMOS comparator against VREF. The divider's foot is an NMOS with its
gate on IBIAS, so it draws nothing while EN is low. The tap sits at 30 of 91
units, so VIN falls through 0.6 x 91 / 30 = 1.82 V at the falling threshold.
While the lockout holds, an NMOS switch shorts 6 of the 30 units, and VIN must
rise to 0.6 x 85 / 24 = 2.125 V to release it. The ratio of one resistor type
does not move with process or temperature, and VREF comes from the bench, so
only the comparator's offset (about 1 mV sigma, 0.2 %) and the foot's few mV
move the thresholds.

The comparator (PMOS pair, 0.2 uA tail) has its NMOS mirror on the divider's
side, so with no tail current (VIN too low for the comparator) its output
falls to GND and reads as a lockout. At ss_cold the pair needs about
0.6 + 0.8 + 0.15 = 1.55 V, below the 1.7 V floor of the falling threshold.

A VREF-referenced comparator would trip on the old gate_low bench, which
raised VREF to 0.9 V; that bench now drives the loop to its limit from the
feedback side (VFB of the amplifier held at 0.3 V), at the same condition
(P2).

The rhigh string is about 3.7 mm of 0.5 um resistor, about 3,000 um2
(estimate), where rppd would need about 15,000 um2.

Ground current
--------------

.. list-table::
   :header-rows: 1

   * - share at 0.1 mA
     - estimate
   * - lockout divider at 3.3 V
     - 0.30 uA
   * - lockout comparator
     - 0.25 uA
   * - limit: XMCD bias
     - 0.25 uA
   * - limit: mirrors, I_ref
     - 0 (off below the limit)
   * - soft start (clamp current)
     - 0.03 uA
   * - EN pull-down at 3.3 V
     - 0.15 uA
   * - total
     - about 1 uA (budget 2 uA)

Rows
----

Project rows (none of them locked), each in signoff/outpost_rail.toml:

.. list-table::
   :header-rows: 1

   * - row
     - condition
     - limit
   * - short_current
     - VOUT to GND through 0.1 ohm at 3.6 V, both ranges, settled
     - at most 150 mA
   * - limit_onset
     - load where the output is 2 % below its 0.1 mA value, swept up from 50 mA; every corner and 12 samples at tt
     - at least 60 mA
   * - overload_ripple
     - 10 ohm at 3.6 V, the last 20 us of the run
     - under 1 %
   * - short_recovery, short_recovery_overshoot
     - after the short is removed
     - 50 us, 3 %
   * - inrush
     - startup bench at 3.6 V, both ranges, 0.1 and 50 mA
     - at most 150 mA
   * - reenable_drop, reenable_settling
     - 50 mA, EN low for 2 us, then high
     - 1 % further fall, back within 1 % in 50 us
   * - ramp_overshoot, ramp_inrush
     - supply from 0 V in 10 and 100 us, EN tied to VIN
     - 3 %, 150 mA, every run complete
   * - uvlo_falling, uvlo_rising
     - slow VIN sweep
     - 1.7 to 1.95 V, below 2.5 V
   * - brownout_settling, brownout_overshoot
     - 3.3 to 1.2 V in 2 us, 20 us, back in 2 us, 0.1 mA
     - 50 us, 3 %
   * - shutdown (existing row)
     - EN left open
     - 50 mV
