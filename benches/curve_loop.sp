Outpost-Rail loop gain: Tian probe at VFB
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

.control
save x y vprb#branch v(nom) v(sup) v(vout)
op
let vnom_v = v(nom)
let vdd_v = v(sup)
let vout_v = v(vout)
set vnom = $&vnom_v
set vdd = $&vdd_v
set vout = $&vout_v

* voltage injection
ac dec 40 1 1g
let va = v(x)
let ia = i(vprb)

* current injection
alter vprb acmag=0
alter iprb acmag=1
ac dec 40 1 1g
let vb = v(x)
let ib = i(vprb)

* Tian's loop gain
let t = -1/(1 - 1/(2*(ac1.ia*vb - ac1.va*ib) + ac1.va + ib))
let gain_db = db(t)
let phase_deg = 180/pi*cph(t)
let phase_deg = phase_deg - 360*floor((phase_deg[0] + 180)/360)
meas ac fc when gain_db=0 fall=1
meas ac phc find phase_deg at=fc
let loop_dc_db = gain_db[0]
let pm_deg = 180 + phc
let fc_khz = fc/1e3
set wr_singlescale
set wr_vecnames
wrdata loop.dat gain_db phase_deg

let vnom_v = $vnom
let vdd_v = $vdd
let vout_v = $vout
let iload_ma = 1e3*vout_v/@rload[resistance]
let esr_ohm = @resr[resistance]
print vnom_v vdd_v iload_ma esr_ohm loop_dc_db fc_khz pm_deg
print vnom_v vdd_v iload_ma esr_ohm loop_dc_db fc_khz pm_deg > figures.txt
.endc
.end
