Loop compensation by hand
=========================

The output capacitor (1 uF with 10 to 300 mOhm) sets the dominant pole at
every load. The crossover of such a loop grows with the pass device's gm,
which runs from 2.5 mS at 0.1 mA to 0.19 S at 50 mA (tt, operating point), so
a fixed amplifier gain that is high enough for accuracy puts the heavy-load
crossover above the pole of ea_out. The amplifier's mid-band gain therefore
falls with the load, while its DC gain does not.

The lag network
---------------

A 5 pF cap_cmim (XCC) and a PMOS at zero Vds (XMRC, 1u/12u) in series hang
from ea_out to VIN. XMRC's gate is PD, the diode node of the mirror stage that
carries Isense + 2 uA, so its channel conductance follows the load. No DC
current can flow through XCC, so NC rests at VIN and the network adds no
offset. Above the network's zero, 1/(2 pi R_XMRC C_CC), the amplifier sees
R_XMRC in parallel with its own output resistance, and its gain is
gm x (R_XMRC || R_out).

The amplifier's own DC gain is held near 340 by the short load mirror
(2u/0.45u at 4 uA). This bounds the gain whatever state XMRC is in: after a
large swing of ea_out, NC can sit tens of thermal voltages away from VIN, and
XMRC is then a current source of only Isense/240 until it recovers (review
finding D1).

The values below come from a scratch operating-point and AC deck run with
`signoff sim` on the schematic at tt, 1.2 V range, 10 mOhm.

=========  ===========  ==========  =========  ===============  ===============
load       gm_p         R_XMRC      DC gain    gain at 100 kHz  lag zero
=========  ===========  ==========  =========  ===============  ===============
0.1 mA     2.5 mS       5.0 MOhm    340        180              6.4 kHz
1 mA       17 mS        3.7 MOhm    353        158              8.6 kHz
5 mA       51 mS        2.1 MOhm    366        114              15 kHz
20 mA      0.12 S       1.1 MOhm    379        72               29 kHz
50 mA      0.19 S       0.70 MOhm   387        52               45 kHz
=========  ===========  ==========  =========  ===============  ===============

The pair's gm is 77 uS and ea_out carries about 60 fF before layout.

The heavy-load case by hand
---------------------------

At 50 mA with A_f = 0.67 (loop bench, buffer gain) and beta = 0.5:

- f_c = 52 x 0.67 x 0.5 x 0.19 S / (2 pi x 1 uF) = 0.53 MHz
- the pole of ea_out, 1/(2 pi x 0.60 MOhm x 60 fF) = 4.4 MHz, costs 7 deg
- the lag network's pole and zero, both below 45 kHz, cost under 5 deg
- the gate pole (above 20 MHz) and the VFB node (about 8 MHz) cost about 8 deg
- Cff (0.5 pF, zero near 0.8 MHz) gives back about 15 deg

PM = 90 - 7 - 5 - 8 + 15 = 85 deg. The loop bench gives 0.49 MHz and 79 deg
at tt, 50 mA, 1.2 V range, 10 mOhm, with the core extracted (CI run of
d3aae92). The
lowest margin of the schematic over every corner, load, ESR and range is
80.0 deg (ff_cold, 5 mA, 1.2 V range, 10 mOhm; `signoff sim ... loop
--schematic` on the circuit of commit bf050fa). With the core extracted it is
72.2 deg at the same point (CI run of d3aae92): the cap_cmim's bottom plate
and the wiring add about 50 fF to NC and ea_out.

Light load
----------

At 0.1 mA the crossover is A_m A_f beta gm_p / (2 pi C_L) = 180 x 0.93 x 0.5 x
2.5 mS / (2 pi x 1 uF) = 33 kHz, five times the lag zero, so the network costs
about 11 deg there. The loop bench gives 33 kHz and 82 deg at tt, extracted
(same run).

This revision
-------------

The lean amplifier of doc/light_load_bias.rst keeps the scheme with a
0.94 pF XCC and a 1u/20u XMRC, and its pair's gm is 42 to 45 uS at tt (model
bench log). The loop bench gives a lowest margin of 63.7 deg (ff_cold, 50 mA,
1.2 V range, 10 mOhm) and 67.0 deg at tt, with the core extracted (signoff
run of c592bbd). The tables above are the first release's.
