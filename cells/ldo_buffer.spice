* ldo_buffer: PMOS source follower on the pass gate
.subckt ldo_buffer VIN GND IN GATE EN

* follower: W/L 67 keeps Vsg near 1 V at the full adaptive bias (ss_cold) while its
* gate capacitance on ea_out stays under ~40 fF
* well tied to the source to avoid body effect
XMF GND IN GATE GATE sg13_hv_pmos w=30u l=0.45u ng=6

* EN low: pass gate to VIN; wide so the large pass gate rises to VIN soon after EN falls
XMOFF GATE EN VIN VIN sg13_hv_pmos w=10u l=0.45u ng=2
.ends ldo_buffer
