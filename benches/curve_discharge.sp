Outpost-Rail EN low with VOUT held by another supply
.include cells/outpost_rail.spice
.include benches/fixture.inc

VEN en0 0 0
REN en0 en 1k
XDUT vin 0 vout vref ibias en rng t3 t2 t1 t0 outpost_rail

* hold VOUT at the range's nominal output through an ammeter
VHOLD hold 0 {vnom}
VHAMM hold vout 0

.control
save v(nom) v(sup) v(vout) i(vamm) i(vhamm)
op
let vnom_v = v(nom)
let vdd_v = v(sup)
let vout_v = v(vout)

* split the held current between the discharge device, the divider and the pass device
* The pass device is off with its gate at VIN and leaks from VIN into VOUT.
let ihold_ua = 1e6*i(vhamm)
let discharge_ua = 1e6*@n.xdut.xreg.xpass.xmdis.nsg13_hv_nmos[ids]
let pass_leak_ua = 1e6*@n.xdut.xreg.xpass.xmp.nsg13_hv_pmos[ids]
let divider_ua = ihold_ua + pass_leak_ua - discharge_ua
let ivin_ua = 1e6*i(vamm)
print vnom_v vdd_v vout_v ihold_ua discharge_ua divider_ua pass_leak_ua ivin_ua
print vnom_v vdd_v vout_v ihold_ua discharge_ua divider_ua pass_leak_ua ivin_ua > figures.txt
.endc
.end
