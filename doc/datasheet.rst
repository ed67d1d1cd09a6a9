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
current therefore follows the load, from 21.5 to 22.2 uA at 0.1 mA to 212.5
to 215.8 uA at 50 mA (tt, iq bench, CI run of aa4b727), and the buffer is
fast when the load is heavy. The loop is compensated by the output capacitor
and by a lag network on the error amplifier's output whose resistor is a
PMOS on the mirror stage's diode, so the amplifier's mid-band gain falls as
the load rises.

The macro protects itself and your supply. A current limit holds the output
current between 104 and 118 mA in an overload or a short, a soft start ramps
the output in 30 to 50 us after EN rises or after the lockout releases, an
undervoltage lockout holds the pass device off while VIN is below 1.82 to
1.85 V, and a floating EN reads low. `doc/protection.rst` gives their design.

Every figure in this datasheet names its run and its netlist. Unless a row
says otherwise, the netlist is the core (error amplifier, soft start, current
limit, mirror stage and buffer) as extracted from its layout, C only, with
the pass device, divider, mux and lockout (ldo_pass, ldo_divider, ldo_mux and
ldo_uvlo) from their schematics. The sign-off tool labels such runs "on the
schematic".

"CI run of aa4b727" means `.ci/run` on a clean clone of commit aa4b727, the
commit that added the protection. Its signoff run of the regulator did not
pass. The row reenable_drop failed at every corner (it is open in
`signoff/pending`, see Soft start and re-enable), and nine runs gave no value
because their operating point did not converge. They are ff_cold in the 1.8 V
range in the iq, loadstep (both ESRs), psrr (3.6 V), wake_sleep (1 mA) and
model benches, trim sample 9 at ss_cold and ss_hot, and mismatch sample 4 of
the loop bench at tt (20 mA, 1.8 V range). The rows that lost a run give their
figures over the runs that gave one and say which run is missing.

"Curves run" means `make curves` (`doc/curves/curves.toml`) on the tree of
commit 829bc22, whose cells, benches and model are those of aa4b727. Every
simulation of it completed, but the plot script stopped at `vout_load.png`,
because the second DC sweep of `curve_load`, from 0.9 mA of extra load on,
solved to a negative VOUT at ss_cold in both ranges and at ss_hot and ff_cold
in the 1.8 V range, and at two of its points at ff_hot in the 1.8 V range. The
other plots were then drawn step by step (`doc/curves/plot_curves.py STEP
...`), except the ground current split, whose check failed (see Ground
current). `vout_load.png`, the load regulation rows and the ground current
split therefore still come from the curves run of 9257978, on the circuit
before the protection. `doc/curves/figures.csv` holds the numbers of the
curves run with the netlist of each, except its load_regulation_mv and
curve_ground_split rows, which are those of 9257978. One bench,
`curve_ground_split`, runs on the core's schematic, because it reads device
currents by instance name. Figures marked *model* come from the real-number
model in `model/` as revised in commit aa4b727. Its bench ran inside both
runs, at the five corners in the CI run of aa4b727 and at tt in the curves
run.

Block diagram
-------------

::

   VIN ──────────┬─────────────────────┬──────────────────┐
                 │                     │                  │
   VREF ──(-)┌───┴────┐ ea_out ┌───────┴───┐ GATE  ┌──────┴───────┐
   VFB ───(+)│ ldo_ea ├───┬───►│ldo_buffer ├──────►│ ldo_pass     ├──┬── VOUT
   IBIAS ───►│        │   │    │ follower  │◄─┐    │ MP 1000 x 5u │  │
   EN ──────►│        │  XCC   └───────────┘  │    │ MS 1 x 5u    │  │
   UVOK ────►│        │   │    ┌───────────┐  │    │ MSL 1 x 1u   │  │
             └─┬───┬──┘   └NC──┤ldo_mirror ├──┘    └──┬───────┬───┘  │
               │   └───IBUF───►│ XMRC on PD│◄─────────┘Isense │      │
            SS │               └───────────┘            LSENSE│      │
       ┌───────┴──────┐        ┌───────────┐                  │      │
       │ldo_softstart │◄───Y───┤ ldo_limit │◄─────────────────┘      │
       └──────────────┘        └─────┬─────┘                         │
                                     └──► ea_out                     │
   RANGE, T3..T0 ──►┌─────────┐ 32 taps ┌─────────────┐              │
                    │ ldo_mux │◄────────┤ ldo_divider ├──────────────┤
             VFB ◄──┤         │         │ rppd + Cff  │              │
                    └─────────┘         └─────────────┘   1 uF + ESR ┘

   VIN, VREF ──►┌──────────┐ UVOK
                │ ldo_uvlo ├──────► ldo_ea
                └──────────┘

