* ldo_mirror: adaptive bias mirror stage
.subckt ldo_mirror VIN GND SENSE IBUF GATE COMP ENR

* clamp bias, from the 1 uA of IBUF; L=2u as XMD1, XMD2 and XMB2 so their ratios hold
XMB IBUF IBUF GND GND sg13_hv_nmos w=1u l=2u ng=1

* sense mirror, 1:1, Io/1000: equal sizes, wide so Vgs stays small at the full sensed current
* MD1 and MD2 degenerate both sides alike and saturate near 70 uA (70x XMB's 1 uA), which clamps
* the sensed current where the pass device enters triode in dropout
XM1 SENSE SENSE S1 GND sg13_hv_nmos w=10u l=1u ng=2
XMD1 S1 IBUF GND GND sg13_hv_nmos w=70u l=2u ng=10
XM2 PD SENSE S2 GND sg13_hv_nmos w=10u l=1u ng=2
XMD2 S2 IBUF GND GND sg13_hv_nmos w=70u l=2u ng=10

* Iq,base copy, 2 uA: 2x XMB
XMB2 PD IBUF GND GND sg13_hv_nmos w=2u l=2u ng=1

* pull-up into GATE, 1.5x (Isense + 2 uA): six 5 um fingers against XM3's four
XM3 PD PD VIN VIN sg13_hv_pmos w=20u l=1u ng=4
XM4 GATE PD VIN VIN sg13_hv_pmos w=30u l=1u ng=6

* lag network on the amplifier output: XCC in series with XMRC, a PMOS at zero Vds whose gate
* is PD, so its conductance follows the load (1.7 times the resistance of a 1u/12u at each load)
* No DC current flows in it, so it adds no offset and no load-dependent current to ea_out.
* 1u/20u sets the heavy-load mid-band gain; 0.94 pF keeps the zero near the light-load
* crossover and is small because a release lifts NC above VIN, where XMRC conducts hard
* and ea_out can only rise at the amplifier's current into XCC.
XCC COMP NC cap_cmim w=25u l=25u
XMRC NC PD VIN VIN sg13_hv_pmos w=1u l=20u ng=1

* EN low: NC to VIN, so that XCC's charge does not forward-bias XMRC's drain when ea_out
* is pulled to VIN
XMNCOFF NC ENR VIN VIN sg13_hv_pmos w=1u l=0.45u ng=1
.ends ldo_mirror
