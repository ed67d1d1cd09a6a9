# Outpost-Rail

Outpost-Rail is a trimmable PMOS low-dropout regulator hard macro on IHP
SG13G2. From a 2.7 to 3.6 V rail it delivers 0.1 to 50 mA at 1.2 V or 1.8 V
(pin RANGE) into a 1 uF off-chip capacitor with 10 to 300 mOhm ESR, over -40
to 125 C, for the core and sensor domains of an automotive microcontroller.
A 4-bit code (T3..T0) trims the output in 0.5 % steps from -4 % to +3.5 %.

Its gate buffer is biased adaptively. A sense PMOS beside the pass device
carries Io/1000, and a mirror stage returns 1.5 x (Isense + 2 uA) as the
pull-up current of a PMOS source follower on the pass gate, so the ground
current is Iq = K_I x Io + Iq,base with K_I of about 1/254. The buffer burns
little while the domain sleeps and pulls the gate down through its own channel
when the load steps up. A share of the same current (0.15 x, plus 1 uA) also
lowers the error amplifier's output resistance, so the amplifier's gain falls
and its pole rises as the crossover moves up with the load.

Every device is sg13_hv, rppd or cap_cmim. The circuit is hand-written SPICE
in `cells/`; only the divider and the mux are typed out by
`cells/gen_feedback.py`. Nothing in this release is drawn yet.

## Block diagram

```
 VIN ──────────────┬──────────────────────────┬───────────────┐
                   │                          │               │
 VREF 0.6 V ─(-)┌──┴───────┐ ea_out ┌─────────┴─┐ GATE  ┌─────┴──────────┐
                │ ldo_ea   ├───────►│ldo_buffer ├──────►│ ldo_pass       │
 VFB ───────(+) │ folded   │        │PMOS source│◄──┐   │ MP 5 mm/0.45   ├──┬── VOUT
 IBIAS 1 uA ───►│ cascode  │        │follower   │   │   │ MS 5 um/0.45   │  │
 EN ───────────►│ + bias   │        └───────────┘   │   └──────┬─────────┘  │
                │ + enable │◄─IADP─┐┌───────────┐   │ pull-up  │ SENSE      │
                └────┬─────┘       └┤ldo_mirror ├───┘          │ = Io/1000  │
                     └─────IBUF────►│           │◄─────────────┘            │
   ldo_core = ldo_ea + ldo_mirror + └───────────┘                           │
   ldo_buffer                                                               │
              ┌─────────────┐  32 taps  ┌───────────┐                       │
  VFB ◄───────┤ ldo_mux     │◄──────────┤ldo_divider├───────────────────────┤
  RANGE,T3..0►│ 5-level NMOS│           │rppd string│  Cff 0.5 pF cap_cmim  │
              │ switch tree │           │+ Cff      │  from VOUT to VFB     │
              └─────────────┘           └───────────┘                       │
                                                         1 uF + ESR, load ──┘
```

## Results

The figures below come from the CI run of commit d506abc on a clean clone
(`signoff run signoff/outpost_rail.toml` inside `.ci/run`, 2026-12-25). All
are from the schematic with estimated wire loads; nothing is extracted yet.
The tt column is the worst value at the typical corner, the next column the
worst over the five corners (tt, ss_cold, ss_hot, ff_cold, ff_hot), and the
trim rows hold 12 mismatch samples at each corner.

| row | limit | tt (schematic) | worst, every corner (schematic) | status |
|---|---|---|---|---|
| function_tt, output error at code 8 | at most 1.5 % | 0.84 % | 0.84 % (tt only) | met |
| function, output error at code 8 | at most 3 % | 0.84 % | 1.03 % | met |
| trim_error, error after trim | at most 1.5 % | 1.01 % | 1.15 % | met |
| untrimmed_error, error before trim | printed | 1.98 % | 2.13 % | printed |
| phase_margin | at least 45 deg | 55.6 deg | 55.0 deg | met |
| undershoot, 1 to 50 mA in 200 ns | at most 120 mV | 12.1 mV | 16.2 mV | met |
| settling after the step, to 1 % | at most 10 us | 0 us | 0 us | met; VOUT never leaves the 1 % band |
| dropout at 50 mA, 1.8 V | at most 800 mV | 577 mV | 745 mV | met |
| gate_low at 2.6 V, 50 mA | at most 1.3 V | 1.07 V (printed, judged at ss_cold only) | 1.14 V (ss_cold) | met |
| psrr at 1 kHz, 1 mA | at least 50 dB | 67.9 dB | 66.8 dB | met |
| ground_current at 100 uA | at most 40 uA | 36.4 uA | tt only | met |
| ground_current_stretch | at most 25 uA | 36.4 uA | tt only | missed (stretch) |
| startup to 1 % | at most 200 us | 4.6 us | 15.1 us | met |
| startup_fast | at most 50 us | 4.6 us | 15.1 us | met (stretch) |
| startup_overshoot | at most 3 % | 0 % | 0.0003 % | met (stretch) |
| model_agreement | at most 15 % | no model yet | | open, in `signoff/pending` |
| core_area | printed | not drawn yet | | not measured (stretch) |
| trim_codes (project), every code against its step | at most 0.25 % | 0.12 % | tt only | met |
| startup_end (project), start-up run's end against the enabled operating point | at most 1 % | 0.0002 % | 0.0004 % | met |
| tap_ratio (project), divider and mux | at most 0.05 % | 0.002 % | 0.016 % | met |

