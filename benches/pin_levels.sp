Outpost-Rail static pins at CMOS levels referred to VIN
.include cells/outpost_rail.spice
.include benches/fixture.inc

VEN en0 0 {vdd}
REN en0 en 1k
RLOAD vout load {vnom/iload}
VLOAD load 0 0
CL vout cesr 1u
RESR cesr 0 0.1
XDUT vin 0 vout vref ibias en rng t3 t2 t1 t0 outpost_rail

.control
save v(nom) v(vout) v(sup) v(range0) i(vamm) i(vload) v(xdut.xreg.xmux.quiet) v(vin)

* drive every high at 0.7 x VIN and every low at 0.3 x VIN, code 8, after a run with the pins at the rails
op
set vrail = "$&v(vout)"
let high = 0.7*v(sup)
let low = 0.3*v(sup)
let level = (v(range0) gt 0)*high + (v(range0) le 0)*low
set high = "$&high"
set low = "$&low"
set level = "$&level"
alter ven dc = $high
alter vt3 dc = $high
alter vt2 dc = $low
alter vt1 dc = $low
alter vt0 dc = $low
alter vrange dc = $level
op

let pin_err_pct = 100*abs(v(vout)/v(nom) - 1)
let pin_shift_pct = 100*abs(v(vout)/$vrail - 1)
let ignd_pins_ua = 1e6*(i(vamm) - i(vload))
echo "highs $high V, lows $low V, vout $&v(vout)"
* drop of the mux's quiet gate supply below VIN, from the shifters' leakage with the pins off the rails
let quiet_drop_mv = 1e3*(v(vin) - v(xdut.xreg.xmux.quiet))
print pin_err_pct pin_shift_pct ignd_pins_ua quiet_drop_mv
.endc
.end
