Outpost-Rail re-enable: EN low from 20 to 22 us at 50 mA
.include cells/outpost_rail.spice
.include benches/fixture.inc

* drive EN low for 2 us, with 100 ns edges
VEN en0 0 PWL(0 {vdd} 20u {vdd} 20.1u 0 22u 0 22.1u {vdd})
REN en0 en 1k
RLOAD vout load {vnom/iload}
VLOAD load 0 0
CL vout cesr 1u
RESR cesr 0 {esr}
XDUT vin 0 vout vref ibias en rng t3 t2 t1 t0 outpost_rail

.control
save v(vout)

* read the output before the disable
op
let vbefore_v = v(vout)
set vbefore = "$&vbefore_v"

* disable from 20 to 22 us
tran 50n 150u 0 50n
let vbefore_v = $vbefore
let trise = 22u
let tend = 150u

* measure the fall below the output at the rising edge and the overshoot above the output
* before the disable
meas tran vedge_v find v(vout) at=22u
let after = time ge trise
let vmin_v = vecmin(v(vout)*after + 10*(1 - after))
let reenable_drop_pct = 100*(vedge_v - vmin_v)/vbefore_v
let reenable_drop_pct = (reenable_drop_pct + abs(reenable_drop_pct))/2
let reenable_overshoot_pct = 100*(vecmax(v(vout)*after)/vbefore_v - 1)
let reenable_overshoot_pct = (reenable_overshoot_pct + abs(reenable_overshoot_pct))/2

* find the last sample after the rising edge outside 1 % of the output before the disable
* An output still outside the band at the end gives the full 128 us, so the figure fails.
let excess = abs(v(vout) - vbefore_v) - 0.01*vbefore_v
let index = vector(length(time))
let last = length(time) - 1
let iout = vecmax(after*(excess gt 0)*index)
if iout eq 0
  let reenable_settle_us = 0
else
  if iout >= last
    let reenable_settle_us = 1e6*(tend - trise)
  else
    let inext = iout + 1
    let t0 = time[$&iout]
    let t1 = time[$&inext]
    let e0 = excess[$&iout]
    let e1 = excess[$&inext]
    let reenable_settle_us = 1e6*(t0 + (t1 - t0)*e0/(e0 - e1) - trise)
  end
end
print vbefore_v vedge_v vmin_v reenable_drop_pct reenable_settle_us reenable_overshoot_pct
.endc
.end
