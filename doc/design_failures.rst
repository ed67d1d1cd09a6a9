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

This fallback was removed with the next entry's fix.

Trim samples took up to 636 s
-----------------------------

Cause: the first trim bench solved each of its 80 to 100 operating points
from scratch after a reset, by gmin stepping in about 1400 Newton iterations,
with retries, ngspice restarts and, where no stepping converged (light load at
-40 C), a DC sweep of temperature from 27 C. In the CI run of d506abc a sample
took 118 to 636 s and the trim bench 3354 s of the 56 minute run. An op
repeated in ngspice 45 with nothing changed still starts from scratch.

Fix: each sample is one ngspice process that sweeps a resistor connected to
nothing, stops after every point and alters the supply, pins and load to the
next, so every point starts from the last solution and needs 2 to 20
iterations. A step on which a range or trim pin falls does not converge from
the point before (the pin's first inverter switches steeply), and ngspice then
solves it afresh, so the 32 trim-condition points follow the chains of codes
on which pins only rise, and the grid changes code and range only at 3.3 V and
5 mA. In single `signoff sim ... trim` runs, two samples at a time on a
loaded machine, a sample took 60 to 80 s against 264 to 299 s for the old
bench on the same frozen copy of the netlist, with the same errors to
1e-5 %. In the CI run of d3aae92 (core extracted) the 60 samples averaged
87 s. The retries,
restarts and the temperature sweep are gone; every node of every point is
still read and checked against the supply.

Phase margin of 23 to 81 deg over mismatch with the adaptive amplifier gain
-----------------------------------------------------------------------------

Cause: the first circuit lowered the amplifier's gain with the load by sinking
IADP = 0.15 x (Isense + 2 uA) + 1 uA from both folding nodes. Mismatch of the
2/0.5 um load mirror and the 2/16 um adaptive sinks left a share of IADP at
ea_out, a current that grows with the load. GATE, the sense device, IADP and
ea_out then formed an inner loop whose sign each die draws, and whose gain does
not fall with the output capacitor. Over 12 samples at tt (ESR 10 mOhm, 1.2 V
range, 5 mA) the margin ran from 23.4 to 80.8 deg. The adaptive sinks were also
in triode at 50 mA (Vds 0.31 V), so they copied IADP at a ratio of 0.51 to 0.96
over the corners.

Fix: the amplifier carries no load current at all, and its mid-band gain is
set by a lag network on ea_out instead (a series capacitor and resistor to
VIN, which carries no DC current and so adds no offset). Four attempts were
run on the schematic with the loop bench (ESR 10 mOhm unless named):

1. A fixed rppd resistor of 1.2 MOhm with 15 pF: 48.3 deg at ss_cold and
   50.0 deg at ff_cold, 50 mA, 1.2 V range. The resistor's own capacitance
   (about 220 fF, half of it at the amplifier end) cost 18 deg against an
   ideal resistor of the same value (68 deg at ff_cold). Not kept.
2. The same resistor in rhigh (406 um instead of 2300 um): 63 deg at ff_cold,
   50 mA, but 32.6 deg at ff_hot, 0.1 mA, 1.8 V range, because rhigh's corner
   and temperature spread (about -42 % to +44 %) moves the lag zero above the
   light-load crossover. Not kept.
3. A PMOS at zero Vds (XMRC, 1u/12u) in place of the resistor, its gate on the
   mirror stage's diode node PD, with 5 pF: its resistance follows the load
   (5.0 MOhm at 0.1 mA to 0.70 MOhm at 50 mA, tt), and the amplifier's DC gain
   was about 5000. The loop bench gave 65.8 deg or more at four corners and
   65.5 to 86.3 deg over the 12 samples at tt. The design review then showed
   that XMRC is a current source of only Isense/240 once a large swing of
   ea_out moves its drain more than a few thermal voltages from VIN (fault D1
   in doc/design_review.rst). Forcing that state in the loop bench (NC held
   0.3 V below VIN through a 1 MH choke) gave 16 deg at 0.1 mA, 8 deg at 1 mA
   and 25 deg at 5 mA, tt, and a transient release from 50 mA to 0.1 mA left
   NC 0.59 V below VIN 275 us later. Not kept.
4. As 3, with the amplifier's DC gain held near 340 by a short load mirror
   (2u/0.45u) at 4 uA: the gain then stays bounded whatever state XMRC is in.
   Normal state: 80.0 deg or more at every corner, load, ESR and range
   (`signoff sim signoff/outpost_rail.toml loop --schematic`, 100 runs);
   12 samples at tt, 1, 5 and 20 mA, both ranges: 81.3 to 90.4 deg. With NC
   held 0.5 V below VIN: 78 deg or more at tt and ff_cold. Kept. With the
   core drawn and extracted, the CI run of d3aae92 gives 72.2 deg or more at
   every corner and 73.2 to 85.5 deg over the 12 samples. A scratch
   transient deck (schematic, tt, 1.2 V range, 10 mOhm, not kept) pulsed the
   load to 50 mA for 20 us and then stepped it by 1 mA for 20 us at 60 us and
   at 300 us. At a 0.1 mA base NC was still 0.46 V below VIN at 300 us, yet
   both steps gave the same 1.13 mV dip and no overshoot above the operating
   point; at a 1 mA base the step taken with NC 0.53 V low gave a 0.78 mV dip
   and no overshoot, the settled one 0.69 mV and 0.27 mV.

The price is load regulation: the output error at code 8 is 0.54 % at tt,
50 mA (0.03 % with the gain of 5000), which the trim at 5 mA centres. The
ground current at 0.1 mA rose from 32.8 to 37.3 uA at tt (the sinks carry
10 uA instead of 8 uA).

Static pins read wrong below VIN
--------------------------------

Cause: EN drove the PMOS off-switches and the mux's inverters took RANGE and
T3..T0 as they came, so a high at 0.7 x VIN left PMOS switches half on. With
EN, RANGE and T3 at 0.7 x VIN, VIN 3.6 V and 50 mA, VOUT was 0 V at ss_cold, tt
and ff_hot.

Fix: every pin passes three inverters on VIN. The first switches near VIN/2,
and its 20 um long devices hold the crowbar current near 0.1 uA a pin with
the pin at 0.7 or 0.3 x VIN (0.7 uA for all six at tt, 1.8 V range, 0.1 mA);
the other two give full swings. The row pin_levels judges the output with
every pin at those levels (0.65 % worst over the corners), and pin_shift the
change from rail levels (0.0004 % worst). Figures from the CI run of d3aae92,
core extracted.

Disabled output floated at 0.44 V
---------------------------------

Cause: with EN low the pass device leaks about 0.55 uA at ff_hot, and nothing
but the divider held VOUT, so it rested at 0.44 V with no load. The start-up
bench printed the disabled current as VIN current less load current, which
hid the leakage.

Fix: XMDIS (1u/2u NMOS in ldo_pass) pulls VOUT to GND while EN is low. The row
shutdown reads VOUT with EN at 0 V and at 0.3 x VIN and no load: 5.2 mV at
ff_hot (CI run of d3aae92, core extracted). The supply current with EN low is read from VIN alone.

The 50 mA sink of the dropout sweep broke its operating point
--------------------------------------------------------------

Cause: the dropout sweep had used a resistor, which draws 49.5 mA at the 1 %
point and read the dropout about 7 mV low. A plain 50 mA current sink made
the first operating point fail at tt and ss_cold, because source stepping
scales the supply but not the sink.

Fix: the sweep's sink is 50 mA x tanh(VOUT/50 mV), which draws 50 mA to within
1e-12 at any regulated output and eases off near 0 V, so the solver can no
longer drive VOUT negative on its way.

Model: a linear lag resistor doubled the model's undershoot
-----------------------------------------------------------

Cause: the first model held XMRC as a resistor at every swing. On the load
step ea_out falls by about 0.7 V, NC follows it through XCC, and XMRC
saturates at a fraction of a microamp, so the lag network stops loading
ea_out. The resistor kept loading it, and the model's undershoot was
22.2 mV against 10.8 mV on the transistors (tt, 1.2 V range, ESR 300 mOhm;
scratch runs of `model/extract.py` on the runs of `signoff sim ... model
--corner tt`).

Fix: XMRC is a channel that conducts linearly near zero Vds and saturates
beyond its knee.

Model: the knee taken from the conductance alone
------------------------------------------------

Cause: the channel's inversion level was fitted to the lag network's
conductance against the load. At ff_cold the fit ran to its grid's end, the
knee came out at 1.4 V, and the model dipped twice as far as the
transistors (102 % at ff_cold, 1.2 V range; 24.6 % at tt, 1.8 V range). A knee
of one thermal voltage met 15 % everywhere (14.3 % worst), but its
saturation current at 50 mA was five times the 0.20 uA that a lone
1u/12u PMOS carries at the same Vsg (scratch deck, tt), and the model missed
the transistors' sag after the step in the 1.8 V range.

Fix: the model bench probes the mirror stage's diode (PD), fits its Vsg
against the load, and fits XMRC's threshold and scale against that Vsg, so
the knee follows the channel's own inversion level. The sag after the step
then matches within 1 mV at every corner.

Model: a one-pole divider and a double-counted output conductance
-----------------------------------------------------------------

Cause: the rppd string is distributed, and a Cff-against-Cp fit could not
follow its transfer above 1 MHz (0.58 against 0.70 at 10 MHz in the 1.8 V
range). Separately, the pass device's EKV fit was made on currents that
already held the output conductance at the sweep's Vsd, and the model applied
it again, so the pass device was 8 % too strong.

Fix: the divider is fitted with two real pole-zero pairs up to 30 MHz, and
the pass device's specific current is divided by its output-conductance
factor at the sweep's Vsd.

Model: the amplifier's floor measured on a closed loop
------------------------------------------------------

Cause: the floor deck put 0.3 V between the divider side and the amplifier
side of VFB, so the loop stayed closed around a higher output and the
"floor" came out at 1.14 V. The model then could not reach 50 mA at 2.6 V and
collapsed in the testbench's dropout check.

Fix: the amplifier's input is held by a source and swept down from the
reference. The output's floor is a soft floor fitted on the bend (the model
bench's `fit_floor`); fitted over the whole creeping tail it was too soft and
cost ss_cold 16.2 %. The amplifier's dynamics are fitted up to 3 MHz, the
band of a 200 ns edge, and the worst agreement over the corners went from
13.4 % to 9.8 % (scratch re-evaluation of the runs of `signoff sim ... model`
on every corner).

Trim: a table in millivolts or with decimal commas was accepted
---------------------------------------------------------------

Cause: `trim/select_code.py` checked that every reading was a finite number
but not that it was a plausible output. A table written in millivolts chose
code 0 and printed +95900 %, and a row written with decimal commas was read
as whole volts; both exited with 0, so a flow that reads only the code would
program it.

Fix: a reading more than 10 % from its nominal output, or a row with more
cells than the header, is refused with exit status 1
(tests/test_production_trim.py).

Release overshoot grew with the lag network
-------------------------------------------

Cause: on a step from 50 mA down to 1 mA or 0.1 mA, ea_out must rise by about
1.4 V before the follower lets GATE turn the pass device off. At 50 mA the
lag capacitor XCC holds about 2 V, with NC at VIN. As ea_out rises, XCC pushes
NC above VIN, where XMRC's drain becomes its source (Vsg = V(NC) - V(PD),
above 1 V) and its drain junction to the VIN well conducts. NC is clamped
about 0.35 V above VIN, so the whole of XCC hangs on ea_out, which then rises
only at the amplifier's small-signal current into it: about 0.15 V/us with
5 pF (`signoff sim` of the wake_sleep bench with ea_out, GATE, NC and PD
saved, tt and ss_hot, 1.8 V range, schematic). The pass device kept
delivering most of the old current for 3 to 5 us. The first circuit had no
capacitor on ea_out and overshot by at most 0.6 mV. A load increase does not
suffer this, because NC then falls below VIN, XMRC saturates near Isense/240
and XCC is cut off.

