Outpost-Rail load step: 1 to 50 mA in 200 ns
.include cells/outpost_rail.spice
.include benches/fixture.inc

VEN en0 0 {vdd}
REN en0 en 1k
RLOAD vout load {vnom/1m}
VLOAD load 0 0
CL vout cesr 1u
RESR cesr 0 {esr}
XDUT vin 0 vout vref ibias en rng t3 t2 t1 t0 outpost_rail

* sink 49 mA more from 5 us
ISTEP vout 0 DC 0 PWL(0 0 5u 0 5.2u 49m)

.control
save v(nom) v(vout)

* read the pre-step output at 1 mA
op
let vpre_v = v(vout)
let rbase = v(nom)/1m
set vpre = $&vpre_v
set rbase = $&rbase
print vpre_v

* find the final output at 50 mA
* Source stepping scales a 49 mA sink along with the supply and drives VOUT far negative,
* so the final point loads RLOAD alone, refitted to exactly 1 mA plus 49 mA at its own output.
let rfull = v(nom)/50m
alter rload = $&rfull
op
let rfull = v(vout)/(v(vout)/$rbase + 49m)
alter rload = $&rfull
op
let vfinal_v = v(vout)
set vfinal = $&vfinal_v
print vfinal_v
alter rload = $rbase

* step the load at 20 ns resolution
tran 20n 40u 0 20n
let tstep = 5u
let tend = 40u
let vpre_v = $vpre
let vfinal_v = $vfinal

* measure the undershoot below the pre-step output
let after = time ge tstep
let vafter = v(vout) + 10*(1 - after)
let undershoot_mv = 1e3*(vpre_v - vecmin(vafter))
let undershoot_mv = (undershoot_mv + abs(undershoot_mv))/2

* find the last sample outside 1 % of the final output
let band = 0.01*vfinal_v
let excess = abs(v(vout) - vfinal_v) - band
let outside = after*(excess gt 0)
let last = length(time) - 1
let index = vector(length(time))
let iout = vecmax(outside*index)

* interpolate the entry into the band
* A run that ends outside the band gives the time left to the end, so the figure fails.
if iout eq 0
  let settle_us = 0
else
  if iout >= last
    let settle_us = 1e6*(tend - tstep)
  else
    let inext = iout + 1
    let t0 = time[$&iout]
    let t1 = time[$&inext]
    let e0 = excess[$&iout]
    let e1 = excess[$&inext]
    let settle_us = 1e6*(t0 + (t1 - t0)*e0/(e0 - e1) - tstep)
  end
end

let vmin_v = vecmin(vafter)
let vend_v = v(vout)[$&last]
print undershoot_mv settle_us vmin_v vend_v
.endc
.end
