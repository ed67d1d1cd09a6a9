#!/usr/bin/env python3
"""Model parameter extraction and the model's load-step comparison."""

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "cells" / "outpost_rail.spice"
FIXTURE = ROOT / "benches" / "fixture.inc"
MODEL = ROOT / "model" / "outpost_rail.sv"
STEP_BENCH = ROOT / "model" / "tb_step.sv"
EVENTS_BENCH = ROOT / "model" / "tb_events.sv"

ENVIRONMENT = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP", "SIGNOFF_VDD", "SIGNOFF_RANGE")

# operating points of the in-circuit runs, in A of load
LOADS = (1e-4, 1e-3, 5e-3, 2e-2, 5e-2)

# the load step of benches/loadstep.sp, with the 300 mOhm of the model_agreement row
STEP_START = 5e-6
STEP_EDGE = 200e-9
STEP_BASE = 1e-3
STEP_SIZE = 49e-3
STEP_ESR = 0.3
STEP_END = 20e-6

# the model settles from power-up at the base load before the step. Power-up leaves NC about 1 V
# below VIN, and XMRC, saturated, returns it at about 8 mV/us at 1 mA (tt), so the settling is
# long (about 300 us at ss_cold); tb_step.sv fails if NC has not reached VIN.
MODEL_SETTLE = 600e-6

# XMRC's Vsd with NC held below VIN: in its linear region, and saturated as on the load step
LAG_SMALL = 0.01
LAG_LARGE = 0.6

# the output forced from 80 to 10 % of its nominal value, where the limit holds the pass current
LIMIT_SPAN = (0.8, 0.1)

# SS held from 0.3 V below VREF to 0.3 V above it, across the input pair's handover
HANDOVER_SPAN = 0.3

# the soft-start ramp is fitted from 0.1 to 0.7 V, below the clamp's knee; it reaches the clamp
# within the run at every corner
RAMP_SPAN = (0.1, 0.7)
RAMP_STOP = 250e-6

# VOUT above VIN for the pass device's reverse conduction
REVERSE_RISE = 1.0

# enable and short, on the model and the transistors at the corner's supply: EN rises at
# EVENT_EDGE into EVENT_LOAD (a resistor), and 0.1 Ohm is ramped onto the output over 100 ns from
# SHORT_START. Inrush is the peak supply current before the short, the short current the mean
# supply current over its last 10 us, as in benches/short.sp.
EVENT_EDGE = 5e-6
EVENT_RISE = 100e-9
EVENT_LOAD = 5e-2
EVENT_ESR = 0.01
SHORT_START = 120e-6
SHORT_RAMP = 100e-9
SHORT_END = 150e-6
SHORT_OHM = 0.1
SHORT_AVERAGE = 10e-6

VREF = 0.6
BOLTZMANN_Q = 8.617333e-5

FAILED = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|no such vector|"
                    r"unable to open|interrupted due to error|singular matrix", re.I | re.M)


class ExtractionError(RuntimeError):
    pass


# ---------------------------------------------------------------- decks

DECK_HEAD = """\
.include "{header}"
.include "{netlist}"
.include "{top}"
.param range={range}
.param esr={esr}
.include "{fixture}"
VEN en0 0 {{vdd}}
REN en0 en 1k
"""

BLOCKS_DECK = DECK_HEAD + """\
RLOAD vout 0 {rload}
CL vout cesr 1u
RESR cesr 0 {{esr}}
VPRB x y 0 AC 1
XDUT vin 0 vout vref ibias en rng t3 t2 t1 t0 x y outpost_rail_loop
.control
save x y v(vout) v(xdut.gate) v(xdut.xcore.eaout) v({pd}) v({nc}) i(vamm) v({pbias}) v(ibias)
{points}
.endc
.end
"""

BLOCKS_POINT = """\
alter rload = {rload}
op
print v(vout) v(xdut.gate) v(xdut.xcore.eaout) v({pd}) v(y) i(vamm) v({pbias}) v(ibias)
ac dec 10 100 10meg
wrdata blocks_ac_{index}.txt v(y) v(xdut.xcore.eaout) v(xdut.gate) v({nc}) v({pd})
"""

# the lag channel XMRC at each operating point, NC held below VIN by a source: XCC blocks its DC, so
# the regulator's operating point and XMRC's gate PD stay as they were
LAG_DECK = DECK_HEAD + """\
RLOAD vout 0 {rload}
CL vout cesr 1u
RESR cesr 0 {{esr}}
VPRB x y 0
VNC vin {nc} DC {small}
XDUT vin 0 vout vref ibias en rng t3 t2 t1 t0 x y outpost_rail_loop
.control
{points}
.endc
.end
"""

LAG_POINT = """\
alter rload = {rload}
alter vnc dc = {small}
op
print v({pd}) i(vnc)
alter vnc dc = {large}
op
print v({pd}) i(vnc)
"""

# the amplifier's output against its input down to the output's floor, loop open, the divider side
# left to the divider; the limit's sense node is held at GND, so that XMCG passes nothing and the
# limit leaves ea_out to the amplifier
FLOOR_DECK = DECK_HEAD + """\
RLOAD vout 0 {rload}
CL vout cesr 1u
RESR cesr 0 {{esr}}
VFLOOR y 0 {vref}
VLSENSE xdut.lsense 0 0
XDUT vin 0 vout vref ibias en rng t3 t2 t1 t0 x y outpost_rail_loop
.control
save y v(xdut.xcore.eaout) v(xdut.gate)
dc vfloor {vref} {low} -0.5m
wrdata floor.txt v(xdut.xcore.eaout) v(xdut.gate)
.endc
.end
"""

PASS_DECK = """\
.include "{header}"
.include "{netlist}"
VIN vin 0 {{vdd}}
VGATE gate 0 {vgate}
VOUT vout 0 {vout}
VSENSE sense 0 {vsense}
VOFF off 0 0
VLSENSE lsense 0 {vsense}
XP vin 0 gate vout sense off lsense ldo_pass
.control
save i(vout) i(vsense)
dc vgate {gate_low} {gate_high} 10m
let ipass = i(vout)
let isense = i(vsense)
wrdata pass_gate.txt ipass isense
dc vout 0 {vout} 10m
let idrain = i(vout)
wrdata pass_drain.txt idrain
alter vgate dc = {vdd}
dc vout {vdd} {reverse_high} 5m
let ireverse = -i(vout)
wrdata pass_reverse_off.txt ireverse
alter vgate dc = 0
dc vout {vdd} {reverse_high} 5m
let ireverse = -i(vout)
wrdata pass_reverse_on.txt ireverse
.endc
.end
"""

# the limit in the regulator, its output forced below the regulated value and swept down: the loop
# asks for more than the limit at every point, so the pass current is the limit's, with the sense
# device, XMCG's drain follower and the integrator acting as they do in a short
LIMIT_DECK = DECK_HEAD + """\
VOUT vout 0 {high}
XDUT vin 0 vout vref ibias en rng t3 t2 t1 t0 outpost_rail
.control
save i(vout)
dc vout {high} {low} {step}
wrdata limit.txt i(vout)
.endc
.end
"""

