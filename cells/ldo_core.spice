* ldo_core: error amplifier, mirror stage and buffer
.subckt ldo_core VIN GND VREF VFB IBIAS EN GATE SENSE
XEA VIN GND VREF VFB EAOUT IBIAS EN IBUF IADP ldo_ea
XMIR VIN GND SENSE IBUF GATE IADP ldo_mirror
XBUF VIN GND EAOUT GATE EN ldo_buffer

* estimated wire loads
CW_EAOUT EAOUT GND 20f
CW_IBUF IBUF GND 10f
.ends ldo_core