The same runs on the first release's circuit (schematic) gave 21.7 to
37.7 mV for 50 to 1 mA at tt, ss_cold and ff_hot, and 19 to 24 mV for 50 to
0.1 mA at tt, with the output more than 1 % high for 64 to 72 us.

Fix: the time for ea_out to climb scales as the square root of C_CC/gm, so
XCC is 0.94 pF instead of 5 pF, and XMRC is 1u/20u instead of 1u/12u to keep
the mid-band gain. Scratch schematic runs of the wake_sleep bench with the
leaner amplifier, ESR 10 mOhm, 1.8 V range, ss_hot, and the loop bench at
every corner (the first line with the 20u/1u pair and at tt only):

=====================  ==========================  =========================
XCC, XMRC              50 to 0.1 mA overshoot      lowest phase margin
=====================  ==========================  =========================
5 pF, 1u/12u           49 mV at tt                 76 deg (tt)
1.94 pF, 1u/30u        36 mV                       59 deg (ff_cold, 5 mA)
1.94 pF, 1u/20u        40 mV                       68 deg (ff_cold, 5 mA)
1.18 pF, 1u/20u        32 mV                       66 deg (ff_cold, 5 mA)
0.73 pF, 1u/20u        25 mV                       62 deg (ff_cold, 50 mA)
0.94 pF, 1u/20u        29 mV                       65 deg (ff_cold, 5 mA)
=====================  ==========================  =========================

