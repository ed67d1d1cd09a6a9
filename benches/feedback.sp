Feedback divider and trim mux

* convergence aid
* Shunt every node with 10 Tohm, because ops after a select change otherwise fall into gmin
* and source stepping on the rppd string at ss_cold. It lowers the measured ratio by about 0.005 %.
.option rshunt=1e13

* supplies
VIN vin 0 {vdd}
VOUT vout 0 1.2

* select pins through 1 kohm
VRANGE range_drive 0 0
RRANGE range_drive range 1k
VT3 t3_drive 0 0
RT3 t3_drive t3 1k
VT2 t2_drive 0 0
RT2 t2_drive t2 1k
VT1 t1_drive 0 0
RT1 t1_drive t1 1k
VT0 t0_drive 0 0
RT0 t0_drive t0 1k

* divider and mux, Cff side tied to VFB
XDIV vout 0 vfb a0 a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 a11 a12 a13 a14 a15
+ b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15 ldo_divider
XMUX vin 0 vfb range t3 t2 t1 t0 a0 a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 a11 a12 a13 a14 a15
+ b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15 ldo_mux

.control
* read the supply for the select levels
* Shell variables carry the results, because every op opens a new plot and hides earlier vectors.
op
set supply = "$&v(vin)"
set worst = 0
set divider_ua = 0

* sweep both ranges and all codes
foreach range 0 1
  if $range = 0
    set vnom = 1.2
    alter vrange dc = 0
  else
    set vnom = 1.8
    alter vrange dc = $supply
  end
  alter vout dc = $vnom

  foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let level = ($code % 2) * $supply
    alter vt0 dc = $&level
    let level = (floor($code / 2) % 2) * $supply
    alter vt1 dc = $&level
    let level = (floor($code / 4) % 2) * $supply
    alter vt2 dc = $&level
    let level = floor($code / 8) * $supply
    alter vt3 dc = $&level
    op

    * compare VFB with the tap that the code programs
    let tap = floor(0.6 / $vnom * 1200 / (1 + 0.005 * ($code - 8)) + 0.5)
    let ratio = v(vfb) / v(vout)
    let error = 100 * (ratio * 1200 / tap - 1)
    let trim = 100 * (0.6 / ratio / ($vnom * (1 + 0.005 * ($code - 8))) - 1)
    let magnitude = abs(error)
    if magnitude > $worst
      set worst = "$&magnitude"
    end
    if $range = 1
      if $code = 8
        let current = -i(vout) * 1e6
        set divider_ua = "$&current"
      end
    end
    echo "range $range code $code tap $&tap vfb $&v(vfb) error_pct $&error trim_pct $&trim"
  end
end

* report the worst case
let code_err_pct = $worst
let divider_ua = $divider_ua
print code_err_pct
print divider_ua
.endc
.end
