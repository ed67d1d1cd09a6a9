Outpost-Rail output short: 0.1 Ohm from 20 to 120 us
.include cells/outpost_rail.spice
.include benches/fixture.inc

VEN en0 0 {vdd}
REN en0 en 1k
RLOAD vout load {vnom/iload}
VLOAD load 0 0
CL vout cesr 1u
RESR cesr 0 {esr}

* apply the short as a conductance ramped to 10 S in 100 ns, with an ammeter
VGSHORT gshort 0 PWL(0 0 20u 0 20.1u 10 120u 10 120.1u 0)
BSHORT vout short I = v(gshort)*v(vout,short)
VSHORT short 0 0
XDUT vin 0 vout vref ibias en rng t3 t2 t1 t0 outpost_rail

.control
save v(vout) v(vin) i(vamm) i(vshort)

* regulate, then short the output from 20 to 120 us
op
tran 50n 220u 0 50n
let tshort = 20u
let tback = 120u
let tend = 220u

* read the output before the short
meas tran vbefore_v find v(vout) at=20u

* average the supply current and the regulator's dissipation over the last 10 us of the short
let iin = 1e3*i(vamm)
let pdiss = 1e3*(v(vin)*i(vamm) - v(vout)*i(vshort))
meas tran short_ma avg iin from=110u to=120u
meas tran short_power_mw avg pdiss from=110u to=120u
let during = (time ge tshort)*(time le tback)
let short_peak_ma = vecmax(iin*during)

* measure the overshoot above the output before the short, after removal
let after = time ge tback
let recovery_overshoot_pct = 100*(vecmax(v(vout)*after)/vbefore_v - 1)
let recovery_overshoot_pct = (recovery_overshoot_pct + abs(recovery_overshoot_pct))/2

* find the last sample after removal outside 1 % of the output before the short
* An output still outside the band at the end gives the full 100 us, so the figure fails.
let excess = abs(v(vout) - vbefore_v) - 0.01*vbefore_v
let index = vector(length(time))
let last = length(time) - 1
let iout = vecmax(after*(excess gt 0)*index)
if iout eq 0
  let recovery_us = 0
else
  if iout >= last
    let recovery_us = 1e6*(tend - tback)
  else
    let inext = iout + 1
    let t0 = time[$&iout]
    let t1 = time[$&inext]
    let e0 = excess[$&iout]
    let e1 = excess[$&inext]
    let recovery_us = 1e6*(t0 + (t1 - t0)*e0/(e0 - e1) - tback)
  end
end
print vbefore_v short_ma short_peak_ma short_power_mw recovery_us recovery_overshoot_pct
.endc
.end