The last line is the circuit kept. A smaller XCC moves the lag zero up to
the light-load crossover and costs margin at 50 mA. With the core extracted
(signoff run of c592bbd) the 50 to 0.1 mA step overshoots by 8.5 to 25.2 mV,
and the aim of 20 mV for the 50 to 1 mA release is met at tt, ss_cold and
ff_cold (12.1 to 17.7 mV) but not at the hot corners (20.5 to 25.5 mV). Removing the clamp itself would take a
lag resistor that saturates in both directions, for which a PMOS whose gate
is referred to VIN is no candidate; none was tried.

A leaner amplifier with the lag branch open
-------------------------------------------

Cause: with the amplifier at a third of its current and the load mirror at
1 uA a side, its DC gain rose from about 340 to about 630, because the load
mirror's output resistance grows as its current falls. With XCC removed from a
scratch copy (a harsher stand-in for the state in which XMRC is saturated
after a large downward swing of ea_out), the loop bench gave 15 deg at
ff_cold, 5 mA, 1.2 V range, 10 mOhm, against 30 deg for the first release's
circuit in the same state (schematic). The review found the same by hand
(doc/design_review.rst, G1).

Fix: the folding sinks carry 4 uA and the load mirror 2 uA a side, which
holds the DC gain near 300, and the mirror is 4u/0.45u. The loop bench now
holds NC 1 V below VIN through 1 GH, which leaves XMRC saturated and the lag
branch open at every frequency of the sweep: at least 57.2 deg over every
corner, 5 and 50 mA, both ranges (row phase_margin_lag_open, signoff run of
c592bbd, core extracted). The state lasts only while XMRC's saturated current
recharges XCC, which the smaller XCC makes five times shorter. A 0.1 to 50 mA
step at ff_cold, 1.2 V range, 10 mOhm, which passes through it, rang for one
and a half cycles of about 1 mV (scratch probe of the wake_sleep bench,
schematic, with the first lean bias of 3 uA sinks and 1 uA load branches).