# the soft start alone from 0 V: RUN low holds SS on VFB (GND) for 1 us, then lets the ramp go;
# PBIAS is driven at its level in the regulator
SOFTSTART_DECK = """\
.include "{header}"
.include "{netlist}"
{child}
VIN vin 0 {{vdd}}
VPBIAS pbias 0 {pbias}
VFB vfb 0 0
VRUN run 0 PWL(0 0 1u 0 1.01u {{vdd}})
VRUNB runb 0 PWL(0 {{vdd}} 1u {{vdd}} 1.01u 0)
XSS {ports} ldo_softstart
.control
save v(ss)
tran 50n {stop} 0 50n
wrdata softstart.txt v(ss)
.endc
.end
"""

# the input pair's handover from SS to VREF: SS held by a source and swept across VREF in the
# regulator at light load, where VFB is the reference the amplifier follows
HANDOVER_DECK = DECK_HEAD + """\
RLOAD vout 0 {rload}
CL vout cesr 1u
RESR cesr 0 {{esr}}
VPRB x y 0
VSS {ss} 0 {low}
XDUT vin 0 vout vref ibias en rng t3 t2 t1 t0 x y outpost_rail_loop
.control
save y
dc vss {low} {high} 5m
wrdata handover.txt v(y)
.endc
.end
"""

# the lockout alone, VIN swept down from the corner's supply; with no hysteresis a DC sweep is the
# slow sweep. IBIAS is driven at its level in the regulator.
UVLO_DECK = """\
.include "{header}"
.include "{netlist}"
VIN vin 0 {vdd}
VREF vref 0 {vref}
VIBIAS ibias 0 {ibias}
XUV {ports} ldo_uvlo
.control
save v(ok)
dc vin {vdd} {low} -1m
wrdata uvlo.txt v(ok)
.endc
.end
"""

DIVIDER_DECK = """\
.include "{header}"
.include "{netlist}"
VIN vin 0 {{vdd}}
VOUT vout 0 DC {vnom} AC 1
VRANGE rng 0 {vrange}
VT3 t3 0 {{vdd}}
VT2 t2 0 0
VT1 t1 0 0
VT0 t0 0 0
XDIV vout 0 vfb A0 A1 A2 A3 A4 A5 A6 A7 A8 A9 A10 A11 A12 A13 A14 A15
+ B0 B1 B2 B3 B4 B5 B6 B7 B8 B9 B10 B11 B12 B13 B14 B15 ldo_divider
XMUX vin 0 vfb rng t3 t2 t1 t0 A0 A1 A2 A3 A4 A5 A6 A7 A8 A9 A10 A11 A12 A13 A14 A15
+ B0 B1 B2 B3 B4 B5 B6 B7 B8 B9 B10 B11 B12 B13 B14 B15 ldo_mux
.control
op
print v(vfb) i(vout)
ac dec 10 1k 30meg
wrdata {name}_ac.txt v(vfb)
.endc
.end
"""

OFF_DECK = DECK_HEAD.replace("VEN en0 0 {{vdd}}", "VEN en0 0 0") + """\
VOUT vout 0 {vnom}
XDUT vin 0 vout vref ibias en rng t3 t2 t1 t0 outpost_rail
.control
op
print i(vamm) i(vout)
.endc
.end
"""

STEP_DECK = DECK_HEAD + """\
RLOAD vout 0 {rload}
CL vout cesr 1u
RESR cesr 0 {{esr}}
XDUT vin 0 vout vref ibias en rng t3 t2 t1 t0 outpost_rail
ISTEP vout 0 DC 0 PWL(0 0 {start} 0 {edge_end} {size})
.control
save v(vout)
tran 20n {end} 0 20n
wrdata step.txt v(vout)
.endc
.end
"""

# enable into a resistive load, then the short; the operating point is the disabled regulator
EVENTS_DECK = DECK_HEAD.replace("VEN en0 0 {{vdd}}", "VEN en0 0 PWL(0 0 {edge} 0 {edge_end} {{vdd}})") + """\
RLOAD vout 0 {rload}
CL vout cesr 1u
RESR cesr 0 {{esr}}
VGSHORT gshort 0 PWL(0 0 {short_start} 0 {short_full} {conductance})
BSHORT vout short I = v(gshort)*v(vout,short)
VSHORT short 0 0
XDUT vin 0 vout vref ibias en rng t3 t2 t1 t0 outpost_rail
.control
save v(vout) i(vamm)
tran 50n {end} 0 50n
wrdata events.txt i(vamm) v(vout)
.endc
.end
"""


def run_spice(folder, name, text):
    """Run one deck in batch mode and return its log, or raise on any failure."""
    deck = folder / f"{name}.sp"
    deck.write_text(f"* Outpost-Rail model extraction: {name}\n{text}")
    log = folder / f"{name}.log"
    print(f"model: running {name}", flush=True)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    output = "\n".join(line for line in (done.stdout + done.stderr).splitlines() if not line.startswith("OSDI(debug)"))
    log.write_text(output)
    problem = FAILED.search(output)
    if done.returncode != 0 or problem:
        reason = problem[0].strip() if problem else f"exit code {done.returncode}"
        raise ExtractionError(f"{name} failed: {reason}; see {log}")
    return output


def defines(netlist, cell):
    """Whether the netlist holds the cell as a subcircuit of its own."""
    return re.search(rf"^\s*\.subckt\s+{cell}\s", Path(netlist).read_text(), re.I | re.M) is not None


def core_nodes(netlist):
    """Nodes inside the core: the mirror stage's NC and PD, hierarchical in the schematic and flat in
    the extracted core, and the core's own PBIAS and SS."""
    separator = "." if defines(netlist, "ldo_mirror") else "_"
    return dict(nc=f"xdut.xcore.xmir{separator}nc", pd=f"xdut.xcore.xmir{separator}pd",
                pbias="xdut.xcore.pbias", ss="xdut.xcore.ss")


def child(netlist, cell):
    """An include of a child's schematic where the netlist holds it flat inside the extracted core."""
    return "" if defines(netlist, cell) else f'.include "{ROOT / "cells" / (cell + ".spice")}"'


def ports(netlist, cell, nodes):
    """A block's instance nodes in the order of its ports, from the netlist or else its schematic,
    each named by its port; a port that nodes does not name is refused."""
    for path in (Path(netlist), ROOT / "cells" / f"{cell}.spice"):
        found = re.search(rf"^\s*\.subckt\s+{cell}\s+(.*(?:\n\+.*)*)", path.read_text(), re.I | re.M)
        if found:
            names = [name.lower() for name in found[1].replace("\n+", " ").split() if "=" not in name]
            missing = [name for name in names if name not in nodes]
            if missing:
                raise ExtractionError(f"{cell} has ports {', '.join(missing)}, which its deck does not drive")
            return " ".join(nodes[name] for name in names)
    raise ExtractionError(f"no subcircuit {cell} in {netlist} or cells/")


def printed(log, name, count=None):
    """Every value that a deck printed as 'name = number'."""
    pattern = re.compile(r"^\s*" + re.escape(name) + r"\s*=\s*(\S+)\s*$", re.M)
    values = []
    for text in pattern.findall(log):
        try:
            values.append(float(text))
        except ValueError:
            raise ExtractionError(f"{name} printed as {text!r}") from None
    if count is not None and len(values) != count:
        raise ExtractionError(f"{name} printed {len(values)} times, expected {count}")
    if not values:
        raise ExtractionError(f"{name} was not printed")
    return values


