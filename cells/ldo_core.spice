* ldo_core: error amplifier, mirror stage and buffer
.subckt ldo_core VIN GND VREF VFB IBIAS EN GATE SENSE OFF
XEA VIN GND VREF VFB EAOUT IBIAS EN IBUF ENR OFF ldo_ea
XMIR VIN GND SENSE IBUF GATE EAOUT ENR ldo_mirror
XBUF VIN GND EAOUT GATE ENR ldo_buffer
.ends ldo_core
