Outpost-Rail ground current and output against load
.include cells/outpost_rail.spice
.include benches/fixture.inc

VEN en0 0 {vdd}
REN en0 en 1k
RLOAD vout load {vnom/100u}
VLOAD load 0 0
CL vout cesr 1u
RESR cesr 0 0.1
XDUT vin 0 vout vref ibias en rng t3 t2 t1 t0 outpost_rail

* extra load beside the 0.1 mA resistor, returned through the ammeter
ISWEEP vout load DC 0

.control
save v(nom) v(sup) v(vout) i(vamm) i(vload)

* settle the idle state at 0.1 mA in a transient
* A converged operating point can leave a bias loop in a wrong state, so the sweep's first
* point is compared with the end of this run.
op
let vnom_v = v(nom)
let vdd_v = v(sup)
set vnom = $&vnom_v
set vdd = $&vdd_v
tran 50n 50u 0 200n
let ignd = 1e6*(i(vamm) - i(vload))
meas tran ignd_tran_ua avg ignd from=30u to=50u
meas tran vout_tran_v avg v(vout) from=30u to=50u
set ignd_tran = $&ignd_tran_ua
set vout_tran = $&vout_tran_v

* sweep the extra load, finely below 1 mA
* Each point of a DC sweep starts from the one before, which is far quicker than an
* operating point for each load.
set wr_singlescale
set wr_vecnames
dc isweep 0 0.875m 25u
let iload_ma = 1e3*i(vload)
let ignd_ua = 1e6*(i(vamm) - i(vload))
let vout_v = v(vout)
let ignd_first_ua = ignd_ua[0]
let vout_first_v = vout_v[0]
set ignd_first = $&ignd_first_ua
set vout_first = $&vout_first_v
wrdata load.dat iload_ma ignd_ua vout_v
set appendwrite
unset wr_vecnames
dc isweep 0.9m 49.9m 0.5m
let iload_ma = 1e3*i(vload)
let ignd_ua = 1e6*(i(vamm) - i(vload))
let vout_v = v(vout)
wrdata load.dat iload_ma ignd_ua vout_v

* compare the first point with the transient
let ignd_first_ua = $ignd_first
let ignd_tran_ua = $ignd_tran
let ignd_check_pct = 100*abs(ignd_first_ua/ignd_tran_ua - 1)
let vout_check_pct = 100*abs($vout_first/$vout_tran - 1)
let vnom_v = $vnom
let vdd_v = $vdd
print vnom_v vdd_v ignd_first_ua ignd_tran_ua ignd_check_pct vout_check_pct
print vnom_v vdd_v ignd_first_ua ignd_tran_ua ignd_check_pct vout_check_pct > figures.txt
.endc
.end
