Outpost-Rail trim codes: every code in both ranges
.include cells/outpost_rail.spice
.param range=0
.include benches/fixture.inc

VEN en0 0 {vdd}
REN en0 en 1k
RLOAD vout load 240
VLOAD load 0 0
CL vout cesr 1u
RESR cesr 0 0.1
XDUT vin 0 vout vref ibias en rng t3 t2 t1 t0 outpost_rail

.control
save v(vout) v(sup)
op
set supply = "$&v(sup)"
set worst = 0

* sweep both ranges at 5 mA, code 8 first as the reference
foreach rng 0 1
  if $rng = 0
    alter vrange dc = 0
    alter rload = 240
  else
    alter vrange dc = $supply
    alter rload = 360
  end
  set center = 0
  foreach code 8 0 1 2 3 4 5 6 7 9 10 11 12 13 14 15
    let level = ($code % 2) * $supply
    alter vt0 dc = $&level
    let level = (floor($code / 2) % 2) * $supply
    alter vt1 dc = $&level
    let level = (floor($code / 4) % 2) * $supply
    alter vt2 dc = $&level
    let level = floor($code / 8) * $supply
    alter vt3 dc = $&level
    op
    if $code = 8
      set center = "$&v(vout)"
    end

    * step against code 8, which removes the offset that trim corrects
    let step = 100*(v(vout)/$center - (1 + 0.005*($code - 8)))
    let magnitude = abs(step)
    if magnitude > $worst
      set worst = "$&magnitude"
    end
    echo "range $rng code $code vout $&v(vout) step error $&step %"
  end
end
let code_err_pct = $worst
print code_err_pct
.endc
.end
