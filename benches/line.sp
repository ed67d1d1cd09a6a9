Outpost-Rail line transient: VIN 2.7 to 3.6 V in 1 us and back
.include cells/outpost_rail.spice
.include benches/fixture.inc

* pinrail 0: every high pin at a fixed 2.7 V, as from logic on its own rail
* pinrail 1: every high pin tied to VIN, so the pins move with the supply
.param pinrail=0
VPINSET pinset 0 {pinrail}

VEN en0 0 {vdd}
REN en0 en 1k
RLOAD vout load {vnom/iload}
VLOAD load 0 0
CL vout cesr 1u
RESR cesr 0 {esr}

* both feedback ends joined, so that the core's nodes have the loop bench's names
XDUT vin 0 vout vref ibias en rng t3 t2 t1 t0 vfb vfb outpost_rail_loop

.control
save v(nom) v(vout) v(vin) v(vfb) v(xdut.xcore.xmir_nc) v(pinset) v(range0)

* supply at 2.7 V, up at 5 us, down at 55 us, each in 1 us
alter @vsup[pwl] = [ 0 2.7 5u 2.7 6u 3.6 55u 3.6 56u 2.7 ]
op
if v(pinset) > 0
  alter @ven[pwl] = [ 0 2.7 5u 2.7 6u 3.6 55u 3.6 56u 2.7 ]
  alter @vt3[pwl] = [ 0 2.7 5u 2.7 6u 3.6 55u 3.6 56u 2.7 ]
  if v(range0) > 0
    alter @vrange[pwl] = [ 0 2.7 5u 2.7 6u 3.6 55u 3.6 56u 2.7 ]
  end
  echo "pins tied to VIN"
else
  alter ven dc = 2.7
  alter vt3 dc = 2.7
  if v(range0) > 0
    alter vrange dc = 2.7
  end
  echo "pins high at 2.7 V"
end

tran 20n 105u 0 50n
let trise = 5u
let tfall = 55u
let tend = 105u
let index = vector(length(time))
let last = length(time) - 1

* output and feedback node just before each edge
meas tran vrise_v find v(vout) at=5u
meas tran vfall_v find v(vout) at=55u
meas tran vfbrise_v find v(vfb) at=5u
meas tran vfbfall_v find v(vfb) at=55u

* peak deviation either way in each window
let arise = (time ge trise)*(time lt tfall)
let afall = time ge tfall
let line_rise_mv = 1e3*vecmax(arise*abs(v(vout) - vrise_v))
let line_fall_mv = 1e3*vecmax(afall*abs(v(vout) - vfall_v))
let line_dev_mv = (line_rise_mv + line_fall_mv + abs(line_rise_mv - line_fall_mv))/2
let vfb_rise_mv = 1e3*vecmax(arise*abs(v(vfb) - vfbrise_v))
let vfb_fall_mv = 1e3*vecmax(afall*abs(v(vfb) - vfbfall_v))

* find the last sample of each window outside 1 % of the output before its edge
* An output still outside the band at the window's end gives the whole window, so the figure fails.
let excess = abs(v(vout) - vrise_v) - 0.01*vrise_v
let iout = vecmax(arise*(excess gt 0)*index)
if iout eq 0
  let line_rise_us = 0
else
  let inext = iout + 1
  if time[$&inext] ge tfall
    let line_rise_us = 1e6*(tfall - trise)
  else
    let t0 = time[$&iout]
    let t1 = time[$&inext]
    let e0 = excess[$&iout]
    let e1 = excess[$&inext]
    let line_rise_us = 1e6*(t0 + (t1 - t0)*e0/(e0 - e1) - trise)
  end
end

let excess = abs(v(vout) - vfall_v) - 0.01*vfall_v
let iout = vecmax(afall*(excess gt 0)*index)
if iout eq 0
  let line_fall_us = 0
else
  if iout >= last
    let line_fall_us = 1e6*(tend - tfall)
  else
    let inext = iout + 1
    let t0 = time[$&iout]
    let t1 = time[$&inext]
    let e0 = excess[$&iout]
    let e1 = excess[$&inext]
    let line_fall_us = 1e6*(t0 + (t1 - t0)*e0/(e0 - e1) - tfall)
  end
end
let line_settle_us = (line_rise_us + line_fall_us + abs(line_rise_us - line_fall_us))/2

* lag network's NC against VIN over the whole run
let nc_above_vin_mv = 1e3*vecmax(v(xdut.xcore.xmir_nc) - v(vin))

print vrise_v vfall_v line_rise_mv line_fall_mv line_rise_us line_fall_us vfb_rise_mv vfb_fall_mv
print line_dev_mv line_settle_us nc_above_vin_mv

* write the figures and the waveform for the datasheet curve
let vnom_v = v(nom)[0]
let vdd_v = @vsup[dc]
print vnom_v vdd_v line_rise_mv line_fall_mv line_rise_us line_fall_us line_dev_mv > figures.txt
let vin_v = v(vin)
let vout_v = v(vout)
set wr_singlescale
set wr_vecnames
wrdata line.dat vin_v vout_v
.endc
.end
