Phase margin at the sizing case by hand
=======================================

The sizing case is 50 mA, ESR 10 mOhm, 1.2 V range, ff_cold. There the pass
device has its highest gm, so the crossover is highest and the poles of
ea_out and GATE come closest to it. Note that this page was written after the
first loop runs, not before sizing; the first section redoes the budget's
numbers, the second uses the sized circuit.

Fixed-gain amplifier
--------------------

With the budget's fixed amplifier gain (A0 = 150, gm_ea = 150 uS,
C_ea = 80 fF), A_f = 0.6, beta = 0.5 and gm_p = 0.35 S:

- crossover f_c = A0 A_f beta gm_p / (2 pi C_L) = 150 x 0.6 x 0.5 x 0.35 / (2 pi x 1 uF) = 2.5 MHz
- amplifier pole p_ea = gm_ea / (2 pi A0 C_ea) = 2.0 MHz, so it costs atan(2.5/2.0) = 51 deg
- gate pole p_g = (gm_f + K_I gm_p) / (2 pi C_gate), about 10 MHz with C_gate = 12 pF, so 14 deg
- Cff lead at 2.5 MHz, at most 19 deg at beta = 1/2, about 10 deg with Cff = 0.2 pF

PM = 90 - 51 - 14 + 10 = 35 deg, short of 45. The margin depends on the
square of A0 (f_c rises and p_ea falls with it), so a fixed gain low enough
for 45 deg at 50 mA leaves the accuracy budget with too little loop gain.

The first transistor cut confirmed it. Its amplifier had a simple PMOS mirror
load, A0 of about 500 at every load, and the loop bench gave 13 deg at 50 mA
and 15 deg at 5 mA at tt (stand-in divider, first loop runs). A fixed-gain
amplifier was therefore not pursued.

Adaptive amplifier gain
-----------------------

The mirror stage sends 0.15 x (Isense + 2 uA) to the amplifier as IADP, and a
PMOS from PBIAS adds 1 uA. Equal copies of IADP sink from both folding nodes,
so the amplifier's load mirror carries more current as the load grows, its
output resistance falls, and A0 falls from about 500 at 0.1 mA to about 115 at
50 mA while the pole of ea_out rises. The small-signal values below are the
schematic's operating point at the sizing case (a scratch operating-point deck
run with signoff sim at ff_cold) and the loop bench's ea_gain_db,
buffer_gain_db and ea_pole_hz at the same condition.

============================  ==================  ===========================
quantity                      value               source
============================  ==================  ===========================
gm_p                          0.215 S             pass device, operating point
R_out                         23.3 Ohm            24 Ohm load, 1/gds_p, divider
C_gate                        7.4 pF              cgg 7.1 pF plus 0.3 pF wire estimate
gm_f                          638 uS              follower at 82 uA
K gm_p / N                    323 uS              1.5 x 0.215 S / 1000
A_f                           0.67 (-3.5 dB)      loop bench, buffer_gain_db
A0                            115 (41.2 dB)       loop bench, ea_gain_db
p_ea                          4.1 MHz             loop bench, ea_pole_hz
beta0                         0.5
Cff                           about 0.45 pF       18 x 18 um cap_cmim at bcs
R_up, R_dn                    402 kOhm each       600 units of 670 Ohm at bcs
============================  ==================  ===========================

By hand:

- DC loop gain A0 A_f beta0 gm_p R_out = 115 x 0.67 x 0.5 x 0.215 x 23.3 = 193 (45.7 dB)
- f_c = A0 A_f beta0 gm_p / (2 pi C_L) = 1.32 MHz
- p_ea at 4.1 MHz costs atan(1.32/4.1) = 18 deg
- p_g = (638 + 323) uS / (2 pi x 7.4 pF) = 20.7 MHz costs 3.7 deg
- Cff zero at 1/(2 pi R_up Cff) = 0.88 MHz and pole at 1.76 MHz give
  atan(1.32/0.88) - atan(1.32/1.76) = 19 deg of lead
- ESR zero at 16 MHz gives 4.7 deg
- the VFB node (201 kOhm of tap resistance against the input pair's gate and
  the mux wiring, about 100 fF) has a pole near 8 MHz, which costs 9 deg

PM = 90 - 18 - 3.7 + 19 + 4.7 - 9 = 83 deg.

Against the loop bench
----------------------

The loop bench at ff_cold, 50 mA, 10 mOhm, 1.2 V range (schematic, the CI
run of commit d506abc) gives a DC loop gain of 45.7 dB, f_c = 1.32 MHz and a
phase margin of 71 deg. The gain and the crossover agree with the hand
figures. The hand estimate of the margin is 12 deg high; the poles it leaves
out (the folding nodes of the amplifier, the mirror stage's PD node in the
sense path) are the likely cause; they were not measured one by one, and none
of them was sized from the estimate.

The tightest loads are no longer at 50 mA but at 1 to 5 mA in the 1.2 V
range, where A0 is still about 250 to 400 and p_ea is near 1 to 2 MHz. The
lowest margin of each corner falls there, 55 to 61 deg, always with 10 mOhm
of ESR in the 1.2 V range (same CI run).
