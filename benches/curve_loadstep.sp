Outpost-Rail load step waveform: 1 to 50 mA in 200 ns
.include cells/outpost_rail.spice
.include benches/fixture.inc

VEN en0 0 {vdd}
REN en0 en 1k
RLOAD vout load {vnom/1m}
VLOAD load 0 0
CL vout cesr 1u
RESR cesr 0 {esr}
XDUT vin 0 vout vref ibias en rng t3 t2 t1 t0 outpost_rail

* sink 49 mA more from 5 us, returned through the load ammeter
ISTEP vout load DC 0 PWL(0 0 5u 0 5.2u 49m)

.control
save v(nom) v(sup) v(vout) i(vload)

* step the load at 20 ns resolution, from the operating point
tran 20n 40u 0 20n
let vnom_v = v(nom)[0]
let vdd_v = v(sup)[0]
let vpre_v = v(vout)[0]
let vout_v = v(vout)
let iload_ma = 1e3*i(vload)
set wr_singlescale
set wr_vecnames
wrdata loadstep.dat vout_v iload_ma

* measure the undershoot below the pre-step output and the output at the end
let after = time ge 5u
let vafter = v(vout) + 10*(1 - after)
let undershoot_mv = 1e3*(vpre_v - vecmin(vafter))
let last = length(time) - 1
let vend_v = v(vout)[$&last]
let iend_ma = iload_ma[$&last]
let droop_mv = 1e3*(vpre_v - vend_v)
let esr_ohm = @resr[resistance]
print vnom_v vdd_v esr_ohm vpre_v vend_v iend_ma undershoot_mv droop_mv
print vnom_v vdd_v esr_ohm vpre_v vend_v iend_ma undershoot_mv droop_mv > figures.txt
.endc
.end
