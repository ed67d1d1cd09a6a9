Quiet supply for the mux's switch gates
========================================

The tap mux selects one of 32 divider taps with a tree of NMOS switches. A
switch that is on has its gate at the high level of its select line. Each on
switch couples its gate-to-channel capacitance (about 2.5 fF for a 1u/0.45u
device) into a tap of about 200 kOhm, and 31 switches are on in each tree, so
a select level that moves with the supply moves VFB. The switch gates
therefore swing between GND and QUIET, a supply of their own that is VIN
through a low-pass filter.

Circuit
-------

* Filter: 24 rppd devices of 0.5 x 96 um in series (1.17 MOhm) from VIN to
  QUIET, and a thick-oxide NMOS capacitor (240 x 10 um of gate, about 10.3 pF,
  inverted at every supply of the operating range) from QUIET to GND. The time
  constant is about 12 us (11 us at the low resistor corner and cold, 14 us at
  the high corner and hot), so a 1 us supply edge reaches the switch gates at
  less than a tenth of its slope.
* Regeneration: each select pin (RANGE, T3..T0) passes its 20 um long input
  inverter on VIN, then two inverters on QUIET whose outputs drive the
  switch gates between 0 and QUIET. The first of them takes its input at VIN
  levels; its PMOS is 1u/20u, so while VIN has fallen more than a threshold
  below QUIET and that input is high, it draws only tens of nA from QUIET.
  On a 0.9 V fall in 1 us QUIET's steepest slope is 0.098 V/us at ff_hot
  against 0.088 V/us on the rise (0.083 and 0.081 at tt), so that current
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
     - 0.85 to 1.19 mV
     - 1.35 to 2.08 mV
     - 0 us
   * - VIN rising, 0.1 mA
     - 11.1 to 13.7 mV
     - 0.20 to 0.47 mV
     - 0 us
     - 0.93 to 1.11 mV
     - 0.79 to 1.09 mV
     - 0 us
   * - VIN falling, 50 mA
     - 4.2 to 9.0 mV
     - 21.5 to 33.8 mV
     - 1.3 to 1.9 us
     - 0.70 to 1.18 mV
     - 1.64 to 2.97 mV
     - 0 us
   * - VIN rising, 50 mA
     - 4.5 to 8.4 mV
     - 21.5 to 31.6 mV
     - 1.2 to 1.6 us
     - 0.64 to 1.19 mV
     - 1.59 to 2.55 mV
     - 0 us

With the pins tied to VIN, so that they move with the supply, the same bench
at tt (ESR 10 mOhm, `--at pinrail=1`) gives 1.56 and 1.90 mV at 0.1 mA and
2.07 and 2.54 mV at 50 mA in the 1.2 V and 1.8 V ranges, the same as with the
pins at 2.7 V to within 0.01 mV, because only the input inverters see the
pins.

The run of commit 3dd3b32 at tt, 0.1 mA, 1.2 V range, repeated with an ideal
1 MOhm and 1 uF filter in front of the whole mux (a scratch copy of the top
netlist, not a project file), left 0.27 mV on VFB and 0.18 mV on the output.
That bounds what every other VIN-referred node facing VFB, VREF's source or
ea_out adds. With ideal filters of 10, 20 and 50 us in the same scratch copy
the output moved 1.71, 0.99 and 0.49 mV.

NC, the lag network's node between XCC and XMRC, rises at most 94 mV above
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
     - completes; overshoot 0.0001 %, within 1 % from 11.2 / 12.4 us
   * - 10 us, ss_hot
     - overshoot 0.25 / 1.09 %
     - overshoot 0.08 / 0.93 %
   * - 10 us, ff_cold
     - overshoot 1.98 % in the 1.2 V range, 124 us to within 1 %
     - no overshoot, within 1 % from 9.9 / 10.5 us
   * - 100 us, tt, ss_hot, ff_cold
     - overshoot 1.58 to 2.04 %, 150 to 250 us to within 1 %
     - overshoot 1.57 to 2.02 %, 149 to 250 us to within 1 %

The 100 us ramps overshoot alike with either mux, by the start-up excess that
the soft start of the protection work is to remove; the 10 us ramps complete
at every corner tried. The supply current peaks are 64 to 747 mA and are
unchanged.

During a brown-out the filter holds QUIET up while VIN dips, until VIN is more
than a threshold below it; then the second inverters of the low pins conduct
from QUIET (by hand, about 2 uA each with VIN at 1.2 V) and pull QUIET down
to about a threshold above VIN within a few microseconds. The switch gates
stay above the 1.5 to 1.6 V that a switch passing the 0.6 V tap needs at
ss_cold only while VIN stays above about 0.9 V, and the logic levels hold,
because the NMOS of those inverters outpulls their long PMOS. No bench has
run a brown-out on this circuit yet; the brown-out rows of the protection
work will.

With VIN in its operating range QUIET equals VIN to within millivolts, so a
pin change is read as before, with EN high or low. A pin that changes while
VIN is off is read once VIN and QUIET are back.

Why not a level shifter
-----------------------

The plan that was reviewed gave each select line a cross-coupled level
shifter on QUIET, which draws nothing whatever VIN is against QUIET. Built
that way, and also with a plain fourth inverter in its place, every trim and
range change in the trim bench's continuation sweep failed to converge from
the point before and was solved afresh by gmin stepping (37 of 89 solutions
against 13), which made the trim bench three times slower, 70 against 23 s a
sample, and the whole CI run 140 CPU-minutes against 85. With the two
inverters above, whose outputs move in the same directions as the first
circuit's, the bench takes 15 fresh solutions and 30 to 35 s a sample
(`signoff sim ... trim --corner tt --samples 2`, each variant). The price is
the tens of nA that the second inverter draws from QUIET on a fast supply
fall, measured above.

Area
----

The mux is not drawn yet. The filter adds about 1,150 um2 of resistor body
and 2,400 um2 of gate, about 5,000 um2 drawn by estimate, against the core's
10,838 um2. Area grows with the square root of the time constant, so 6 us
would save about a third of it at about twice the coupling.
