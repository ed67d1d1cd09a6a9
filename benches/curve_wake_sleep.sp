Outpost-Rail wake and sleep waveform: {iload} to 50 mA and back in 200 ns
.include cells/outpost_rail.spice
.include benches/fixture.inc

VEN en0 0 {vdd}
REN en0 en 1k
RLOAD vout load {vnom/iload}
VLOAD load 0 0
CL vout cesr 1u
RESR cesr 0 {esr}
XDUT vin 0 vout vref ibias en rng t3 t2 t1 t0 outpost_rail

* sink the rest of 50 mA from 5 us to 35 us, returned through the load ammeter
.param istep={50m - iload}
ISTEP vout load DC 0 PWL(0 0 5u 0 5.2u {istep} 35u {istep} 35.2u 0)

.control
save v(nom) v(sup) v(vout) i(vload)

* read the light-load output
op
let vnom_v = v(nom)
let vdd_v = v(sup)
let vlight_v = v(vout)
set vnom = $&vnom_v
set vdd = $&vdd_v
set vlight = $&vlight_v
let rbase_ohm = @rload[resistance]
set rbase = $&rbase_ohm

* find the 50 mA output with a resistor refitted to the full load at its own output
* Source stepping would scale the step's current sink with the supply, so the sink is left out.
let rfull = v(nom)/50m
alter rload = $&rfull
op
let rfull = v(vout)/50m
alter rload = $&rfull
op
let vheavy_v = v(vout)
set vheavy = $&vheavy_v
alter rload = $rbase

* wake at 5 us, sleep at 35 us, then watch the return for 215 us
tran 20n 250u 0 50n
let vout_v = v(vout)
let iload_ma = 1e3*i(vload)
set wr_singlescale
set wr_vecnames
wrdata wake_sleep.dat vout_v iload_ma

let twake = 5u
let tsleep = 35u
let tend = 250u
let vlight_v = $vlight
let vheavy_v = $vheavy
let last = length(time) - 1
let index = vector(length(time))

* measure the wake undershoot below the light-load output
let awake = (time ge twake)*(time lt tsleep)
let vawake = v(vout)*awake + 10*(1 - awake)
let wake_undershoot_mv = 1e3*(vlight_v - vecmin(vawake))
let wake_undershoot_mv = (wake_undershoot_mv + abs(wake_undershoot_mv))/2

* find the last waking sample outside 1 % of the 50 mA output
let excess = abs(v(vout) - vheavy_v) - 0.01*vheavy_v
let iout = vecmax(awake*(excess gt 0)*index)
if iout eq 0
  let wake_settle_us = 0
else
  let inext = iout + 1
  let t0 = time[$&iout]
  let t1 = time[$&inext]
  let e0 = excess[$&iout]
  let e1 = excess[$&inext]
  let wake_settle_us = 1e6*(t0 + (t1 - t0)*e0/(e0 - e1) - twake)
end

* measure the sleep overshoot above the light-load output
let asleep = time ge tsleep
let sleep_overshoot_mv = 1e3*(vecmax(v(vout)*asleep) - vlight_v)
let sleep_overshoot_mv = (sleep_overshoot_mv + abs(sleep_overshoot_mv))/2

* find the last sleeping sample outside 1 % of the light-load output
* An output still outside the band at the end gives the time left to the end of the run.
let excess = abs(v(vout) - vlight_v) - 0.01*vlight_v
let iout = vecmax(asleep*(excess gt 0)*index)
if iout eq 0
  let sleep_settle_us = 0
else
  if iout >= last
    let sleep_settle_us = 1e6*(tend - tsleep)
  else
    let inext = iout + 1
    let t0 = time[$&iout]
    let t1 = time[$&inext]
    let e0 = excess[$&iout]
    let e1 = excess[$&inext]
    let sleep_settle_us = 1e6*(t0 + (t1 - t0)*e0/(e0 - e1) - tsleep)
  end
end

let vend_v = v(vout)[$&last]
let vnom_v = $vnom
let vdd_v = $vdd
let esr_ohm = @resr[resistance]
print vnom_v vdd_v esr_ohm vlight_v vheavy_v wake_undershoot_mv wake_settle_us sleep_overshoot_mv sleep_settle_us vend_v
print vnom_v vdd_v esr_ohm vlight_v vheavy_v wake_undershoot_mv wake_settle_us sleep_overshoot_mv sleep_settle_us vend_v > figures.txt
.endc
.end
