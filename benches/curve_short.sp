Outpost-Rail output short to ground
.include cells/outpost_rail.spice
.include benches/fixture.inc

VEN en0 0 {vdd}
REN en0 en 1k
CL vout cesr 1u
RESR cesr 0 0.1

* short through 5 mOhm and an ammeter
RSHORT vout short 5m
VSHORT short 0 0
XDUT vin 0 vout vref ibias en rng t3 t2 t1 t0 outpost_rail

.control
save v(nom) v(sup) v(vout) v(xdut.xreg.gate) i(vamm) i(vshort)
op
let isc_op_ma = 1e3*i(vshort)
set isc_op = $&isc_op_ma

* hold the short for 20 us, to show that the operating point is where the circuit stays
tran 50n 20u 0 50n
let vnom_v = v(nom)[0]
let vdd_v = v(sup)[0]
let ishort = 1e3*i(vshort)
let iin = 1e3*i(vamm)
meas tran isc_ma avg ishort from=15u to=20u
meas tran iin_sc_ma avg iin from=15u to=20u
meas tran vout_sc_v avg v(vout) from=15u to=20u
meas tran gate_sc_v avg v(xdut.xreg.gate) from=15u to=20u
let isc_op_ma = $isc_op
let isc_drift_pct = 100*abs(isc_ma/isc_op_ma - 1)
let vout_sc_mv = 1e3*vout_sc_v
print vnom_v vdd_v isc_op_ma isc_ma iin_sc_ma vout_sc_mv gate_sc_v isc_drift_pct
print vnom_v vdd_v isc_op_ma isc_ma iin_sc_ma vout_sc_mv gate_sc_v isc_drift_pct > figures.txt
.endc
.end
