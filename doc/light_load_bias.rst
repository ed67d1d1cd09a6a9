Light-load bias
===============

The first release drew 37.3 uA at 0.1 mA (tt, 1.8 V range), 27 uA of it in
the error amplifier's fixed bias. This revision runs the amplifier on about a
third of that and resizes the lag network to match, so that the loop keeps its
margin and the return from 50 mA to sleep is faster than before. The topology
is unchanged: PMOS-input folded cascode, simple PMOS load mirror referenced to
VIN, lag network (XCC in series with XMRC) on ea_out, follower and adaptive
pull-up. The plan below was reviewed by hand before it was built
(doc/design_review.rst, G rows), and the load-mirror current was doubled
after that review.

Bias
----

Every amplifier current is a ratio of the 1 uA IBIAS, with equal lengths on
both sides of each mirror.

==================================  ==============  ===============
branch                              first release   this revision
==================================  ==============  ===============
PBIAS diode (XMNB1, XMPB0)          2 uA            1 uA
cascode bias (XMPB1, XMNC0)         1 uA            0.5 uA
tail (XMPT)                         12 uA           4 uA
folding sinks (XMN3, XMN4), each    10 uA           4 uA
load mirror branch, each            4 uA            2 uA
IBUF to the mirror stage            1 uA            1 uA
==================================  ==============  ===============

The input pair is 40u/1u (eight 5 um fingers) instead of 20u/1u, so that at
2 uA a side it sits in weak inversion, with a gm of 42 to 45 uS at tt (model
bench log) against 77 uS before. XMNC0 is 1u/20u, so that NCAS stays near
1.1 V at half the current. The load mirror is 4u/0.45u.

Ground current at 0.1 mA
------------------------

The branch currents of an operating point at tt, 1.8 V range, 0.1 mA
(curve_ground_split of `make curves`, schematic core) add up to the iq
bench's total:

=======================================  ==========
branch                                   current
=======================================  ==========
IBIAS and its source's 20 MOhm           1.12 uA
PBIAS diode XMPB0                        1.16 uA
cascode bias XMPB1                       0.61 uA
tail XMPT                                4.64 uA
load mirror XMPL1 and XMPL2              4.19 uA
IBUF XMPBUF                              1.16 uA
mirror stage PD branch XM3               2.47 uA
pull-up XM4                              3.70 uA
sense device XMS                         0.12 uA
divider                                  2.03 uA
total                                    21.2 uA
=======================================  ==========

The mirror stage is kept as it was: its 2 uA Iq,base copy sets the pull-up at
light load, which turns the pass device off at ff_hot and lifts GATE at the
end of a return to sleep. About 4 uA of the 25 uA stretch is left for the
protection blocks.

Loop
----

The pair's gm fell by 40 %, and the load mirror at 2 uA keeps the
amplifier's DC gain near 300, as the first release's was held near 340. The
lag network sets the mid-band gain as before, gm x (R_XMRC || R_out):

- XMRC is 1u/20u (was 1u/12u), so its resistance at a given load is about
  1.7 times larger and the heavy-load mid-band gain is kept.
- XCC is 25 x 25 um, about 0.94 pF (was 5 pF), which keeps the lag zero near
  the light-load crossover and cuts the charge that ea_out must move through
  the network on a release.

After a large fall of ea_out, NC is left below VIN, XMRC saturates at about
(Isense + 2 uA)/400 and the lag branch is open until XCC has recharged, for up
to about 10 us. The DC gain is bounded for that state, and the loop bench
measures it with NC held 1 V below VIN (row phase_margin_lag_open).

Return to sleep
---------------

On a step from 50 mA to 0.1 mA, ea_out must rise by about 1.4 V before the
follower lets GATE turn the pass device off. At 50 mA XCC holds about 2 V
(NC at VIN, ea_out near 1.3 V). As ea_out rises, NC is pushed above VIN, where
XMRC's drain becomes its source (Vsg = V(NC) - V(PD), above 1 V) and its
drain junction to the VIN well conducts. NC is clamped about 0.35 V above VIN,
the network no longer isolates XCC, and ea_out rises only at the amplifier's
small-signal current into XCC. The pass current falls as ea_out climbs, and
the excess charge that reaches the 1 uF is what the output overshoots by,
which only the light load and the divider then discharge. A load increase
does not suffer this: NC then falls below VIN and XCC is cut off.

The time for ea_out to climb scales as the square root of C_CC/gm, so a
leaner amplifier alone makes the return worse (49 mV at tt with 5 pF), and the
smaller XCC brings it below the first release's figures. doc/design_failures.rst
gives the runs behind the choice of XCC.

Noise
-----

The flicker noise of the load mirror sets the output noise: 85 % of the power
at 1 kHz with a 2u/0.45u mirror (curves run of the circuit of f772da1) and
79 % with the 4u/0.45u mirror kept (curves run of c592bbd), whose own noise
power is about 30 % lower. A longer mirror would raise the DC gain that the
lag-open state bounds.

Results
-------

The figures below come from the signoff run of c592bbd (`signoff run
signoff/outpost_rail.toml`, core extracted, pass device, divider and mux
schematic).

=======================================  ===============  =================
figure                                   first release    this revision
=======================================  ===============  =================
ground current at 0.1 mA, tt             36.6, 37.3 uA    20.5, 21.2 uA
ground current at 0.1 mA, every corner   not run          19.2 to 22.1 uA
lowest phase margin                      72.2 deg         63.7 deg
phase margin with NC held 1 V low        not run          57.2 deg
50 to 0.1 mA overshoot                   up to 42 mV      8.5 to 25.2 mV
time back within 1 % after it            up to 240 us     0 to 102 us
50 to 1 mA overshoot                     22 to 38 mV      12.1 to 25.5 mV
0.1 to 50 mA undershoot                  10 to 20 mV      10.7 to 23.1 mV
noise, 10 Hz to 100 kHz, tt, 1 mA        104.5, 154 uV    93.9, 137.8 uV
core area                                13,856 um2       10,838 um2
=======================================  ===============  =================

The first release's figures are those of its CI run (b905cb8) where it had
the row, and of the review decks of 0625526 for the steps.