def read_columns(path, columns):
    """Columns of a wrdata file, as arrays: the first is the sweep, then pairs (real, imaginary) or values."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ExtractionError(f"cannot read {path}: {error}") from None
    if data.shape[0] < 3 or data.shape[1] != columns:
        raise ExtractionError(f"{path} holds {data.shape[0]} rows of {data.shape[1]} columns, expected {columns}")
    if not np.all(np.isfinite(data)):
        raise ExtractionError(f"{path} holds a value that is not a finite number")
    return data


# ---------------------------------------------------------------- fits

def ekv(x):
    """EKV interpolation from weak to strong inversion, ln(1 + e^(x/2))^2."""
    return np.logaddexp(0.0, np.asarray(x, dtype=float) / 2) ** 2


def fit_pass(vsg, current, phi_t):
    """Fit I = IS ekv((Vsg - VT)/(N phi_t)) in saturation; returns (IS, VT, N).

    Points under 1 uA or over 0.2 A are left out. The fit is least squares on ln(I)."""
    vsg, current = np.asarray(vsg, float), np.asarray(current, float)
    used = (current > 1e-6) & (current < 0.2)
    if used.sum() < 8:
        raise ExtractionError(f"pass device sweep holds {used.sum()} usable points")
    vsg, log_current = vsg[used], np.log(current[used])
    best = None
    for slope in np.arange(1.0, 2.5, 0.01):
        for threshold in np.arange(0.0, 1.2, 0.002):
            shape = np.log(ekv((vsg - threshold) / (slope * phi_t)))
            log_scale = np.mean(log_current - shape)
            error = np.sum((log_current - shape - log_scale) ** 2)
            if best is None or error < best[0]:
                best = (error, math.exp(log_scale), threshold, slope)
    return best[1], best[2], best[3]


def fit_lambda(vsd, current, vsd_low):
    """Slope of the saturated current against Vsd, as a fraction of the current per volt, above vsd_low."""
    vsd, current = np.asarray(vsd, float), np.asarray(current, float)
    used = vsd >= vsd_low
    if used.sum() < 3:
        raise ExtractionError("too few saturated points for the output conductance")
    slope, intercept = np.polyfit(vsd[used], current[used], 1)
    if intercept <= 0:
        raise ExtractionError("the saturated current extrapolates to a negative value")
    return slope / intercept


def transfers(freq, *values):
    """The frequencies as s and the node voltages as complex arrays, refused unless finite and of one length."""
    freq = np.asarray(freq, float)
    values = [np.asarray(value, complex) for value in values]
    if freq.ndim != 1 or freq.size < 4 or any(value.shape != freq.shape for value in values):
        shapes = [np.shape(value) for value in values]
        raise ExtractionError(f"transfers of {shapes} points against {freq.size} frequencies")
    if not np.all(np.isfinite(freq)) or not all(np.all(np.isfinite(value)) for value in values):
        raise ExtractionError("a transfer holds a value that is not a finite number")
    return (2j * math.pi * freq, *values)


def solve_positive(matrix, target, what):
    """Least squares on the stacked real and imaginary rows; every unknown must come out positive."""
    solution, *_ = np.linalg.lstsq(matrix, target, rcond=None)
    if not np.all(np.isfinite(solution)) or np.any(solution <= 0):
        raise ExtractionError(f"{what} fit gives a term that is not positive: {solution}")
    return solution


def fit_amplifier(freq, vy, vea, vnc, vgate):
    """Fit VY/EA = 1/A0 + s TAU_O + s TAU_C (1 - NC/EA) + s TAU_F (1 - GATE/EA) to one load's transfers.

    The amplifier's current, over its gm, charges ea_out's own node (TAU_O), the lag capacitor XCC
    against NC (TAU_C) and the follower's gate against GATE (TAU_F). With NC and GATE measured, the
    fit is linear in its four unknowns. Returns (A0, TAU_O, TAU_C, TAU_F)."""
    s, vy, vea, vnc, vgate = transfers(freq, vy, vea, vnc, vgate)
    inverse = vy / vea
    weights = 1 / np.abs(inverse)
    columns = np.stack([np.ones_like(s), s, s * (1 - vnc / vea), s * (1 - vgate / vea)], axis=1) * weights[:, None]
    matrix = np.concatenate([columns.real, columns.imag])
    target = np.concatenate([(inverse * weights).real, (inverse * weights).imag])
    inverse_gain, tau_o, tau_c, tau_f = solve_positive(matrix, target, "amplifier (1/A0, TAU_O, TAU_C, TAU_F)")
    return 1 / inverse_gain, tau_o, tau_c, tau_f


def fit_lag_node(freq, vea, vnc, vpd):
    """Fit NC's balance, s (EA - NC) = NC/TAU_Z + s RN NC + s RG (NC - PD), in units of XCC.

    XCC's current feeds the lag channel's conductance (TAU_Z = C_CC/G), NC's own capacitance to AC
    ground (RN = C_N/C_CC) and the channel's gate capacitance to PD (RG = C_GD/C_CC), which PD's
    swing with the load bootstraps. Returns (TAU_Z, RN, RG)."""
    s, vea, vnc, vpd = transfers(freq, vea, vnc, vpd)
    current = s * (vea - vnc)
    weights = 1 / np.abs(current)
    columns = np.stack([vnc, s * vnc, s * (vnc - vpd)], axis=1) * weights[:, None]
    matrix = np.concatenate([columns.real, columns.imag])
    target = np.concatenate([(current * weights).real, (current * weights).imag])
    inverse_tau_z, share_n, share_g = solve_positive(matrix, target, "lag node (1/TAU_Z, RN, RG)")
    return 1 / inverse_tau_z, share_n, share_g


def fit_pole(freq, gain):
    """Fit B(s) = B0/(1 + s/WB) to the buffer's transfer; returns (B0, WB) with WB in rad/s.

    1/B = 1/B0 + s/(B0 WB) is linear in its two unknowns."""
    s = 2j * math.pi * np.asarray(freq, float)
    inverse = 1 / np.asarray(gain, complex)
    columns = np.stack([np.ones_like(s), s], axis=1)
    matrix = np.concatenate([columns.real, columns.imag])
    target = np.concatenate([inverse.real, inverse.imag])
    (a, b), *_ = np.linalg.lstsq(matrix, target, rcond=None)
    if a <= 0 or b <= 0:
        raise ExtractionError(f"buffer fit gives a non-physical pole (1/B0 = {a:g}, 1/(B0 WB) = {b:g})")
    return 1 / a, a / b


def charge(x):
    """EKV inversion charge at a channel's end from its normalised current, i = q^2 + q."""
    return (np.sqrt(1 + 4 * ekv(x)) - 1) / 2


def conductance_shape(x):
    """Zero-Vds conductance of an EKV channel over IS/phi_t, the slope of ekv at x."""
    x = np.asarray(x, float)
    return np.sqrt(ekv(x)) / (1 + np.exp(-x / 2))


def drain_capacitance(x):
    """Gate-to-drain capacitance of an EKV channel at zero Vds over its gate capacitance, q/(2q + 1)."""
    level = charge(x)
    return level / (2 * level + 1)