ldo_core (ldo_ea, ldo_softstart, ldo_limit, ldo_mirror and ldo_buffer) is
the drawn unit. The pass device, divider, mux and lockout sit beside it in
the macro.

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
EN       input      high enables the regulator; an open pin reads low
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
most 0.0004 % (row pin_shift, CI run of aa4b727, five corners). EN at
0.3 x VIN instead of 0 V raises the supply current with EN low by 0.15 uA at
tt and 0.31 uA at ff_hot (shutdown bench, same run), the crowbar current of
its first inverter. With EN low every bias is off, GATE and ea_out sit at VIN,
and the NMOS discharge device XMDIS pulls VOUT to GND. While the lockout holds
with EN high, the pass device is off and the soft start is reset, but the
bias keeps running and the output is not discharged.

A floating EN is pulled low. A 0.5u/20u NMOS keeper with its gate on ENB1
holds a low pin low, and a 0.5u/20u NMOS leak with its gate on NCAS pulls a
released high pin below the first inverter's threshold while the macro is
enabled, after which the keeper holds it. An open EN with 1 pF on the pin
falls from VIN to 0.3 x VIN in 7.5 to 9.0 us (row en_release, CI run of
aa4b727) and reads 0 V in the operating point at every corner (shutdown
bench, same run). While EN is high the leak draws 0.30 uA from your EN driver
at tt and 3.6 V (`curve_short_recovery` before its short, curves run). This
current does not flow from VIN.

Layout
------

.. image:: ../layout/ldo_core.png
   :alt: ldo_core layout, generated by layout/ldo_core.py

The core is drawn by `layout/ldo_core.py` from the kit's PCells. It measures
140.27 x 177.90 um (24,954 um2, the bounding box of the script's output, row
core_area, CI run of aa4b727) and passes DRC and LVS in
`signoff/ldo_core.toml` (same run). The input pair is common-centroid with
dummies. The pass device, divider, mux and lockout are not drawn in this
release.

Absolute maximum ratings
------------------------

The current limit and the soft start set the currents that your chip's
supply network must carry. Each row below is over the five corners unless it
says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 24 36 8 12 8 6

   * - rating
     - conditions
     - min
     - typ
     - max
     - unit
   * - VIN
     - operating range, simulated
     -
     -
     - 3.6
     - V
   * - VIN current in an output short, settled
     - VOUT to GND through 0.1 Ohm, VIN 3.6 V, both ranges, last 10 us of a 100 us short (row short_current)
     - 107.1
     - 116.9
     - 118.1
     - mA
   * - power in the macro during that short
     - same (row short_power)
     - 384
     - 420
     - 424
     - mW
   * - peak VIN current as the short is applied
     - same, 0.1 Ohm switched in within 100 ns (short bench, short_peak_ma)
     - 456
     - 622 to 623
     - 846
     - mA
   * - current into an output short, settled
     - VOUT to GND through 5 mOhm, VIN 3.6 V, both ranges, tt, ff_cold and ff_hot (`curve_short`, curves run)
     - 115.4
     - 117.0
     - 117.0
     - mA
   * - start-up inrush, peak VIN current
     - EN rising, VIN 3.6 V, ESR 100 mOhm, both ranges, 0.1 and 50 mA (row inrush); higher with 10 mOhm (see Soft start and re-enable)
     - 37.5
     - 42.0 to 96.5
     - 139.7
     - mA
   * - reverse current, VOUT into VIN
     - brown-out from 3.3 to 1.2 V in 2 us, 1.8 V range, 0.1 mA; ff_cold, ff_hot and ss_hot (brownout bench, reverse_ma)
     - 83.3
     - 99.8 (curves run)
     - 126.9
     - mA
   * - junction temperature
     - operating range, simulated
     - -40
     -
     - 125
     - C

Figures without a run named come from the CI run of aa4b727. The macro has no
reverse blocking. When VIN falls below VOUT, the pass device conducts from
VOUT back into VIN, and your output capacitor and anything else on VOUT feed
that current. In the 1.2 V range the same brown-out leaves VIN just above
VOUT, and at most 0.03 mA flows back. In a short the VIN current rings above
150 mA for about 6 us before it settles (`short.png`), and when VIN returns
from the brown-out in the 1.8 V range the supply draws a 346 mA peak for
0.3 us at tt (`brownout.png`). Voltages above 3.6 V and temperatures outside
the operating range were not simulated, and no rating of the kit's devices
is restated here.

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

Every figure in this datasheet was run with IBIAS as 1 uA in parallel with
20 MOhm from VIN, which is 1.12 uA at 3.3 V. The start-up time, the
amplifier's currents and the current limit scale with IBIAS.