Output noise against the load mirror's size
-------------------------------------------

Cause: the load mirror's flicker noise is 85 % of the output noise power at
1 kHz (curves run of f772da1), and at 2 uA a side in a 2u/0.45u mirror the
noise was 106.9 and 157.7 uVrms (10 Hz to 100 kHz, tt, 1 mA, 1.2 and 1.8 V
range), no better than the first release's 104.5 and 154 uVrms.

Fix: 4u/0.45u, which gave 93.9 and 137.8 uVrms (signoff run of c592bbd). The
runs that chose it, on the extracted core in a scratch copy of the tree:

============  ======================  =====================  =======================
load mirror   noise, 1.8 V range      margin, NC held 1 V    gain, ff_hot
============  ======================  =====================  =======================
2u/0.45u      157.7 uVrms             53.9 deg               49.4 dB, core_gain
4u/0.45u      137.8 uVrms             57.2 deg               48.6 dB, core_gain
4u/0.5u       130.5 uVrms             49.0 deg, 3 corners    not read
4u/0.6u       120.1 uVrms, schematic  not run                55 dB amplifier, tt
8u/0.45u      121.2 uVrms, schematic  not run                48 dB amplifier, tt
============  ======================  =====================  =======================

The last two were run with the loop bench's amplifier gain (VFB to ea_out at
10 Hz, schematic) instead of core_gain, and the three corners of 4u/0.5u are
tt, ss_cold and ff_cold.