def fit_channel(vsg, vsd, current, phi_t, slopes, what):
    """Fit I = IS (ekv(x) - ekv(x - Vsd/phi_t)), x = (Vsg - VT)/(N phi_t), to a channel; returns (IS, VT, N).

    Least squares on ln(I) over a grid of VT and of the given slope factors; a fit at the grid's end
    is refused."""
    vsg, vsd, current = (np.asarray(value, float) for value in (vsg, vsd, current))
    if vsg.ndim != 1 or vsg.size < 4 or vsd.shape != vsg.shape or current.shape != vsg.shape:
        raise ExtractionError(f"{what}'s points do not match: {vsg.shape}, {vsd.shape}, {current.shape}")
    values = np.concatenate([vsg, vsd, current])
    if not np.all(np.isfinite(values)) or np.any(current <= 0) or np.any(vsd <= 0):
        raise ExtractionError(f"{what}'s currents are not all positive numbers: {current}")
    if np.ptp(vsd) <= 0:
        raise ExtractionError(f"{what} was probed at one Vsd only")
    thresholds = np.arange(0.0, 1.5, 0.001)[:, None]
    log_current = np.log(current)
    best = None
    for slope in slopes:
        x = (vsg - thresholds) / (slope * phi_t)
        shape = np.log(ekv(x) - ekv(x - vsd / phi_t))
        log_scale = np.mean(log_current - shape, axis=1)
        error = np.sum((log_current - shape - log_scale[:, None]) ** 2, axis=1)
        index = int(np.argmin(error))
        if best is None or error[index] < best[0]:
            best = (error[index], math.exp(log_scale[index]), float(thresholds[index, 0]), float(slope))

    # Refuse a fit that ran to its grid's end: the knee is then not the channel's
    _, scale, threshold, slope = best
    if threshold in (thresholds[0, 0], thresholds[-1, 0]) or slope in (slopes[0], slopes[-1]):
        raise ExtractionError(f"{what}'s fit ran to its grid's end (VT {threshold:g} V, N {slope:g})")
    return scale, threshold, slope


def fit_lag_channel(vsg, vsd, current, phi_t):
    """The lag channel XMRC from each load's Vsg at a small and at a saturating Vsd; returns (IS, VT, N).

    The ratio of the two currents (the knee) fixes the channel's own slope factor."""
    return fit_channel(vsg, vsd, current, phi_t, np.arange(1.0, 2.5, 0.005), "the lag channel")


def fit_reverse(rise, off_current, on_current, on_drive, phi_t):
    """Fit the pass device's reverse conduction, VOUT above VIN by rise; returns (IS_R, VT_R, N_R, R_REV).

    VOUT is then the source, with Vsg = VOUT - GATE. With GATE at VIN the channel alone sets the
    current, which fit_channel takes from 1 uA to 0.2 A. With GATE on_drive below VIN the channel's
    triode current falls short of that law at its high gate drive, and the shortfall is taken as a
    series resistance, I = 1/(1/I_channel + R_REV/rise), from 0.1 V of rise."""
    rise, off_current, on_current = (np.asarray(value, float) for value in (rise, off_current, on_current))
    if rise.ndim != 1 or off_current.shape != rise.shape or on_current.shape != rise.shape:
        raise ExtractionError(f"the reverse sweeps do not match: {rise.shape}, {off_current.shape}, {on_current.shape}")
    if not np.all(np.isfinite(np.concatenate([rise, off_current, on_current]))):
        raise ExtractionError("a reverse sweep holds a value that is not a finite number")
    used = (rise > 0) & (off_current > 1e-6) & (off_current < 0.2)
    if used.sum() < 5:
        raise ExtractionError(f"the reverse sweep with GATE at VIN holds {used.sum()} usable points")
    scale, threshold, slope = fit_channel(rise[used], rise[used], off_current[used], phi_t,
                                          np.arange(0.6, 2.0, 0.005), "the reverse channel")

    # Series resistance from the triode sweep
    strong = rise >= 0.1
    if strong.sum() < 3 or np.any(on_current[strong] <= 0):
        raise ExtractionError("the reverse sweep with GATE low holds no positive currents from 0.1 V of rise")
    x = (on_drive + rise[strong] - threshold) / (slope * phi_t)
    channel = scale * (ekv(x) - ekv(x - rise[strong] / phi_t))
    resistance = float(np.median(rise[strong] / on_current[strong] - rise[strong] / channel))
    if not resistance > 0:
        raise ExtractionError(f"the reverse channel with GATE low carries more than its law ({resistance:g} Ohm)")
    return scale, threshold, slope, resistance


def fit_limit(vout, current):
    """The limit from the pass current with the output forced below regulation: the median of the
    sweep, refused unless the current is flat within 10 %, as the limit holds it."""
    vout, current = np.asarray(vout, float), np.asarray(current, float)
    if vout.ndim != 1 or vout.size < 5 or current.shape != vout.shape:
        raise ExtractionError(f"the limit sweep holds {vout.shape} outputs and {current.shape} currents")
    if not np.all(np.isfinite(np.concatenate([vout, current]))) or np.any(current <= 0):
        raise ExtractionError("the limit sweep's currents are not all positive numbers")
    if current.max() > 1.1 * current.min():
        raise ExtractionError(f"the pass current runs from {current.min():g} to {current.max():g} A with the output "
                              "forced: no limit holds it")
    return float(np.median(current))


def fit_ramp(time, level, low, high):
    """The soft-start ramp's rate from low to high by least squares, and the clamp it settles on.

    The last tenth of the run must have settled within 2 mV. Returns (rate in V/s, clamp in V)."""
    time, level = np.asarray(time, float), np.asarray(level, float)
    if time.ndim != 1 or time.size < 10 or level.shape != time.shape:
        raise ExtractionError(f"the ramp holds {time.shape} times and {level.shape} levels")
    if not np.all(np.isfinite(np.concatenate([time, level]))) or np.any(np.diff(time) <= 0):
        raise ExtractionError("the ramp's record is not a finite, rising time axis")
    used = (level >= low) & (level <= high)
    if used.sum() < 5:
        raise ExtractionError(f"the ramp holds {used.sum()} points from {low:g} to {high:g} V")
    rate = float(np.polyfit(time[used], level[used], 1)[0])
    if rate <= 0:
        raise ExtractionError(f"SS falls at {-rate:g} V/s where it should ramp")

    # Clamp at the end of the run
    tail = time >= time[-1] - 0.1 * (time[-1] - time[0])
    if np.ptp(level[tail]) > 2e-3:
        raise ExtractionError(f"SS moves {np.ptp(level[tail]) * 1e3:.1f} mV in the last tenth of the run: not clamped")
    clamp = float(level[-1])
    if clamp <= high:
        raise ExtractionError(f"SS settles at {clamp:g} V, inside the ramp's span")
    return rate, clamp


def soft_min(ss, vref, width):
    """The reference the input pair follows with SS beside VREF, -w ln(exp(-SS/w) + exp(-VREF/w))."""
    ss = np.asarray(ss, float)
    return np.minimum(ss, vref) - width * np.log1p(np.exp(-np.abs(ss - vref) / width))


