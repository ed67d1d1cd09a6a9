Crossing corners and mode changes
=================================

The block benches were run once outside CI at corners that cross the
specification's ranges (`make crossings` on the circuit of commit 3c188b0,
configuration `review/crossings.toml`, schematic; the tt and ff_cold rows of
the mode changes come from `signoff sim review/crossings.toml mode_change`
on the same circuit). Each row below is the worst figure over
the bench's conditions at that corner. Every locked limit holds at every
crossing.

=================  ===============  ===========  =============  ==========  ==========
corner             process, VIN,    function     phase margin   dropout     gate_low
                   temp, R and C    worst (%)    worst (deg)    (mV)        (V)
=================  ===============  ===========  =============  ==========  ==========
x_ss_cold_bcs      ss 2.7 -40 bcs   0.98         58.9           745         1.14
x_ff_hot_low       ff 2.7 125 bcs   0.91         54.0           409         0.99
x_ff_hot_wcs       ff 2.7 125 wcs   0.90         55.2           409         0.99
x_ff_cold_wcs      ff 3.6 -40 wcs   0.75         55.6           452         1.02
x_ss_hot_high      ss 3.6 125 wcs   0.91         55.8           683         1.10
=================  ===============  ===========  =============  ==========  ==========

The divider and mux (feedback bench) stay within 0.016 % of their drawn taps
at every crossing.

Mode changes
------------

`benches/mode_change.sp` covers the two cases of review finding R7 that the
start-up bench does not: RANGE stepped from 0 to 1 at 0.1 mA, and VIN raised
in 1 us from 1.7 V (dropout in the 1.8 V range) to the corner's supply at
0.1 mA. Overshoot is against the op with the final conditions, settling is to
within 1 % of it.

=================  ====================  ==================  ====================  ==================
corner             RANGE step            RANGE step          dropout recovery      dropout recovery
                   overshoot (%)         settling (us)       overshoot (%)         settling (us)
=================  ====================  ==================  ====================  ==================
tt                 0.017                 1.8                 0 (none)              0.59
ff_cold            0 (none)              1.1                 0 (none)              0.52
x_ss_cold_bcs      0 (none)              4.6                 0 (none)              0.66
x_ff_hot_low       0 (none)              2.9                 0 (none)              0.49
x_ff_hot_wcs       0.0001                3.1                 0.0001                0.67
x_ff_cold_wcs      0.018                 1.4                 0 (none)              0.74
x_ss_hot_high      0.0001                2.1                 0.0001                0.83
=================  ====================  ==================  ====================  ==================

The adaptive pull-up does not leave excess charge on the output in either
case: the output rises on the loop, not on a gate that lags behind.
