Outpost-Rail undervoltage lockout: VIN 3.3 to 1.4 V and back, 400 us each way
.include cells/outpost_rail.spice
.include benches/fixture.inc

* EN and every high pin tied to VIN
REN vin en 1k
RLOAD vout load {vnom/0.1m}
VLOAD load 0 0
CL vout cesr 1u
RESR cesr 0 0.1
XDUT vin 0 vout vref ibias en rng t3 t2 t1 t0 outpost_rail

.control
save v(vin) v(xdut.xreg.uvok) v(range0)

* check the operating point at the corner's supply
op

* start at 3.3 V, sweep down from 10 us and back up from 410 us
alter vsup dc = 3.3
alter @vsup[pwl] = [ 0 3.3 10u 3.3 410u 1.4 810u 3.3 ]
alter vt3 dc = 3.3
alter @vt3[pwl] = [ 0 3.3 10u 3.3 410u 1.4 810u 3.3 ]
if v(range0) > 0
  alter vrange dc = 3.3
  alter @vrange[pwl] = [ 0 3.3 10u 3.3 410u 1.4 810u 3.3 ]
end
* A 100 ns step stops ngspice (timestep too small) at the trip in the 1.8 V range at ss_cold
* and ss_hot.
tran 20n 820u 0 20n

* compare UVOK with half of VIN
let good = v(xdut.xreg.uvok) - v(vin)/2
let index = vector(length(time))
let last = length(time) - 1

* find where UVOK first falls on the way down
* A lockout that never trips gives the bottom of the sweep, one already tripped its top.
let down = (time ge 10u)*(time le 410u)
let ifall = vecmin(index + length(time)*(1 - down*(good lt 0)))
let istart = vecmin(index + length(time)*(1 - down))
let iend = vecmax(index*down)
if ifall > last
  let uvlo_falling_v = v(vin)[$&iend]
else
  if ifall eq istart
    let uvlo_falling_v = v(vin)[$&istart]
  else
    let iprev = ifall - 1
    let g0 = good[$&iprev]
    let g1 = good[$&ifall]
    let vin0 = v(vin)[$&iprev]
    let vin1 = v(vin)[$&ifall]
    let uvlo_falling_v = vin0 + (vin1 - vin0)*g0/(g0 - g1)
  end
end

* find where UVOK first rises on the way up
* A lockout that never releases gives the top of the sweep, one already released its bottom.
let up = time ge 410u
let irise = vecmin(index + length(time)*(1 - up*(good gt 0)))
let istart = vecmin(index + length(time)*(1 - up))
if irise > last
  let uvlo_rising_v = v(vin)[$&last]
else
  if irise eq istart
    let uvlo_rising_v = v(vin)[$&istart]
  else
    let iprev = irise - 1
    let g0 = good[$&iprev]
    let g1 = good[$&irise]
    let vin0 = v(vin)[$&iprev]
    let vin1 = v(vin)[$&irise]
    let uvlo_rising_v = vin0 + (vin1 - vin0)*g0/(g0 - g1)
  end
end
print uvlo_falling_v uvlo_rising_v
.endc
.end
