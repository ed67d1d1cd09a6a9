Outpost-Rail dropout and gate swing
.include cells/outpost_rail.spice
.param range=1
.include benches/fixture.inc

* pins follow the swept supply through 1 kOhm
RENX sup en 1k
RRNGX sup rng1 1k
RT3X sup t3x 1k
RT2X 0 t2x 1k
RT1X 0 t1x 1k
RT0X 0 t0x 1k

* 50 mA load: a resistor for the regulated point, sinks for the sweep and the gate test
RLOAD vout load {vnom/50m}
VLOAD load 0 0
* The sweep's sink eases off below 0.1 V, so that stepping towards the operating point
* cannot drive VOUT negative; at the regulated output it draws 50 mA to within 1e-12.
VSWEEP sweep_on 0 0
BSWEEP vout 0 I = 50m*v(sweep_on)*tanh(v(vout)/0.05)
ISINK vout 0 PWL(0 0 1 0)
CL vout cesr 1u
RESR cesr 0 0.1

* join the feedback tap and the amplifier input through 1 kOhm
* The gate test pulls the amplifier input to a source that falls from 0.6 to 0.3 V.
RFB vfbm vfba 1k
VPULL pull 0 0.6
VGPULL gpull 0 0
BPULL vfba pull I = v(gpull)*v(vfba,pull)
XDUT vin 0 vout vref ibias en rng1 t3x t2x t1x t0x vfbm vfba outpost_rail_loop

.control
save v(sup) v(vout) v(xdut.gate) i(vamm)

* regulated output at 3.6 V
alter vsup dc = 3.6
op
set vreg = "$&v(vout)"
echo "vout at 3.6 V $vreg"

* lower the supply until VOUT has fallen 1 %, with exactly 50 mA drawn at every step
alter rload = 1e9
alter vsweep dc = 1
dc vsup 3.6 1.9 -0.005
let drop = v(vout) - 0.99*$vreg
meas dc vin_do when drop=0 fall=1
let dropout_mv = 1000*(vin_do - 0.99*$vreg)

* read the ground current there: the supply current less the sink's
let ignd = 1e6*(i(vamm) - 50m*tanh(v(vout)/0.05))
meas dc ignd_dropout_ua find ignd at=vin_do
print dropout_mv ignd_dropout_ua

* loop driven to its limit at 2.6 V: amplifier input pulled to 0.3 V, 50 mA from a sink
* Ramp into the test condition in a transient rather than solve it, because a cold op
* near dropout or with the amplifier at its rail does not converge at ss_cold.
* The pull (1 Ohm) connects at 0.6 V, near VFB, before its source falls.
alter vsup dc = 3.6
alter vsweep dc = 0
alter rload = 1meg
alter @isink[pwl] = [ 0 0 20u 50m ]
alter @vsup[pwl] = [ 0 3.6 20u 3.6 120u 2.6 ]
alter @vgpull[pwl] = [ 0 0 119u 0 120u 1 ]
alter @vpull[pwl] = [ 0 0.6 120u 0.6 220u 0.3 ]
tran 0.5u 250u
let last = length(v(vout)) - 1
let gate_low_v = v(xdut.gate)[last]
let vout_limit = v(vout)[last]
let vin_limit = v(sup)[last]
echo "vin $&vin_limit vout $&vout_limit with the loop at its limit"
print gate_low_v
.endc
.end
