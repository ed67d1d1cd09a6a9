* ldo_pass: pass device and sense device
.subckt ldo_pass VIN GATE VOUT SENSE

* pass: 1000 fingers of 5 um; 50 mA with GATE at 1.3 V, VIN 2.6 V, ss_cold, with margin
XMP VOUT GATE VIN VIN sg13_hv_pmos w=5000u l=0.45u ng=1000

* sense: one finger of the same, N = 1000
XMS SENSE GATE VIN VIN sg13_hv_pmos w=5u l=0.45u ng=1
.ends ldo_pass
