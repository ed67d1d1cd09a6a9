# Outpost-Rail

Outpost-Rail is a trimmable PMOS low-dropout regulator hard macro on IHP
SG13G2. From a 2.7 to 3.6 V rail it delivers 0.1 to 50 mA at 1.2 V or 1.8 V
(pin RANGE) into a 1 uF off-chip capacitor with 10 to 300 mOhm ESR, over -40
to 125 C, for the core and sensor domains of an automotive microcontroller.
A 4-bit code (T3..T0) trims the output in 0.5 % steps from -4 % to +3.5 %.

Its gate buffer is biased adaptively. A sense PMOS beside the pass device
carries Io/1000, and a mirror stage returns 1.5 x (Isense + 2 uA) as the
pull-up current of a PMOS source follower on the pass gate, so the ground
current is Iq = K_I x Io + Iq,base with K_I of about 1/278 (signoff run of
c592bbd, core extracted). The buffer burns little while the domain sleeps and
pulls the gate down through its own channel when the load steps up. The error
amplifier runs on 4 uA of tail current and 7.5 uA in all, so the whole macro
draws 21.2 uA at 0.1 mA (tt, 1.8 V range); doc/light_load_bias.rst gives the
bias and where each microamp goes.

The loop is compensated by the output capacitor and a lag network on the
error amplifier's output: a 0.94 pF cap_cmim (XCC) in series with a 1u/20u
PMOS at zero Vds (XMRC) whose gate is the mirror stage's diode node, so its
resistance falls as the load rises and the amplifier's mid-band gain falls
with it. No DC current flows in the network, so it adds no offset, and the
amplifier carries no load-dependent current. The amplifier's own DC gain is
290 to 312 from 0.1 to 50 mA (model bench log, tt, 1.2 V range, signoff run
of c592bbd). doc/loop_hand_calculation.rst derives the scheme on the first
release's values (5 pF, 1u/12u), and doc/light_load_bias.rst gives this
revision's.

The static pins EN, RANGE and T3..T0 are regenerated on VIN by three
inverters each, so CMOS levels referred to VIN work (high from 0.7 x VIN, low
up to 0.3 x VIN). With EN low every bias is off, GATE and ea_out sit at VIN,
and an NMOS discharge device holds VOUT at GND.

The datasheet for chip teams that integrate the macro is
[`doc/datasheet.rst`](doc/datasheet.rst), with its curves in `doc/curves/`.
A real-number SystemVerilog model, `model/outpost_rail.sv`, stands in for the
macro in chip-level simulation; its parameters come from block runs at the
same corner, and it is compared with the transistors on the load step. Each
die is trimmed once at 27 C and 3.3 V as
[`doc/production_trim.rst`](doc/production_trim.rst) describes.

Every device is sg13_hv, rppd or cap_cmim. The circuit is hand-written SPICE
in `cells/`; only the divider and the mux are typed out by
`cells/gen_feedback.py`. The core (ldo_core: error amplifier, mirror stage and
buffer) is drawn by `layout/ldo_core.py` from the kit's PCells, and every
bench simulates its extracted netlist; the pass device, divider and mux are
simulated from their schematics.

## Block diagram

```
 VIN ──────────────┬──────────────────────────┬───────────────┐
                   │                          │               │
 VREF 0.6 V ─(-)┌──┴───────┐ ea_out ┌─────────┴─┐ GATE  ┌─────┴──────────┐
                │ ldo_ea   ├───┬───►│ldo_buffer ├──────►│ ldo_pass       │
 VFB ───────(+) │ folded   │   │    │PMOS source│◄──┐   │ MP 5 mm/0.45   ├──┬── VOUT
 IBIAS 1 uA ───►│ cascode  │   │    │follower   │   │   │ MS 5 um/0.45   │  │
 EN ──►regen ──►│ + bias   │   │    └───────────┘   │   │ XMDIS to GND   │  │
                │ + enable │  XCC 0.94 pF           │   └──────┬────┬────┘  │
                └────┬─────┘   │    ┌───────────┐   │ pull-up  │    │OFF    │
                     │         └─NC─┤ldo_mirror ├───┘          │SENSE=Io/1000
                     └─────IBUF────►│ XMRC (PD) │◄─────────────┘            │
   ldo_core = ldo_ea + ldo_mirror + └───────────┘                           │
   ldo_buffer (drawn)                                                       │
              ┌─────────────┐  32 taps  ┌───────────┐                       │
  VFB ◄───────┤ ldo_mux     │◄──────────┤ldo_divider├───────────────────────┤
  RANGE,T3..0►│ regen + NMOS│           │rppd string│  Cff 0.5 pF cap_cmim  │
              │ switch tree │           │+ Cff      │  from VOUT to VFB     │
              └─────────────┘           └───────────┘                       │
                                                         1 uF + ESR, load ──┘
```

