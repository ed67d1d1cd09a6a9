Quiet supply for the mux's switch gates
========================================

The tap mux selects one of 32 divider taps with a tree of NMOS switches. A
switch that is on has its gate at the high level of its select line. Each on
switch couples its gate-to-channel capacitance (about 2.5 fF for a 1u/0.45u
device) into a tap of about 200 kOhm, and 31 switches are on in each tree, so
a select level that moves with the supply moves VFB. The switch gates
therefore swing between GND and QUIET, a supply of their own that is VIN
through a low-pass filter.

Unless a figure says otherwise, the runs below simulate the core extracted
from its layout (C only) with the pass device, divider and mux as schematics;
the nc_junction bench runs the core's schematic, because it reads device
currents by name.

Circuit
-------

* Filter: one rppd of 24 legs of 0.5 x 96 um (1.18 MOhm at tt) from VIN to
  QUIET, and a thick-oxide NMOS capacitor (240 x 10 um of gate, about 10.3 pF,
  inverted at every supply of the operating range) from QUIET to GND. The time
  constant is about 12 us (11 us at the low resistor corner and cold, 14 us at
  the high corner and hot), so a 1 us supply edge reaches the switch gates at
  less than a tenth of its slope.
* Clamps: a diode-connected NMOS each way between VIN and QUIET (1u/1u, their
  threshold raised by the body effect; 10 nA at 1.10 V at tt, 0.95 V at
  ff_hot and 1.21 V at ss_cold with the source at 3 V, from an operating point
  of the kit's model) keep QUIET within about a volt of VIN after a deep dip
  or during a ramp from 0 V. A 0.9 V edge stays
  under them: QUIET's steepest slope is the same with and without them.
* Regeneration: each select pin (RANGE, T3..T0) passes its 20 um long input
  inverter on VIN, then two inverters on QUIET whose outputs drive the
  switch gates between 0 and QUIET. The first of them takes its input at VIN
  levels; its PMOS is 1u/20u, so while VIN has fallen more than a threshold
  below QUIET and that input is high, it draws only tens of nA from QUIET.
  On a 0.9 V fall in 1 us QUIET's steepest slope is 0.100 V/us at ff_hot
  against 0.090 V/us on the rise (0.085 and 0.083 at tt), so that current
  costs little of the filtering (scratch copy of the line bench that saved
  QUIET, 0.1 mA, 1.2 V range).
* Wells: every PMOS on QUIET has its well on QUIET, so no junction to a VIN
  well clamps QUIET when VIN falls faster than the filter follows.
* Current: only leakage flows in QUIET. With every pin at 0.3 or 0.7 x VIN,
  which leaves the input inverters' outputs a few tens of millivolts off the
  rails, QUIET sits 1.6 to 1.9 mV below VIN at ff_hot and 0.05 mV at tt
  (pin_levels bench, figure quiet_drop_mv, schematic mux). The ground current
  is unchanged.

The EN regenerator in ldo_ea stays on VIN. ENR and ENB drive only PMOS
off-switches whose sources are VIN (so a gate at VIN is their off state at any
supply) and the NMOS shunt on IBIAS, and none of them faces VFB.

Line transient
--------------

The line bench (`benches/line.sp`) steps VIN from 2.7 to 3.6 V in 1 us at
5 us and back in 1 us at 55 us, with every high pin at a fixed 2.7 V, and
prints the peak deviation either way from the output just before each edge
and the time back within 1 % of it. The table compares the mux of commit
3dd3b32 (VIN on the switch gates) with this one, over the five corners, both
ranges, ESR 10 and 300 mOhm (`signoff sim signoff/outpost_rail.toml line`,
core extracted, divider and mux schematic, 40 runs each).

.. list-table::
   :header-rows: 1

   * - case
     - VFB deviation, 3dd3b32
     - output deviation, 3dd3b32
     - back within 1 %, 3dd3b32
     - VFB deviation, quiet gates
     - output deviation, quiet gates
     - back within 1 %, quiet gates
   * - VIN falling, 0.1 mA
     - 7.3 to 12.3 mV
     - 18.4 to 30.7 mV high
     - 17 us to more than 50 us (the window)
     - 0.87 to 1.22 mV
     - 1.34 to 2.07 mV
     - 0 us
   * - VIN rising, 0.1 mA
     - 11.1 to 13.7 mV
     - 0.20 to 0.47 mV
     - 0 us
     - 0.96 to 1.15 mV
     - 0.78 to 1.10 mV
     - 0 us
   * - VIN falling, 50 mA
     - 4.2 to 9.0 mV
     - 21.5 to 33.8 mV
     - 1.3 to 1.9 us
     - 0.70 to 1.19 mV
     - 1.63 to 2.94 mV
     - 0 us
   * - VIN rising, 50 mA
     - 4.5 to 8.4 mV
     - 21.5 to 31.6 mV
     - 1.2 to 1.6 us
     - 0.64 to 1.19 mV
     - 1.58 to 2.52 mV
     - 0 us

With the pins tied to VIN, so that they move with the supply, the same bench
at tt (ESR 10 mOhm, `--at pinrail=1`) gives 1.55 and 1.89 mV at 0.1 mA and
2.05 and 2.52 mV at 50 mA in the 1.2 V and 1.8 V ranges, the same as with the
pins at 2.7 V to within 0.01 mV, because only the input inverters see the
pins.

The run of commit 3dd3b32 at tt, 0.1 mA, 1.2 V range, repeated with an ideal
1 MOhm and 1 uF filter in front of the whole mux (a scratch copy of the top
netlist, not a project file), left 0.27 mV on VFB and 0.18 mV on the output.
That bounds what every other VIN-referred node facing VFB, VREF's source or
ea_out adds. With ideal filters of 10, 20 and 50 us in the same scratch copy
the output moved 1.71, 0.99 and 0.49 mV.

NC, the lag network's node between XCC and XMRC, rises at most 95 mV above
VIN in these runs (figure nc_above_vin_mv, extracted core), against 172 to
459 mV with the mux of 3dd3b32.

Supply ramps, brown-outs and pin changes
----------------------------------------

QUIET follows VIN with the filter's delay, so after a supply ramp from 0 V the
switches come on later than the amplifier, and until they do VFB rests on Cff
and the amplifier's input. The supply_ramp bench (`make events`, `doc/curves/curves.toml`)
(EN and the high pins tied to VIN, 0.1 mA, ESR 10 mOhm, both ranges) gave on
the mux of 3dd3b32 (the same bench with that commit's cells, in a scratch
configuration) and on this one. Two figures are the 1.2 V / 1.8 V range.

.. list-table::
   :header-rows: 1

   * - ramp, corner
     - mux of 3dd3b32
     - quiet gates
   * - 10 us, tt
     - ngspice stops at 1.96 us ("timestep too small", node vref)
     - completes; overshoot 0.85 / 0.0001 %, within 1 % from 10.4 / 12.1 us
   * - 10 us, ss_hot
     - overshoot 0.25 / 1.09 %
     - overshoot 0.14 / 0.99 %
   * - 10 us, ff_cold
     - overshoot 1.98 / 0 %, within 1 % from 124 / 9.9 us
     - overshoot 2.01 / 0 %, within 1 % from 128 / 9.9 us
   * - 10 us, ss_cold
     - overshoot 0.04 / 0.15 %
     - overshoot 0.0004 / 0.07 %
   * - 10 us, ff_hot
     - overshoot 1.33 / 0.22 %, within 1 % from 49.2 / 10.3 us
     - overshoot 1.32 / 0.09 %, within 1 % from 47.8 / 10.3 us
   * - 100 us, every corner
     - overshoot 1.35 to 2.51 %, 139 to 250 us to within 1 %
     - overshoot 1.35 to 2.49 %, 138 to 250 us to within 1 %

The ramps overshoot alike with either mux, by the start-up excess that the
soft start of the protection work is to remove, and the 10 us ramps complete
at every corner tried. Without the clamps QUIET lagged further behind VIN and
the 10 us ramps at ff_cold did not overshoot, but the trim bench lost its
convergence (see below). The supply current peaks are 64 to 752 mA and are
unchanged.

A brown-out (the brownout bench of `make events`: VIN from 3.3 to 1.2 V in
2 us, held 20 us, back in 2 us, EN and the high pins tied to VIN, 0.1 mA,
ESR 10 mOhm, five corners) shows what the filter does on the way back. With
the mux of 3dd3b32 the returning edge coupled through the switch gates, and
in the 1.2 V range the output overshot 1.92 to 2.24 % and stayed more than
1 % high past the end of the 101 us window at every corner. With the quiet
gates it overshoots 0 to 0.40 % and does not leave the 1 % band. In the
1.8 V range the dip itself is the same with either mux: the output falls 215
to 560 mV and 62 to 127 mA flows back from VOUT into VIN (figure reverse_ma),
because nothing blocks the reverse path yet; after the dip it overshoots at
most 0.66 % and is back within 1 % in at most 1.7 us (0.89 % and 1.3 us with
the old mux).

During the dip the second inverters of the low pins conduct from QUIET once
VIN is more than a threshold below it, and the clamps hold QUIET within about
a volt of VIN, so QUIET follows the dip down to about a volt above VIN.

With VIN in its operating range QUIET equals VIN to within millivolts, so a
pin change is read as before, with EN high or low. A pin that changes while
VIN is off is read once VIN and QUIET are back.

Convergence of the trim bench
-----------------------------

The trim bench carries its DC solution from point to point, and a trim or
range change that does not converge from the point before is solved afresh
by gmin stepping, which costs about 2 s. Three versions of the mux were given
up for that reason (`signoff sim signoff/outpost_rail.toml trim`, each on the
version named):

* The plan's cross-coupled level shifter on QUIET, which draws nothing
  whatever VIN is against QUIET, and a plain fourth inverter in its place:
  every trim and range change failed to converge (37 of 89 solutions afresh
  against 13, tt), a sample took 70 s against 23 s, and the whole CI run 140
  CPU-minutes against 85.
* The filter resistor as 24 separate rppd devices: some changes then found no
  DC solution at all, even by gmin and source stepping (tt sample 5 of a
  clean-clone CI run of 704ecc7; 3 of 12 samples at tt without the
  capacitor).
* One meandered rppd without the clamps: every sample solved, but 44 of the
  changes at the fast corners needed true gmin or source stepping after
  dynamic gmin stepping failed, and those samples took 41 s.

With three inverters a select line whose outputs move as in the first
circuit, one meandered resistor and the clamps, all 60 samples solve with
no failed stepping, at 30 s a sample against 22 s for the mux of 3dd3b32
(five corners, 12 samples each). The long PMOS of the second inverter is
needed: at 1u/0.45u it drags QUIET down at up to 0.74 V/us on a supply fall,
and the output moves 8 to 11 mV (tt, ff and ss_cold, 0.1 mA).

Area
----

The mux is not drawn yet. The filter adds about 1,150 um2 of resistor body
and 2,400 um2 of gate, about 5,000 um2 drawn by estimate, against the core's
10,838 um2. Area grows with the square root of the time constant, so 6 us
would save about a third of it at about twice the coupling.