A longer mirror raises the DC gain and costs the margin with NC held, and a
wider one at 0.45 um takes the core's gain below the 48 dB of core_gain, so
the aim of 100 uVrms in the 1.8 V range is not reached.

Model: the lag channel's capacitance taken for ea_out's
-------------------------------------------------------

Cause: at zero Vds XMRC's gate couples 23 to 41 fF to NC, which the amplifier
fit folded into TAU_O (1.5 ns). On the load step NC falls 0.65 V, XMRC
pinches off and that capacitance goes, and ea_out moved at 0.9 to 1.0 ns on
the transistors. The model's edge was slow: 13.7 mV against 11.6 mV (18.2 %,
tt, 1.2 V range; 22.5 % at ss_cold, signoff run of f772da1). The leaner
amplifier and the 1u/20u XMRC made this share three times larger. The
follower's gate capacitance to GATE was missing too, and XMRC borrowed the
pass device's slope factor, which set its saturation current 10 % high and
deepened the 1.8 V range's sag.

Fix: the model bench records NC and PD, fits NC's balance for its own and
XMRC's gate capacitance, and XMRC's slope from its currents with NC held
10 mV and 600 mV below VIN; the model carries NC as a node with EKV charges
and the follower's gate capacitance, and its step starts only once NC has
settled. Worst agreement 2.67 % (ff_cold, 1.2 V range, `signoff sim ...
model` at the five corners, core extracted, on the circuit of f772da1).


Supply edges reached VFB through the mux's switch gates
-------------------------------------------------------