## Results

The figures below come from `signoff run signoff/outpost_rail.toml` on the
tree of commit c592bbd (2026-12-25), whose verdict was SIGNOFF PASS. The core
is the extracted layout (C only) and the pass device, divider and mux are
schematics; signoff labels such mixed runs "on the schematic". The
model_agreement row compares the real-number model, with its parameters from
the model bench's block runs at the same corner, against the transistors. The
datasheet, [`doc/datasheet.rst`](doc/datasheet.rst), gives minimum, typical
and maximum for each figure and the curves. The tt column is the worst value
at the typical corner, the next column the worst over the five corners (tt,
ss_cold, ss_hot, ff_cold, ff_hot), and the trim rows hold 12 mismatch samples
at each corner.

| row | limit | tt | worst, every corner | status |
|---|---|---|---|---|
| function_tt, output error at code 8 | at most 1.5 % | 0.73 % | 0.73 % (tt only) | met |
| function, output error at code 8 | at most 3 % | 0.73 % | 0.90 % (ss_hot) | met |
| trim_error, error after trim | at most 1.5 % | 0.59 % | 0.76 % (ss_hot) | met |
| untrimmed_error, error before trim | printed | 2.00 % | 2.25 % (ss_hot) | printed |
| phase_margin | at least 45 deg | 67.0 deg | 63.7 deg (ff_cold, 50 mA) | met |
| undershoot, 1 to 50 mA in 200 ns | at most 120 mV | 15.3 mV | 21.1 mV (ss_hot) | met |
| settling after the step, to 1 % | at most 10 us | 0 us | 0 us | met; VOUT never leaves the 1 % band |
| dropout at 50 mA, 1.8 V | at most 800 mV | 438 mV | 594 mV (ss_cold) | met |
| gate_low at 2.6 V, 50 mA | at most 1.3 V | judged at ss_cold only | 1.04 V (ss_cold) | met |
| psrr at 1 kHz, 1 mA | at least 50 dB | 65.2 dB | 61.9 dB (ff_hot) | met |
| ground_current at 100 uA | at most 40 uA | 21.2 uA | tt only | met |
| ground_current_stretch | at most 25 uA | 21.2 uA | tt only | met (stretch) |
| startup to 1 % | at most 200 us | 4.6 us | 13.2 us (ss_hot) | met |
| startup_fast | at most 50 us | 4.6 us | 13.2 us | met (stretch) |
| startup_overshoot | at most 3 % | 0.18 % | 1.55 % (ff_cold) | met (stretch) |
| model_agreement, the model's undershoot against the transistors' (1 to 50 mA, 300 mOhm) | at most 15 % | 0.67 % | 2.66 % (ss_hot, 1.8 V range) | met |
| core_area | printed | 10,838 um2 | | printed (stretch) |
| ground_current_corners (project), 0.1 mA | at most 40 uA | 21.2 uA | 22.1 uA (ff_hot) | met |
| wake_undershoot (project), 0.1 to 50 mA in 200 ns | at most 120 mV | 16.7 mV | 23.1 mV (ss_hot) | met |
| wake_settling (project), to 1 % of the 50 mA output | at most 10 us | 0 us | 0 us | met |
| sleep_overshoot (project), 50 to 0.1 mA in 200 ns | at most 60 mV | 17.5 mV | 25.2 mV (ss_hot) | met |
| sleep_settling (project), back within 1 % | printed | 33.5 us | 102 us (ss_hot) | printed |
| release_overshoot (project), 50 to 1 mA, 10 mOhm | at most 20 mV, aim | 17.7 mV | 25.5 mV (ss_hot) | missed (stretch, signoff/pending) |
| noise_total (project), 10 Hz to 100 kHz, 1 mA | printed | 93.9 / 137.8 uVrms | tt only | printed |
| noise_density (project), 1 kHz, 1 mA | printed | 826 / 1237 nV/rtHz | tt only | printed |
| phase_margin_mismatch (project), 12 samples, 1 to 20 mA | at least 45 deg | 67.2 deg | tt only | met |
| phase_margin_lag_open (project), NC held 1 V below VIN, 5 and 50 mA | at least 45 deg | 61.0 deg | 57.2 deg (ff_cold, 5 mA) | met |
| pin_levels (project), pins at 0.7 and 0.3 x VIN | at most 3 % | 0.73 % | 0.90 % (ss_hot) | met |
| pin_shift (project), change from rail-level pins | at most 0.05 % | 0.0002 % | 0.0004 % | met |
| shutdown (project), VOUT with EN low, no load | at most 50 mV | 0.008 mV | 5.2 mV (ff_hot) | met |
| trim_codes (project), every code against its step | at most 0.25 % | 0.12 % | tt only | met |
| startup_end (project), start-up run's end against the enabled operating point | at most 1 % | 0.0002 % | 0.0004 % | met |
| tap_ratio (project), divider and mux | at most 0.05 % | 0.002 % | 0.016 % | met |
| ground_slope (project), K_I from the model bench's block runs | 2800 to 4400 ppm | 3582 to 3633 ppm | tt only | met |

