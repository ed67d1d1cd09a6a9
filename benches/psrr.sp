Outpost-Rail supply rejection at 1 kHz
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
save v(vout) v(sup)
alter vsup acmag = 1
op
ac dec 10 10 10meg
let rejection = -db(v(vout)/v(sup))
meas ac psrr_db find rejection at=1k
meas ac psrr_100k_db find rejection at=100k
meas ac psrr_min_db min rejection
print psrr_db
.endc
.end