def fit_handover(ss, vfb, vref, phi_t):
    """Fit VFB = soft_min(SS, VREF, N phi_t) + offset to the regulator with SS held; returns (N, offset).

    The offset is the amplifier's own, which the model keeps in its gain. Least squares over a grid
    of N, refused at the grid's end."""
    ss, vfb = np.asarray(ss, float), np.asarray(vfb, float)
    if ss.ndim != 1 or ss.size < 10 or vfb.shape != ss.shape:
        raise ExtractionError(f"the handover sweep holds {ss.shape} SS levels and {vfb.shape} outputs")
    if not np.all(np.isfinite(np.concatenate([ss, vfb]))):
        raise ExtractionError("the handover sweep holds a value that is not a finite number")
    if not ss.min() < vref < ss.max():
        raise ExtractionError(f"the handover sweep of SS ({ss.min():g} to {ss.max():g} V) does not cross VREF")
    slopes = np.arange(0.8, 4.0, 0.005)
    best = None
    for slope in slopes:
        shape = soft_min(ss, vref, slope * phi_t)
        offset = np.mean(vfb - shape)
        error = np.sum((shape + offset - vfb) ** 2)
        if best is None or error < best[0]:
            best = (error, float(slope), float(offset))
    _, slope, offset = best
    if slope in (slopes[0], slopes[-1]):
        raise ExtractionError(f"the handover's fit ran to its grid's end (N {slope:g})")
    return slope, offset


def falling_threshold(vin, ok):
    """VIN where OK first falls through VIN/2 on a sweep down, interpolated between the points."""
    vin, ok = np.asarray(vin, float), np.asarray(ok, float)
    if vin.ndim != 1 or vin.size < 3 or ok.shape != vin.shape:
        raise ExtractionError(f"the lockout sweep holds {vin.shape} supplies and {ok.shape} outputs")
    if not np.all(np.isfinite(np.concatenate([vin, ok]))) or np.any(np.diff(vin) >= 0):
        raise ExtractionError("the lockout sweep is not a finite sweep down")
    margin = ok - vin / 2
    if margin[0] <= 0:
        raise ExtractionError(f"the lockout holds at the top of the sweep ({vin[0]:g} V)")
    below = np.nonzero(margin <= 0)[0]
    if below.size == 0:
        raise ExtractionError(f"the lockout does not trip down to {vin[-1]:g} V")
    index = below[0]
    share = margin[index - 1] / (margin[index - 1] - margin[index])
    return float(vin[index - 1] + (vin[index] - vin[index - 1]) * share)


def window(time, value, start, stop):
    """The samples of a record from start to stop, with the record's values interpolated at both ends."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.ndim != 1 or value.shape != time.shape or not np.all(np.isfinite(np.concatenate([time, value]))):
        raise ExtractionError("a record is not two finite columns of one length")
    if time.size < 3 or time[0] > start or time[-1] < stop or not start < stop:
        raise ExtractionError(f"the record from {time[0]:g} to {time[-1]:g} s does not span {start:g} to {stop:g} s")
    inside = (time > start) & (time < stop)
    times = np.concatenate([[start], time[inside], [stop]])
    return times, np.interp(times, time, value)


def window_peak(time, value, start, stop):
    return float(window(time, value, start, stop)[1].max())


def window_mean(time, value, start, stop):
    times, values = window(time, value, start, stop)
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(times)) / (stop - start))


def fit_vsg(load, shift, slope, phi_t):
    """Fit a PMOS's Vsg = VT + N phi_t ekv_inverse((load + IB)/IS) against the load; returns (IS, IB, VT).

    The follower and the mirror stage's diode carry copies of (load/N_sense + base), so their current
    is taken in load units. The subthreshold slope is the pass device's, the same device type."""
    load, shift = np.asarray(load, float), np.asarray(shift, float)
    best = None
    for offset in np.geomspace(1e-5, 2e-2, 200):
        for scale in np.geomspace(1e-5, 10, 300):
            root = np.sqrt((load + offset) / scale)
            inverse = 2 * np.log(np.expm1(np.minimum(root, 50)))
            threshold = np.mean(shift - slope * phi_t * inverse)
            error = np.sum((threshold + slope * phi_t * inverse - shift) ** 2)
            if best is None or error < best[0]:
                best = (error, scale, offset, threshold)
    return best[1], best[2], best[3]


def fit_divider(freq, ratio):
    """Fit the divider's normalised transfer with two real pole-zero pairs; returns (TZ1, TP1, TZ2, TP2) in s.

    H(s)/H(0) = (1 + s TZ1)(1 + s TZ2)/((1 + s TP1)(1 + s TP2)). The rppd string is distributed, so one
    pair (Cff against the capacitance at VFB) misses its rise above 1 MHz. Solved by iterated linear
    least squares on H (1 + a1 s + a2 s^2) = b0 + b1 s + b2 s^2."""
    scale = 1e-7
    s = 2j * math.pi * np.asarray(freq, float) * scale
    ratio = np.asarray(ratio, complex)
    weights = np.ones(s.size)
    for _ in range(8):
        columns = np.stack([-ratio * s, -ratio * s ** 2, np.ones_like(s), s, s ** 2], axis=1) * weights[:, None]
        target = ratio * weights
        matrix = np.concatenate([columns.real, columns.imag])
        (a1, a2, b0, b1, b2), *_ = np.linalg.lstsq(matrix, np.concatenate([target.real, target.imag]), rcond=None)
        weights = 1 / np.abs(1 + a1 * s + a2 * s ** 2)
    poles, zeros = np.roots([a2, a1, 1]), np.roots([b2, b1, b0])
    if np.any(np.abs(poles.imag) > 1e-9 * np.abs(poles)) or np.any(np.abs(zeros.imag) > 1e-9 * np.abs(zeros)):
        raise ExtractionError(f"divider fit gives complex poles {poles / scale} or zeros {zeros / scale}")
    poles, zeros = np.sort(-poles.real / scale), np.sort(-zeros.real / scale)
    if np.any(poles <= 0) or np.any(zeros <= 0):
        raise ExtractionError(f"divider fit gives a pole or zero in the right half-plane: {poles}, {zeros}")
    return 1 / zeros[0], 1 / poles[0], 1 / zeros[1], 1 / poles[1]


def soft_floor(linear, floor, knee):
    """The amplifier's output against its linear value: a softplus onto the floor."""
    return floor + knee * np.logaddexp(0.0, (np.asarray(linear, float) - floor) / knee)


def fit_floor(linear, output):
    """Fit output = soft_floor(linear, FLOOR, KNEE) on the bend; returns (FLOOR, KNEE).

    Points with the output under 1.5 V and the linear output above -1 V are used. Further down the
    output stage creeps towards GND, which the model leaves out."""
    linear, output = np.asarray(linear, float), np.asarray(output, float)
    used = (output < 1.5) & (linear > -1.0)
    if used.sum() < 5:
        raise ExtractionError(f"the amplifier's floor sweep holds {used.sum()} points near its floor")
    best = None
    for floor in np.arange(-0.2, 0.6, 0.002):
        for knee in np.geomspace(0.005, 0.5, 120):
            error = np.sum((soft_floor(linear[used], floor, knee) - output[used]) ** 2)
            if best is None or error < best[0]:
                best = (error, floor, knee)
    return best[1], best[2]


def undershoot(time, vout, start):
    """Drop of VOUT below its value at the step's start, from the start on, as a non-negative number."""
    time, vout = np.asarray(time, float), np.asarray(vout, float)
    if time.size < 3 or time[-1] <= start or time[0] > start:
        raise ExtractionError("the step's record does not span its start")
    before = np.interp(start, time, vout)
    return max(0.0, before - vout[time >= start].min())


def agreement_pct(model_mv, transistor_mv):
    if transistor_mv <= 0:
        raise ExtractionError(f"the transistors' undershoot is {transistor_mv:g} mV")
    return 100 * abs(model_mv - transistor_mv) / transistor_mv


# ---------------------------------------------------------------- runs

