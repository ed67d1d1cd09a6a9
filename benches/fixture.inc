* Outpost-Rail bench fixture

* nominal output, readable from .control
.param vnom={0.6*(2+range)}
VNOM nom 0 {vnom}

* supply and ammeter into the VIN pin
VSUP sup 0 {vdd}
VAMM sup vin 0

* reference and bias through their source impedance
* The bias source hangs on VIN behind the ammeter, so its current counts as ground current.
VREF0 vref0 0 0.6
RREF vref0 vref 10k
IBIAS vin ibias 1u
RBIAS vin ibias 20meg

* range and trim pins through 1 kOhm, code 8
VRANGE range0 0 {range*vdd}
RRANGE range0 rng 1k
VT3 t30 0 {vdd}
RT3 t30 t3 1k
VT2 t20 0 0
RT2 t20 t2 1k
VT1 t10 0 0
RT1 t10 t1 1k
VT0 t00 0 0
RT0 t00 t0 1k
