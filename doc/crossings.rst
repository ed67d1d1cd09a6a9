Crossing corners, mode changes and mismatch at the cold corners
===============================================================

The block benches were run once outside CI at corners that cross the
specification's ranges (`make crossings` on the circuit of commit c592bbd,
configuration `review/crossings.toml`, with the core extracted and the pass
device, divider and mux as schematics). Each row below is the worst figure
over the bench's conditions at that corner. Every locked limit holds at every
crossing.

=================  ===============  ===========  =============  ==========  ==========
corner             process, VIN,    function     phase margin   dropout     gate_low
                   temp, R and C    worst (%)    worst (deg)    (mV)        (V)
=================  ===============  ===========  =============  ==========  ==========
x_ss_cold_bcs      ss 2.7 -40 bcs   0.72         63.8           594         1.04
x_ff_hot_low       ff 2.7 125 bcs   0.83         64.5           305         0.87
x_ff_hot_wcs       ff 2.7 125 wcs   0.83         69.5           305         0.87
x_ff_cold_wcs      ff 3.6 -40 wcs   0.62         68.5           325         0.91
x_ss_hot_high      ss 3.6 125 wcs   0.88         69.5           530         1.00
=================  ===============  ===========  =============  ==========  ==========

The divider and mux (feedback bench) stay within 0.016 % of their drawn taps
at every crossing.

Mode changes
------------

`benches/mode_change.sp` covers the two cases of review finding R7 that the
start-up bench does not: RANGE stepped from 0 to 1 at 0.1 mA, and VIN raised
in 1 us from 1.7 V (dropout in the 1.8 V range) to the corner's supply at
0.1 mA. Overshoot is against the op with the final conditions, settling is to
within 1 % of it. Same run as above.

=================  ====================  ==================  ====================  ==================
corner             RANGE step            RANGE step          dropout recovery      dropout recovery
                   overshoot (%)         settling (us)       overshoot (%)         settling (us)
=================  ====================  ==================  ====================  ==================
x_ss_cold_bcs      0.55                  3.6                 0.27                  0.42
x_ff_hot_low       0.28                  2.6                 1.09                  20.3
x_ff_hot_wcs       0.22                  2.9                 1.07                  16.6
x_ff_cold_wcs      0.10                  1.4                 0.38                  0.77
x_ss_hot_high      0.14                  2.2                 0.55                  1.03
=================  ====================  ==================  ====================  ==================

Recovery from dropout overshoots by up to 1.09 % at the fast, hot corners and
takes up to 20 us to settle within 1 %, against 1.64 % and 119 us with the
first release's 5 pF XCC (the same run on commit d3aae92). In dropout ea_out
sits at its low rail, and when VIN returns it must rise by about a volt while
XCC is clamped to it above VIN, the mechanism of the return to sleep
(doc/design_failures.rst). No row of the specification judges this case; the
stretch limit on start-up overshoot (3 %) is the nearest, and it is met.

Phase margin over mismatch at the cold corners
----------------------------------------------

`make mismatch-corners` runs the loop bench's rows at ss_cold and ff_cold,
among them phase_margin_mismatch (12 fixed-seed samples, 1, 5 and 20 mA, both
ranges, 10 mOhm), which CI runs at tt only. On the circuit of commit c592bbd,
core extracted:

=========  ==========================  ================================
corner     margin over 12 samples      lowest at
=========  ==========================  ================================
ss_cold    67.9 to 79.3 deg            5 mA, 1.2 V range
ff_cold    64.1 to 76.3 deg            20 mA, 1.2 V range, sample 10
=========  ==========================  ================================

The nominal phase_margin row in the same run gives 63.7 deg or more at both
corners, and phase_margin_lag_open 57.2 deg or more.

With NC held 1 V below VIN (the loop bench's lagdrop = 1) the margin over
the same 12 samples at tt, 5 and 50 mA, both ranges, is 59.3 to 81.3 deg,
lowest at 5 mA in the 1.2 V range, sample 9 (`signoff sim
signoff/outpost_rail.toml loop --corner tt --samples 12 --at lagdrop=1` on
the circuit of c592bbd, core extracted).