Cause: the switches of the tap tree had their gates at VIN. A supply fall of
0.9 V in 1 us coupled about 70 nA through the 31 on switches of each tree into
taps of about 200 kOhm, VFB dipped 7 to 12 mV before VOUT moved, and the loop
dumped charge into the 1 uF that only the 0.1 mA load and the divider could
remove. The output rose 18 to 31 mV and stayed more than 1 % high for up to
the whole 50 us window after the edge (line bench, every corner, commit
3dd3b32's mux, extracted core). At 50 mA both edges moved it 21 to 34 mV,
and after a brown-out to 1.2 V the 1.2 V output stayed 1.9 to 2.2 % high for
more than 100 us (brownout bench of `make events`).

Fix: the switch gates swing between GND and QUIET, VIN through a 12 us rppd
and NMOS-capacitor filter, and the last two inverters of each select line sit
on QUIET (doc/quiet_gate_supply.rst). The same runs give 1.34 to 2.94 mV and
no time outside 1 %.

A level shifter made the trim bench three times slower
------------------------------------------------------

Cause: the first build gave each select line a cross-coupled level shifter
onto QUIET. In the trim bench's continuation sweep every trim or range change
then failed to converge from the point before and was solved afresh by gmin
stepping (37 of 89 solutions, against 13), so a sample took 70 s against 23 s
and the whole CI run 140 CPU-minutes against 85 (signoff run of 948308d). A
plain fourth inverter in place of the shifter did the same.

Fix: the select lines keep three inverters, the first on VIN and the other two
on QUIET, with the second's PMOS 1u/20u, so the switch gates move as in the
first circuit.

The filter as 24 resistors left trim points without a DC solution
------------------------------------------------------------------

Cause: with the filter resistor drawn as 24 rppd devices in series, tt sample
5 of the trim bench found no DC solution for one trim change, even by gmin and
source stepping, and CI failed (clean-clone CI run of 704ecc7). As one
meandered rppd the failures went, but at the fast corners 44 changes still
needed true gmin or source stepping.

Fix: one rppd with 23 bends, and a diode-connected NMOS each way between VIN
and QUIET, which hold QUIET within about a volt of VIN. All 60 trim samples
then solve without a failed stepping, at 30 s a sample.

The current limit oscillated at 4.6 us in a short
-------------------------------------------------

Cause: the limit's integrating capacitor XCY was written with its gate on GND
and its drain on Y (`XCY Y GND GND GND`), since the kit's MOS pins run drain,
gate, source, bulk. Y then carried 8 fF instead of 0.9 pF, and a loop-gain
run with the limit loop broken at XMCL's gate (a 1 MH choke and a 1 F
injection capacitor, short of 0.1 Ohm applied, tt) crossed at 15.7 MHz with
-280 deg of phase. In a transient short the supply current swung from 20 to
465 mA every 4.6 us. An ideal 1 pF in the same run gave 737 kHz and 76 deg of
margin.

