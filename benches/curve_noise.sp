Outpost-Rail output noise density
.include cells/outpost_rail.spice
.include benches/fixture.inc

* KLU refuses .noise; name the solver so that a changed default cannot void the run
.options sparse

VEN en0 0 {vdd}
REN en0 en 1k
RLOAD vout load {vnom/1m}
VLOAD load 0 0
CL vout cesr 1u
RESR cesr 0 0.1
XDUT vin 0 vout vref ibias en rng t3 t2 t1 t0 outpost_rail

* lone rppd beside the regulator, to show that the kit's resistor makes thermal noise
ICHK 0 rchk DC 1u AC 1
XRCHK rchk 0 0 rppd w=1u l=50u b=0

.control
alter vsup acmag = 1
op
let vnom_v = v(nom)
let vdd_v = v(sup)
let iload_ma = 1e3*i(vload)
let rchk_ohm = v(rchk)/1u
set vnom = $&vnom_v
set vdd = $&vdd_v
set iload = $&iload_ma
set rchk = $&rchk_ohm

* compare the lone rppd with 4kTR at 1 kHz and 27 C, the typical corner's temperature
* A noise run at one frequency leaves no spectrum to index, so this one has two points.
noise v(rchk) ichk dec 1 1k 10k
setplot noise1
let rppd_nv = 1e9*onoise_spectrum[0]
let thermal_nv = 1e9*sqrt(4*1.380649e-23*(273.15 + 27)*$rchk)
let rppd_noise_ratio = rppd_nv/thermal_nv
set rppd_ratio = $&rppd_noise_ratio

* output noise, 10 Hz to 100 kHz, integrated over the band
noise v(vout) vsup dec 20 10 100k
setplot noise4
let noise_uvrms = 1e6*onoise_total
set noise_total = $&noise_uvrms
setplot noise3
let nv_per_rthz = 1e9*onoise_spectrum
set wr_singlescale
set wr_vecnames
wrdata noise.dat nv_per_rthz

* every device's share at the decades, for the split by block
noise v(vout) vsup dec 1 10 100k 1
setplot noise5
set filetype = ascii
write noise_devices.raw all

let vnom_v = $vnom
let vdd_v = $vdd
let iload_ma = $iload
let noise_uvrms = $noise_total
let rppd_noise_ratio = $rppd_ratio
print vnom_v vdd_v iload_ma noise_uvrms rppd_noise_ratio
print vnom_v vdd_v iload_ma noise_uvrms rppd_noise_ratio > figures.txt
.endc
.end
