Outpost-Rail datasheet
======================

Outpost-Rail is a trimmable PMOS low-dropout regulator hard macro on IHP
SG13G2. From a 2.7 to 3.6 V rail it delivers 0.1 to 50 mA at 1.2 V or 1.8 V
into a 1 uF off-chip capacitor with 10 to 300 mOhm ESR, from -40 to 125 C. It
is meant for the core and sensor domains of an automotive microcontroller.
Its lightest simulated load is 0.1 mA, and the benches step the load between
0.1 and 50 mA in 200 ns in both directions.

The gate buffer is biased adaptively. A sense PMOS beside the pass device
carries Io/1000, and a mirror stage returns 1.5 x (Isense + 2 uA) as the
pull-up current of a PMOS source follower on the pass gate. The ground
current therefore follows the load, from 20.5 to 21.2 uA at 0.1 mA to 198 to
202 uA at 50 mA (tt, iq bench, signoff run of c592bbd), and the buffer is
fast when the load is heavy. The loop is compensated by the output capacitor
and by a lag network on the error amplifier's output whose resistor is a
PMOS on the mirror stage's diode, so the amplifier's mid-band gain falls as
the load rises.

Every figure in this datasheet names its run and its netlist. Unless a row
says otherwise, the netlist is the core (error amplifier, mirror stage and
buffer) as extracted from its layout, C only, with the pass device, divider
and mux from their schematics; the sign-off tool labels such runs "on the
schematic". "Signoff run of c592bbd" means `signoff run
signoff/outpost_rail.toml` on the tree of commit c592bbd. "Curves run" means
the benches of `make curves` (`doc/curves/curves.toml`) on the cells of commit
9257978, and `doc/curves/figures.csv` holds its numbers with the netlist
of each. One of them, `curve_ground_split`, runs on the core's schematic,
because it reads device currents by instance name. Figures marked *model*
come from the real-number model in `model/` as revised in commit c30d759. Its
bench ran inside both runs: at the five corners in the signoff run of c592bbd
and at tt in the curves run.

The mux's switch gates have since moved onto a filtered copy of VIN (see Line
transient). "CI run of 9257978" means `.ci/run` on a clean clone of that
commit, whose signoff run of the regulator passed. It repeated every row of
the signoff run of c592bbd, and the side figures of the iq, dropout and
shutdown benches quoted here, with the figures printed in this datasheet,
except PSRR and start-up overshoot, which the table below gives from it. The
line rows come from it alone. Where a figure below names the signoff run of
c592bbd, the CI run of 9257978 gave the same.

Block diagram
-------------

::

   VIN ──────────┬─────────────────────┬──────────────────┐
                 │                     │                  │
   VREF ──(-)┌───┴────┐ ea_out ┌───────┴───┐ GATE  ┌──────┴───────┐
   VFB ───(+)│ ldo_ea ├───┬───►│ldo_buffer ├──────►│ ldo_pass     ├──┬── VOUT
   IBIAS ───►│        │   │    │ follower  │◄─┐    │ MP 1000 x 5u │  │
   EN ──────►│        │  XCC   └───────────┘  │    │ MS 1 x 5u    │  │
             └───┬────┘   │    ┌───────────┐  │    └──┬───────────┘  │
                 │        └NC──┤ldo_mirror ├──┘ pull-up, Isense      │
                 └─────IBUF───►│ XMRC on PD│◄─────────┘              │
                               └───────────┘                         │
   RANGE, T3..T0 ──►┌─────────┐ 32 taps ┌─────────────┐              │
                    │ ldo_mux │◄────────┤ ldo_divider ├──────────────┤
             VFB ◄──┤         │         │ rppd + Cff  │              │
                    └─────────┘         └─────────────┘   1 uF + ESR ┘

ldo_core (ldo_ea, ldo_mirror and ldo_buffer) is the drawn unit. The pass
device, divider and mux sit beside it in the macro.

Pins
----

=======  =========  ============================================================
pin      direction  function
=======  =========  ============================================================
VIN      supply     2.7 to 3.6 V
GND      supply     ground
VOUT     output     regulated output; 1 uF with 10 to 300 mOhm ESR to GND
VREF     input      0.6 V reference; the benches feed it through 10 kOhm
IBIAS    input      1 uA bias current into the macro
EN       input      high enables the regulator
RANGE    input      low selects 1.2 V, high 1.8 V
T3..T0   input      trim code, 8 x T3 + 4 x T2 + 2 x T1 + T0; code 8 is 0 %,
                    each step 0.5 %, code 0 is -4 %, code 15 is +3.5 %
=======  =========  ============================================================

EN, RANGE and T3..T0 are static CMOS pins referred to VIN. EN passes three
inverters on VIN. RANGE and T3..T0 pass one inverter on VIN and two on QUIET,
the mux's own gate supply, which is VIN through a 12 us low-pass filter, so
that a supply edge does not reach the feedback node through the switch gates
(see Line transient). QUIET equals VIN within 2 mV at DC, so a pin is read
the same way with EN high or low.

=========  ===================  ===================
pin        low                  high
=========  ===================  ===================
EN         0 to 0.3 x VIN       0.7 x VIN to VIN
RANGE      0 to 0.3 x VIN       0.7 x VIN to VIN
T3..T0     0 to 0.3 x VIN       0.7 x VIN to VIN
=========  ===================  ===================

With every pin at 0.3 or 0.7 x VIN rather than at a rail, VOUT moves by at
most 0.0004 % (row pin_shift, signoff run of c592bbd, five corners). EN at
0.3 x VIN instead of 0 V raises the supply current with EN low by 0.16 uA at
tt and 0.32 uA at ff_hot (shutdown bench, same run), the crowbar current of
its first inverter. With EN low every bias is off, GATE and ea_out sit at VIN,
and the NMOS discharge device XMDIS pulls VOUT to GND.

Layout
------

.. image:: ../layout/ldo_core.png
   :alt: ldo_core layout, generated by layout/ldo_core.py

The core is drawn by `layout/ldo_core.py` from the kit's PCells. It measures
85.95 x 126.10 um (10,838 um2, row core_area, signoff run of c592bbd) and
passes DRC and LVS in `signoff/ldo_core.toml` (`signoff run` on the tree of
the same commit). The input pair is common-centroid with dummies. The pass
device, divider and mux are not drawn in this release.

Absolute maximum ratings
------------------------

The macro has no current limit and no soft start. Both currents below are
therefore set by the pass device alone, and your chip's supply network must
carry them.

=====================================  ================================  ============
rating                                 conditions                        value
=====================================  ================================  ============
VIN                                    operating range, simulated        3.6 V
current into an output short           VOUT to GND through 5 mOhm,       927 mA
                                       VIN 3.6 V, ff_cold, both ranges
same                                   ff_hot                            734 mA
same                                   tt                                676 mA
start-up inrush, peak VIN current      EN rising, VIN 3.6 V, ff_cold     989 mA
same                                   VIN 3.6 V, tt                     759 mA
same                                   VIN 3.3 V, tt                     605 mA
junction temperature                   operating range, simulated        -40 to 125 C
=====================================  ================================  ============

The short-circuit and inrush currents come from the curves run (benches
`curve_short`, `curve_inrush` and `curve_startup`). The inrush is the same at
0.1 and 50 mA load and in both ranges, because it charges the 1 uF with the
pass device fully on. Voltages above 3.6 V and temperatures outside the
operating range were not simulated, and no rating of the kit's devices is
restated here.

Recommended operating conditions
--------------------------------

=====================  ==========================================
condition              range
=====================  ==========================================
VIN                    2.7 to 3.6 V
load current           0.1 to 50 mA
output capacitor       1 uF, ESR 10 to 300 mOhm
VREF                   0.6 V, source impedance up to 10 kOhm
IBIAS                  1 uA
temperature            -40 to 125 C
=====================  ==========================================

Electrical characteristics
--------------------------

Minimum and maximum are over the five corners of the limits file (tt at
3.3 V and 27 C; ss_cold 2.7 V, -40 C; ss_hot 2.7 V, 125 C; ff_cold 3.6 V,
-40 C; ff_hot 3.6 V, 125 C), both ranges and the row's loads and ESRs.
Typical is the range of values at tt. Rows with samples hold a fixed-seed
mismatch run of 12 samples at each corner. The limit column gives the
specification's limit and the row that judges it. Every row comes from the
CI run of 9257978 unless it names the curves run.

.. list-table::
   :header-rows: 1
   :widths: 26 24 8 12 8 8 14

   * - parameter
     - conditions
     - min
     - typ
     - max
     - unit
     - limit (row)
   * - output error, code 8
     - 0.1 and 50 mA, both ranges
     - 0.15
     - 0.25 to 0.73
     - 0.90
     - %
     - 3 (function); 1.5 at tt (function_tt)
   * - output error before trim
     - 12 samples, 0.1 to 50 mA, 2.7 to 3.6 V
     - 0.23
     - 0.30 to 2.00
     - 2.25
     - %
     - printed (untrimmed_error)
   * - output error after trim
     - 12 samples, trimmed at 27 C and 3.3 V, 0.1 to 50 mA, 2.7 to 3.6 V
     - 0.21
     - 0.27 to 0.59
     - 0.76
     - %
     - 1.5 (trim_error)
   * - trim step error
     - every code against code 8, 5 mA, tt
     -
     - 0.124
     -
     - %
     - 0.25 (trim_codes)
   * - load regulation
     - 0.1 to 50 mA, 1.2 V range (curves run)
     - 4.5
     - 5.8
     - 8.2
     - mV
     -
   * - load regulation
     - 0.1 to 50 mA, 1.8 V range (curves run)
     - 6.8
     - 8.7
     - 12.3
     - mV
     -
   * - dropout
     - 50 mA, 1.8 V range, VIN lowered until VOUT falls 1 %
     - 305
     - 438
     - 594
     - mV
     - 800 (dropout)
   * - phase margin
     - 0.1 to 50 mA, ESR 10 and 300 mOhm
     - 63.7
     - 67.0 to 118.7
     - 125.3
     - deg
     - 45 (phase_margin)
   * - phase margin, lag branch open
     - NC held 1 V below VIN, so XMRC is saturated; 5 and 50 mA, ESR 10 mOhm
     - 57.2
     - 61.0 to 79.1
     - 83.1
     - deg
     - 45 (phase_margin_lag_open)
   * - phase margin, mismatch
     - 12 samples at tt, 1 to 20 mA, 10 mOhm
     -
     - 67.2 to 77.8
     -
     - deg
     - 45 (phase_margin_mismatch)
   * - crossover
     - tt, 1.2 V range, 1 / 50 mA, 10 mOhm (curves run)
     -
     - 148 / 476
     -
     - kHz
     -
   * - load-step undershoot
     - 1 to 50 mA in 200 ns, ESR 10 and 300 mOhm
     - 9.4
     - 11.7 to 15.3
     - 21.1
     - mV
     - 120 (undershoot)
   * - settling after the load step
     - back within 1 %
     - 0
     - 0
     - 0
     - us
     - 10 (settling); VOUT never leaves the 1 % band
   * - wake undershoot
     - 0.1 to 50 mA in 200 ns, ESR 10 and 300 mOhm, below the 0.1 mA output
     - 10.7
     - 12.9 to 16.7
     - 23.1
     - mV
     - 120 (wake_undershoot)
   * - settling after the wake step
     - back within 1 % of the 50 mA output
     - 0
     - 0
     - 0
     - us
     - 10 (wake_settling); VOUT never leaves the 1 % band
   * - sleep overshoot
     - 50 to 0.1 mA in 200 ns, ESR 10 and 300 mOhm, above the 0.1 mA output
     - 8.5
     - 11.2 to 17.5
     - 25.2
     - mV
     - 60 (sleep_overshoot)
   * - settling after the sleep step
     - back within 1 % of the 0.1 mA output; 0 where VOUT never leaves the band
     - 0
     - 0 to 33.5
     - 102.5
     - us
     - printed (sleep_settling)
   * - release overshoot
     - 50 to 1 mA in 200 ns, ESR 10 mOhm, above the 1 mA output
     - 12.1
     - 15.1 to 17.7
     - 25.5
     - mV
     - 20 aim, printed (release_overshoot); missed at ss_hot and ff_hot
   * - line transient, 0.1 mA
     - VIN 2.7 to 3.6 V in 1 us and back, pins high at 2.7 V, ESR 10 and 300 mOhm, either way from the output before the edge
     - 1.34
     - 1.44 to 1.89
     - 2.07
     - mV
     - 60 (line_transient); 10 (line_transient_light)
   * - line transient, 50 mA
     - same
     - 1.63
     - 1.83 to 2.52
     - 2.94
     - mV
     - 60 (line_transient)
   * - settling after a supply edge
     - back within 1 % of the output before the edge, 0.1 and 50 mA
     - 0
     - 0
     - 0
     - us
     - 10 (line_settling); VOUT never leaves the 1 % band
   * - PSRR
     - 1 kHz, 1 mA, VIN 2.7 and 3.6 V
     - 61.7
     - 64.9 to 72.6
     - 73.9
     - dB
     - 50 (psrr)
   * - ground current
     - 0.1 mA load, from a transient
     - 19.2
     - 20.5 to 21.2
     - 22.1
     - uA
     - 40 (ground_current at tt, ground_current_corners); 25 stretch at tt, met
   * - ground current
     - 1 mA load (iq bench)
     - 23.0
     - 24.5 to 25.4
     - 26.4
     - uA
     -
   * - ground current
     - 10 mA load (iq bench)
     - 56.3
     - 59.0 to 60.6
     - 62.7
     - uA
     -
   * - ground current
     - 50 mA load (iq bench)
     - 194
     - 198 to 202
     - 204
     - uA
     -
   * - ground current in dropout
     - 50 mA, 1.8 V range, at the dropout bench's 1 % point
     - 201
     - 210
     - 239
     - uA
     -
   * - ground current's share of the load (K_I)
     - from the model bench's block runs, tt
     -
     - 3582 to 3633
     -
     - ppm
     - 2800 to 4400 (ground_slope)
   * - supply current, EN low
     - EN at 0 V, no load, IBIAS's 1 uA included
     - 1.14
     - 1.17
     - 1.80
     - uA
     -
   * - supply current, EN low
     - EN at 0.3 x VIN, no load, IBIAS's 1 uA included
     - 1.15
     - 1.32
     - 2.12
     - uA
     -
   * - output with EN low
     - no load, EN at 0 V and 0.3 x VIN
     - 0.0000003
     - 0.008
     - 5.2
     - mV
     - 50 (shutdown)
   * - current into a held output, EN low
     - VOUT held at 1.2 V by a source (curves run)
     - 61
     - 132
     - 223
     - uA
     -
   * - current into a held output, EN low
     - VOUT held at 1.8 V by a source (curves run)
     - 67
     - 155
     - 271
     - uA
     -
   * - start-up time
     - EN to within 1 %, 0.1 and 50 mA
     - 1.86
     - 2.90 to 4.65
     - 13.2
     - us
     - 200 (startup); 50 stretch (startup_fast)
   * - start-up overshoot
     - same
     - 0
     - 0.0001 to 0.18
     - 1.52
     - %
     - 3 stretch (startup_overshoot)
   * - output noise
     - 10 Hz to 100 kHz, 1 mA, tt, 1.2 / 1.8 V range
     -
     - 93.9 / 137.8
     -
     - uVrms
     - printed (noise_total)
   * - output noise density
     - 1 kHz, 1 mA, tt, 1.2 / 1.8 V range
     -
     - 826 / 1237
     -
     - nV/rtHz
     - printed (noise_density)
   * - model's undershoot against the transistors
     - 1 to 50 mA in 200 ns, ESR 300 mOhm, both ranges (*model* against transistors)
     - 0.14
     - 0.25 to 0.67
     - 2.66
     - %
     - 15 (model_agreement)

The wake and sleep rows step a 0.1 mA load to 50 mA for 30 us and back
(`benches/wake_sleep.sp`), and the release row does the same from 1 mA. After
the sleep step the output comes back along a straight line at about
0.1 mV/us, the rate at which the 0.1 mA load and the divider discharge the
1 uF, and is back within 1 mV of the 0.1 mA output 102 to 164 us after the
step at tt (`curve_wake_sleep`, curves run, plotted in `wake_sleep.png`
below). The noise rows come from `benches/noise.sp`.

Line transient
--------------

The line rows step VIN from 2.7 to 3.6 V in 1 us and back in 1 us, 50 us
apart, with the pins high at a fixed 2.7 V as from logic on its own rail
(`benches/line.sp`). The output moves by at most 2.94 mV either way and never
leaves its 1 % band. The mux's switch gates run from QUIET, a filtered copy
of VIN, because with the gates at VIN the same falling edge lifted the output
18 to 31 mV at 0.1 mA, where only the load and the divider discharge the
1 uF, and kept it more than 1 % high for tens of microseconds. With the pins
tied to VIN, so that they move with the supply, the figures at tt are the same
to within 0.01 mV (1.55 and 1.89 mV at 0.1 mA, 2.05 and 2.52 mV at 50 mA,
1.2 and 1.8 V range, `signoff sim ... line --at pinrail=1`, same circuit).
`line.png` below shows both edges at tt.

After a supply ramp from 0 V with EN and the high pins tied to VIN, the
output overshoots by up to 2.01 % in 10 us ramps and 2.49 % in 100 us ramps,
and where it does it comes back at the load's rate: up to 128 us to within
1 % at ff_cold in the 1.2 V range, and more than the 150 us window after a
100 us ramp at ss_hot and ff_hot in the 1.8 V range (`make events`,
supply_ramp bench, five corners, 0.1 mA, same circuit). The macro has no soft
start yet.

A brown-out from 3.3 to 1.2 V for 20 us, with 2 us edges, at 0.1 mA leaves
the 1.2 V output within 0.40 % and inside its 1 % band. In the 1.8 V range
the output falls 215 to 560 mV during the dip while 62 to 127 mA flows back
from VOUT into VIN, because the macro has no reverse blocking yet, and it is
back within 1 % at most 1.7 us after VIN returns, with at most 0.66 %
overshoot (`make events`, brownout bench, five corners, same circuit).

Ground current
--------------

At light load about half of the ground current is the error amplifier's
bias. The table splits it at 0.1 mA, tt, VIN 3.3 V into the branches that draw
from VIN, each read as the channel current of its device in the operating
point after the iq bench's 50 us settling run (`curve_ground_split`, curves
run, schematic core). The shares add up to the measured total, and that
total equals the iq bench's figure.

========================================  ============  ============
branch                                    1.2 V range   1.8 V range
========================================  ============  ============
IBIAS source and its 20 MOhm              1.12 uA       1.12 uA
PBIAS diode XMPB0                         1.16 uA       1.16 uA
cascode bias XMPB1                        0.61 uA       0.61 uA
tail XMPT                                 4.64 uA       4.64 uA
load mirror XMPL1 and XMPL2, together     4.19 uA       4.19 uA
IBUF XMPBUF, to the mirror stage          1.16 uA       1.16 uA
mirror stage PD branch XM3                2.46 uA       2.47 uA
pull-up XM4, through the follower         3.68 uA       3.70 uA
sense device XMS                          0.11 uA       0.12 uA
divider                                   1.35 uA       2.03 uA
the rest                                  0.0002 uA     0.0001 uA
total (curve_ground_split)                20.49 uA      21.21 uA
iq bench, signoff run of c592bbd          20.49 uA      21.21 uA
========================================  ============  ============

The 20 MOhm of the bench's IBIAS source adds 0.12 uA to the 1 uA, and every
amplifier current scales with that 1.12 uA. The tail's 4.64 uA and the
load mirror's 4.19 uA meet in the folding sinks XMN3 and XMN4, about 4.4 uA
each.
The rest is the channel current of the enable and pin inverters and of the
off switches. EN, RANGE, T3..T0 and VREF draw under 0.01 nA from their own
sources, which are not part of the ground current.

.. image:: curves/ground_current.png
   :alt: ground current against load, tt, both ranges

Above light load the pull-up grows with the sensed current. The iq bench
gives 24.5 to 25.4 uA at 1 mA, 59.0 to 60.6 uA at 10 mA and 198 to 202 uA at
50 mA at tt (signoff run of c592bbd, both ranges), and the plot above is the
DC sweep of `curve_load` (curves run). At the dropout bench's 1 % point, 50 mA
in the 1.8 V range, the ground current is 210 uA at tt and at most 239 uA at
ff_hot (signoff run of c592bbd), against 202 uA at tt while regulating.

Changing RANGE
--------------

The pass device only sources current. When RANGE goes from high to low with
EN high, the output falls from 1.8 V at the rate at which your load and the
divider discharge the 1 uF, and the loop takes over at 1.2 V with little
undershoot. `curve_range` (curves run, tt) drops RANGE in 100 ns with a
resistive load sized for its current at 1.2 V. It also drops EN with RANGE
and raises it again 1 us after VOUT has reached the 1.2 V output.

.. list-table::
   :header-rows: 1
   :widths: 10 20 20 20 20

   * - load
     - EN high: RANGE edge to within 1 %
     - EN high: undershoot below 1.2 V
     - EN low, then high: RANGE edge to within 1 %
     - EN low, then high: peak VIN current
   * - 0.1 mA
     - 4.68 ms
     - 0.2 mV
     - 2.18 ms
     - 0.2 mA
   * - 1 mA
     - 473 us
     - 0.3 mV
     - 424 us
     - 4.4 mA
   * - 50 mA
     - 9.5 us
     - 6.7 mV
     - 11.7 us
     - 360 mA

To move from 1.8 V to 1.2 V at light load, either pull EN low with RANGE and
raise it once VOUT has reached 1.2 V, or draw extra load from VOUT during the
change. With EN low the discharge device adds 130 and 153 uA at tt, which
halves the time at 0.1 mA. At heavy load, change RANGE with EN high: the load
takes the output down in about 10 us, and a restart from EN draws a new
inrush, 360 mA at 50 mA. RANGE from low to high is not covered by these runs.

If another supply holds VOUT while EN is low, XMDIS and the divider draw
current from it: 61 to 223 uA at 1.2 V and 67 to 271 uA at 1.8 V over the
five corners, 132 and 155 uA at tt (`curve_discharge`, curves run, VIN at the
corner's supply). The divider's share is 1.2 to 2.3 uA and the pass device
leaks at most 0.43 uA back into VOUT (ff_hot). That supply must carry this
current for as long as EN stays low.

Typical characteristics
-----------------------

The plots are drawn by `doc/curves/plot_curves.py` from the curves run, and
each says so in its footer. `make curves` repeats the runs and the plots.

.. image:: curves/vout_load.png
   :alt: output against load at the five corners

.. image:: curves/loop_gain.png
   :alt: loop gain and phase at 1 and 50 mA

.. image:: curves/psrr.png
   :alt: PSRR against frequency at 2.7 and 3.6 V

.. image:: curves/loadstep.png
   :alt: load step 1 to 50 mA

.. image:: curves/wake_sleep.png
   :alt: wake and sleep steps between 0.1 and 50 mA

.. image:: curves/line.png
   :alt: line transient, VIN 2.7 to 3.6 V in 1 us and back

.. image:: curves/startup.png
   :alt: start-up from EN

.. image:: curves/noise.png
   :alt: output noise density with its integral

.. image:: curves/model_step.png
   :alt: the model's load step against the transistors'

The noise is set by the flicker noise of the error amplifier's PMOS load
mirror, XMPL1 and XMPL2 (4u/0.45u). At 1 kHz they make 79 to 80 % of the
output noise power, 518 and 523 nV/rtHz at the output in the 1.2 V range and
776 and 784 nV/rtHz in the 1.8 V range. The folding sinks XMN3 and XMN4 add
12 % and the input pair 6 % (curves run, per-device spectra of
`curve_noise`, each extracted device matched to its schematic device by its
nets). The specification has no noise limit.

Real-number model
-----------------

`model/outpost_rail.sv` models the regulator for chip-level simulation in
SystemVerilog. It runs in Icarus (`iverilog -g2012`), and Verilator's lint
passes on it. Its state is updated in plain real arithmetic every DT_NS
nanoseconds (1 by default).

=========  =========  ==========================================================
port       type       function
=========  =========  ==========================================================
vin        real in    supply in V
vref       real in    reference in V (0.6)
en         logic in   enable; unknown values are reported once per change
out_range  logic in   RANGE: 0 for 1.2 V, 1 for 1.8 V
trim       logic in   T3..T0 as a 4-bit code
iload      real in    load current out of VOUT in A
vout       real out   output in V
ivin       real out   current drawn from VIN in A
=========  =========  ==========================================================

The model holds the pass device as an EKV channel with its output conductance,
so it covers dropout; the error amplifier normalised to its transconductance,
with its output's floor and the capacitances on ea_out (its own node, XCC
against NC, and the follower's gate against GATE); the lag network's node NC,
with XMRC as an EKV channel from NC to VIN that saturates when NC falls below
VIN and conducts hard when NC rises above it; the follower against the pull-up
copy of the pass current; the divider's transfer as two pole-zero pairs; and
the 1 uF with its ESR (parameters C_OUT and ESR). With EN low the pass device
and every bias are off and the output falls with the load and the discharge
device. Each trim code scales the feedback ratio by its programmed step.

Its parameters come from block runs that the model bench (`model` in
`signoff/outpost_rail.toml`, `model/extract.py`) makes at the row's corner:
the regulator's operating points and each block's transfer with the loop
opened at VFB at five loads, XMRC with NC held below VIN at the same loads,
the pass device alone, the divider and mux alone, the amplifier's output down
to its floor, and the supply current with EN low. The bench writes
`params.svh` and `params.json` into its run folder. Instantiate the model with
that file for the corner you want::

   outpost_rail #(.ESR(0.1),
   `include "params.svh"
   ) regulator (.vin(vin), .vref(vref), .en(en), .out_range(sel), .trim(code),
                .iload(iload), .vout(vout), .ivin(ivin));