Fix: `XCY GND Y GND GND`. The short now settles at 110 mA with no ripple. The
same pin order is checked on every MOS capacitor of the project (XCY, and the
mux's XCQ, which was right).

The output came back from a short with an overshoot only the load removed
-------------------------------------------------------------------------

Cause: after the short was removed the output recharged at the limit current
(about 110 mA) up to its target, and the limit let go only there, so the end
of the recharge was a 110 to 0.1 mA release step. At 0.1 mA the output rose
1.6 % (1.8 V range) and 2.2 % (1.2 V range) and was still 1.2 % high 100 us
later (tt, scratch deck).

Fix: while the limit acts, XMSY (gate Y) pulls the soft-start node down to
VFB, so the output returns on the soft-start ramp. The short bench gives
27 to 41 us back within 1 % and at most 0.08 % overshoot over the corners
(schematic core).

A lockout with hysteresis left the operating point without a solution
---------------------------------------------------------------------

Cause: the first lockout shorted 6 of the divider's 30 lower units while it
held, for a rising threshold of 2.125 V against 1.82 V falling. The loop that
this closes is regenerative, so the DC solution has a fold. At ss_cold, where
ngspice finds the operating point only by source stepping, the stepping
stopped at VIN = 0.9 V inside the fold, and every bench at ss_cold failed its
operating point. Removing either the hysteresis switch or the comparator's
output sink let it converge.

Fix: the lockout has no hysteresis; its rising and falling thresholds are the
same comparator trip, 16 mV apart on the 400 us sweep from the comparator's
own delay. The rising threshold (row uvlo_rising, below 2.5 V) is met with a
wide margin.

The lockout's first second stage drew 39 uA
-------------------------------------------

Cause: the comparator's output can only reach its tail node, 1.7 V at 3.3 V
supply, and drove a CMOS inverter directly, which then conducted through both
devices: 60.7 uA of ground current at 0.1 mA instead of 22 uA (tt).

Fix: an NMOS with a current-source load from the comparator's own bias
(0.1 uA) turns the output round at full swing before the inverter.

Resetting the soft start stopped the simulator at the lockout's trip
--------------------------------------------------------------------

Cause: with a 1u/1u reset switch XMSR the slow supply sweep of the lockout
bench (1.8 V range, tt) stopped with "timestep too small" at the trip, which
ngspice blamed on VREF. A 1u/20u switch let that run through but put 75 mV of
channel charge back onto SS as it opened (a re-enable fell 7.8 % at ff_hot),
half-size dummies on RUN took it back, and the dummy on VFB then kicked VFB at
every return from the lockout, so the 1.2 V range came back from a brown-out
1.6 to 2 % high and stayed there at 0.1 mA.

Fix: the stops came from VREF, which the amplifier's input pair kicks by tens
of mV whenever RUN switches, fast enough to flip the lockout's comparator
back. The comparator now takes VREF through about 1 MOhm and 0.46 pF (XRF,
XCF), and VREF carries a 0.46 pF MOS capacitor in the core (XCREF). XMSR is
back at 1u/1u without dummies, and the lockout, brown-out and supply-ramp
benches limit their step to 20 or 10 ns, with which every run completes.

A narrower soft-start device broke the operating point at ss_cold
-----------------------------------------------------------------

Cause: XMPS at half the width of the reference device would start the
reference above VFB on a re-enable. With it, every operating point at
ss_cold failed (gmin and source stepping), and so did tt in the 1.8 V range at
50 mA. The reason was not found.

Fix: XMPS stays equal to XMP1 (40u/1u), which converges at every corner.

Supply ramps of 10 us stopped the simulator at a 50 ns step
------------------------------------------------------------

Cause: with the lockout and soft start in place, the 10 us supply ramp
stopped with "timestep too small" at tt (1.8 V range, 50 mA, at the lockout's
release near 2.06 V) and at ff_cold (1.2 V range, near VIN = 1.35 V, where the
mux's inverters on QUIET switch). ngspice names VREF, but the nodes that moved
most in the last steps were the mux's.

Fix: the supply-ramp bench limits the step to 10 ns; both runs then complete,
and so does every other corner. The circuit was not changed for it.

Operating points failed at ff_cold and in a few mismatch samples
----------------------------------------------------------------

Cause: after the protection blocks went in, the CI run of aa4b727 had no value
for the load step, PSRR, ground current and model bench at ff_cold in the 1.8 V
range, for one phase-margin sample at tt and for two trim samples at ss_cold.
In each, Newton failed at full supply within its default 100 iterations, gmin
stepping failed, and source stepping stalled near VIN = 0.33 V, where the
mirror stage's and the limit's sense nodes kept moving. The cause in the
circuit was not found.

Fix: the configuration gives Newton 500 DC iterations and 200 per sweep point
(itl1, itl2). Single runs of the failing ff_cold cases and of the tt sample
then converged. The trim bench's sweep still lost ss_cold sample 4 of a
10-sample run, where a step of six codes in the 1.8 V range falls back to gmin
and source stepping; that row is open in signoff/pending.

The limit's onset sweep stopped in mismatch samples
---------------------------------------------------

Cause: a DC sweep of the load from 50 to 250 mA stopped at the onset in 1 of
12 samples at tt and ss_cold, because the limit's integrator turns the output
over within a fraction of a milliamp.

Fix: the limit bench ramps the load from 50 to 200 mA over 1 ms and reads the
current the regulator delivers (sink, load resistor and output capacitor
together), so the ramp rate does not enter; the onset matches the DC sweep's
to 0.7 mA where both ran (tt and ss_cold, schematic).
