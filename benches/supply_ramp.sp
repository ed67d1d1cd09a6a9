Outpost-Rail supply ramp from 0 V with EN tied to VIN
.include cells/outpost_rail.spice
.include benches/fixture.inc

* VIN rises from 0 to {vdd} in {tramp}; EN and every high pin follow it
.param tramp=10u
VTRAMP trampset 0 {tramp}

REN vin en 1k
RLOAD vout load {vnom/iload}
VLOAD load 0 0
CL vout cesr 1u
RESR cesr 0 {esr}
XDUT vin 0 vout vref ibias en rng t3 t2 t1 t0 outpost_rail

.control
save v(vout) v(vin) i(vamm) v(trampset) v(range0) v(sup)

* read the final output with the supply up
op
let vfinal_v = v(vout)
set vfinal = $&vfinal_v
set supply = "$&v(sup)"
let tramp = v(trampset)
set tramp = "$&tramp"
let tstop = tramp + 150u
set tstop = "$&tstop"

* ramp the supply and the pins from 0 V
alter @vsup[pwl] = [ 0 0 $tramp $supply ]
alter @vt3[pwl] = [ 0 0 $tramp $supply ]
if v(range0) > 0
  alter @vrange[pwl] = [ 0 0 $tramp $supply ]
end
tran 10n $tstop 0 10n
let vfinal_v = $vfinal

* overshoot above the final output, peak supply current and the time to within 1 %
let vmax_v = vecmax(v(vout))
let ramp_overshoot_pct = 100*(vmax_v/vfinal_v - 1)
let ramp_overshoot_pct = (ramp_overshoot_pct + abs(ramp_overshoot_pct))/2
let ramp_ipeak_ma = 1e3*vecmax(i(vamm))
let excess = abs(v(vout) - vfinal_v) - 0.01*vfinal_v
let index = vector(length(time))
let last = length(time) - 1
let iout = vecmax((excess gt 0)*index)
if iout >= last
  let ramp_settle_us = 1e6*time[$&last]
else
  let ramp_settle_us = 1e6*time[$&iout]
end
let vend_v = v(vout)[$&last]
print vfinal_v vend_v ramp_overshoot_pct ramp_ipeak_ma ramp_settle_us
.endc
.end
