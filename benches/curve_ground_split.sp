Outpost-Rail ground current by branch at 0.1 mA
.include cells/outpost_rail.spice
.include benches/fixture.inc

VEN en0 0 {vdd}
REN en0 en 1k
RLOAD vout load {vnom/100u}
VLOAD load 0 0
CL vout cesr 1u
RESR cesr 0 0.1
XDUT vin 0 vout vref ibias en rng t3 t2 t1 t0 outpost_rail

.control
save v(nom) v(sup) v(vin) v(vout) v(ibias) i(vamm) i(vload)
save i(ven) i(vrange) i(vt3) i(vt2) i(vt1) i(vt0) i(vref0)

* settle as the iq bench does, then read the operating point at the end
* The device names below are the schematic's, so the deck needs signoff sim --schematic.
tran 50n 50u 0 200n
let ignd = 1e6*(i(vamm) - i(vload))
meas tran ignd_tran_ua avg ignd from=30u to=50u
set ignd_tran = $&ignd_tran_ua
op
let vnom_v = v(nom)
let vdd_v = v(sup)
let iload_ua = 1e6*i(vload)
let ignd_ua = 1e6*(i(vamm) - i(vload))

* read every branch that draws from VIN, the IBIAS source and its 20 MOhm first
let ibias_ua = 1 + 1e6*(v(vin) - v(ibias))/20meg
let pbias_ua = 1e6*@n.xdut.xreg.xcore.xea.xmpb0.nsg13_hv_pmos[ids]
let cascode_ua = 1e6*@n.xdut.xreg.xcore.xea.xmpb1.nsg13_hv_pmos[ids]
let tail_ua = 1e6*@n.xdut.xreg.xcore.xea.xmpt.nsg13_hv_pmos[ids]
let load_mirror_ua = 1e6*@n.xdut.xreg.xcore.xea.xmpl1.nsg13_hv_pmos[ids]
let load_mirror_ua = load_mirror_ua + 1e6*@n.xdut.xreg.xcore.xea.xmpl2.nsg13_hv_pmos[ids]
let ibuf_ua = 1e6*@n.xdut.xreg.xcore.xea.xmpbuf.nsg13_hv_pmos[ids]
let pd_ua = 1e6*@n.xdut.xreg.xcore.xmir.xm3.nsg13_hv_pmos[ids]
let pullup_ua = 1e6*@n.xdut.xreg.xcore.xmir.xm4.nsg13_hv_pmos[ids]
let sense_ua = 1e6*@n.xdut.xreg.xpass.xms.nsg13_hv_pmos[ids]
let pass_ua = 1e6*@n.xdut.xreg.xpass.xmp.nsg13_hv_pmos[ids]
let discharge_ua = 1e6*@n.xdut.xreg.xpass.xmdis.nsg13_hv_nmos[ids]
let divider_ua = pass_ua - iload_ua - discharge_ua

* add the shares up against the total
* The rest is the channel current of the enable and pin inverters and the off switches, and
* junction leakage, which no share above holds.
let sum_ua = ibias_ua + pbias_ua + cascode_ua + tail_ua + load_mirror_ua + ibuf_ua
let sum_ua = sum_ua + pd_ua + pullup_ua + sense_ua + divider_ua
let rest_ua = ignd_ua - sum_ua
let ignd_tran_ua = $ignd_tran
let ignd_check_pct = 100*abs(ignd_ua/ignd_tran_ua - 1)

* read the pins, which their own sources feed, outside the ground current
let pins_na = 1e9*(abs(i(ven)) + abs(i(vrange)) + abs(i(vt3)) + abs(i(vt2)) + abs(i(vt1)) + abs(i(vt0)) + abs(i(vref0)))

print vnom_v vdd_v iload_ua ignd_ua ignd_tran_ua ignd_check_pct ibias_ua pbias_ua cascode_ua tail_ua load_mirror_ua ibuf_ua pd_ua pullup_ua sense_ua divider_ua discharge_ua sum_ua rest_ua pins_na
print vnom_v vdd_v iload_ua ignd_ua ignd_tran_ua ignd_check_pct ibias_ua pbias_ua cascode_ua tail_ua load_mirror_ua ibuf_ua pd_ua pullup_ua sense_ua divider_ua discharge_ua sum_ua rest_ua pins_na > figures.txt
.endc
.end
