Outpost-Rail start-up waveform from enable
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
save v(nom) v(sup) v(en) v(vout) i(vamm) i(vload)

* find the final output, enabled
op
let vfinal_v = v(vout)
let iload_ma = 1e3*i(vload)
set vfinal = $&vfinal_v
set iload = $&iload_ma

* start disabled and enable at 5 us, at 20 ns resolution to catch the inrush peak
alter vendc dc = 0
tran 20n 80u 0 20n
let vnom_v = v(nom)[0]
let vdd_v = v(sup)[0]
let en_v = v(en)
let vout_v = v(vout)
let iin_ma = 1e3*i(vamm)
set wr_singlescale
set wr_vecnames
wrdata startup.dat en_v vout_v iin_ma

* measure the inrush, the overshoot and the time into 1 % of the final output
let after = time ge 5u
let inrush_ma = vecmax(iin_ma*after)
let vfinal_v = $vfinal
let overshoot_pct = 100*(vecmax(v(vout)*after)/vfinal_v - 1)
let overshoot_pct = (overshoot_pct + abs(overshoot_pct))/2
let excess = abs(v(vout) - vfinal_v) - 0.01*vfinal_v
let outside = after*(excess gt 0)
let index = vector(length(time))
let iout = vecmax(outside*index)
let settle_us = 1e6*(time[$&iout] - 5u)
let last = length(time) - 1
let end_err_pct = 100*abs(v(vout)[$&last]/vfinal_v - 1)
let iload_ma = $iload
print vnom_v vdd_v iload_ma vfinal_v inrush_ma overshoot_pct settle_us end_err_pct
print vnom_v vdd_v iload_ma vfinal_v inrush_ma overshoot_pct settle_us end_err_pct > figures.txt
.endc
.end
