"""Model extraction: fits against known answers, and inputs that must fail."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import extract  # noqa: E402

PHI_T = extract.BOLTZMANN_Q * 300.15
FREQ = np.geomspace(100, 1e7, 51)


def test_pass_fit_recovers_its_device():
    vsg = np.arange(0.3, 1.6, 0.01)
    current = 8e-4 * extract.ekv((vsg - 0.58) / (1.39 * PHI_T))
    specific, threshold, slope = extract.fit_pass(vsg, current, PHI_T)
    assert specific == pytest.approx(8e-4, rel=0.03)
    assert threshold == pytest.approx(0.58, abs=0.003)
    assert slope == pytest.approx(1.39, abs=0.015)


def test_pass_fit_rejects_a_sweep_without_current():
    vsg = np.arange(0.3, 1.6, 0.01)
    with pytest.raises(extract.ExtractionError):
        extract.fit_pass(vsg, np.full_like(vsg, 1e-9), PHI_T)


def test_output_conductance():
    vsd = np.arange(0, 3.3, 0.01)
    current = 0.05 * (1 + 0.04 * vsd) * np.tanh(vsd / 0.2)
    assert extract.fit_lambda(vsd, current, 1.0) == pytest.approx(0.04, rel=0.02)


def amplifier_nodes(freq, gain=370.0, tau_o=0.4e-9, tau_c=21e-9, tau_f=0.95e-9):
    """EA = 1 with NC across a lag network and GATE behind a follower pole, and the VY that drives them."""
    s = 2j * math.pi * freq
    vea = np.ones_like(s)
    vnc = s * 6e-6 / (1 + s * 6e-6 * 1.05)
    vgate = 0.7 / (1 + s / (2 * math.pi * 3e6))
    vy = 1 / gain + s * tau_o + s * tau_c * (1 - vnc) + s * tau_f * (1 - vgate)
    return vy, vea, vnc, vgate


def test_amplifier_fit_recovers_gain_and_capacitances():
    freq = np.geomspace(100, 3e6, 46)
    gain, tau_o, tau_c, tau_f = extract.fit_amplifier(freq, *amplifier_nodes(freq))
    assert gain == pytest.approx(370, rel=1e-6)
    assert tau_o == pytest.approx(0.4e-9, rel=1e-6)
    assert tau_c == pytest.approx(21e-9, rel=1e-6)
    assert tau_f == pytest.approx(0.95e-9, rel=1e-6)


def test_amplifier_fit_rejects_an_inverted_transfer():
    freq = np.geomspace(100, 3e6, 46)
    vy, vea, vnc, vgate = amplifier_nodes(freq)
    with pytest.raises(extract.ExtractionError):
        extract.fit_amplifier(freq, -vy, vea, vnc, vgate)


def test_amplifier_fit_refuses_garbled_or_short_transfers():
    freq = np.geomspace(100, 3e6, 46)
    vy, vea, vnc, vgate = amplifier_nodes(freq)
    vnc[10] = np.nan
    with pytest.raises(extract.ExtractionError):
        extract.fit_amplifier(freq, vy, vea, vnc, vgate)
    with pytest.raises(extract.ExtractionError):
        extract.fit_amplifier(freq, vy, vea, vnc[:-1], vgate)


def lag_node(freq, tau_z=6e-6, share_n=0.015, share_g=0.03):
    """NC for EA = 1 through XCC, with PD following the load at 0.4 behind a 50 ns pole."""
    s = 2j * math.pi * freq
    vea = np.ones_like(s)
    vpd = 0.4 / (1 + s * 50e-9)
    vnc = s * (vea + share_g * vpd) / (1 / tau_z + s * (1 + share_n + share_g))
    return vea, vnc, vpd


def test_lag_node_fit_separates_its_capacitances():
    freq = np.geomspace(100, 3e6, 46)
    tau_z, share_n, share_g = extract.fit_lag_node(freq, *lag_node(freq))
    assert tau_z == pytest.approx(6e-6, rel=1e-6)
    assert share_n == pytest.approx(0.015, rel=1e-6)
    assert share_g == pytest.approx(0.03, rel=1e-6)


def test_lag_node_fit_rejects_a_negative_capacitance():
    freq = np.geomspace(100, 3e6, 46)
    with pytest.raises(extract.ExtractionError):
        extract.fit_lag_node(freq, *lag_node(freq, share_n=-0.05))


def test_lag_node_fit_refuses_a_garbled_node():
    freq = np.geomspace(100, 3e6, 46)
    vea, vnc, vpd = lag_node(freq)
    vpd[3] = np.inf
    with pytest.raises(extract.ExtractionError):
        extract.fit_lag_node(freq, vea, vnc, vpd)


def test_buffer_pole():
    s = 2j * math.pi * FREQ
    gain, pole = extract.fit_pole(FREQ, 0.7 / (1 + s / (2 * math.pi * 5e6)))
    assert gain == pytest.approx(0.7, rel=1e-6)
    assert pole == pytest.approx(2 * math.pi * 5e6, rel=1e-6)


def test_buffer_pole_rejects_a_rising_gain():
    s = 2j * math.pi * FREQ
    with pytest.raises(extract.ExtractionError):
        extract.fit_pole(FREQ, 0.7 * (1 + s / (2 * math.pi * 5e6)))


def lag_channel(slope=1.55):
    vsg = np.repeat([0.69, 0.72, 0.79, 0.92, 1.06], 2)
    vsd = np.tile([0.01, 0.6], 5)
    x = (vsg - 0.637) / (slope * PHI_T)
    return vsg, vsd, 4.2e-9 * (extract.ekv(x) - extract.ekv(x - vsd / PHI_T))


def test_lag_channel_fit_recovers_its_own_slope():
    scale, threshold, slope = extract.fit_lag_channel(*lag_channel(), PHI_T)
    assert threshold == pytest.approx(0.637, abs=0.002)
    assert slope == pytest.approx(1.55, abs=0.01)
    assert scale == pytest.approx(4.2e-9, rel=0.03)


def test_lag_channel_fit_refuses_bad_probes():
    vsg, vsd, current = lag_channel()
    with pytest.raises(extract.ExtractionError):
        extract.fit_lag_channel(vsg, np.full_like(vsd, 0.01), current, PHI_T)
    with pytest.raises(extract.ExtractionError):
        extract.fit_lag_channel(vsg, vsd, np.where(vsd > 0.1, 0.0, current), PHI_T)
    with pytest.raises(extract.ExtractionError):
        extract.fit_lag_channel(vsg, vsd, current[:-1], PHI_T)


def test_lag_channel_fit_refuses_its_grid_end():
    with pytest.raises(extract.ExtractionError):
        extract.fit_lag_channel(*lag_channel(slope=3.2), PHI_T)


def test_channel_charge_conductance_and_drain_capacitance():
    x = np.array([-20.0, 1.3, 200.0])
    level = extract.charge(x)
    assert level ** 2 + level == pytest.approx(extract.ekv(x), rel=1e-9)
    step = 1e-6
    slope = (extract.ekv(x + step) - extract.ekv(x - step)) / (2 * step)
    assert extract.conductance_shape(x) == pytest.approx(slope, rel=1e-5)
    # half the gate in strong inversion, nearly none in weak inversion
    capacitance = extract.drain_capacitance(x)
    assert capacitance[2] == pytest.approx(0.5, abs=0.005)
    assert capacitance[0] < 1e-8
    assert capacitance[0] < capacitance[1] < capacitance[2]


def test_follower_fit_reproduces_its_shift():
    load = np.array([1e-4, 1e-3, 5e-3, 2e-2, 5e-2])
    root = np.sqrt((load + 1.6e-3) / 3.7e-3)
    shift = 0.597 + 1.39 * PHI_T * 2 * np.log(np.expm1(root))
    scale, offset, threshold = extract.fit_vsg(load, shift, 1.39, PHI_T)
    fitted = threshold + 1.39 * PHI_T * 2 * np.log(np.expm1(np.sqrt((load + offset) / scale)))
    assert fitted == pytest.approx(shift, abs=1e-3)
    assert threshold == pytest.approx(0.597, abs=0.01)


def test_divider_fit_recovers_both_pairs():
    freq = np.geomspace(1e3, 3e7, 45)
    s = 2j * math.pi * freq
    ratio = (1 + s * 212e-9) * (1 + s * 23e-9) / ((1 + s * 130e-9) * (1 + s * 15e-9)) / 3
    found = extract.fit_divider(freq, ratio)
    assert found == pytest.approx((212e-9, 130e-9, 23e-9, 15e-9), rel=0.01)


def test_divider_fit_rejects_a_resonance():
    freq = np.geomspace(1e3, 3e7, 45)
    s = 2j * math.pi * freq
    ratio = 1 / (1 + s * 2e-8 + (s * 1e-7) ** 2)
    with pytest.raises(extract.ExtractionError):
        extract.fit_divider(freq, ratio)


def test_amplifier_floor_fit():
    linear = np.linspace(2.5, -3, 200)
    output = extract.soft_floor(linear, 0.2, 0.05)
    floor, knee = extract.fit_floor(linear, output)
    assert floor == pytest.approx(0.2, abs=0.003)
    assert knee == pytest.approx(0.05, rel=0.05)


def test_amplifier_floor_fit_needs_points_near_the_floor():
    linear = np.linspace(2.5, 2.0, 50)
    with pytest.raises(extract.ExtractionError):
        extract.fit_floor(linear, linear)


def test_undershoot_is_the_drop_after_the_start():
    time = np.linspace(0, 20e-6, 1001)
    vout = 1.2 - 0.01 * np.exp(-((time - 6e-6) / 0.5e-6) ** 2)
    vout[time <= 5.01e-6] = 1.2
    vout[time < 1e-6] = 1.1
    assert extract.undershoot(time, vout, 5e-6) == pytest.approx(0.01, rel=1e-3)


def test_undershoot_of_a_rising_output_is_zero():
    time = np.linspace(0, 20e-6, 1001)
    vout = 1.2 + 0.01 * (time > 5e-6)
    assert extract.undershoot(time, vout, 5e-6) == 0


def test_undershoot_needs_a_record_across_the_start():
    time = np.linspace(0, 4e-6, 101)
    with pytest.raises(extract.ExtractionError):
        extract.undershoot(time, np.full_like(time, 1.2), 5e-6)


@pytest.mark.parametrize("model_mv, transistor_mv", [(11.0, 10.0), (9.0, 10.0)])
def test_agreement_is_symmetric(model_mv, transistor_mv):
    assert extract.agreement_pct(model_mv, transistor_mv) == pytest.approx(10.0)


def test_agreement_needs_a_transistor_undershoot():
    with pytest.raises(extract.ExtractionError):
        extract.agreement_pct(10.0, 0.0)


def test_printed_values():
    log = "v(vout) = 1.19e+00\nother = 3\nv(vout) = 1.18e+00\n"
    assert extract.printed(log, "v(vout)", 2) == [1.19, 1.18]
    with pytest.raises(extract.ExtractionError):
        extract.printed(log, "v(vout)", 5)
    with pytest.raises(extract.ExtractionError):
        extract.printed(log, "v(gate)")
    with pytest.raises(extract.ExtractionError):
        extract.printed("v(vout) = garbled\n", "v(vout)")


def test_columns_must_be_complete(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("".join(f"{index} {index * 2}\n" for index in range(5)))
    assert extract.read_columns(good, 2).shape == (5, 2)
    with pytest.raises(extract.ExtractionError):
        extract.read_columns(good, 3)
    with pytest.raises(extract.ExtractionError):
        extract.read_columns(tmp_path / "absent.txt", 2)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("1 2\n3 nan\n4 5\n")
    with pytest.raises(extract.ExtractionError):
        extract.read_columns(garbled, 2)
    text = tmp_path / "text.txt"
    text.write_text("1 2\n3 four\n4 5\n")
    with pytest.raises(extract.ExtractionError):
        extract.read_columns(text, 2)


def test_parameters_must_be_finite(tmp_path):
    params = {name: 1.0 for name in extract.SV_NAMES}
    extract.write_parameters(tmp_path, params, "test")
    assert "// Generated by model/extract.py" in (tmp_path / "params.svh").read_text()
    params["A0"] = math.nan
    with pytest.raises(extract.ExtractionError):
        extract.write_parameters(tmp_path, params, "test")
    del params["A0"]
    with pytest.raises(extract.ExtractionError):
        extract.write_parameters(tmp_path, params, "test")


def test_bench_refuses_to_run_outside_signoff(monkeypatch, capsys):
    for name in extract.ENVIRONMENT:
        monkeypatch.delenv(name, raising=False)
    assert extract.main() == 1
    assert "not set" in capsys.readouterr().err


def reverse_sweeps(scale=1.2e-3, threshold=0.40, slope=1.05, resistance=0.6, drive=3.3):
    """Reverse currents with GATE at VIN and with GATE at GND, VOUT the source."""
    rise = np.arange(0.0, 1.0001, 0.005)
    x_off = (rise - threshold) / (slope * PHI_T)
    off = scale * (extract.ekv(x_off) - extract.ekv(x_off - rise / PHI_T))
    x_on = (drive + rise - threshold) / (slope * PHI_T)
    channel = scale * (extract.ekv(x_on) - extract.ekv(x_on - rise / PHI_T))
    on = np.zeros_like(rise)
    on[1:] = 1 / (1 / channel[1:] + resistance / rise[1:])
    return rise, off, on


def test_reverse_fit_recovers_channel_and_resistance():
    scale, threshold, slope, resistance = extract.fit_reverse(*reverse_sweeps(), 3.3, PHI_T)
    assert scale == pytest.approx(1.2e-3, rel=0.05)
    assert threshold == pytest.approx(0.40, abs=0.003)
    assert slope == pytest.approx(1.05, abs=0.01)
    assert resistance == pytest.approx(0.6, rel=0.02)


def test_reverse_fit_refuses_garbled_or_mismatched_sweeps():
    rise, off, on = reverse_sweeps()
    garbled = on.copy()
    garbled[50] = np.nan
    with pytest.raises(extract.ExtractionError):
        extract.fit_reverse(rise, off, garbled, 3.3, PHI_T)
    with pytest.raises(extract.ExtractionError):
        extract.fit_reverse(rise, off, on[:-1], 3.3, PHI_T)
    with pytest.raises(extract.ExtractionError):
        extract.fit_reverse(rise, np.full_like(off, 1e-9), on, 3.3, PHI_T)


def test_reverse_fit_refuses_a_reversed_sign():
    rise, off, on = reverse_sweeps()
    with pytest.raises(extract.ExtractionError):
        extract.fit_reverse(rise, off, -on, 3.3, PHI_T)
    with pytest.raises(extract.ExtractionError):
        extract.fit_reverse(rise, -off, on, 3.3, PHI_T)


def test_reverse_fit_refuses_a_triode_current_above_the_channel():
    rise, off, on = reverse_sweeps(resistance=0.6)
    with pytest.raises(extract.ExtractionError):
        extract.fit_reverse(rise, off, 3 * on, 3.3, PHI_T)


def test_limit_is_the_held_current():
    vout = np.linspace(0.96, 0.12, 29)
    current = 0.1073 + 0.002 * (0.96 - vout)
    assert extract.fit_limit(vout, current) == pytest.approx(0.1073 + 0.002 * 0.42, rel=1e-3)


def test_limit_refuses_a_current_that_no_limit_holds():
    vout = np.linspace(0.96, 0.12, 29)
    with pytest.raises(extract.ExtractionError):
        extract.fit_limit(vout, 0.05 + 0.1 * (0.96 - vout))
    with pytest.raises(extract.ExtractionError):
        extract.fit_limit(vout, np.full_like(vout, -0.107))
    with pytest.raises(extract.ExtractionError):
        extract.fit_limit(vout, np.full(28, 0.107))
    garbled = np.full_like(vout, 0.107)
    garbled[4] = np.nan
    with pytest.raises(extract.ExtractionError):
        extract.fit_limit(vout, garbled)


def soft_start_record(rate=21e3, clamp=1.263, stop=250e-6):
    """SS from a small dip at the release, ramping at rate and bending onto its clamp."""
    time = np.arange(0, stop, 50e-9)
    ramp = -0.05 + rate * np.maximum(time - 1e-6, 0)
    level = clamp - 0.03 * np.logaddexp(0, (clamp - ramp) / 0.03)
    return time, level


def test_ramp_rate_and_clamp():
    rate, clamp = extract.fit_ramp(*soft_start_record(), 0.1, 0.7)
    assert rate == pytest.approx(21e3, rel=0.01)
    assert clamp == pytest.approx(1.263, abs=1e-3)


def test_ramp_refuses_an_unsettled_or_falling_node():
    time, level = soft_start_record(rate=4e3)
    with pytest.raises(extract.ExtractionError):
        extract.fit_ramp(time, level, 0.1, 0.7)
    time, level = soft_start_record()
    with pytest.raises(extract.ExtractionError):
        extract.fit_ramp(time, level[::-1], 0.1, 0.7)
    with pytest.raises(extract.ExtractionError):
        extract.fit_ramp(time, level[:-1], 0.1, 0.7)
    level = level.copy()
    level[100] = np.inf
    with pytest.raises(extract.ExtractionError):
        extract.fit_ramp(time, level, 0.1, 0.7)


def test_soft_min_follows_the_lower_input():
    width = 1.6 * PHI_T
    assert extract.soft_min(0.2, 0.6, width) == pytest.approx(0.2, abs=1e-5)
    assert extract.soft_min(1.0, 0.6, width) == pytest.approx(0.6, abs=1e-5)
    assert extract.soft_min(0.6, 0.6, width) == pytest.approx(0.6 - width * math.log(2), rel=1e-9)


def test_handover_fit_recovers_the_pairs_slope():
    ss = np.arange(0.3, 0.9001, 0.005)
    vfb = extract.soft_min(ss, 0.6, 1.6 * PHI_T) + 0.003
    slope, offset = extract.fit_handover(ss, vfb, 0.6, PHI_T)
    assert slope == pytest.approx(1.6, abs=0.01)
    assert offset == pytest.approx(0.003, abs=1e-4)


def test_handover_fit_refuses_a_falling_or_short_sweep():
    ss = np.arange(0.3, 0.9001, 0.005)
    vfb = extract.soft_min(ss, 0.6, 1.6 * PHI_T)
    with pytest.raises(extract.ExtractionError):
        extract.fit_handover(ss, 1.2 - vfb, 0.6, PHI_T)
    with pytest.raises(extract.ExtractionError):
        extract.fit_handover(ss[:40], vfb[:40], 0.6, PHI_T)
    with pytest.raises(extract.ExtractionError):
        extract.fit_handover(ss, vfb[:-1], 0.6, PHI_T)


def test_lockout_threshold_on_the_way_down():
    vin = np.arange(3.3, 1.2, -0.001)
    ok = np.where(vin > 1.8234, vin, 0.0)
    assert extract.falling_threshold(vin, ok) == pytest.approx(1.8234, abs=1e-3)


def test_lockout_threshold_refuses_a_held_or_untripped_sweep():
    vin = np.arange(3.3, 1.2, -0.001)
    with pytest.raises(extract.ExtractionError):
        extract.falling_threshold(vin, np.zeros_like(vin))
    with pytest.raises(extract.ExtractionError):
        extract.falling_threshold(vin, vin.copy())
    with pytest.raises(extract.ExtractionError):
        extract.falling_threshold(vin[::-1], np.where(vin[::-1] > 1.82, vin[::-1], 0.0))
    with pytest.raises(extract.ExtractionError):
        extract.falling_threshold(vin, np.where(vin > 1.82, np.nan, 0.0))


def test_window_peak_and_mean():
    time = np.linspace(0, 150e-6, 3001)
    supply = np.where(time < 120e-6, 0.09 * np.exp(-((time - 40e-6) / 10e-6) ** 2), 0.11)
    assert extract.window_peak(time, supply, 5e-6, 120e-6) == pytest.approx(0.09, rel=1e-3)
    assert extract.window_mean(time, supply, 140e-6, 150e-6) == pytest.approx(0.11, rel=1e-9)
    ramp = time * 1e3
    assert extract.window_mean(time, ramp, 140e-6, 150e-6) == pytest.approx(0.145, rel=1e-9)


def test_window_refuses_a_record_that_misses_it():
    time = np.linspace(0, 100e-6, 101)
    with pytest.raises(extract.ExtractionError):
        extract.window_mean(time, np.ones_like(time), 140e-6, 150e-6)
    with pytest.raises(extract.ExtractionError):
        extract.window_peak(time, np.ones(100), 5e-6, 50e-6)


def test_core_nodes_follow_the_netlist(tmp_path):
    schematic = tmp_path / "schematic.spice"
    schematic.write_text(".subckt ldo_mirror VIN GND\n.ends\n.subckt ldo_softstart VIN\n.ends\n")
    flat = tmp_path / "flat.spice"
    flat.write_text(".subckt ldo_core VIN GND\nxmir_nc xmir_pd\n.ends\n")
    assert extract.core_nodes(schematic)["nc"] == "xdut.xcore.xmir.nc"
    assert extract.core_nodes(flat)["pd"] == "xdut.xcore.xmir_pd"
    assert extract.child(schematic, "ldo_softstart") == ""
    assert "cells/ldo_softstart.spice" in extract.child(flat, "ldo_softstart")


def test_ports_follow_the_subcircuit(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt ldo_uvlo VIN GND VREF\n+ IBIAS OK\n.ends\n")
    nodes = {"vin": "vin", "gnd": "0", "vref": "vref", "ibias": "ibias", "ok": "ok"}
    assert extract.ports(netlist, "ldo_uvlo", nodes) == "vin 0 vref ibias ok"
    del nodes["ok"]
    with pytest.raises(extract.ExtractionError):
        extract.ports(netlist, "ldo_uvlo", nodes)
