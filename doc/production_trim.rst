Production trim
===============

Every die is trimmed once, at 27 C and a 3.3 V supply. You read VOUT at all
16 codes of T3..T0 in both ranges, `trim/select_code.py` picks the one code
that serves both ranges, and the chip holds that code on T3..T0 from then on,
at every temperature and supply. The trim bench (`trim/trim_bench.py`) does
exactly this in simulation, and the row trim_error judges the result against
the limit of ±1.5 % over 0.1 to 50 mA, 2.7 to 3.6 V and every corner.

Conditions
----------

Set the die up as the trim bench does (its trim condition, in
`trim/trim_bench.py`):

=====================  ==========================================================
condition              value
=====================  ==========================================================
die temperature        27 C
VIN                    3.3 V
EN                     high
RANGE                  low for range 0 (1.2 V), high for range 1 (1.8 V)
load                   5 mA as a resistor, 240 Ohm in range 0 and 360 Ohm in range 1
output capacitor       1 uF with 10 to 300 mOhm ESR, at the VOUT pad
static pins            at GND or VIN
=====================  ==========================================================

The loop is only known to be stable with the 1 uF capacitor in place, so keep
it on the probe card or the socket board for every reading. VREF and IBIAS
come from your chip. The benches use an ideal 0.6 V (through 10 kOhm) and
1 uA. The errors are taken against fixed 1.2 V and 1.8 V, so the trim also
takes out the error of your VREF at 27 C.

Wait at least 1 ms after EN rises and after every change of RANGE or
T3..T0 before the meter starts a reading. No bench measures settling after a
code change at 5 mA, so this wait is a margin over what was simulated. In the
CI run of commit 70fe531 (startup bench, five corners, both ranges, 0.1 and
50 mA, core extracted, no mismatch) VOUT entered 1 % of its final value at
most 14.0 us after EN rose, and at the end of the run, 245 us after EN, it
was within 0.025 % of its operating point at 0.1 mA and within 0.0004 % at
50 mA. The lag network's zero at 5 mA lies at 15 kHz
(`doc/loop_hand_calculation.rst`, scratch deck on the schematic, tt), a time
constant near 11 us, so 1 ms is some 90 of them. On the first dies of a lot,
read one code again after 10 ms. If the two readings differ by more than the
meter's accuracy, lengthen the wait.

The meter
---------

One trim step is 0.5 % of the nominal output (6 mV in range 0, 9 mV in
range 1). `select_code.py` counts two codes as tied only when their worst
errors differ by less than 1e-6 % (12 nV at 1.2 V), so the tie rule takes up
rounding of the table's digits, never meter noise. Near the boundary between
two codes the readings alone decide. A reading error of e can then pick the
neighbouring code, but only when the two codes' worst errors lie within 2e
of each other, so a wrong pick costs at most 2e at the trim condition.

Use a meter with 10 uV resolution or finer and an accuracy of ±0.01 % of
reading or better (120 uV at 1.2 V, 180 uV at 1.8 V). A wrong pick then
costs at most 0.02 %, a twenty-fifth of a step. A 6½-digit meter on its 10 V
range resolves 10 uV. Sense VOUT and GND at the die's pads with their own
leads, because the 5 mA through the load's leads would otherwise appear in
the reading (10 mOhm gives 50 uV, 0.004 % of 1.2 V). Write the readings in
volts, with a decimal point and at least five decimals.

Measuring the table
-------------------

`select_code.py` needs one reading at every code in both ranges, 32 in all,
and refuses a table with any missing, doubled, unknown, non-numeric or
implausible entry.
It cannot work from fewer codes. The 32 readings also exercise every tap of
the divider and every branch of the mux on each die, although
`select_code.py` does not check the steps between them. The order in which
the trim bench steps the codes suits the simulator only, so take them in any
order.

Write the table as the trim bench writes `trim_table.csv`: a header line and
one row a reading, in any order of rows. Other columns, such as a die
number, are ignored.

=========  ==============================================
column     contents
=========  ==============================================
range      0 (RANGE low, 1.2 V) or 1 (RANGE high, 1.8 V)
code       0 to 15, the value of T3..T0 with T3 the most significant bit
vout_v     VOUT in volts
=========  ==============================================

`tests/cases/trim_production_die.csv` is such a table, for a die 2.1 % low in
range 0 and 0.9 % low in range 1.

Choosing the code
-----------------

Run the command from the checkout::

   python3 trim/select_code.py TABLE.csv

For every code it takes the error of each range against its nominal output,
100 x (VOUT / 1.2 V - 1) in range 0 and 100 x (VOUT / 1.8 V - 1) in range 1,
and keeps the larger magnitude of the two. It prints the code whose larger
error is smallest. Ties go to the code nearest 8, and to the lower code at
equal distance. Both ranges share T3..T0, so the chosen code centres the two
ranges' errors and does not null either. The choice rests on the readings
alone, not on the nominal step, so uneven steps are handled as measured.
Adjacent codes in the 36 distinct trim tables of the CI run of commit
70fe531 (trim bench, core extracted, pass device, divider and mux from their
schematics) were 0.345 % to 0.709 % apart.

