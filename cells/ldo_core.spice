* ldo_core: error amplifier, soft start, current limit, mirror stage and buffer
.subckt ldo_core VIN GND VREF VFB IBIAS EN GATE SENSE OFF VOUT LSENSE UVOK
XEA VIN GND VREF VFB EAOUT IBIAS EN IBUF ENR OFF SS UVOK RUN RUNB PBIAS ldo_ea
XSS VIN GND VFB PBIAS RUNB SS ldo_softstart
XLIM VIN GND VOUT LSENSE IBIAS EAOUT SS VFB ldo_limit
XMIR VIN GND SENSE IBUF GATE EAOUT RUN ldo_mirror
XBUF VIN GND EAOUT GATE RUN ldo_buffer
.ends ldo_core
