Outpost-Rail core gain: VFB to GATE with the pass gate and sense loads

* supply, reference, bias and enable
VSUP vin 0 {vdd}
VREF vref 0 0.6
IBIAS vin ibias 1u
VEN en 0 {vdd}

* pass gate capacitance and the sense current of the load iload (Io/1000)
CGATE gate vin 7p
ISENSE vin sense {iload/1000}

* GATE returns to VFB inverted through LFB, which holds the operating point with GATE near
* VIN - 1 V; far below the sweep's 1 Hz, LFB opens and CFB drives VFB from the AC source
BFB fb 0 V = {vdd} - 0.4 - v(gate)
LFB fb vfb 1g
CFB vfb ac 1
VAC ac 0 dc 0 ac 1

* the limit's sense current of the same load, its drain held at VOUT; the lockout reads good
ILSENSE vin lsense {iload/5000}
VOUT vout 0 1.2
XDUT vin 0 vref vfb ibias en gate sense off vout lsense vin ldo_core

.control
save v(gate) v(vfb)
op
let gate_op_v = v(gate)
let offset_mv = 1000*(v(vfb) - 0.6)
print gate_op_v offset_mv

ac dec 20 1 100meg
let gain = db(v(gate))
meas ac gain_db find gain at=10
meas ac ugf_hz when gain=0 fall=1
let ugf_mhz = ugf_hz/1e6
print ugf_mhz
.endc
.end
