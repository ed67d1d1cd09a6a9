Outpost-Rail current limit: onset sweep and 10 Ohm overload
.include cells/outpost_rail.spice
.include benches/fixture.inc

VEN en0 0 {vdd}
REN en0 en 1k
RLOAD vout load {vnom/0.1m}
VLOAD load 0 0
CL vout cesr 1u
RESR cesr camm 0.1
VCAP camm 0 0

* sweep a sink set by VSINK, in A
* It eases off below 0.1 V, so that stepping towards an operating point cannot drive VOUT
* negative. At a regulated output it draws the set current to within 1e-12.
VSINK isink 0 0
BSINK vout 0 I = v(isink)*tanh(v(vout)/0.05)

* switch in the overload as a conductance ramped to 0.1 S in 100 ns
VGOVER gover 0 0
BOVER vout 0 I = v(gover)*v(vout)
XDUT vin 0 vout vref ibias en rng t3 t2 t1 t0 outpost_rail

.control
save v(vout) v(isink) i(vload) i(vamm) i(vcap)

* read the output at 0.1 mA
op
let vlight_v = v(vout)
set vlight = "$&vlight_v"
print vlight_v

* ramp the sink up to 50 mA in 10 us, then on to 200 mA over 1 ms
* A DC sweep stops at the onset in some mismatch samples, where the limit's integrator turns
* the output over within a fraction of a milliamp. The ramp is read as the current the
* regulator delivers, sink, load resistor and capacitor together, so its rate does not enter.
alter @vsink[pwl] = [ 0 0 10u 50m 1010u 200m ]
tran 1u 1010u 0 1u
let vlight_v = $vlight
let iout = 1e3*(v(isink)*tanh(v(vout)/0.05) + i(vload) + i(vcap))
let fall = v(vout) - 0.98*vlight_v + 10*(time lt 10u)
let index = vector(length(fall))
let last = length(fall) - 1

* find the first load 2 % below the light-load output, from 50 mA on
* A ramp that never gets there gives its end, and one that starts there gives its start.
let ifirst = vecmin(index + length(fall)*(fall ge 0))
if ifirst > last
  let limit_onset_ma = iout[$&last]
else
  if ifirst eq 0
    let limit_onset_ma = iout[0]
  else
    let iprev = ifirst - 1
    let i0 = iout[$&iprev]
    let i1 = iout[$&ifirst]
    let f0 = fall[$&iprev]
    let f1 = fall[$&ifirst]
    let limit_onset_ma = i0 + (i1 - i0)*f0/(f0 - f1)
  end
end
print limit_onset_ma

* switch 10 Ohm onto the output at 10 us, sink off
alter @vsink[pwl] = [ 0 0 1 0 ]
alter @vgover[pwl] = [ 0 0 10u 0 10.1u 0.1 ]
tran 50n 200u 0 50n

* average the supply current and the output over the last 20 us, and take the ripple
let iin = 1e3*i(vamm)
meas tran overload_ma avg iin from=180u to=200u
meas tran overload_vout_v avg v(vout) from=180u to=200u
meas tran vpp_v pp v(vout) from=180u to=200u
let overload_ripple_pct = 100*vpp_v/overload_vout_v
print overload_ma overload_vout_v overload_ripple_pct
.endc
.end
