Design failures
===============

Each entry is a failure met while bringing up the first cut, with its cause
and its fix. Figures are from the schematic: signoff sim runs of the project's
benches, or of scratch decks and configurations that were not kept (the
operating-point and 12-sample load-regulation probes), at the corner named,
or the CI runs where an entry says so.

Phase margin of 12 to 29 deg with a fixed-gain amplifier
--------------------------------------------------------

Cause: the first amplifier had a plain PMOS mirror load and a gain of about
500 at every load, so the pole of ea_out sat near 300 kHz, below the
crossover from 1 mA upward. The loop bench gave 29 deg at 1 mA and 13 deg at
50 mA (tt, 10 mOhm, stand-in divider).

Fix: the mirror stage sends IADP = 0.15 x (Isense + 2 uA) to the amplifier,
PBIAS adds 1 uA to it, and equal copies sink it from both folding nodes. The
load mirror's output resistance falls with the load, so the gain and the
crossover fall together while the amplifier pole rises. The loop bench now
gives 55 deg or more at every corner.

Capping IADP raised the heavy-load gain too far
-----------------------------------------------

Cause: an attempt to keep more gain at heavy load clamped the copies of IADP
at 6 uA and 10 uA with degeneration devices. The 50 mA output error fell from
1.1 % to 0.6 %, but the phase margin at 20 to 50 mA fell to 24 to 40 deg
(tt, 10 mOhm), because the clamped sinks raise the folding nodes' impedance
as well as cutting the extra branch current.

Fix: none kept. IADP stays linear in the load.

Load-regulation compensation turned into a positive loop
--------------------------------------------------------

Cause: making the output-side copy of IADP 2 % to 5 % larger than the other
shifts ea_out down with the load and cut the 50 mA error to 0.2 to 0.6 %. It
also closes a positive loop (GATE, sense device, IADP, ea_out, GATE) whose
gain nears 1 at 5 mA, and the main loop's margin fell to 4 deg (tt).

Fix: none kept. The copies stay equal.

Cascode bias clipped the amplifier's low swing at ss_cold
----------------------------------------------------------

Cause: the NMOS cascode bias came from two stacked diodes and sat at 2.1 V at
ss_cold, so ea_out could not fall below about 0.55 V and VOUT was 1.9 % low at
50 mA.

Fix: one long diode (1/10 um at 1 uA) puts NCAS at about 1.1 to 1.2 V, and the
cascodes are 8/1 um. The low swing now reaches about 0.3 V.

Operating points that silently became transient solutions
---------------------------------------------------------

Cause: at ss_cold ngspice's gmin and source stepping failed on the rppd string
and the switch tree, and ngspice fell back to a transient operating point.
That state is not an equilibrium; one function run read VOUT 3 % low with the
follower off.

Fix: every run has rshunt = 1e13 (10 TOhm on each node, which moves a divider
ratio by about 0.005 %), and `optran 1 1 1 0 0 0` turns a failed operating
point into an error, so a run can no longer report a transient fallback as a
figure.

A divider of 1200 unit devices stalled the simulator
----------------------------------------------------

Cause: 1200 identical rppd units (7760 equations) made one transient point
take 3.4 ms and left some operating points in gmin stepping for over ten
minutes.

Fix: the string keeps its 1200 units of ratio but is built from 405 devices,
one per tap interval or per block of about three units. Each is lengthened by
the heads it leaves out, so it equals its units at 27 C. An op takes well
under a second.

Blocks of 25 units drifted from the tap units away from 27 C
------------------------------------------------------------

Cause: a first split used single units around the taps and blocks of 25 units
elsewhere (122 devices). The heads of every rppd device have their own corner
and tempco, which adds the same resistance to each device, so the ratio moved
with the device count below each tap: 0.11 % at code 0, ff_cold (feedback
bench). Units of 4 um width cut the heads' share and the drift to 0.03 %, but
their substrate capacitance along the string took 25 deg of phase margin.

Fix: devices of about three units everywhere, so the device count below each
tap is nearly proportional to its ratio. The feedback bench gives 0.016 % or
less at every corner, and the loop is as before.

A follower of 45 um loaded ea_out
---------------------------------

Cause: the 45 um follower's gate added about 15 fF to ea_out and the margin
at 5 mA was 48 deg (tt, 10 mOhm).

Fix: 30 um. The margin rose to 53 deg; gate_low still has 0.16 V to spare at
ss_cold.

Cold operating points near dropout did not converge
---------------------------------------------------

Cause: the gate_low test (VIN 2.6 V, VREF raised, 50 mA sink) has no
operating point that ngspice finds from scratch at ss_cold and ff_cold.

Fix: the dropout bench reaches that state by a transient ramp from the
regulated point at 3.6 V (sink, then supply, then reference) and reads GATE at
the end.

A 49 mA sink broke the load-step bench's operating point
--------------------------------------------------------

Cause: source stepping scales the sink with the supply and drove VOUT far
negative in the 1.8 V range.

Fix: the final value comes from the load resistor alone, refitted to draw
50 mA at its own output; the transient still uses the current sink.

Mismatch made the load regulation of each die different
-------------------------------------------------------

Cause: with IADP = 0.25 x (Isense + 2 uA), the amplifier's load mirror and
adaptive sinks carry up to 15 uA at 50 mA. Their mismatch is a current that
grows with the load, and at a low amplifier gain it is an input offset that
grows with the load too. Over 12 mismatch samples at tt the output moved from
0.1 to 50 mA by -0.06 % to -2.3 % (sigma 0.58 %), which trim at 5 mA cannot
correct.

Fix: the adaptive sinks are 2/16 um, in strong inversion, which gave -0.24 to
-1.8 % (sigma 0.40 %). Then 1 uA of IADP comes from PBIAS and the slope is
0.15 instead of 0.25, so the mirror carries less load-proportional current
while the gain at 1 to 5 mA is still cut: -0.45 to -1.06 % (sigma 0.20 %),
phase margin 55 deg or more. A 1 um long load mirror gave sigma 0.22 % but
negative phase margin, and a slope of 0.10 gave 45 deg at 5 mA; neither was
kept.

Trim operating points at -40 C did not converge
-----------------------------------------------

Cause: in the first whole CI run, 16 of the 60 trim samples stopped on an
operating point that neither gmin nor source stepping solved, mostly at light
load and -40 C (ss_cold, ff_cold) and once at 27 C. With the transient
fallback off, each such point is an error, so trim_error had no value there.

Fix: the trim bench reaches such a point by a DC sweep of temperature in five
steps from 27 C (from 40 C for a point at 27 C), which carries each solution
to the next, and takes VOUT from the last step. In the next CI run every
sample finished and the worst trimmed error was 1.16 % (ss_hot).

The first form of this fallback read only VIN and VOUT from the sweep's last
step, so a sweep that ended on a wrong internal state could pass unseen. It
now writes the sweep as an ASCII raw file, removed before each sweep, and
checks every node of the last step as it does for an operating point.

The trim deck first typed its own copy of the benches' fixture and set its
own shunt of 100 TOhm over the 10 TOhm of the [spice] options. It now
includes benches/fixture.inc and keeps the shared shunt. In one run of the
trim bench at ss_cold and one at tt (`signoff sim ... trim`, schematic) no
point needed the temperature sweep, against 1 to 7 a sample at ss_cold
before, and every sample's error moved by less than 0.002 %, inside the
solver's tolerance.