The iq bench also prints the ground current against load at tt: 35.7, 40.3,
78.7 and 229.7 uA at 0.1, 1, 10 and 50 mA in the 1.2 V range, which gives
K_I = 1/257 and Iq,base = 35.3 uA (36.4, 41.2, 80.4, 233.2 uA and 1/254 in
the 1.8 V range).

## Set-up and commands

The project needs `signoff`, the sign-off command installed on the machine
(`signoff help` is its manual), ngspice 45 with the IHP SG13G2 kit under
`$PDK_ROOT`, Python 3 with pytest, `make`, `patch` and `git`. Only a last
line of `SIGNOFF PASS` from `signoff run` means signed off; `SIGNOFF OPEN`
means that everything that failed is listed in `signoff/pending`.

On a fresh machine:

| command | what it does |
|---|---|
| `make results` | runs every bench at the typical corner and prints the results table |
| `.ci/run` | installs what the checks use, then `make ci`: regenerates the divider and mux netlists and compares them, runs the unit tests, prints `signoff/pending` and runs `signoff run signoff/outpost_rail.toml` whole |

The measured wall time of `.ci/run` on a clean clone on an 8-core machine is
56 min 9 s (commit d506abc, 2026-12-25), of which the spec check of
`signoff run` took 3354 s, mostly for the 60 trim samples (118 to 636 s
each, eight at a time). The run's lock check compared 2 of 2 locked files
and passed.
The verdict is SIGNOFF OPEN: every binding row is met except model_agreement,
whose model is not built yet and which stands in `signoff/pending` with the
other parts not built yet.

## Ports

| cell | ports |
|---|---|
| outpost_rail | VIN GND VOUT VREF IBIAS EN RANGE T3 T2 T1 T0 |
| ldo_core | VIN GND VREF VFB IBIAS EN GATE SENSE |
| ldo_ea | VIN GND INN INP OUT IBIAS EN IBUF IADP |
| ldo_mirror | VIN GND SENSE IBUF GATE IADP |
| ldo_buffer | VIN GND IN GATE EN |
| ldo_pass | VIN GATE VOUT SENSE |
| ldo_divider | VOUT GND VFB_C A0..A15 B0..B15 |
| ldo_mux | VIN GND VFB RANGE T3 T2 T1 T0 A0..A15 B0..B15 |

RANGE high selects 1.8 V. Code 8 is 0 %, code 0 is -4 % and code 15 is
+3.5 %. EN low turns every bias off, holds GATE and ea_out at VIN and leaves
VOUT undriven. Static pins sit at 0 or VIN.

Two ports differ from the plan. `ldo_ea` and `ldo_mirror` share IADP, the
load-proportional current that sets the amplifier's output resistance,
because a fixed-gain amplifier could not hold 45 deg of phase margin (see
`doc/design_failures.rst`). IBUF flows from the amplifier into the mirror
stage, where it also biases the clamp of the sensed current. The top file
also holds `outpost_rail_loop`, the same regulator with the feedback node
brought out twice, so that the loop bench can break the loop at VFB;
`outpost_rail` joins the two ends.

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | one subcircuit a file; `gen_feedback.py` writes `ldo_divider.spice` and `ldo_mux.spice` |
| `benches/` | ngspice decks, one a bench, sharing `fixture.inc` |
| `trim/` | production code selection (`select_code.py`) and the trim bench |
| `signoff/` | the configuration, the locked limits and the list of open items |
| `tests/` | unit tests, their cases, and planted faults (`tests/faults/`) |
| `doc/` | design review table, loop calculation, design failure notes |

The packages the project uses are all installed by name from the machine's
registries; none was replaced by another.
