Outpost-Rail brown-out waveform: VIN 3.3 to 1.2 V in 2 us, held 20 us, back in 2 us
.include cells/outpost_rail.spice
.include benches/fixture.inc

* EN and every high pin tied to VIN
REN vin en 1k
RLOAD vout load {vnom/iload}
VLOAD load 0 0
CL vout cesr 1u
RESR cesr 0 {esr}
XDUT vin 0 vout vref ibias en rng t3 t2 t1 t0 outpost_rail

.control
save v(nom) v(sup) v(vout) v(vin) i(vamm) v(range0)
op

* dip at 5 us, back from 27 us, as benches/brownout.sp does
alter @vsup[pwl] = [ 0 3.3 5u 3.3 7u 1.2 27u 1.2 29u 3.3 ]
alter @vt3[pwl] = [ 0 3.3 5u 3.3 7u 1.2 27u 1.2 29u 3.3 ]
if v(range0) > 0
  alter @vrange[pwl] = [ 0 3.3 5u 3.3 7u 1.2 27u 1.2 29u 3.3 ]
end
tran 10n 130u 0 10n
let tback = 29u

* read the brown-out's figures as the brownout bench does
meas tran vbefore_v find v(vout) at=5u
let adip = (time ge 5u)*(time lt tback)
let dip_drop_mv = 1e3*(vbefore_v - vecmin(v(vout)*adip + 10*(1 - adip)))
let reverse_ma = -1e3*vecmin(i(vamm)*adip)
let after = time ge tback
let brownout_overshoot_pct = 100*(vecmax(v(vout)*after)/vbefore_v - 1)
let brownout_overshoot_pct = (brownout_overshoot_pct + abs(brownout_overshoot_pct))/2
let excess = abs(v(vout) - vbefore_v) - 0.01*vbefore_v
let index = vector(length(time))
let iout = vecmax(after*(excess gt 0)*index)
let brownout_settle_us = 1e6*(time[$&iout] - tback)*(iout gt 0)

* write the figures and the waveform for the datasheet curve
let vnom_v = v(nom)[0]
let vdd_v = v(sup)[0]
print vnom_v vdd_v vbefore_v dip_drop_mv reverse_ma brownout_overshoot_pct brownout_settle_us
print vnom_v vdd_v vbefore_v dip_drop_mv reverse_ma brownout_overshoot_pct brownout_settle_us > figures.txt
let vin_v = v(vin)
let vout_v = v(vout)
let iin_ma = 1e3*i(vamm)
set wr_singlescale
set wr_vecnames
wrdata brownout.dat vin_v vout_v iin_ma
.endc
.end
