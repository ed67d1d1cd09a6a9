* outpost_rail: regulator top
.subckt outpost_rail VIN GND VOUT VREF IBIAS EN RANGE T3 T2 T1 T0
XREG VIN GND VOUT VREF IBIAS EN RANGE T3 T2 T1 T0 VFB VFB outpost_rail_loop
.ends outpost_rail

* regulator with its feedback node brought out twice
* The loop bench breaks VFB between the mux side (VFBM) and the amplifier side (VFBA);
* the top above joins them.
.subckt outpost_rail_loop VIN GND VOUT VREF IBIAS EN RANGE T3 T2 T1 T0 VFBM VFBA
XCORE VIN GND VREF VFBA IBIAS EN GATE SENSE OFF VOUT LSENSE UVOK ldo_core
XPASS VIN GND GATE VOUT SENSE OFF LSENSE ldo_pass
XUV VIN GND VREF IBIAS UVOK ldo_uvlo
XDIV VOUT GND VFBM A0 A1 A2 A3 A4 A5 A6 A7 A8 A9 A10 A11 A12 A13 A14 A15
+ B0 B1 B2 B3 B4 B5 B6 B7 B8 B9 B10 B11 B12 B13 B14 B15 ldo_divider
XMUX VIN GND VFBM RANGE T3 T2 T1 T0 A0 A1 A2 A3 A4 A5 A6 A7 A8 A9 A10 A11 A12 A13 A14 A15
+ B0 B1 B2 B3 B4 B5 B6 B7 B8 B9 B10 B11 B12 B13 B14 B15 ldo_mux

* estimated wire loads: the pass gate runs along 1000 fingers
CW_GATE GATE GND 300f
CW_SENSE SENSE GND 20f
CW_LSENSE LSENSE GND 20f
CW_VFB VFBA GND 10f
.ends outpost_rail_loop
