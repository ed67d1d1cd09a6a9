Outpost-Rail RANGE from 1.8 V to 1.2 V, with EN high and with EN low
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
save v(nom) v(sup) v(en) v(vout) i(vamm) i(vload)

* find the final output in the 1.2 V range and the load current there
op
let vnom_v = v(nom)
let vdd_v = v(sup)
let vfinal_v = v(vout)
let iload_ma = 1e3*i(vload)
set vnom = $&vnom_v
set vdd = $&vdd_v
set vfinal = $&vfinal_v
set iload = $&iload_ma

* run for twice the time the load alone takes to move 1 uF by 0.6 V
let tend = 10u + 2*1u*0.6/(1e-3*iload_ma)
if tend < 110u
  let tend = 110u
end
let tmax = tend/2000
set tend = $&tend
set tmax = $&tmax

* hold RANGE high, then drop it at 10 us with EN high
alter @vrange[pwl] = [ 0 $vdd 10u $vdd 10.1u 0 ]
tran $tmax $tend 0 $tmax
let vstart_v = v(vout)[0]
set vstart = $&vstart_v
let after = time ge 10u
let vfinal_v = $vfinal
let excess = abs(v(vout) - vfinal_v) - 0.01*vfinal_v
let index = vector(length(time))
let iout = vecmax(after*(excess gt 0)*index)
let fall_us = 1e6*(time[$&iout] - 10u)
set fall = $&fall_us
let fall_undershoot_mv = 1e3*(vfinal_v - vecmin(v(vout) + 10*(1 - after)))
let fall_undershoot_mv = (fall_undershoot_mv + abs(fall_undershoot_mv))/2
set fall_undershoot = $&fall_undershoot_mv

* drop RANGE and EN together at 10 us and keep EN low, to time the fall to the final output
alter @ven[pwl] = [ 0 $vdd 10u $vdd 10.1u 0 ]
tran $tmax $tend 0 $tmax
meas tran t_below when v(vout)=$vfinal fall=1
let discharge_us = 1e6*(t_below - 10u)
set discharge = $&discharge_us

* raise EN again once the output is there, and time the whole change from the RANGE edge
* The restart is sampled at 50 ns to catch its supply current.
let ten = t_below + 1u
let tenr = ten + 100n
let trun = ten + 100u
set ten = $&ten
set tenr = $&tenr
set trun = $&trun
alter @ven[pwl] = [ 0 $vdd 10u $vdd 10.1u 0 $ten 0 $tenr $vdd ]
tran 50n $trun 0 50n
let vfinal_v = $vfinal
let after = time ge 10u
let excess = abs(v(vout) - vfinal_v) - 0.01*vfinal_v
let index = vector(length(time))
let iout = vecmax(after*(excess gt 0)*index)
let restart_us = 1e6*(time[$&iout] - 10u)
let after = time ge $ten
let restart_overshoot_mv = 1e3*(vecmax(v(vout)*after) - vfinal_v)
let restart_overshoot_mv = (restart_overshoot_mv + abs(restart_overshoot_mv))/2
let restart_inrush_ma = 1e3*vecmax(i(vamm)*after)

let vnom_v = $vnom
let vdd_v = $vdd
let iload_ma = $iload
let vstart_v = $vstart
let fall_us = $fall
let fall_undershoot_mv = $fall_undershoot
let discharge_us = $discharge
print vnom_v vdd_v iload_ma vstart_v vfinal_v fall_us fall_undershoot_mv discharge_us restart_us restart_overshoot_mv restart_inrush_ma
print vnom_v vdd_v iload_ma vstart_v vfinal_v fall_us fall_undershoot_mv discharge_us restart_us restart_overshoot_mv restart_inrush_ma > figures.txt
.endc
.end
