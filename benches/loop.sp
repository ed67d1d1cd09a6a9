Outpost-Rail loop: Tian probe at VFB
.include cells/outpost_rail.spice
.include benches/fixture.inc

VEN en0 0 {vdd}
REN en0 en 1k
RLOAD vout 0 {vnom/iload}
CL vout cesr 1u
RESR cesr 0 {esr}

* break the loop at VFB: x on the divider and mux side, y on the amplifier side
VPRB x y 0 AC 1
IPRB 0 x 0 AC 0
XDUT vin 0 vout vref ibias en rng t3 t2 t1 t0 x y outpost_rail_loop

* hold the lag network's NC lagdrop below VIN through 1 GH, an open circuit at every
* frequency of the sweep; at 0 V this is NC's own operating point and changes nothing,
* and at 1 V XMRC is saturated and the lag branch open, as after a large fall of ea_out
* The extracted core names the node xmir_nc.
.param lagdrop=0
VLAG vin nclag {lagdrop}
LLAG nclag xdut.xcore.xmir_nc 1g
VLAGSET lagset 0 {lagdrop}

.control
save x y vprb#branch xdut.xcore.eaout xdut.gate lagset llag#branch
op

* a held NC must carry XMRC's saturated current, or the pin reached no node of the core
let ilag_na = 1e9*i(llag)
print ilag_na
if v(lagset) > 0
  if abs(ilag_na) < 1e-3
    echo "NC is not held: the pin carries no current"
    let lag_pin_open = lag_pin_missing
  end
end

* voltage injection
ac dec 40 1 1g
let va = v(x)
let ia = i(vprb)

* amplifier and buffer gains from the same run
let ea = db(v(xdut.xcore.eaout)/v(y))
let buffer = db(v(xdut.gate)/v(xdut.xcore.eaout))
meas ac ea_gain_db find ea at=10
meas ac buffer_gain_db find buffer at=10
let ea_3db = ea_gain_db - 3
meas ac ea_pole_hz when ea=ea_3db fall=1

* current injection
alter vprb acmag=0
alter iprb acmag=1
ac dec 40 1 1g
let vb = v(x)
let ib = i(vprb)

* Tian's loop gain
let t = -1/(1 - 1/(2*(ac1.ia*vb - ac1.va*ib) + ac1.va + ib))
let tdb = db(t)
let tph = 180/pi*cph(t)
let tph = tph - 360*floor((tph[0] + 180)/360)
meas ac fc when tdb=0 fall=1
meas ac phc find tph at=fc
let loop_dc_db = tdb[0]
let pm_deg = 180 + phc
let fc_mhz = fc/1e6
print loop_dc_db fc_mhz pm_deg
.endc
.end
