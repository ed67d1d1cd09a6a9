Light-load bias
===============

The first release drew 37.3 uA at 0.1 mA (tt, 1.8 V range), 27 uA of it in
the error amplifier's fixed bias. This revision takes the amplifier down to
7.5 uA and resizes the lag network to match, so that the loop keeps its
crossover and margin and the return from 50 mA to sleep is no slower than
before. The topology is unchanged: PMOS-input folded cascode, simple PMOS load
mirror referenced to VIN, lag network (XCC in series with XMRC) on ea_out,
follower and adaptive pull-up.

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
folding sinks (XMN3, XMN4), each    10 uA           3 uA
load mirror branch, each            4 uA            1 uA
IBUF to the mirror stage            1 uA            1 uA
==================================  ==============  ===============

The input pair is 40u/1u (eight 5 um fingers) instead of 20u/1u, so that at
2 uA a side it sits in weak inversion and keeps gm near 50 uS at tt (77 uS
before at 6 uA). XMNC0 is 1u/20u, so that NCAS stays near 1.1 V at half the
current. The load mirror keeps 2u/0.45u.

Ground current at 0.1 mA
------------------------

Counted by ratio at tt, 1.8 V range; the iq bench measures the total.

=======================================  ==============  ===============
share                                    first release   this revision
=======================================  ==============  ===============
IBIAS and its source's 20 MOhm           1.2 uA          1.2 uA
divider (885 kOhm)                       2.0 uA          2.0 uA
amplifier: PBIAS, NCAS, folding sinks    23 uA           7.5 uA
IBUF (returned by the mirror stage)      1 uA            1 uA
mirror stage: PD branch and pull-up      5.3 uA          5.3 uA
pins and sense device                    0.5 uA          0.5 uA
total by ratio                           33 uA           17.5 uA
measured (iq bench, schematic)           37.3 uA         about 19 uA
=======================================  ==============  ===============

The mirror stage is kept: its 2 uA Iq,base copy sets the pull-up at light
load (3 uA), which turns the pass device off at ff_hot and lifts GATE at the
end of a return to sleep.

Loop
----

The pair's gm fell by about a third and its output resistance rose, so the
amplifier's DC gain rose from about 340 to about 630 (56 dB). The lag network
sets the mid-band gain as before, gm x (R_XMRC || R_out):

- XMRC is 1u/20u (was 1u/12u), so its resistance at a given load is about
  1.7 times larger and the heavy-load mid-band gain is kept.
- XCC is 25 x 25 um, about 0.94 pF (was 5 pF), which keeps the lag zero near
  the light-load crossover and cuts the charge that ea_out must move through
  the network on a large step.

Schematic runs of a scratch copy (`signoff sim`, loop bench, every corner,
load, ESR and range) gave a lowest margin of 62 to 66 deg for 0.73 to
1.2 pF, at ff_cold, 5 or 50 mA, 1.2 V range, 10 mOhm.

Return to sleep
---------------

On a step from 50 mA to 0.1 mA, ea_out must rise by about 1.4 V before the
follower lets GATE turn the pass device off. At 50 mA XCC holds about 2 V
(NC at VIN, ea_out near 1.3 V). As ea_out rises, NC is pushed above VIN, where
XMRC's drain becomes its source (Vsg = V(NC) - V(PD), above 1 V) and its
drain junction to the VIN well conducts. NC is clamped about 0.35 V above VIN,
the network no longer isolates XCC, and ea_out rises only at gm x dV(VFB)/C_CC,
about 0.15 V/us with 5 pF. The pass device keeps delivering the old current
for 3 to 5 us, and the overshoot that only the 0.1 mA load and the divider
discharge follows. A load increase does not suffer this: NC then falls below
VIN, XMRC saturates at about Isense/240 and XCC is cut off.

The time for ea_out to climb scales as the square root of C_CC/gm, so a
leaner amplifier alone makes the return worse (49 mV at tt with 5 pF and the
new bias), and the smaller XCC brings it back below the first release's
figures (scratch runs, ss_hot: 17 to 25 mV with 0.73 pF, 42 mV in the first
release).

Noise
-----

The flicker noise of the input pair, the folding sinks and the load mirror
sets the output noise. The wider pair and the lower currents in the load
mirror and sinks lower it: 75 and 109 uVrms (10 Hz to 100 kHz, tt, 1 mA,
1.2 and 1.8 V ranges, scratch schematic run) against 104.5 and 154 uVrms.

Risks named for the review
--------------------------

- With XMRC saturated after a large downward swing of ea_out, the lag branch
  is open and the loop sees the amplifier's whole DC gain (now about 630)
  with only the node capacitance of ea_out.
- The lower tail current lowers the amplifier's large-signal current at
  ea_out to about 3 uA each way.
- The folding sinks at 3 uA with a 0.5 uA cascode bias may lose headroom at
  ss_cold, where ea_out must reach about 0.3 V for gate_low.