Electrical characteristics
--------------------------

Minimum and maximum are over the five corners of the limits file (tt at
3.3 V and 27 C; ss_cold 2.7 V, -40 C; ss_hot 2.7 V, 125 C; ff_cold 3.6 V,
-40 C; ff_hot 3.6 V, 125 C), both ranges and the row's loads and ESRs.
Typical is the range of values at tt. Rows with samples hold a fixed-seed
mismatch run of 12 samples at each corner. A row that CI runs only at the
corners where it binds names them, and its minimum and maximum are over those
corners alone. The limit column gives the specification's limit and the row
that judges it. Every row comes from the CI run of aa4b727 unless it names
the curves run.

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
     - 0.21
     - 0.25 to 0.73
     - 0.90
     - %
     - 3 (function); 1.5 at tt (function_tt)
   * - output error before trim
     - 12 samples, 0.1 to 50 mA, 2.7 to 3.6 V; sample 9 at ss_cold and ss_hot gave no value
     - 0.60
     - 0.67 to 1.42
     - 1.61
     - %
     - printed (untrimmed_error)
   * - output error after trim
     - 12 samples, trimmed at 27 C and 3.3 V, 0.1 to 50 mA, 2.7 to 3.6 V; sample 9 at ss_cold and ss_hot gave no value
     - 0.23
     - 0.29 to 0.61
     - 0.77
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
     - 0.1 to 50 mA, 1.2 V range (curves run of 9257978)
     - 4.5
     - 5.8
     - 8.2
     - mV
     -
   * - load regulation
     - 0.1 to 50 mA, 1.8 V range (curves run of 9257978)
     - 6.8
     - 8.7
     - 12.3
     - mV
     -
   * - dropout
     - 50 mA, 1.8 V range, VIN lowered until VOUT falls 1 %
     - 306
     - 437
     - 594
     - mV
     - 800 (dropout)
   * - phase margin
     - 0.1 to 50 mA, ESR 10 and 300 mOhm
     - 62.3
     - 65.6 to 116.2
     - 122.7
     - deg
     - 45 (phase_margin)
   * - phase margin, lag branch open
     - NC held 1 V below VIN, so XMRC is saturated; 5 and 50 mA, ESR 10 mOhm
     - 55.4
     - 59.1 to 77.1
     - 80.9
     - deg
     - 45 (phase_margin_lag_open)
   * - phase margin, mismatch
     - 12 samples at tt, 1 to 20 mA, 10 mOhm; sample 4 at 20 mA in the 1.8 V range gave no value
     -
     - 65.5 to 77.4
     -
     - deg
     - 45 (phase_margin_mismatch)
   * - crossover
     - tt, 1.2 V range, 1 / 50 mA, 10 mOhm (curves run)
     -
     - 147 / 470
     -
     - kHz
     -
   * - load-step undershoot
     - 1 to 50 mA in 200 ns, ESR 10 and 300 mOhm; ff_cold in the 1.8 V range gave no value
     - 9.9
     - 12.1 to 15.3
     - 21.0
     - mV
     - 120 (undershoot)
   * - settling after the load step
     - back within 1 %; same runs
     - 0
     - 0
     - 0
     - us
     - 10 (settling); VOUT never leaves the 1 % band
   * - wake undershoot
     - 0.1 to 50 mA in 200 ns, ESR 10 and 300 mOhm, below the 0.1 mA output
     - 11.1
     - 13.4 to 16.6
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
     - 8.6
     - 11.3 to 17.6
     - 25.4
     - mV
     - 60 (sleep_overshoot)
   * - settling after the sleep step
     - back within 1 % of the 0.1 mA output; 0 where VOUT never leaves the band
     - 0
     - 0 to 35.1
     - 104.2
     - us
     - printed (sleep_settling)
   * - release overshoot
     - 50 to 1 mA in 200 ns, ESR 10 mOhm, above the 1 mA output; ff_cold in the 1.8 V range gave no value
     - 12.3
     - 15.3 to 17.8
     - 25.7
     - mV
     - 20 aim, printed (release_overshoot); missed at ss_hot and ff_hot
   * - line transient, 0.1 mA
     - VIN 2.7 to 3.6 V in 1 us and back, pins high at 2.7 V, ESR 10 and 300 mOhm, either way from the output before the edge
     - 1.20
     - 1.38 to 1.81
     - 1.95
     - mV
     - 60 (line_transient); 10 (line_transient_light)
   * - line transient, 50 mA
     - same
     - 1.51
     - 1.70 to 2.38
     - 2.69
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
     - 1 kHz, 1 mA, VIN 2.7 and 3.6 V; ff_cold in the 1.8 V range at 3.6 V gave no value
     - 62.9
     - 65.0 to 72.8
     - 73.3
     - dB
     - 50 (psrr)
   * - ground current
     - 0.1 mA load, from a transient; ff_cold in the 1.8 V range gave no value
     - 20.1
     - 21.5 to 22.2
     - 23.5
     - uA
     - 40 (ground_current at tt, ground_current_corners); 25 stretch at tt, met
   * - ground current
     - 1 mA load (iq bench); same runs
     - 24.1
     - 25.8 to 26.7
     - 28.0
     - uA
     -
   * - ground current
     - 10 mA load (iq bench); same runs
     - 59.7
     - 62.7 to 64.3
     - 66.0
     - uA
     -
   * - ground current
     - 50 mA load (iq bench); same runs
     - 208
     - 212.5 to 215.8
     - 218
     - uA
     -
   * - ground current in dropout
     - 50 mA, 1.8 V range, at the dropout bench's 1 % point
     - 215
     - 224
     - 252
     - uA
     -
   * - ground current's share of the load (K_I)
     - from the model bench's block runs, tt
     -
     - 3844 to 3894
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
     - 2.11
     - uA
     -
   * - output with EN low or open
     - no load, EN at 0 V, at 0.3 x VIN and left open with 1 pF
     - 0.0000003
     - 0.008
     - 5.2
     - mV
     - 50 (shutdown)
   * - EN release
     - EN driven from VIN, then left open with 1 pF, to 0.3 x VIN
     - 7.5
     - 8.5
     - 9.0
     - us
     - printed (en_release)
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
     - EN to within 1 %, 0.1 and 50 mA, through the soft start
     - 29.6
     - 35.6 to 35.8
     - 48.7
     - us
     - 200 (startup); 50 stretch (startup_fast), met at 1.12 uA of IBIAS, and failing at ss_hot with exactly 1 uA
   * - start-up overshoot
     - same
     - 0
     - 0.0002 to 0.058
     - 0.072
     - %
     - 3 stretch (startup_overshoot)
   * - start-up inrush
     - peak VIN current after EN, VIN 3.6 V, ESR 100 mOhm, 0.1 and 50 mA
     - 37.5
     - 42.0 to 96.5
     - 139.7
     - mA
     - 150 (inrush)
   * - re-enable drop
     - 50 mA, ESR 10 mOhm, EN low for 2 us, further fall after EN returns
     - 2.59
     - 3.03 to 3.59
     - 4.79
     - %
     - 1 (reenable_drop); missed at every corner, open in `signoff/pending`
   * - re-enable settling
     - same, back within 1 % of the output before EN fell
     - 5.4
     - 8.2 to 8.4
     - 14.6
     - us
     - 50 (reenable_settling)
   * - supply-ramp overshoot
     - VIN from 0 V in 10 and 100 us, EN and the high pins tied to VIN, 0.1 and 50 mA, ESR 10 mOhm; tt and ss_cold
     - 0
     - 0.000007 to 0.046
     - 0.060
     - %
     - 3 (ramp_overshoot)
   * - supply-ramp inrush
     - same, peak VIN current; tt and ss_cold
     - 47.5
     - 47.5 to 128.5
     - 144.7
     - mA
     - 150 (ramp_inrush)
   * - current limit onset
     - load at which VOUT is 2 % below its 0.1 mA value, ramped up from 50 mA
     - 103.8
     - 107.8 to 108.1
     - 110.2
     - mA
     - 60 (limit_onset)
   * - current limit onset, mismatch
     - 12 samples at tt, both ranges
     -
     - 102.4 to 113.4
     -
     - mA
     - 60 (limit_onset_mismatch)
   * - VIN current in an output short
     - VOUT to GND through 0.1 Ohm, VIN 3.6 V, 0.1 mA before the short, last 10 us of the short
     - 107.1
     - 116.9
     - 118.1
     - mA
     - 150 (short_current)
   * - recovery after a short
     - same, back within 1 % of the output before the short after it is removed
     - 28.2
     - 34.1 to 34.3
     - 42.7
     - us
     - 50 (short_recovery)
   * - overshoot after a short
     - same, above the output before the short
     - 0.008
     - 0.051 to 0.058
     - 0.075
     - %
     - 3 (short_recovery_overshoot)
   * - overload ripple
     - 10 Ohm on the output, last 20 us of 200 us, peak to peak over the mean
     - 0.0000004
     - 0.000006 to 0.000010
     - 0.000010
     - %
     - 1 (overload_ripple)
   * - lockout threshold, falling
     - VIN 3.3 to 1.4 V in 400 us, 1.8 V range, 0.1 mA; ff_cold and ss_hot
     - 1.815
     -
     - 1.831
     - V
     - 1.7 to 1.95 (uvlo_falling)
   * - lockout threshold, rising
     - the same sweep back up to 3.3 V; ss_cold
     -
     -
     - 1.850
     - V
     - 2.5 (uvlo_rising)
   * - brown-out settling
     - VIN 3.3 to 1.2 V in 2 us, 20 us, back in 2 us, 0.1 mA, ESR 10 mOhm, back within 1 % after VIN returns; ff_hot and ss_hot
     - 0
     -
     - 11.5
     - us
     - 50 (brownout_settling)
   * - brown-out overshoot
     - same, above the output before the dip; ff_hot and ff_cold
     - 0
     -
     - 0.30
     - %
     - 3 (brownout_overshoot)
   * - output noise
     - 10 Hz to 100 kHz, 1 mA, tt, 1.2 / 1.8 V range
     -
     - 94.0 / 137.8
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
     - 1 to 50 mA in 200 ns, ESR 300 mOhm, both ranges (*model* against transistors); ff_cold in the 1.8 V range gave no value
     - 0.26
     - 0.26 to 2.81
     - 4.10
     - %
     - 15 (model_agreement)

