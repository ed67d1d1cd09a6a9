* ldo_softstart: soft-start ramp
.subckt ldo_softstart VIN GND VFB PBIAS RUNB SS

* ramp current about 25 nA: two 0.5u/20u in series on PBIAS, 1/40 of its 2u/4u diode;
* narrow, so that PBIAS carries little more gate at an enable
XMSS1 S1 PBIAS VIN VIN sg13_hv_pmos w=0.5u l=20u ng=1
XMSS2 SS PBIAS S1 VIN sg13_hv_pmos w=0.5u l=20u ng=1

* ramp capacitor 1.5 pF: 0.6 V in about 27 us
XCSS SS GND cap_cmim w=31.6u l=31.6u

* clamp about 1 V, well above VREF, so the ramp device is off in regulation
XMSC1 SS SS C1 GND sg13_hv_nmos w=1u l=2u ng=1
XMSC2 C1 C1 GND GND sg13_hv_nmos w=1u l=2u ng=1

* reset: SS follows the feedback tap while RUN is low; small, so that the charge it leaves
* on VFB and SS as it opens moves them by only a few mV
XMSR SS RUNB VFB GND sg13_hv_nmos w=1u l=1u ng=1
.ends ldo_softstart
