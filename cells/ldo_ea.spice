* ldo_ea: error amplifier with bias and enable
.subckt ldo_ea VIN GND INN INP OUT IBIAS EN IBUF ENR ENB SS UVOK RUN RUNB PBIAS

* enable regeneration: the first inverter switches near VIN/2, so a pin high from 0.7 x VIN and
* low to 0.3 x VIN reads right; 20 um long to keep its crowbar current near 0.1 uA between them
* The next two give every switch full VIN swings.
XMEP1 ENB1 EN VIN VIN sg13_hv_pmos w=1u l=20u ng=1
XMEN1 ENB1 EN GND GND sg13_hv_nmos w=0.5u l=20u ng=1
XMEP2 ENR ENB1 VIN VIN sg13_hv_pmos w=1u l=0.45u ng=1
XMEN2 ENR ENB1 GND GND sg13_hv_nmos w=0.5u l=0.45u ng=1
XMEP3 ENB ENR VIN VIN sg13_hv_pmos w=1u l=0.45u ng=1
XMEN3 ENB ENR GND GND sg13_hv_nmos w=0.5u l=0.45u ng=1

* floating EN reads low: a weak leak while enabled pulls a released pin below the first
* inverter's threshold, and the keeper then holds it; at power-up the keeper alone holds it
XMENLK EN NCAS GND GND sg13_hv_nmos w=0.5u l=20u ng=1
XMENKP EN ENB1 GND GND sg13_hv_nmos w=0.5u l=20u ng=1

* RUN = ENR and UVOK: the lockout holds the pass device off and resets the soft start,
* but keeps the bias on for its own comparator
XMRP1 RUNB ENR VIN VIN sg13_hv_pmos w=1u l=0.45u ng=1
XMRP2 RUNB UVOK VIN VIN sg13_hv_pmos w=1u l=0.45u ng=1
XMRN1 RUNB ENR RN1 GND sg13_hv_nmos w=0.5u l=0.45u ng=1
XMRN2 RN1 UVOK GND GND sg13_hv_nmos w=0.5u l=0.45u ng=1
XMRP3 RUN RUNB VIN VIN sg13_hv_pmos w=1u l=0.45u ng=1
XMRN3 RUN RUNB GND GND sg13_hv_nmos w=0.5u l=0.45u ng=1

* VREF filter with the bench's 10 kOhm: the input pair's gate kicks VREF whenever RUN or
* SS moves the tail node
XCREF GND INN GND GND sg13_hv_nmos w=10u l=10u ng=1

* reference branch, 1 uA from IBIAS
* long devices for mirror accuracy over the 1 uA to 12 uA ratios
XMNB0 IBIAS IBIAS GND GND sg13_hv_nmos w=2u l=4u ng=1
* EN low: shunt IBIAS so every NMOS mirror is off; 1u/0.45u drops only mV at the 1 uA of IBIAS
XMNOFF IBIAS ENB GND GND sg13_hv_nmos w=1u l=0.45u ng=1

* PMOS bias, 1 uA: XMNB1 equals XMNB0; XMPB0 is the PMOS diode that the cascode bias
* (0.5 uA), IBUF (1 uA) and the 8u/4u tail (4 uA) take their ratios from
XMNB1 PBIAS IBIAS GND GND sg13_hv_nmos w=2u l=4u ng=1
XMPB0 PBIAS PBIAS VIN VIN sg13_hv_pmos w=2u l=4u ng=1
* EN low: PBIAS to VIN, tail and IBUF off
XMPOFF PBIAS ENR VIN VIN sg13_hv_pmos w=1u l=0.45u ng=1

* cascode bias: 0.5 uA into a long diode, one Vov above the cascodes' Vgs; 1u/20u keeps
* NCAS near 1.1 V at half the current of a 1u/10u diode
XMPB1 NCAS PBIAS VIN VIN sg13_hv_pmos w=1u l=4u ng=1
XMNC0 NCAS NCAS GND GND sg13_hv_nmos w=1u l=20u ng=1

* tail 4 uA (4x PBIAS), the largest share of the ground current at light load
XMPT TAIL PBIAS VIN VIN sg13_hv_pmos w=8u l=4u ng=4

* input pair: 40u/1u holds 2 uA a side in weak inversion, gm near 50 uS at tt, and its
* area keeps the pair's flicker noise below the first release's 20u/1u at 6 uA
* INP (feedback) is on the diode side, so a rising INP raises OUT
XMP1 F1 INN TAIL TAIL sg13_hv_pmos w=40u l=1u ng=8
XMP2 F2 INP TAIL TAIL sg13_hv_pmos w=40u l=1u ng=8

* soft start: beside the reference device, equal to it, so the pair follows the lower of
* VREF and SS; clamped well above VREF once the ramp is over
XMPS F1 SS TAIL TAIL sg13_hv_pmos w=40u l=1u ng=8

* folding sinks, 4 uA each (2 uA pair current plus 2 uA cascode branch)
XMN3 F1 IBIAS GND GND sg13_hv_nmos w=8u l=4u ng=4
XMN4 F2 IBIAS GND GND sg13_hv_nmos w=8u l=4u ng=4

* NMOS cascodes: wide and short so their source (the folding node) adds little capacitance
* and its pole stays far above the crossover, with little Vgs headroom taken from the sinks
XMN5 OUT NCAS F1 GND sg13_hv_nmos w=8u l=1u ng=2
XMN6 XD NCAS F2 GND sg13_hv_nmos w=8u l=1u ng=2

* PMOS load, simple mirror referenced to VIN
* Short, and at 2 uA, so that its ro holds the DC gain near 300: the loop then keeps its
* margin while the lag network's PMOS is cut off after a large swing of ea_out.
* Its flicker noise sets the output noise; 4 um cuts that noise power by about 30 %
* against 2 um, and a longer device would raise the gain.
XMPL1 XD XD VIN VIN sg13_hv_pmos w=4u l=0.45u ng=1
XMPL2 OUT XD VIN VIN sg13_hv_pmos w=4u l=0.45u ng=1

* EN low: ea_out to VIN so the follower is off; only leakage to overcome with the
* amplifier's currents off, so near minimum to keep its drain capacitance off ea_out
XMPOUT OUT RUN VIN VIN sg13_hv_pmos w=1u l=0.45u ng=1

* Iq,base to the mirror stage, 1 uA
XMPBUF IBUF PBIAS VIN VIN sg13_hv_pmos w=2u l=4u ng=1
.ends ldo_ea
