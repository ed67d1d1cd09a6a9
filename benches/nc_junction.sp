Outpost-Rail lag network node NC above VIN: enable fall and supply fall
.include cells/outpost_rail.spice
.include benches/fixture.inc

* event 0: EN falls at 5 us with the load of {iload}
* event 1: VIN falls from 3.6 to 2.7 V in 1 us at 5 us, pins high at a fixed 2.7 V
* The junction currents are device outputs, so this deck runs on the schematic core only.
.param event=0
VEVENT eventset 0 {event}

VEN en0 0 {vdd}
REN en0 en 1k
RLOAD vout load {vnom/iload}
VLOAD load 0 0
CL vout cesr 1u
RESR cesr 0 {esr}
XDUT vin 0 vout vref ibias en rng t3 t2 t1 t0 vfb vfb outpost_rail_loop

.control
save v(vin) v(vout) v(sup) v(range0) v(xdut.xcore.xmir.nc) v(eventset)
save @n.xdut.xcore.xmir.xmrc.nsg13_hv_pmos[ijs] @n.xdut.xcore.xmir.xmrc.nsg13_hv_pmos[ijd]
save @n.xdut.xcore.xmir.xmncoff.nsg13_hv_pmos[ijs] @n.xdut.xcore.xmir.xmncoff.nsg13_hv_pmos[ijd]
op
let rangehigh = (v(range0) gt 0)*2.7
set rangehigh = "$&rangehigh"
set supply = "$&v(sup)"
if v(eventset) > 0
  alter @vsup[pwl] = [ 0 3.6 5u 3.6 6u 2.7 ]
  alter ven dc = 2.7
  alter vt3 dc = 2.7
  alter vrange dc = $rangehigh
  echo "supply fall at 5 us"
else
  alter @ven[pwl] = [ 0 $supply 5u $supply 5.1u 0 ]
  echo "enable fall at 5 us"
end
tran 1n 30u 0 5n

* peak of NC above VIN, and the static junction current of XMRC and XMNCOFF into the VIN well
let above = v(xdut.xcore.xmir.nc) - v(vin)
let nc_peak_mv = 1e3*vecmax(above)
let ijunction = @n.xdut.xcore.xmir.xmrc.nsg13_hv_pmos[ijs] + @n.xdut.xcore.xmir.xmrc.nsg13_hv_pmos[ijd]
let ijunction = ijunction + @n.xdut.xcore.xmir.xmncoff.nsg13_hv_pmos[ijs] + @n.xdut.xcore.xmir.xmncoff.nsg13_hv_pmos[ijd]
let ij_peak_na = 1e9*vecmax(ijunction)
let charge = integ(ijunction)
let last = length(time) - 1
let q_junction_fc = 1e15*charge[$&last]

* time that NC spends more than 0.3 V above VIN
let high = integ(above gt 0.3)
let nc_high_ns = 1e9*high[$&last]
print nc_peak_mv ij_peak_na q_junction_fc nc_high_ns
.endc
.end
