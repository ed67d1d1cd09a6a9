Outpost-Rail ground current
.include cells/outpost_rail.spice
.include benches/fixture.inc

VEN en0 0 {vdd}
REN en0 en 1k
RLOAD vout load {vnom/100u}
VLOAD load 0 0
CL vout cesr 1u
RESR cesr 0 0.1
XDUT vin 0 vout vref ibias en rng t3 t2 t1 t0 outpost_rail

.control
save v(nom) i(vamm) i(vload)
* size the load resistors
op
let r0m1 = v(nom)/1e-4
let r1m = v(nom)/1e-3
let r10m = v(nom)/1e-2
let r50m = v(nom)/5e-2
set r0m1 = $&r0m1
set r1m = $&r1m
set r10m = $&r10m
set r50m = $&r50m

* settle the idle current in a transient
* A converged operating point can still leave a bias loop in a wrong state, so the judged
* figure is the average over the end of the run.
tran 50n 50u 0 200n
let ignd = 1e6*(i(vamm) - i(vload))
meas tran ignd_ua avg ignd from=30u to=50u
let ignd_start_ua = ignd[0]
print ignd_start_ua

* step the load through the decades
alter rload = $r0m1
op
let ignd = 1e6*(i(vamm) - i(vload))
set ignd_0m1 = $&ignd

alter rload = $r1m
op
let ignd = 1e6*(i(vamm) - i(vload))
set ignd_1m = $&ignd

alter rload = $r10m
op
let ignd = 1e6*(i(vamm) - i(vload))
set ignd_10m = $&ignd

alter rload = $r50m
op
let ignd = 1e6*(i(vamm) - i(vload))
set ignd_50m = $&ignd

* fit K_I and the base current through the 0.1 and 50 mA points
let ignd_0m1_ua = $ignd_0m1
let ignd_1m_ua = $ignd_1m
let ignd_10m_ua = $ignd_10m
let ignd_50m_ua = $ignd_50m
let ki_inv = (5e-2 - 1e-4)/(1e-6*(ignd_50m_ua - ignd_0m1_ua))
let iq_base_ua = ignd_0m1_ua - 1e6*1e-4/ki_inv
print ignd_0m1_ua ignd_1m_ua ignd_10m_ua ignd_50m_ua ki_inv iq_base_ua
.endc
.end