The wake and sleep rows step a 0.1 mA load to 50 mA for 30 us and back
(`benches/wake_sleep.sp`), and the release row does the same from 1 mA. After
the sleep step the output comes back along a straight line at about
0.1 mV/us, the rate at which the 0.1 mA load and the divider discharge the
1 uF, and is back within 1 mV of the 0.1 mA output 102 to 165 us after the
step at tt (`curve_wake_sleep`, curves run, plotted in `wake_sleep.png`
below). The noise rows come from `benches/noise.sp`.

Protection
----------

Current limit and short circuit
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A limit sense device beside the pass device carries Io/5000. Above the onset
its excess is integrated on a node that pulls the error amplifier's output up,
and the pass current then stays near the onset current whatever the load
resistance. The output falls 2 % below its 0.1 mA value at 103.8 to 110.2 mA
over the corners and at 102.4 to 113.4 mA over 12 mismatch samples at tt. A 10
Ohm overload is held at 104.1 to 110.1 mA with VOUT at 1.04 to 1.10 V and no
ripple to speak of (limit bench, side figures overload_ma and overload_vout_v,
CI run of aa4b727).

In a short the limit holds 107.1 to 118.1 mA through 0.1 Ohm and 115.4 to
117.0 mA through 5 mOhm (see Absolute maximum ratings), and the macro then
dissipates up to 424 mW at 3.6 V. The macro has no thermal shutdown, and
self-heating was not simulated, so your chip must carry that power for as
long as a short lasts. As the short is applied the VIN current peaks at 456
to 846 mA and rings above 150 mA for about 6 us at tt before the limit
settles. While the limit acts it also pulls the soft-start node down to the
feedback tap, so a removed short lets the output come back on the soft-start
ramp, within 1 % in 28.2 to 42.7 us and with at most 0.075 % overshoot.

