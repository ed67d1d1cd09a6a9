Outpost-Rail shutdown: EN low, no load
.include cells/outpost_rail.spice
.include benches/fixture.inc

VEN en0 0 0
REN en0 en 1k
CL vout cesr 1u
RESR cesr 0 0.1
XDUT vin 0 vout vref ibias en rng t3 t2 t1 t0 outpost_rail

.control
save v(vout) v(sup) i(vamm)

* EN at 0 V: the shutdown current is all that flows into VIN
op
let vout_off_mv = 1e3*v(vout)
let ioff_ua = 1e6*i(vamm)
print vout_off_mv ioff_ua

* EN at the highest low level, 0.3 x VIN
let low = 0.3*v(sup)
set low = "$&low"
alter ven dc = $low
op
let vout_off_mv = 1e3*v(vout)
let ioff_low_pin_ua = 1e6*i(vamm)
print vout_off_mv ioff_low_pin_ua
.endc
.end
