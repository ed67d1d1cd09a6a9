Crossing corners, mode changes and mismatch at the cold corners
===============================================================

The block benches were run once outside CI at corners that cross the
specification's ranges (`make crossings` on the circuit of commit d3aae92,
configuration `review/crossings.toml`, with the core extracted and the pass
device, divider and mux as schematics). Each row below is the worst figure
over the bench's conditions at that corner. Every locked limit holds at every
crossing.

=================  ===============  ===========  =============  ==========  ==========
corner             process, VIN,    function     phase margin   dropout     gate_low
                   temp, R and C    worst (%)    worst (deg)    (mV)        (V)
=================  ===============  ===========  =============  ==========  ==========
x_ss_cold_bcs      ss 2.7 -40 bcs   0.55         72.4           612         1.07
x_ff_hot_low       ff 2.7 125 bcs   0.60         74.4           315         0.90
x_ff_hot_wcs       ff 2.7 125 wcs   0.60         76.6           315         0.90
x_ff_cold_wcs      ff 3.6 -40 wcs   0.47         74.9           339         0.94
x_ss_hot_high      ss 3.6 125 wcs   0.63         76.9           547         1.02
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
x_ss_cold_bcs      0.16                  3.8                 0.20                  0.43
x_ff_hot_low       0.063                 2.7                 1.58                  107
x_ff_hot_wcs       0.053                 2.9                 1.64                  119
x_ff_cold_wcs      0.032                 1.4                 0.56                  0.75
x_ss_hot_high      0.040                 2.1                 0.71                  0.98
=================  ====================  ==================  ====================  ==================

Recovery from dropout now overshoots by up to 1.64 % at the fast, hot corners
and takes up to 119 us to settle within 1 %, where the circuit of commit
3c188b0 (adaptive amplifier gain, no lag network) showed none. In dropout
ea_out sits at its low rail, and when VIN returns it must rise by about a
volt through a mid-band gain that the lag network holds low, while XCC's
charge recovers only through XMRC. No row of the specification judges this
case; the stretch limit on start-up overshoot (3 %) is the nearest, and it is
met.

Phase margin over mismatch at the cold corners
----------------------------------------------

`make mismatch-corners` runs the row phase_margin_mismatch (12 fixed-seed
samples, 1, 5 and 20 mA, both ranges, 10 mOhm) at ss_cold and ff_cold, where
CI runs it at tt only. On commit d3aae92, core extracted:

=========  ==========================  ================================
corner     margin over 12 samples      lowest at
=========  ==========================  ================================
ss_cold    73.7 to 88.7 deg            5 mA, 1.2 V range, sample 9
ff_cold    70.9 to 83.2 deg            5 mA, 1.2 V range, sample 9
=========  ==========================  ================================

The nominal phase_margin row in the same run gives 72.2 deg or more at both
corners.