.. image:: curves/short.png
   :alt: VIN current and VOUT through a 0.1 Ohm short from 20 to 120 us, tt, 3.6 V

`short.png` shows the short bench's run at tt and 3.6 V in both ranges
(`curve_short_recovery`, curves run).

Soft start and re-enable
~~~~~~~~~~~~~~~~~~~~~~~~

A third input device beside the reference device of the error amplifier
follows a ramp node SS, so the amplifier
regulates to the lower of VREF and SS. SS is reset to the feedback tap while
EN is low or the lockout holds, and then rises at about 20 mV/us
(`doc/protection.rst`). A start from EN reaches 1 % of the final output
29.6 to 48.7 us after the edge. At tt the 1 uF draws about 40 mA in the
1.2 V range and 60 mA in the 1.8 V range on top of the load while it ramps.
With 100 mOhm of ESR the peak VIN current is 37.5 to 139.7 mA at 3.6 V,
highest at ss_cold in the 1.8 V range at 50 mA. With 10 mOhm of ESR the peak
at ss_cold and 3.6 V is higher, in the 1.2 V range and at 0.1 mA too, and it
fails the 150 mA of the row inrush, which runs at 100 mOhm only.

.. image:: curves/inrush.png
   :alt: VOUT and VIN current at enable, VIN 3.6 V, tt and ff_cold, 0.1 and 50 mA

`inrush.png` shows the start-up at 3.6 V, tt and ff_cold, 0.1 and 50 mA, in
both ranges with 100 mOhm of ESR (`curve_inrush`, curves run), where the
peak is 42.0 to 109.8 mA.