Two figures are given as 1.2 V / 1.8 V range. The core's own configuration,
`signoff/ldo_core.toml`, passed on the same tree with SIGNOFF PASS: DRC, LVS,
C extraction, the row core_gain (DC gain from VFB to GATE, at least 48 dB;
48.6 to 50.3 dB at tt, ss_cold and ff_hot), the area, and its planted layout
fault.

The iq bench also prints the ground current against load at tt: 20.5, 24.5,
59.0 and 198.5 uA at 0.1, 1, 10 and 50 mA in the 1.2 V range, which gives
K_I = 1/280 and Iq,base = 20.1 uA (21.2, 25.4, 60.6, 201.8 uA and 1/276 in
the 1.8 V range). These include the 1 uA of IBIAS and the current of its
20 MOhm, which the benches feed from VIN behind the ammeter. At the dropout
bench's 1 % point (50 mA, 1.8 V range) the ground current is 201 to 239 uA
over the corners. With EN low the supply current is 1.17 uA at tt and
1.80 uA at ff_hot, the 1 uA of IBIAS included. Enabling the output draws a
peak of 605 mA from VIN into the 1 uF at tt and 3.3 V, and 989 mA at ff_cold
and 3.6 V (startup bench), because the macro has no soft start or current
limit. An output short at 3.6 V draws 927 mA at ff_cold (curve_short of
`make curves`).

## Set-up and commands

The project needs `signoff`, the sign-off command installed on the machine
(`signoff help` is its manual), ngspice 45 with the IHP SG13G2 kit under
`$PDK_ROOT`, Python 3 with pytest and NumPy, `make`, `patch`, `git`, Icarus
Verilog (`iverilog -g2012`) and Verilator for the model, and matplotlib for
`make curves` only. Only a last
line of `SIGNOFF PASS` from `signoff run` means signed off; `SIGNOFF OPEN`
means that everything that failed is listed in `signoff/pending`.

On a fresh machine:

| command | what it does |
|---|---|
| `make` | regenerates the divider and mux netlists and draws the core into `build/gds/ldo_core.gds` |
| `make results` | runs every bench at the typical corner and prints the results table |
| `make layout-png` | redraws `layout/ldo_core.png` |
| `make mismatch-corners` | the phase margin over 12 mismatch samples at ss_cold and ff_cold, outside CI (figures in `doc/crossings.rst`) |
| `make crossings` | the block benches at the crossing corners, outside CI (figures in `doc/crossings.rst`) |
| `make model` | lints `model/outpost_rail.sv` with Verilator and runs its self-checking testbench in Icarus; part of `make ci` |
| `make curves` | reruns the datasheet's curve benches (`doc/curves/curves.toml`, the core extracted except for the branch-current split, which reads the schematic's devices) and the model bench at tt, then draws `doc/curves/*.png` and `doc/curves/figures.csv`, outside CI (7 min 1 s on 3 cores for the circuit of c592bbd) |
| `.ci/run` | installs what the checks use, then `make ci`: regenerates the divider and mux netlists and compares them, runs the unit tests, runs `make model`, draws the core, prints `signoff/pending`, and runs `signoff run` on `signoff/ldo_core.toml` and `signoff/outpost_rail.toml` whole |

The measured wall time of `.ci/run` on a clean clone on an 8-core machine is
12 min 25 s and 85 CPU-minutes (5033 s user, 83 s system) for commit
1e2be44 (2026-12-25, `env -u HOME CI=true bash .ci/run` on a clean clone;
spec check 634 s, planted faults 60 s), with figures identical to the signoff
run of c592bbd. The slower machines of this workplace take about twice the
wall time for the same CPU time. The new rows of this revision are short
runs: wake_sleep (30 runs), the loop bench with NC held
(20 runs), noise (2) and the iq bench at every corner (8 more). The lock check
compared 2 of 2 locked files and passed, and `signoff/ldo_core.toml` ended
with `SIGNOFF PASS ldo_core: 6 passed; not applicable: lef, rebuilt, goals`.

