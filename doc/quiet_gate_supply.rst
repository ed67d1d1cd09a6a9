Quiet supply for the mux's switch gates
========================================

The tap mux selects one of 32 divider taps with a tree of NMOS switches. A
switch that is on has its gate at the high level of its select line, and up to
now that level was VIN itself. Each on switch couples its gate-to-channel
capacitance (about 2.5 fF for a 1u/0.45u device) into a tap of about 200 kOhm,
and 31 switches are on in each tree. A supply edge of 0.9 V in 1 us therefore
injects a current into the string and VFB dips by 8 to 12 mV before VOUT moves.
The loop answers by driving the pass device harder, and at 0.1 mA only the load
and the divider can remove the charge that it dumps into the 1 uF.

Runs of the first line bench (``signoff sim signoff/outpost_rail.toml line``,
core extracted, divider and mux schematic, all five corners, both ranges, ESR
10 and 300 mOhm, 0.1 and 50 mA, on the circuit of commit 3dd3b32) gave:

.. list-table::
   :header-rows: 1

   * - case
     - VFB deviation
     - output deviation
     - back within 1 %
   * - VIN falling, 0.1 mA
     - 7.3 to 12.3 mV
     - 18.4 to 30.7 mV high
     - 17 us to more than 50 us (the end of the window)
   * - VIN rising, 0.1 mA
     - 7.5 to 12.8 mV
     - 0.2 to 0.5 mV
     - 0 us
   * - either edge, 50 mA
     - 4.2 to 8.4 mV
     - 21 to 34 mV
     - 1.2 to 1.9 us

The same run at tt, 0.1 mA, 1.2 V range, with an ideal 1 MOhm and 1 uF filter
in front of the whole mux (a scratch copy of the top netlist, not a project
file) left 0.27 mV on VFB and 0.18 mV on the output, which bounds what every
other VIN-referred node facing VFB, VREF's source or ea_out contributes.

Plan
----

The switch gates get their own supply, QUIET, which is VIN through a low-pass
filter. Nothing draws DC current from QUIET, so the filter drops no voltage.

* Filter: an rppd string of about 1.2 MOhm from VIN to QUIET (24 devices of
  0.5 x 96 um in series) and an HV NMOS capacitor of about 10 pF from QUIET to
  GND (gate area 2,400 um2, inverted at every supply of the operating range).
  The time constant is about 12 us, 10.8 us at the low corner of rppd, so a
  1 us edge reaches the switch gates at about a tenth of its slope.
* Regeneration: each select pin keeps its 20 um long input inverter on VIN,
  followed by a second inverter on VIN, so that a true and a complement of the
  pin exist at VIN levels. A cross-coupled level shifter on QUIET (two NMOS pull-downs
  driven by the true and the complement, two cross-coupled PMOS loads with their
  well at QUIET) gives the switch gates their two levels, 0 and QUIET. At rest
  no device of the shifter conducts, whatever VIN is against QUIET, so a supply
  edge that leaves QUIET above VIN draws no current from it.
* Wells: every PMOS on QUIET has its well on QUIET, so no junction to the VIN
  well clamps QUIET when VIN falls faster than the filter follows.
* Ground current: unchanged; the shifter and the filter carry only leakage.

Consequences to check
---------------------

* Supply ramps from 0 V: QUIET lags VIN by the filter's time constant, so the
  switches come on later than the amplifier. Until they do, VFB is held only by
  Cff from VOUT and the amplifier's input.
* Brown-out: QUIET stays up while VIN dips, so the switch gates hold their
  state; the shifter keeps its state with its inputs at a low VIN.
* Dropout: the switches still pass a tap near 0.6 V with QUIET at the lowest
  VIN of the dropout sweep.
* Leakage at 125 C: the drop across 1.2 MOhm from the shifters' and the
  capacitor's leakage.
* Every trim code still selects its tap at every corner, and the pin rows
  (CMOS levels referred to VIN) still hold.

New project rows
----------------

The line bench steps VIN from 2.7 to 3.6 V in 1 us and back in 1 us, with the
pins high at a fixed 2.7 V. At every corner, both ranges, ESR 10 and 300 mOhm
and 0.1 and 50 mA:

* line_transient: peak deviation either way from the output before each edge,
  at most 60 mV.
* line_settling: time back within 1 % of the output before each edge, at most
  10 us.
