Outpost-Rail supply rejection against frequency
.include cells/outpost_rail.spice
.include benches/fixture.inc

VEN en0 0 {vdd}
REN en0 en 1k
RLOAD vout load {vnom/1m}
VLOAD load 0 0
CL vout cesr 1u
RESR cesr 0 0.1
XDUT vin 0 vout vref ibias en rng t3 t2 t1 t0 outpost_rail

.control
save v(vout) v(sup) v(nom) i(vload)
alter vsup acmag = 1
op
let vnom_v = v(nom)
let vdd_v = v(sup)
let iload_ma = 1e3*i(vload)
set vnom = $&vnom_v
set vdd = $&vdd_v
set iload = $&iload_ma

ac dec 20 10 10meg
let psrr_db = -db(v(vout)/v(sup))
meas ac psrr_1k_db find psrr_db at=1k
meas ac psrr_100k_db find psrr_db at=100k
meas ac psrr_min_db min psrr_db
set wr_singlescale
set wr_vecnames
wrdata psrr.dat psrr_db

let vnom_v = $vnom
let vdd_v = $vdd
let iload_ma = $iload
print vnom_v vdd_v iload_ma psrr_1k_db psrr_100k_db psrr_min_db
print vnom_v vdd_v iload_ma psrr_1k_db psrr_100k_db psrr_min_db > figures.txt
.endc
.end
