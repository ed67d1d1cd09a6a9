Outpost-Rail start-up from enable
.include cells/outpost_rail.spice
.include benches/fixture.inc

* drive enable from a DC part for the operating point and an edge at 5 us
VENDC en0 en1 DC {vdd}
VENSTEP en1 0 DC 0 PULSE(0 {vdd} 5u 100n 100n 1 2)
REN en0 en 1k
RLOAD vout load {vnom/iload}
VLOAD load 0 0
CL vout cesr 1u
RESR cesr 0 0.1
XDUT vin 0 vout vref ibias en rng t3 t2 t1 t0 outpost_rail

.control
save v(vout) i(vamm) i(vload)

* find the final output, enabled
op
let vfinal_v = v(vout)
set vfinal = $&vfinal_v
print vfinal_v

* start disabled and enable at 5 us
alter vendc dc = 0
tran 50n 250u 0 50n
let tedge = 5u
let tend = 250u
let vfinal_v = $vfinal

* average the disabled state before the edge; the supply current alone, as the load's share is leakage too
let before = (time ge 3u)*(time le 4.9u)
let ioff_ua = 1e6*mean(i(vamm)*before)/mean(before)
let vout_off_v = mean(v(vout)*before)/mean(before)

* measure the overshoot above the final output
let after = time ge tedge
let vmax_v = vecmax(v(vout)*after)
let overshoot_pct = 100*(vmax_v/vfinal_v - 1)
let overshoot_pct = (overshoot_pct + abs(overshoot_pct))/2

* find the last sample outside 1 % of the final output
let excess = abs(v(vout) - vfinal_v) - 0.01*vfinal_v
let outside = after*(excess gt 0)
let last = length(time) - 1
let index = vector(length(time))
let iout = vecmax(outside*index)

* interpolate the entry into the band
* An output still outside the band at the end gives the full 250 us, so the figure fails.
if iout >= last
  let settle_us = 1e6*tend
else
  let inext = iout + 1
  let t0 = time[$&iout]
  let t1 = time[$&inext]
  let e0 = excess[$&iout]
  let e1 = excess[$&inext]
  let settle_us = 1e6*(t0 + (t1 - t0)*e0/(e0 - e1) - tedge)
end

* record the inrush into VIN
let inrush_ma = 1e3*vecmax(i(vamm)*after)

let vend_v = v(vout)[$&last]
* the end of the run against the enabled operating point: a still-moving output shows here
let end_err_pct = 100*abs(vend_v/vfinal_v - 1)
print ioff_ua vout_off_v settle_us overshoot_pct vend_v vmax_v inrush_ma end_err_pct
.endc
.end
