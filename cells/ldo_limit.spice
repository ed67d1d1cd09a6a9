* ldo_limit: output current limit
.subckt ldo_limit VIN GND VOUT LSENSE IBIAS OUT SS VFB

* drain follower: XMCD from VOUT at 0.25 uA sets XMCG's gate, so LSENSE sits at VOUT where
* XMCG carries the same current density, 10 uA, at 50 mA; the sense device then reads right
* with the pass device in triode
XMCD CG CG VOUT VOUT sg13_hv_pmos w=0.5u l=1u ng=1
XMCB CG IBIAS GND GND sg13_hv_nmos w=1u l=8u ng=1
XMCG LD CG LSENSE LSENSE sg13_hv_pmos w=20u l=1u ng=4

* divide by 10: 4u/8u units for about 2 % sigma at 2 uA
XMLN1 LD LD GND GND sg13_hv_nmos w=40u l=8u ng=10
XMLN2 P LD GND GND sg13_hv_nmos w=4u l=8u ng=1

* turn round into Y
XMLP1 P P VIN VIN sg13_hv_pmos w=4u l=8u ng=1
XMLP2 Y P VIN VIN sg13_hv_pmos w=4u l=8u ng=1

* reference 2 uA, twice IBIAS; it only flows once the sensed share reaches it
XMREF Y IBIAS GND GND sg13_hv_nmos w=4u l=4u ng=1

* integrator: Y sets the crossover of the limit loop near 1 MHz
XCY GND Y GND GND sg13_hv_nmos w=20u l=10u ng=2

* push ea_out up past the limit
XMCL VIN Y OUT GND sg13_hv_nmos w=2u l=1u ng=1

* pull the soft-start ramp down to the feedback tap while the limit acts, so that the
* output comes back from a short on the ramp
XMSY SS Y VFB GND sg13_hv_nmos w=1u l=10u ng=1
.ends ldo_limit
