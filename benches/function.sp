Outpost-Rail function: output at trim code 8
.include cells/outpost_rail.spice
.include benches/fixture.inc

VEN en0 0 {vdd}
REN en0 en 1k
RLOAD vout load {vnom/iload}
VLOAD load 0 0
CL vout cesr 1u
RESR cesr 0 0.1
XDUT vin 0 vout vref ibias en rng t3 t2 t1 t0 outpost_rail

.control
save v(nom) v(vout) v(xdut.xreg.gate) v(xdut.xreg.xcore.eaout) i(vamm) i(vload)
op
echo "vout $&v(vout) gate $&v(xdut.xreg.gate) eaout $&v(xdut.xreg.xcore.eaout)"
let vout_err_pct = 100*abs(v(vout)/v(nom) - 1)
let ignd_op_ua = 1e6*(i(vamm) - i(vload))
print vout_err_pct ignd_op_ua
.endc
.end