The defaults in the file are the model bench's `params.svh` at tt in the
1.2 V range (release run of 72599ae, the circuit of c592bbd); for any other
corner or range, include the `params.svh` of that run.
`make model` lints the model and runs `model/tb_outpost_rail.sv`, which
checks every code in both ranges against its programmed value and its step
from code 8, EN low from power-up and with a load, start-up, a load sweep
and dropout, and fails on any miss. With the defaults the model's dropout at
50 mA in the 1.8 V range is 420 mV (*model*, `make model`) against 438 mV on
the transistors at tt (row dropout, signoff run of c592bbd), and its
start-up overshoot in the 1.2 V range is 1.6 % (*model*) against at most
0.18 % on the transistors at tt (row startup_overshoot).

The model's load-step undershoot agrees with the transistors' within 2.7 %
at every corner in both ranges (*model* against transistors, row
model_agreement, signoff run of c592bbd; worst at ss_hot in the 1.8 V
range). At tt it is 0.67 % in the 1.2 V range and 0.25 % in the 1.8 V range
(curves run). The model smooths the transistors' short rebound at the end of
the 200 ns edge, which differs by up to 1.0 mV, and from 0.3 us after the
edge it follows the transistors' sag within 0.3 mV
(`doc/curves/model_step.png`). The model as it stood at commit f772da1
missed the row model_agreement by up to 22.5 % (signoff run of f772da1).

Limitations
-----------

- No current limit and no soft start (see the ratings above).
- After a step from 50 mA down to 0.1 or 1 mA the output returns at the
  load's rate. The overshoot on a release to 1 mA misses its 20 mV aim at the
  hot corners, up to 25.5 mV at ss_hot (row release_overshoot), and the
  output needs up to 102 us to come back within 1 % after a sleep step
  (row sleep_settling).
- A change of RANGE from 1.8 V to 1.2 V with EN high takes milliseconds at
  light load (see Changing RANGE).
- Leaving dropout overshoots by up to 1.09 % and settles in up to 20 us at
  the fast, hot corners at 2.7 V (`make crossings` on the circuit of c592bbd,
  `doc/crossings.rst`). No row judges this case.
- The noise figure above is high for a sensor supply. It has no limit.

Production trim
---------------

Each die is trimmed once at 27 C and 3.3 V with `trim/select_code.py`.
`doc/production_trim.rst` gives the procedure, the meter, the check after
programming and the guard band.
