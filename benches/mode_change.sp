Outpost-Rail mode changes: RANGE 0 to 1, and leaving dropout
.include cells/outpost_rail.spice
.param range=1
.include benches/fixture.inc

VEN en0 0 {vdd}
REN en0 en 1k
RLOAD vout load {vnom/100u}
VLOAD load 0 0
CL vout cesr 1u
RESR cesr 0 0.1
XDUT vin 0 vout vref ibias en rng t3 t2 t1 t0 outpost_rail

.control
save v(vout) v(sup)

* final output in the 1.8 V range
op
set vfinal = "$&v(vout)"
set supply = "$&v(sup)"
echo "final output $vfinal V"

* step RANGE from 0 to 1 at 10 us
alter @vrange[pulse] = [ 0 $supply 10u 100n 100n 1 2 ]
tran 50n 300u 0 50n
let after = time ge 10u
let peak = vecmax(v(vout)*after)
let range_step_overshoot_pct = 100*(peak/$vfinal - 1)
let range_step_overshoot_pct = (range_step_overshoot_pct + abs(range_step_overshoot_pct))/2
let excess = abs(v(vout) - $vfinal) - 0.01*$vfinal
let index = vector(length(time))
let iout = vecmax(after*(excess gt 0)*index)
let range_step_settle_us = 1e6*(time[$&iout] - 10u)
print range_step_overshoot_pct range_step_settle_us

* hold VIN at 1.7 V (dropout), then raise it to the corner's supply in 1 us at 10 us
alter @vrange[pulse] = [ $supply $supply 0 1n 1n 1 2 ]
alter @vsup[pwl] = [ 0 1.7 10u 1.7 11u $supply ]
tran 50n 300u 0 50n
let after = time ge 11u
let peak = vecmax(v(vout)*after)
let recovery_overshoot_pct = 100*(peak/$vfinal - 1)
let recovery_overshoot_pct = (recovery_overshoot_pct + abs(recovery_overshoot_pct))/2
let excess = abs(v(vout) - $vfinal) - 0.01*$vfinal
let index = vector(length(time))
let iout = vecmax(after*(excess gt 0)*index)
let recovery_settle_us = 1e6*(time[$&iout] - 11u)
let vin_start = v(sup)[0]
let vout_start = v(vout)[0]
print vin_start vout_start recovery_overshoot_pct recovery_settle_us
.endc
.end
