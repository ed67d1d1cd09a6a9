Outpost-Rail shutdown: EN low or open, no load
.include cells/outpost_rail.spice
.include benches/fixture.inc

* drive EN through a conductance of 1 mS (1 kOhm), or 0 for a pin left open
VEN en0 0 0
VGEN gen 0 1m
BEN en0 en I = v(gen)*v(en0,en)
CEN en 0 1p
CL vout cesr 1u
RESR cesr 0 0.1
XDUT vin 0 vout vref ibias en rng t3 t2 t1 t0 outpost_rail

.control
save v(vout) v(sup) v(en) i(vamm)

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

* leave EN open, with only its pin capacitance
alter vgen dc = 0
op
let vout_off_mv = 1e3*v(vout)
let en_open_v = v(en)
print vout_off_mv en_open_v

* drive EN high and release it at 5 us
set supply = "$&v(sup)"
alter ven dc = $supply
alter vgen dc = 1m
alter @vgen[pwl] = [ 0 1m 5u 1m 5.01u 0 ]
tran 50n 100u 0 50n
let trelease = 5u
let tend = 100u

* find the first sample below 0.3 x VIN after the release
* A pin that never gets there gives the full 95 us, so the figure fails.
let above = v(en) - 0.3*v(sup)
let index = vector(length(time))
let last = length(time) - 1
let after = time ge trelease
let ilow = vecmin(index + length(time)*(1 - after*(above lt 0)))
if ilow > last
  let en_release_us = 1e6*(tend - trelease)
else
  let iprev = ilow - 1
  let t0 = time[$&iprev]
  let t1 = time[$&ilow]
  let a0 = above[$&iprev]
  let a1 = above[$&ilow]
  let en_release_us = 1e6*(t0 + (t1 - t0)*a0/(a0 - a1) - trelease)
end
print en_release_us
.endc
.end
