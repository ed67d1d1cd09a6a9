Outpost-Rail output short waveform: 0.1 Ohm from 20 to 120 us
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
save v(nom) v(sup) v(vin) v(vout) i(vamm) i(vshort) i(ven)

* regulate and read the current that EN's leak draws from the EN driver
op
let en_ua = -1e6*i(ven)
set en_leak = "$&en_ua"

* short the output from 20 to 120 us, as benches/short.sp does
tran 50n 220u 0 50n
let tshort = 20u
let tback = 120u

* read the short's figures as the short bench does
meas tran vbefore_v find v(vout) at=20u
let iin_ma = 1e3*i(vamm)
let ishort_ma = 1e3*i(vshort)
let pdiss = 1e3*(v(vin)*i(vamm) - v(vout)*i(vshort))
meas tran short_ma avg iin_ma from=110u to=120u
meas tran short_power_mw avg pdiss from=110u to=120u
let during = (time ge tshort)*(time le tback)
let short_peak_ma = vecmax(iin_ma*during)
let after = time ge tback
let recovery_overshoot_pct = 100*(vecmax(v(vout)*after)/vbefore_v - 1)
let recovery_overshoot_pct = (recovery_overshoot_pct + abs(recovery_overshoot_pct))/2

* time the last sample after removal outside 1 % of the output before the short
let excess = abs(v(vout) - vbefore_v) - 0.01*vbefore_v
let index = vector(length(time))
let iout = vecmax(after*(excess gt 0)*index)
let recovery_us = 1e6*(time[$&iout] - tback)*(iout gt 0)

* write the figures and the waveform for the datasheet curve
let vnom_v = v(nom)[0]
let vdd_v = v(sup)[0]
let en_ua = $en_leak
print vnom_v vdd_v en_ua vbefore_v short_ma short_peak_ma short_power_mw recovery_us recovery_overshoot_pct
print vnom_v vdd_v en_ua vbefore_v short_ma short_peak_ma short_power_mw recovery_us recovery_overshoot_pct > figures.txt
let vout_v = v(vout)
set wr_singlescale
set wr_vecnames
wrdata short.dat vout_v iin_ma ishort_ma
.endc
.end