If EN goes low only briefly, the output is still charged when EN returns.
The bias then restarts from the 1 uA of IBIAS, and the pass device carries
no current for about 0.6 us (`doc/protection.rst`), so a 50 mA load pulls
the output down further. With EN low for 2 us the output falls a further
2.59 to 4.79 % after EN returns, against a limit of 1 %. The row
reenable_drop is missed at every corner and is open in `signoff/pending`.
The output is back within 1 % in 5.4 to 14.6 us.

Undervoltage lockout and supply ramps
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The lockout compares a resistor divider of VIN with VREF. It trips at 1.815 to
1.831 V on a falling supply and releases at 1.833 to 1.850 V on a rising one,
and at any one corner the two differ by 16 to 21 mV, the comparator's delay on
the 400 us sweep (uvlo bench at ff_cold, ss_cold and ss_hot, 1.8 V range). The
lockout has no hysteresis because the regenerative loop that would give it one
left the operating point without a solution at ss_cold, where ngspice finds it
only by source stepping (`doc/design_failures.rst`). While it holds, the pass
device is off and the soft start is reset, and the bias keeps running. Below
about 1.5 V the comparator has no headroom and its output reads as a good
supply (`doc/protection.rst`), so a deeper dip is not held off.

After a supply ramp from 0 V with EN and the high pins tied to VIN, the
output comes up on the soft start once the lockout releases. It is within
1 % 39 to 42 us after the start of a 10 us ramp and 92 to 106 us after the
start of a 100 us ramp, with at most 0.06 % overshoot and 144.7 mA of VIN
current (supply_ramp bench, tt and ss_cold, 0.1 and 50 mA, CI run of
aa4b727).

Brown-out
~~~~~~~~~

The brownout bench dips VIN from 3.3 to 1.2 V in 2 us, holds it for 20 us
and returns it in 2 us, at 0.1 mA with EN and the high pins tied to VIN. In
the 1.2 V range the output moves by at most 0.75 mV during the dip and rises
by at most 0.30 % after VIN returns. In the 1.8 V range VIN falls below VOUT,
and since the macro has no reverse blocking, 83.3 to 126.9 mA flows from VOUT
back into VIN at the falling edge. The output falls 141 to 237 mV during the
dip and is back within 1 % at most 11.5 us after VIN returns, with at most
0.002 % overshoot (brownout bench at ff_cold, ff_hot and ss_hot, CI run of
aa4b727).

.. image:: curves/brownout.png
   :alt: VIN, VOUT and VIN current through the 3.3 to 1.2 V dip, tt, both ranges

At tt in the 1.8 V range (`curve_brownout`, curves run) the output falls
144 mV, 99.8 mA flows back at the falling edge and 2 to 8 mA for the rest of
the dip, and the output is back within 1 % 1.0 us after VIN returns. It does
not come back on the soft-start ramp, and the supply draws a 346 mA peak for
0.3 us as VIN returns.

Line transient
--------------

The line rows step VIN from 2.7 to 3.6 V in 1 us and back in 1 us, 50 us
apart, with the pins high at a fixed 2.7 V as from logic on its own rail
(`benches/line.sp`). The output moves by at most 2.69 mV either way and never
leaves its 1 % band. The mux's switch gates run from QUIET, a filtered copy
of VIN, because with the gates at VIN the same falling edge lifted the output
18 to 31 mV at 0.1 mA, where only the load and the divider discharge the
1 uF, and kept it more than 1 % high for tens of microseconds. On the circuit
of 9257978, with the pins tied to VIN so that they move with the supply, the
figures at tt were the same to within 0.01 mV (1.55 and 1.89 mV at 0.1 mA,
2.05 and 2.52 mV at 50 mA, 1.2 and 1.8 V range, `signoff sim ... line --at
pinrail=1`). That run was not repeated on the present circuit. `line.png`
below shows both edges at tt.

Supply ramps from 0 V and brown-outs are covered under Protection.

Ground current
--------------

At light load about half of the ground current is the error amplifier's
bias. The table splits it at 0.1 mA, tt, VIN 3.3 V into the branches that draw
from VIN, each read as the channel current of its device in the operating
point after the iq bench's 50 us settling run (`curve_ground_split`, curves
run of 9257978, schematic core, on the circuit before the protection). The
shares add up to the measured total, and that total equals the iq bench's
figure of that circuit.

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

The first branch is the benches' IBIAS source (see Recommended operating
conditions), and every amplifier current scales with it. The tail's 4.64 uA
and the load mirror's 4.19 uA meet in the folding sinks XMN3 and XMN4, about 4.4 uA
each. The rest was the channel current of the enable and pin inverters and
of the off switches.

