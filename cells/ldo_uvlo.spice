* ldo_uvlo: supply undervoltage lockout
.subckt ldo_uvlo VIN GND VREF IBIAS OK

* divider in rhigh, 91 units of 121 kOhm, 0.3 uA at 3.3 V: the tap passes VREF at
* 0.6 x 91/29 = 1.88 V, and the comparator's output pull-up takes about 60 mV off
* No hysteresis: a regenerative loop here leaves the operating point without a solution at
* ss_cold, where it is found by source stepping, which cannot pass the loop's fold.
XRT VIN TAP GND rhigh w=0.5u l=41.2u b=61
XRB TAP FOOT GND rhigh w=0.5u l=41.2u b=28
* foot on IBIAS: no current while EN is low
XMFT FOOT IBIAS GND GND sg13_hv_nmos w=10u l=1u ng=1

* reference through about 1 MOhm and 0.46 pF: VREF is shared with the amplifier, whose
* input pair kicks it by tens of mV when RUN switches, fast enough to flip the comparator
* back and stop the simulator at the trip
XRF VREF REFF GND rhigh w=0.5u l=41.2u b=7
XCF GND REFF GND GND sg13_hv_nmos w=10u l=10u ng=1

* comparator bias 0.1 uA from IBIAS, tail 0.2 uA
XMUB PB IBIAS GND GND sg13_hv_nmos w=0.5u l=10u ng=1
XMUP PB PB VIN VIN sg13_hv_pmos w=2u l=4u ng=1
XMUT CT PB VIN VIN sg13_hv_pmos w=4u l=4u ng=1

* pair: the mirror's diode on the tap side; a 25 nA pull-up on the output reads as a good
* supply when VIN is too low for the tail, as it is below about 1.5 V
* A default towards the lockout left RUN half on at VIN near 0.9 V during the operating
* point's source stepping, which scales VREF with VIN, and no operating point converged.
XMUA CO REFF CT CT sg13_hv_pmos w=8u l=2u ng=2
XMUB2 CD TAP CT CT sg13_hv_pmos w=8u l=2u ng=2
XMUD CD CD GND GND sg13_hv_nmos w=2u l=4u ng=1
XMUM CO CD GND GND sg13_hv_nmos w=2u l=4u ng=1
XMUK CO PB VIN VIN sg13_hv_pmos w=0.5u l=4u ng=1

* second stage: CO only reaches the tail node, so a current-source load gives the rail
* swing; UVB is high while the lockout holds
XMS2N UVB CO GND GND sg13_hv_nmos w=1u l=1u ng=1
XMS2P UVB PB VIN VIN sg13_hv_pmos w=2u l=4u ng=1
XMI2P OK UVB VIN VIN sg13_hv_pmos w=1u l=0.45u ng=1
XMI2N OK UVB GND GND sg13_hv_nmos w=0.5u l=0.45u ng=1
.ends ldo_uvlo
