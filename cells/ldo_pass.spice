* ldo_pass: pass device, sense devices and output discharge
.subckt ldo_pass VIN GND GATE VOUT SENSE OFF LSENSE

* pass: 1000 fingers of 5 um; 50 mA with GATE at 1.3 V, VIN 2.6 V, ss_cold, with margin
XMP VOUT GATE VIN VIN sg13_hv_pmos w=5000u l=0.45u ng=1000

* sense: one finger of the same, N = 1000
XMS SENSE GATE VIN VIN sg13_hv_pmos w=5u l=0.45u ng=1

* limit sense: one 1 um finger, N = 5000, so that it adds only 1/5000 of the load to the
* ground current
XMSL LSENSE GATE VIN VIN sg13_hv_pmos w=1u l=0.45u ng=1

* discharge: with EN low it holds VOUT within mV of GND against the pass device's leakage
* (about 0.6 uA at ff_hot); long, so it draws under 0.5 mA from a charged output
XMDIS VOUT OFF GND GND sg13_hv_nmos w=1u l=2u ng=1
.ends ldo_pass