The protection adds 1.04 uA at tt in both ranges, as the iq bench gives 21.53
and 22.25 uA (CI run of aa4b727). The same split on the present cells
(curves run) reads every branch above within 0.01 uA of the table except the
divider, which grows by 0.27 uA because the bench takes it as the pass
current less the load, and the limit's 0.25 uA bias (XMCD) now flows out of
VOUT. It leaves 0.77 uA outside the listed branches in both ranges, which
holds the lockout (about 0.7 uA, estimate in `doc/protection.rst`) and the
soft start's clamp, neither of which the bench reads. That is more than the
3 % of the total that `plot_curves.py` accepts, so the table was not
redrawn. EN,
RANGE, T3..T0 and VREF draw 0.29 uA from their own sources at tt, nearly all
of it the EN leak, and this current is not part of the ground current.

.. image:: curves/ground_current.png
   :alt: ground current against load, tt, both ranges

Above light load the pull-up grows with the sensed current. The iq bench
gives 25.8 to 26.7 uA at 1 mA, 62.7 to 64.3 uA at 10 mA and 212.5 to
215.8 uA at 50 mA at tt (CI run of aa4b727, both ranges), and the plot above
is the DC sweep of `curve_load` at tt (curves run). At the dropout bench's
1 % point, 50 mA in the 1.8 V range, the ground current is 224 uA at tt and
at most 252 uA at ff_hot (CI run of aa4b727), against 216 uA at tt while
regulating.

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
     - 4.67 ms
     - 0.2 mV
     - 2.18 ms
     - 0.3 mA
   * - 1 mA
     - 473 us
     - 0.3 mV
     - 424 us
     - 3.9 mA
   * - 50 mA
     - 9.5 us
     - 7.5 mV
     - 18.8 us
     - 92 mA

To move from 1.8 V to 1.2 V at light load, either pull EN low with RANGE and
raise it once VOUT has reached 1.2 V, or draw extra load from VOUT during the
change. With EN low the discharge device adds 130 and 153 uA at tt, which
halves the time at 0.1 mA. At heavy load, change RANGE with EN high: the load
takes the output down in about 10 us, while a restart from EN goes through
the soft start and takes 18.8 us. RANGE from low to high is not covered by
these runs.

