Outpost-Rail output noise at 1 mA
.include cells/outpost_rail.spice
.include benches/fixture.inc

* KLU refuses .noise; name the solver so that a changed default cannot void the run
.options sparse

VEN en0 0 {vdd}
REN en0 en 1k
RLOAD vout load {vnom/iload}
VLOAD load 0 0
CL vout cesr 1u
RESR cesr 0 0.1
XDUT vin 0 vout vref ibias en rng t3 t2 t1 t0 outpost_rail

.control
alter vsup acmag = 1
op

* integrate the output noise over 10 Hz to 100 kHz
noise v(vout) vsup dec 20 10 100k
setplot
let noise_uvrms = 1e6*onoise_total
set total = $&noise_uvrms

* read the density at 1 kHz, a point of the 20-a-decade grid
setplot previous
let at1k = abs(frequency/1k - 1) lt 1e-6
let noise_1k_nv = 1e9*mean(real(onoise_spectrum)*at1k)/mean(at1k)
let noise_uvrms = $total
print noise_uvrms noise_1k_nv
.endc
.end