The release run, `signoff run signoff/outpost_rail.toml --release` in the
working tree of commit 72599ae (2026-12-25, 11 min 9 s, spec check 621 s,
planted faults 47 s, figures identical to the signoff run of c592bbd), ended
with the line

    SIGNOFF PASS outpost_rail: 3 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals

Nothing of the specification is open. `signoff/pending` holds one project
row, the missed 20 mV aim of the stretch row release_overshoot, which gates
nothing.

## Ports

| cell | ports |
|---|---|
| outpost_rail | VIN GND VOUT VREF IBIAS EN RANGE T3 T2 T1 T0 |
| ldo_core | VIN GND VREF VFB IBIAS EN GATE SENSE OFF |
| ldo_ea | VIN GND INN INP OUT IBIAS EN IBUF ENR ENB |
| ldo_mirror | VIN GND SENSE IBUF GATE COMP ENR |
| ldo_buffer | VIN GND IN GATE EN |
| ldo_pass | VIN GND GATE VOUT SENSE OFF |
| ldo_divider | VOUT GND VFB_C A0..A15 B0..B15 |
| ldo_mux | VIN GND VFB RANGE T3 T2 T1 T0 A0..A15 B0..B15 |

The static pins take CMOS levels referred to VIN:

| pin | low | high | meaning |
|---|---|---|---|
| EN | 0 to 0.3 x VIN | 0.7 x VIN to VIN | high enables the regulator |
| RANGE | 0 to 0.3 x VIN | 0.7 x VIN to VIN | high selects 1.8 V |
| T3..T0 | 0 to 0.3 x VIN | 0.7 x VIN to VIN | trim code; 8 is 0 %, 0 is -4 %, 15 is +3.5 % |

A pin between the rails draws a crowbar current of about 0.1 uA in its
first inverter (0.7 uA for all six at tt in the same CI run). EN low turns every bias off, holds
GATE and ea_out at VIN and pulls VOUT to GND through XMDIS.

ldo_ea's ENR and ENB are its regenerated enable and its complement; ENR
drives the buffer's off-switch and the lag network's, and ENB leaves ldo_core
as OFF for the discharge device in ldo_pass. IBUF flows from the amplifier
into the mirror stage, where it also biases the clamp of the sensed current.
COMP is ea_out, where the mirror stage's lag network hangs. The top file also
holds `outpost_rail_loop`, the same regulator with the feedback node brought
out twice, so that the loop bench can break the loop at VFB; `outpost_rail`
joins the two ends.

## Layout

![ldo_core layout, generated by layout/ldo_core.py](layout/ldo_core.png)

The core measures 85.95 x 126.10 um (10,838 um2) and holds 697 fF of
extracted wiring, 25 fF of it on ea_out and 21 fF on NC (`signoff extract` of
commit c592bbd). Six rows of PCells sit above the 0.94 pF capacitor, each with a
substrate or well tie strip along its length, and every gate and diffusion
runs on Metal2 tracks to a column of Metal3 buses on the right. The input pair
is common-centroid with dummies, and the folding sinks, load mirror, sense
mirror with its degeneration, and pull-up mirror are interdigitated with
dummies. The planted fault `tests/faults/core_pair_crossed.patch` crosses the
input pair's drains in the script, and LVS catches it.

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | one subcircuit a file; `gen_feedback.py` writes `ldo_divider.spice` and `ldo_mux.spice` |
| `benches/` | ngspice decks, one a bench, sharing `fixture.inc` |
| `trim/` | production code selection (`select_code.py`) and the trim bench |
| `model/` | the real-number model, its parameter extraction and load-step bench (`extract.py`, `tb_step.sv`), and its self-checking testbench |
| `layout/` | `ldo_core.py`, which draws the core, and its picture |
| `signoff/` | the configurations of the regulator and the core, the locked limits and the list of open items |
| `tests/` | unit tests, their cases, and planted faults (`tests/faults/`) |
| `doc/` | datasheet, production trim procedure, design review table, light-load bias, loop calculation, design failure notes, crossing-corner and mismatch records; `doc/curves/` holds the curve configuration, the plot script and its PNGs |
| `review/` | the crossing-corner configuration |

The packages the project uses are all installed by name from the machine's
registries; none was replaced by another.