If another supply holds VOUT while EN is low, XMDIS and the divider draw
current from it: 61 to 223 uA at 1.2 V and 67 to 271 uA at 1.8 V over the
five corners, 132 and 155 uA at tt (`curve_discharge`, curves run, VIN at the
corner's supply). The divider's share is 1.2 to 2.3 uA and the pass device
leaks at most 0.43 uA back into VOUT (ff_hot). That supply must carry this
current for as long as EN stays low.

Typical characteristics
-----------------------

The plots are drawn by `doc/curves/plot_curves.py`, and each names the run
folder it was drawn from in its footer. `ground_current.png`,
`loop_gain.png`, `psrr.png`, `loadstep.png`, `wake_sleep.png`, `line.png`,
`startup.png`, `noise.png` and `model_step.png` come from the curves run, as
do `short.png`, `inrush.png` and `brownout.png` above. `vout_load.png` comes
from the curves run of 9257978 (see the start of this datasheet).
`make curves` repeats the runs and the plots once `curve_load` solves at
every corner.

.. image:: curves/vout_load.png
   :alt: output against load at the five corners, curves run of 9257978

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
   :alt: start-up from EN through the soft start, VIN 3.3 V

.. image:: curves/noise.png
   :alt: output noise density with its integral

.. image:: curves/model_step.png
   :alt: the model's load step against the transistors'

The noise is set by the flicker noise of the error amplifier's PMOS load
mirror, XMPL1 and XMPL2 (4u/0.45u). At 1 kHz they make 79 % of the output
noise power, 518 and 523 nV/rtHz at the output in the 1.2 V range and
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
so it covers dropout, and as a reverse channel in series with a resistance
when VOUT is above VIN; the error amplifier normalised to its
transconductance, with its output's floor and the capacitances on ea_out (its
own node, XCC against NC, and the follower's gate against GATE); the lag
network's node NC, with XMRC as an EKV channel from NC to VIN that saturates
when NC falls below VIN and conducts hard when NC rises above it; the follower
against the pull-up copy of the pass current; the divider's transfer as two
pole-zero pairs; and the 1 uF with its ESR (parameters C_OUT and ESR). It also
holds the current limit as a ceiling on the pass current (I_LIM), the
soft-start ramp with its clamp and the input pair's handover from SS to VREF,
and the lockout as a falling VIN threshold with no hysteresis (V_UVLO). With
EN low or the lockout holding, the pass device is off. With EN low every bias
is off too, and the output falls with the load and the discharge device. Each
trim code scales the feedback ratio by its programmed step.

Its parameters come from block runs that the model bench (`model` in
`signoff/outpost_rail.toml`, `model/extract.py`) makes at the row's corner:
the regulator's operating points and each block's transfer with the loop
opened at VFB at five loads, XMRC with NC held below VIN at the same loads,
the pass device alone in both directions, the divider and mux alone, the
amplifier's output down to its floor, the limit with the output forced low,
the soft start alone, the input pair's handover, the lockout alone and the
supply current with EN low. The bench writes `params.svh` and `params.json`
into its run folder. Instantiate the model with that file for the corner you
want::

   outpost_rail #(.ESR(0.1),
   `include "params.svh"
   ) regulator (.vin(vin), .vref(vref), .en(en), .out_range(sel), .trim(code),
                .iload(iload), .vout(vout), .ivin(ivin));

The defaults in the file are the model bench's extraction at tt in the 1.2 V
range on the cells of aa4b727. They follow the core's schematic, not its
layout. For the drawn core, include the `params.svh` of the model bench's
run, at tt too, and for any other corner or range the `params.svh` of that
run.
`make model` lints the model and runs `model/tb_outpost_rail.sv`, which
checks every code in both ranges against its programmed value and its step
from code 8, EN low from power-up and with a load, start-up, a load sweep,
dropout, the soft start, the current limit, the lockout and reverse
conduction, and fails on any miss. In the CI run of aa4b727 it made its 117
checks with no miss. With the defaults the model's dropout at 50 mA in the
1.8 V range is 420 mV (*model*, `make model`) against 437 mV on the
transistors at tt (row dropout), its soft start reaches 90 % of VOUT 27.7 us
after EN with a 63.9 mA peak of VIN current (1.2 V range, 1 mA), its limit
is 108.0 mA, and its start-up overshoot in the 1.2 V range is 0.013 %
(*model*) against at most 0.058 % on the transistors at tt (row
startup_overshoot).

The model's load-step undershoot agrees with the transistors' within 4.1 % at
every corner and range where the run gave a value (*model* against
transistors, row model_agreement, CI run of aa4b727). The worst is at ff_cold
in the 1.2 V range, and ff_cold in the 1.8 V range gave no value. At tt it is
2.81 % in the 1.2 V range and 0.26 % in the 1.8 V range (curves run), where
the same bench gives 78.3 against 76.6 mA of inrush and 108.5 against 110.2 mA
of short current in the 1.2 V range. The model smooths the transistors' short
rebound at the end of the 200 ns edge, which differs by up to 0.9 mV, and from
0.3 us after the edge it follows the transistors' sag within 0.3 mV
(`doc/curves/model_step.png`). The model as it stood at commit f772da1 missed
the row model_agreement by up to 22.5 % (signoff run of f772da1).

Limitations
-----------

- No reverse blocking. With VIN below VOUT, up to 127 mA flows from VOUT
  back into VIN (see Protection).
- A brief EN low at 50 mA lets the output fall 2.6 to 4.8 % further after
  EN returns, against a 1 % limit (row reenable_drop, open).
- The lockout has no hysteresis, and below about 1.5 V it reads the supply
  as good. After a brown-out in the 1.8 V range the output does not come
  back on the soft-start ramp, and VIN draws a 346 mA peak for 0.3 us at tt.
  No row judges that peak.
- A short draws 456 to 846 mA from VIN as it is applied and up to 424 mW in
  the macro once the limit holds. There is no thermal shutdown.
- After a step from 50 mA down to 0.1 or 1 mA the output returns at the
  load's rate. The overshoot on a release to 1 mA misses its 20 mV aim at the
  hot corners, up to 25.7 mV at ss_hot (row release_overshoot), and the
  output needs up to 104 us to come back within 1 % after a sleep step
  (row sleep_settling).
- A change of RANGE from 1.8 V to 1.2 V with EN high takes milliseconds at
  light load (see Changing RANGE).
- Leaving dropout overshoots by up to 1.09 % and settles in up to 20 us at
  the fast, hot corners at 2.7 V (`make crossings` on the circuit of c592bbd,
  `doc/crossings.rst`). No row judges this case, and it was not repeated
  with the protection.
- The noise figure above is high for a sensor supply. It has no limit.

Production trim
---------------

Each die is trimmed once at 27 C and 3.3 V with `trim/select_code.py`.
`doc/production_trim.rst` gives the procedure, the meter, the check after
programming and the guard band.