def extract(folder, header, netlist, vdd, temp, output_range):
    """Run the block decks in folder and return the model's parameters as a dict."""
    vnom = VREF * (2 + output_range)
    phi_t = BOLTZMANN_Q * (temp + 273.15)
    nodes = core_nodes(netlist)
    head = dict(header=header, netlist=netlist, top=TOP, fixture=FIXTURE, range=output_range, esr=STEP_ESR, **nodes)
    params = {"VIN_EXTRACT": vdd, "TEMP_C": temp, "PHI_T": phi_t, "RANGE_EXTRACT": output_range}

    # Operating points and block transfers in the regulator, loop opened at VFB
    points = "".join(BLOCKS_POINT.format(rload=f"{vnom / load:.6g}", index=index, **nodes)
                     for index, load in enumerate(LOADS))
    log = run_spice(folder, "blocks", BLOCKS_DECK.format(**head, rload=f"{vnom / LOADS[0]:.6g}", points=points))
    count = len(LOADS)
    vout = np.array(printed(log, "v(vout)", count))
    gate = np.array(printed(log, "v(xdut.gate)", count))
    ea_out = np.array(printed(log, "v(xdut.xcore.eaout)", count))
    diode = vdd - np.array(printed(log, f"v({nodes['pd']})", count))
    vfb = np.array(printed(log, "v(y)", count))
    supply = np.array(printed(log, "i(vamm)", count))
    pbias = float(np.median(printed(log, f"v({nodes['pbias']})", count)))
    ibias = float(np.median(printed(log, "v(ibias)", count)))
    load_current = vout / (vnom / np.array(LOADS))

    # Divider and mux in both ranges: DC ratio, and in this range the string's resistance and its transfer
    for other in (0, 1):
        other_nom = VREF * (2 + other)
        log = run_spice(folder, f"divider_{other}", DIVIDER_DECK.format(header=header, netlist=netlist,
                                                                      vnom=other_nom, vrange=other * vdd,
                                                                      name=f"divider_{other}"))
        beta = printed(log, "v(vfb)", 1)[0] / other_nom
        string_current = -printed(log, "i(vout)", 1)[0]
        if not 0 < beta < 1 or string_current <= 0:
            raise ExtractionError(f"divider in range {other} gives ratio {beta:g} and current {string_current:g} A")
        params[f"BETA_{other}"] = beta
        if other == output_range:
            resistance = other_nom / string_current
            data = read_columns(folder / f"divider_{other}_ac.txt", 3)
            band = data[:, 0] <= 3e7
            zero_1, pole_1, zero_2, pole_2 = fit_divider(data[band, 0], data[band, 1] + 1j * data[band, 2])
            params.update(R_DIV=resistance, DIV_TZ1=zero_1, DIV_TP1=pole_1, DIV_TZ2=zero_2, DIV_TP2=pole_2)

    # Pass device alone: saturation sweep at the nominal output, the drain sweep at the full load's gate, then
    # VOUT above VIN with GATE at VIN and with GATE at GND; SENSE and LSENSE sit near their level at the full load
    sense = 1.0
    log = run_spice(folder, "pass", PASS_DECK.format(header=header, netlist=netlist, vgate=gate[-1], vout=vnom,
                                                    vsense=sense, gate_low=vdd - 1.6, gate_high=vdd - 0.3, vdd=vdd,
                                                    reverse_high=vdd + REVERSE_RISE))
    data = read_columns(folder / "pass_gate.txt", 4)
    vsg, i_pass, i_sense = vdd - data[:, 0], data[:, 1], data[:, 3]
    is_p, vt_p, n_p = fit_pass(vsg, i_pass, phi_t)
    data = read_columns(folder / "pass_drain.txt", 2)
    vsd = vdd - data[:, 0]
    lam = fit_lambda(vsd, data[:, 1], 1.0)
    full = np.argmin(np.abs(i_pass - 5e-2))
    sense_ratio = i_pass[full] / i_sense[full]
    # The sweep's currents hold the output conductance at its Vsd, which the model applies on its own
    is_p /= 1 + lam * (vdd - vnom)
    params.update(IS_P=is_p, VT_P=vt_p, N_P=n_p, LAMBDA_P=lam, SENSE_RATIO=sense_ratio)

    # Reverse conduction: VOUT is the source, so the current flows from VOUT into VIN
    off = read_columns(folder / "pass_reverse_off.txt", 2)
    on = read_columns(folder / "pass_reverse_on.txt", 2)
    if off.shape != on.shape or np.max(np.abs(off[:, 0] - on[:, 0])) > 1e-9:
        raise ExtractionError("the two reverse sweeps do not share their VOUT points")
    is_r, vt_r, n_r, r_rev = fit_reverse(off[:, 0] - vdd, off[:, 1], on[:, 1], vdd, phi_t)
    params.update(IS_R=is_r, VT_R=vt_r, N_R=n_r, R_REV=r_rev)

    # Pass current at each operating point: what the load and the divider draw
    pass_current = load_current + vout / resistance

    # Amplifier: static gain and offset from the operating points, dynamics from each load's transfers up
    # to 3 MHz, the band of a 200 ns edge; NC's balance and the buffer's pole from the same runs
    static_gain, level = np.polyfit(vfb - VREF, ea_out, 1)
    amplifier, lag_node, buffer = [], [], []
    for index in range(count):
        data = read_columns(folder / f"blocks_ac_{index}.txt", 15)
        freq = data[:, 0]
        vy, vea, vg, vnc, vpd = (data[:, column] + 1j * data[:, column + 1] for column in (1, 4, 7, 10, 13))
        band = freq <= 3e6
        amplifier.append(fit_amplifier(freq[band], vy[band], vea[band], vnc[band], vg[band]))
        lag_node.append(fit_lag_node(freq[band], vea[band], vnc[band], vpd[band]))
        buffer.append(fit_pole(freq, vg / vea))
    tau_c_load = np.array([fit[2] for fit in amplifier])
    params.update(A0=static_gain, EA_HEADROOM=vdd - level, TAU_O=float(np.median([fit[1] for fit in amplifier])),
                  TAU_C=float(np.median(tau_c_load)), TAU_F=float(np.median([fit[3] for fit in amplifier])))

    # Lag network: the mirror stage's diode against the load, then XMRC's channel from its currents with
    # NC held below VIN at each operating point
    is_d, ib_d, vt_d = fit_vsg(pass_current, diode, n_p, phi_t)
    points = "".join(LAG_POINT.format(rload=f"{vnom / load:.6g}", small=LAG_SMALL, large=LAG_LARGE, **nodes)
                     for load in LOADS)
    log = run_spice(folder, "lag", LAG_DECK.format(**head, rload=f"{vnom / LOADS[0]:.6g}", small=LAG_SMALL,
                                                  points=points))
    held = vdd - np.array(printed(log, f"v({nodes['pd']})", 2 * count))
    if np.max(np.abs(held - np.repeat(diode, 2))) > 1e-3:
        raise ExtractionError(f"holding NC moved the mirror stage's diode: Vsg {held} against {diode}")
    lag_current = -np.array(printed(log, "i(vnc)", 2 * count))
    is_lag, vt_lag, n_lag = fit_lag_channel(held, np.tile([LAG_SMALL, LAG_LARGE], count), lag_current, phi_t)

    # XMRC's conductance over the amplifier's gm, NC's own capacitance and XMRC's gate capacitance, from
    # each load's NC; the absolute conductance over the normalised one gives the amplifier's gm for the log
    x_lag = (diode - vt_lag) / (n_lag * phi_t)
    conductance = tau_c_load / np.array([fit[0] for fit in lag_node])
    tau_n = tau_c_load * np.array([fit[1] for fit in lag_node])
    tau_gd = tau_c_load * np.array([fit[2] for fit in lag_node])
    gm_ea = is_lag * conductance_shape(x_lag) / phi_t / conductance
    params.update(IS_D=is_d, IB_D=ib_d, VT_D=vt_d, G_LAG=float(np.median(conductance / conductance_shape(x_lag))),
                  VT_LAG=vt_lag, N_LAG=n_lag, TAU_N=float(np.median(tau_n)),
                  TAU_G=float(np.median(tau_gd / drain_capacitance(x_lag))))

    # Follower: its shift against the load, then its gate capacitance (in load units) from the buffer pole
    shift = gate - ea_out
    is_f, ib_f, vt_f = fit_vsg(pass_current, shift, n_p, phi_t)
    x_pass = (vdd - gate - vt_p) / (n_p * phi_t)
    gm_pass = is_p * (1 + lam * (vdd - vout)) * np.sqrt(ekv(x_pass)) / (1 + np.exp(-x_pass / 2)) / (n_p * phi_t)
    x_follower = (shift - vt_f) / (n_p * phi_t)
    gm_follower = is_f * np.sqrt(ekv(x_follower)) / (1 + np.exp(-x_follower / 2)) / (n_p * phi_t)
    pole = np.array([fit[1] for fit in buffer])
    cg_eq = float(np.median((gm_pass + gm_follower) / pole))
    params.update(IS_F=is_f, IB_F=ib_f, VT_F=vt_f, CG_EQ=cg_eq)

    # Amplifier output's floor: the transfer against the linear one, then the follower's current at the
    # lowest point, which is the mirror stage's clamp
    run_spice(folder, "floor", FLOOR_DECK.format(**head, rload=f"{vnom / LOADS[-1]:.6g}", vref=VREF, low=VREF - 0.1))
    data = read_columns(folder / "floor.txt", 4)
    linear = vdd - params["EA_HEADROOM"] + static_gain * (data[:, 0] - VREF)
    floor, knee = fit_floor(linear, data[:, 1])
    x_floor = (data[-1, 3] - data[-1, 1] - vt_f) / (n_p * phi_t)
    params.update(VEA_FLOOR=floor, VEA_KNEE=knee, IP_CLAMP=float(is_f * ekv(x_floor) - ib_f))

    # Ground current against load, and with EN low
    ground = supply - load_current - vout / resistance
    k_i, iq_base = np.polyfit(pass_current, ground, 1)
    log = run_spice(folder, "off", OFF_DECK.format(**head, vnom=vnom))
    params.update(K_I=k_i, IQ_BASE=iq_base, IQ_OFF=printed(log, "i(vamm)", 1)[0])
    params["G_DIS"] = -printed(log, "i(vout)", 1)[0] / vnom - 1 / resistance

    # Current limit: the regulator with its output forced low; the pass current is the source's and the divider's
    high, low = (share * vnom for share in LIMIT_SPAN)
    run_spice(folder, "limit", LIMIT_DECK.format(**head, high=high, low=low, step=-vnom / 40))
    data = read_columns(folder / "limit.txt", 2)
    params["I_LIM"] = fit_limit(data[:, 0], data[:, 1] + data[:, 0] / resistance)

    # Soft start: the ramp's rate and clamp alone, then the input pair's handover in the regulator
    names = {name: name for name in ("vin", "vfb", "pbias", "run", "runb", "ss")}
    run_spice(folder, "softstart", SOFTSTART_DECK.format(header=header, netlist=netlist,
                                                          child=child(netlist, "ldo_softstart"),
                                                          ports=ports(netlist, "ldo_softstart", {**names, "gnd": "0"}),
                                                          pbias=pbias, stop=RAMP_STOP))
    data = read_columns(folder / "softstart.txt", 2)
    ss_rate, ss_clamp = fit_ramp(data[:, 0], data[:, 1], *RAMP_SPAN)
    run_spice(folder, "handover", HANDOVER_DECK.format(**head, rload=f"{vnom / LOADS[1]:.6g}",
                                                        low=VREF - HANDOVER_SPAN, high=VREF + HANDOVER_SPAN))
    data = read_columns(folder / "handover.txt", 2)
    n_ss, handover_offset = fit_handover(data[:, 0], data[:, 1], VREF, phi_t)
    params.update(SS_RATE=ss_rate, SS_CLAMP=ss_clamp, N_SS=n_ss)

    # Lockout alone, its falling threshold
    names = {name: name for name in ("vin", "vref", "ibias", "ok")}
    run_spice(folder, "uvlo", UVLO_DECK.format(header=header, netlist=netlist, vdd=vdd, vref=VREF, ibias=ibias,
                                               ports=ports(netlist, "ldo_uvlo", {**names, "gnd": "0"}),
                                               low=min(1.2, vdd - 0.5)))
    data = read_columns(folder / "uvlo.txt", 2)
    params["V_UVLO"] = falling_threshold(data[:, 0], data[:, 1])

    # Diagnostics for the run's log
    for index, load in enumerate(LOADS):
        a0, tau_o, _, tau_f = amplifier[index]
        b0, wb = buffer[index]
        print(f"model: {load * 1e3:6.2f} mA  A0 {a0:6.1f}  AC {1 / conductance[index]:6.1f}  "
              f"gm {gm_ea[index] * 1e6:5.1f} uS  TAU_O {tau_o * 1e9:5.3f} ns  TAU_F {tau_f * 1e9:5.3f} ns  "
              f"TAU_N {tau_n[index] * 1e9:5.3f} ns  TAU_GD {tau_gd[index] * 1e9:5.3f} ns  B0 {b0:.3f}  "
              f"buffer pole {wb / 2 / math.pi / 1e6:6.2f} MHz  gm_p {gm_pass[index] * 1e3:7.2f} mS  "
              f"shift {shift[index]:.4f} V", flush=True)
    print(f"model: lag channel VT {vt_lag:.3f} V  N {n_lag:.3f}  IS {is_lag * 1e9:.3f} nA", flush=True)
    print(f"model: limit {params['I_LIM'] * 1e3:.2f} mA  ramp {ss_rate * 1e-3:.2f} mV/us to {ss_clamp:.3f} V  "
          f"handover N {n_ss:.3f}, offset {handover_offset * 1e3:.2f} mV  lockout {params['V_UVLO']:.3f} V  "
          f"reverse VT {vt_r:.3f} V  N {n_r:.3f}  IS {is_r * 1e3:.3f} mA  R {r_rev:.3f} Ohm", flush=True)
    return params