For the example table it prints::

   code 11  range 0 -0.6315 %  range 1 +0.5865 %

The two figures are the errors at the chosen code under the trim condition,
positive when VOUT is high. The command exits with 0 after such a line. For
an unreadable, incomplete or malformed table it prints a line beginning
`select_code:` on stderr, nothing on stdout, and exits with 1. Wrong
arguments give the usage and exit status 2.

Accept the die only if both printed errors lie within ±1.10 % (see the guard
band below). `select_code.py` also refuses, with exit status 1, a reading more
than 10 % from its nominal output (a table written in millivolts, or a broken
part that no code can trim) and a row with more cells than the header (a
table written with decimal commas).

Programming the code
--------------------

The macro holds no fuses or memory. T3..T0 are static pins, and your chip
must drive them from its own non-volatile storage, in which you write the
chosen code. The code is 8 x T3 + 4 x T2 + 2 x T1 + T0, so code 11 is T3 T2
T1 T0 = 1 0 1 1 and code 8 (0 %) is 1 0 0 0. The pins take CMOS levels
referred to VIN, high from 0.7 x VIN and low up to 0.3 x VIN. Pins at those
levels instead of the rails moved VOUT by at most 0.0004 % (CI run of commit
70fe531, pin_levels bench, five corners, core extracted).

Check after programming
-----------------------

With T3..T0 now driven from the chip's storage and no longer by the tester,
read VOUT again in both ranges under the same conditions. The die passes if,
in each range,

- the reading lies within 0.1 % of the nominal output (1.2 mV in range 0,
  1.8 mV in range 1) of the table's reading at the chosen code, and
- its error against the nominal output lies within ±1.10 %.

The first window is less than half the smallest step between adjacent codes
in the CI run of commit 70fe531 (0.345 %), so a neighbouring code falls
outside it. The second is the guard band below.

Guard band
----------

The figures below come from the CI run of commit 70fe531 (trim bench,
12 mismatch samples at each of five corners, core extracted, pass device,
divider and mux from their schematics). For every sample, the files
`trim_table.csv`, `trim_grid.csv` and `command.log` in
`build/signoff/outpost_rail/spec/trim/<corner>_sample_<n>/` were read. The
code was selected again with `select_code.py` from `trim_table.csv`, and it
matched the bench's log in every sample. Its errors under the trim condition
were compared with every row of `trim_grid.csv` at that code (0.1, 1, 10 and
50 mA, 2.7, 3.3 and 3.6 V, both ranges, the corner's temperature). The worst
errors agree with the trim_error values in `spec/values.csv` and
`report.json` of the same run.

===========  ============  ============  ============  ============  ============  ============
corner       grid          codes         error at      largest       worst error   margin to
             temperature   chosen        trim          change from   after trim    1.5 %
                                         condition     trim
===========  ============  ============  ============  ============  ============  ============
tt           27 C          5, 8, 9       0.259 %       0.285 %       0.479 %       1.021 %
ss_cold      -40 C         5, 8, 9       0.223 %       0.315 %       0.518 %       0.982 %
ss_hot       125 C         5, 8, 9       0.223 %       0.399 %       0.606 %       0.894 %
ff_cold      -40 C         5, 8, 9       0.255 %       0.317 %       0.473 %       1.027 %
ff_hot       125 C         5, 8, 9       0.255 %       0.399 %       0.576 %       0.924 %
all          -40 to 125 C  5, 8, 9       0.259 %       0.399 %       0.606 %       0.894 %
===========  ============  ============  ============  ============  ============  ============

The error at the trim condition is the larger of the two ranges at the chosen
code. The largest change is the largest move of the error from its value at
the trim condition to any grid point of the same range, so it holds
temperature, supply and load together. The worst error after trim is 0.606 %
(ss_hot, sample 5, range 1, 2.7 V, 50 mA), which leaves 0.894 % to the
limit. The largest change is 0.399 % (ff_hot, sample 12, range 1, 2.7 V,
0.1 mA, upwards, and ss_hot, sample 3, range 1, 2.7 V, 50 mA, downwards).

A die can move by that much again after trim, so its error under the trim
condition must stay within 1.5 % - 0.399 % = 1.10 %, the window used above.
Every die of the run was within 0.259 %. Without trim (code 8) the worst
error of the same run is 1.82 % (ff_hot, sample 12), over the limit.

The ss and ff samples have the same trim table at their cold and hot corner
(the same draw, trimmed at 27 C), so each of those 24 dies was trimmed once
and checked at both -40 C and 125 C. The tt samples were checked at 27 C
only. Twelve samples a corner give no statistical bound. The benches' ideal
reference and bias do not drift, so the drift of your chip's VREF and IBIAS
over temperature, packaging stress and the meter's own error all come out of
the 0.894 % margin.