SV_NAMES = ("PHI_T", "BETA_0", "BETA_1", "R_DIV", "DIV_TZ1", "DIV_TP1", "DIV_TZ2", "DIV_TP2",
            "IS_P", "VT_P", "N_P", "LAMBDA_P", "A0", "EA_HEADROOM", "TAU_O", "TAU_C", "TAU_F", "TAU_N", "TAU_G",
            "IS_D", "IB_D", "VT_D", "G_LAG", "VT_LAG", "N_LAG", "IS_F", "IB_F", "VT_F", "CG_EQ",
            "VEA_FLOOR", "VEA_KNEE", "IP_CLAMP", "K_I", "IQ_BASE", "IQ_OFF", "G_DIS",
            "I_LIM", "SS_RATE", "SS_CLAMP", "N_SS", "V_UVLO", "IS_R", "VT_R", "N_R", "R_REV")


def write_parameters(folder, params, where):
    """Write params.json and params.svh, the latter a list of parameter overrides for the model."""
    for name in SV_NAMES:
        if not math.isfinite(params.get(name, math.nan)):
            raise ExtractionError(f"parameter {name} is missing or not finite")
    (folder / "params.json").write_text(json.dumps(params, indent=1, default=float) + "\n")
    lines = [f"// Outpost-Rail model parameters, {where}", "// Generated by model/extract.py; do not edit."]
    lines += [f"  .{name}({params[name]:.9g})," for name in SV_NAMES]
    lines[-1] = lines[-1].rstrip(",")
    (folder / "params.svh").write_text("\n".join(lines) + "\n")


def transistor_step(folder, header, netlist, output_range):
    """The load step on the transistors; returns (time, VOUT)."""
    vnom = VREF * (2 + output_range)
    run_spice(folder, "step", STEP_DECK.format(header=header, netlist=netlist, top=TOP, fixture=FIXTURE,
                                              range=output_range, esr=STEP_ESR, rload=f"{vnom / STEP_BASE:.6g}",
                                              start=STEP_START, edge_end=STEP_START + STEP_EDGE, size=STEP_SIZE,
                                              end=STEP_END))
    data = read_columns(folder / "step.txt", 2)
    return data[:, 0], data[:, 1]


def transistor_events(folder, header, netlist, output_range):
    """Enable and short on the transistors; returns (time, VIN current)."""
    vnom = VREF * (2 + output_range)
    run_spice(folder, "events", EVENTS_DECK.format(header=header, netlist=netlist, top=TOP, fixture=FIXTURE,
                                                  range=output_range, esr=EVENT_ESR, edge=EVENT_EDGE,
                                                  edge_end=EVENT_EDGE + EVENT_RISE, rload=f"{vnom / EVENT_LOAD:.6g}",
                                                  short_start=SHORT_START, short_full=SHORT_START + SHORT_RAMP,
                                                  conductance=1 / SHORT_OHM, end=SHORT_END))
    data = read_columns(folder / "events.txt", 4)
    return data[:, 0], data[:, 1]


def run_model(folder, bench, settings, trace, columns):
    """Compile a model bench with its settings, run it in Icarus and read its trace."""
    print(f"model: running the model's {bench.stem}", flush=True)
    binary = folder / f"{bench.stem}.vvp"
    compile_command = ["iverilog", "-g2012", "-o", str(binary), "-I", str(folder),
                       *(f"-P{bench.stem}.{name}={value}" for name, value in settings.items()), str(MODEL), str(bench)]
    for command in (compile_command, ["vvp", "-n", str(binary)]):
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
        (folder / "model.log").open("a").write(" ".join(command) + "\n" + done.stdout + done.stderr)
        if done.returncode != 0 or re.search(r"error|fatal", done.stdout + done.stderr, re.I):
            raise ExtractionError(f"{command[0]} failed; see {folder / 'model.log'}")
    return read_columns(folder / trace, columns)


def model_step(folder, output_range, vdd):
    """The same step on the model; returns (time, VOUT)."""
    settings = dict(RANGE=output_range, VIN=vdd, ESR=STEP_ESR, SETTLE=MODEL_SETTLE, START=STEP_START,
                    EDGE=STEP_EDGE, BASE=STEP_BASE, SIZE=STEP_SIZE, STOP=STEP_END)
    data = run_model(folder, STEP_BENCH, settings, "model_step.txt", 2)
    return data[:, 0], data[:, 1]


def model_events(folder, output_range, vdd):
    """The same enable and short on the model; EN switches halfway up the transistors' edge. Returns
    (time, VIN current)."""
    settings = dict(RANGE=output_range, VIN=vdd, ESR=EVENT_ESR, RLOAD=VREF * (2 + output_range) / EVENT_LOAD,
                    EDGE=EVENT_EDGE + EVENT_RISE / 2, SHORT_START=SHORT_START, SHORT_RAMP=SHORT_RAMP,
                    SHORT_OHM=SHORT_OHM, STOP=SHORT_END)
    data = run_model(folder, EVENTS_BENCH, settings, "model_events.txt", 3)
    return data[:, 0], data[:, 2]


def event_figures(time, supply):
    """Inrush (peak supply current from the enable to the short) and short current (mean supply
    current over the short's last 10 us), both in mA."""
    inrush = window_peak(time, supply, EVENT_EDGE, SHORT_START)
    short = window_mean(time, supply, SHORT_END - SHORT_AVERAGE, SHORT_END)
    return 1e3 * inrush, 1e3 * short


def main():
    try:
        unset = [name for name in ENVIRONMENT if not os.environ.get(name)]
        if unset:
            raise ExtractionError(f"{', '.join(unset)} not set: signoff runs this bench")
        header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
        try:
            vdd = float(os.environ["SIGNOFF_VDD"])
            temp = float(os.environ["SIGNOFF_TEMP"])
            output_range = int(float(os.environ["SIGNOFF_RANGE"]))
        except ValueError:
            raise ExtractionError("SIGNOFF_VDD, SIGNOFF_TEMP or SIGNOFF_RANGE is not a number") from None
        if output_range not in (0, 1):
            raise ExtractionError(f"range {output_range} is neither 0 nor 1")
        for path in (header, netlist, TOP, FIXTURE, MODEL, STEP_BENCH, EVENTS_BENCH):
            if not path.is_file():
                raise ExtractionError(f"{path} does not exist")
        corner = os.environ.get("SIGNOFF_CORNER", "?")
        print(f"model: corner {corner}, {vdd:g} V, {temp:g} C, range {output_range}", flush=True)

        # Extract, write the parameters, then run both step responses
        params = extract(folder, header, netlist, vdd, temp, output_range)
        write_parameters(folder, params, f"corner {corner}, range {output_range}, extracted by signoff's model bench")
        model_time, model_vout = model_step(folder, output_range, vdd)
        spice_time, spice_vout = transistor_step(folder, header, netlist, output_range)
        model_mv = 1e3 * undershoot(model_time, model_vout, STEP_START)
        spice_mv = 1e3 * undershoot(spice_time, spice_vout, STEP_START)
        print(f"model: undershoot {model_mv:.3f} mV in the model, {spice_mv:.3f} mV on the transistors", flush=True)
        print(f"undershoot_model_mv = {model_mv:.5g}")
        print(f"undershoot_transistor_mv = {spice_mv:.5g}")
        print(f"undershoot_err_pct = {agreement_pct(model_mv, spice_mv):.5g}")
        print(f"sense_ratio = {params['SENSE_RATIO']:.5g}")
        print(f"k_i_ppm = {1e6 * params['K_I']:.5g}")

        # Enable and short on both, as side figures
        model_inrush, model_short = event_figures(*model_events(folder, output_range, vdd))
        spice_inrush, spice_short = event_figures(*transistor_events(folder, header, netlist, output_range))
        print(f"inrush_model_ma = {model_inrush:.5g}")
        print(f"inrush_transistor_ma = {spice_inrush:.5g}")
        print(f"short_model_ma = {model_short:.5g}")
        print(f"short_transistor_ma = {spice_short:.5g}")
    except ExtractionError as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
