import math

import numpy as np
import pytest

from benches import model as bench
from measure import model as fit
from measure.waveform import MeasureError

PERIOD = 25e-9


def unit_train(t):
    """The laser train, shifted and scaled to a top of 1 above a mean of 0."""
    phase = np.mod(t - 5e-9, PERIOD)
    train = np.where((t >= 5e-9) & (phase < 6e-9), 8.333333333 * np.sin(np.pi * phase / 6e-9) ** 2, 0.0)
    train = np.where(t < 5e-9, 1.0, train)
    return (train - 1.0) / 7.333333333


def one_pole(t, x, tau):
    y = np.empty_like(x)
    y[0] = x[0]
    for k in range(1, x.size):
        y[k] = y[k - 1] + (t[k] - t[k - 1]) / tau * (x[k] - y[k - 1])
    return y


# train behind one pole

def test_train_top_without_pole_is_the_pulse_peak():
    assert fit.train_top(0.0) == pytest.approx(7.3333, abs=1e-3)


def test_train_top_falls_with_the_pole():
    assert fit.train_top(5.0) > fit.train_top(10.0) > fit.train_top(20.0) > 0


def test_pole_from_top_returns_the_pole():
    assert fit.pole_from_top(fit.train_top(15.0)) == pytest.approx(15.0, rel=1e-6)
    assert fit.pole_from_top(fit.train_top(30.0)) == pytest.approx(30.0, rel=1e-6)


@pytest.mark.parametrize("ratio", [8.0, 0.0, -1.0, math.nan])
def test_pole_from_top_refuses_a_top_no_pole_gives(ratio):
    with pytest.raises(MeasureError):
        fit.pole_from_top(ratio)


def test_negative_pole_fails():
    with pytest.raises(MeasureError):
        fit.train_top(-1.0)


# TIA

def tia_trace(ohms, tau_ns, current):
    t = np.arange(0, 501e-9, 0.02e-9)
    train = 1 + 7.333333333 * unit_train(t)
    out = 0.85 + ohms * current * one_pole(t, train, tau_ns * 1e-9)
    return t, np.full_like(t, 0.85), out


def test_tia_figures_read_transimpedance_and_pole():
    t, vin, vout = tia_trace(2500.0, 15.0, 71.4e-6)
    ohms, tau = fit.tia_figures(t, vin, vout, 71.4e-6, 400e-9, 500e-9)
    assert ohms == pytest.approx(2500.0, rel=2e-3)
    assert tau == pytest.approx(15.0, rel=0.02)


def test_tia_figures_tell_two_poles_apart():
    t, vin, vout = tia_trace(2500.0, 30.0, 71.4e-6)
    _, tau = fit.tia_figures(t, vin, vout, 71.4e-6, 400e-9, 500e-9)
    assert tau == pytest.approx(30.0, rel=0.02)


def test_tia_figures_fail_without_current_or_with_a_falling_output():
    t, vin, vout = tia_trace(2500.0, 15.0, 71.4e-6)
    with pytest.raises(MeasureError):
        fit.tia_figures(t, vin, vout, 0.0, 400e-9, 500e-9)
    with pytest.raises(MeasureError):
        fit.tia_figures(t, vout, vin, 71.4e-6, 400e-9, 500e-9)


# VGA law

def law_log(points, vmid="1.815"):
    lines = ["Note: something", f"law_vmid {vmid}"]
    lines += [f"law_point {c} {g}" for c, g in points]
    return "\n".join(lines) + "\n"


def test_law_points_read_control_gain_and_vmid():
    points = [(0.1 * k, 0.5 + 0.1 * k) for k in range(12)]
    control, gain, vmid = fit.law_points(law_log(points))
    assert control[3] == pytest.approx(0.3)
    assert gain[-1] == pytest.approx(1.6)
    assert vmid == pytest.approx(1.815)


@pytest.mark.parametrize("log", [
    law_log([(0.1 * k, 1.0) for k in range(5)]),
    law_log([(0.1 * k, 1.0) for k in range(12)], vmid="nan"),
    law_log([(0.1 * k, 1.0) for k in range(12)] + [(0.5, 1.0)]),
    law_log([(0.1 * k, 1.0 - 0.1 * k) for k in range(12)]),
    law_log([(0.1 * k, 1.0) for k in range(12)]).replace("law_vmid", "vmid"),
])
def test_law_points_refuse_short_garbled_or_falling_laws(log):
    with pytest.raises(MeasureError):
        fit.law_points(log)


# VGA top gain against input offset

OFFSET_STEP = 0.15


def offset_run(linear, square, coupling_ns, share=0.95, step_v=OFFSET_STEP):
    """The offset run's waveforms from a known compression law and coupling."""
    t = np.arange(0, bench.OFFSET_WINDOWS[1][1] * 1e-6, 0.05e-9)
    (up, _), (down, _) = [(start * 1e-6, stop * 1e-6) for start, stop in bench.OFFSET_WINDOWS]
    tau = coupling_ns * 1e-9
    step_up = np.where(t >= up, step_v * np.exp(-(t - up) / tau), 0.0)
    step_down = np.where(t >= down, -2 * step_v * np.exp(-(t - down) / tau), 0.0)
    offset = step_up + step_down
    pulse = 0.15 * unit_train(t)
    vin = 1.2 + pulse + np.where(t >= up, step_v, 0.0) + np.where(t >= down, -2 * step_v, 0.0)
    gate = 0.8 + share * (offset + pulse)
    drop = 1.07 * (1 + linear * offset + square * offset ** 2) * (pulse + offset)
    return t, vin, drop, gate


def offset_figures(t, vin, drop, gate, step_v=OFFSET_STEP):
    return fit.offset_compression(
        t, vin, drop, gate, tuple(x * 1e-6 for x in bench.OFFSET_BASELINE),
        [(start * 1e-6, stop * 1e-6) for start, stop in bench.OFFSET_WINDOWS], step_v)


def test_offset_compression_reads_the_law_and_the_coupling():
    linear, square, coupling = offset_figures(*offset_run(-0.3, -2.0, 4000.0))
    assert linear == pytest.approx(-0.3, abs=0.01)
    assert square == pytest.approx(-2.0, rel=0.02)
    assert coupling == pytest.approx(4000.0, rel=0.02)


def test_offset_compression_keeps_the_sign_of_each_term():
    linear, square, coupling = offset_figures(*offset_run(0.6, 1.0, 2000.0))
    assert linear == pytest.approx(0.6, abs=0.01)
    assert square == pytest.approx(1.0, rel=0.03)
    assert coupling == pytest.approx(2000.0, rel=0.02)


def test_offset_compression_refers_the_gate_to_the_input():
    linear, square, _ = offset_figures(*offset_run(-0.3, -2.0, 4000.0, share=0.7))
    assert linear == pytest.approx(-0.3, abs=0.01)
    assert square == pytest.approx(-2.0, rel=0.02)


def test_offset_compression_fails_when_the_gate_misses_a_step():
    t, vin, drop, gate = offset_run(-0.3, -2.0, 4000.0)
    with pytest.raises(MeasureError):
        offset_figures(t, vin, drop, np.full_like(t, 0.8) + 0.1 * unit_train(t))


def test_offset_compression_fails_without_a_step_or_pulses():
    t, vin, drop, gate = offset_run(-0.3, -2.0, 4000.0)
    with pytest.raises(MeasureError):
        offset_figures(t, vin, drop, gate, step_v=0.0)
    with pytest.raises(MeasureError):
        offset_figures(t, np.full_like(t, 1.2), drop, gate)


def test_offset_compression_fails_on_a_garbled_trace():
    t, vin, drop, gate = offset_run(-0.3, -2.0, 4000.0)
    drop = drop.copy()
    drop[len(drop) // 2] = np.nan
    with pytest.raises(MeasureError):
        offset_figures(t, vin, drop, gate)


def test_detector_run_uses_the_sense_resistors_of_the_vga():
    vga = (bench.ROOT / "circuits/vga.spice").read_text()
    for name in ("xrsp", "xrsn"):
        line = next(line for line in vga.splitlines() if line.startswith(name + " "))
        assert bench.SENSE_GEOMETRY.replace("4u", "4.00u") in line.replace(".500u", ".5u")


# detector pair and integrator

TRUTH = {"dark_s": 1.770, "dark_r": 1.771, "step": 1.4e-3, "half": -0.7e-3, "gain": 1.6,
         "knee": 0.045, "covered": 0.45, "decay": 0.55e6, "tau": 200e-9, "offset": 0.3e-3,
         "share": 0.6, "top": 0.14, "settle": 0.0}


def detector_run(truth):
    """Waveforms of the detector run as the bench's windows lay them out, from known figures."""
    t = np.arange(0, bench.DETECTOR_STOP_US * 1e-6, 0.1e-9)
    us = 1e-6
    top_s = np.zeros_like(t)
    top_r = np.zeros_like(t)
    lit = (t >= bench.LIGHT_ON_US * us) & (t < bench.LIGHT_OFF_US * us)
    top_s[lit] = truth["top"]
    top_r[lit] = truth["top"]
    up = (t >= bench.LIGHT_UP_US * us) & (t < bench.LIGHT_BACK_US * us)
    top_s[up] *= 1 + bench.DETECTOR_LIGHT_UP
    top_r[up] *= 1 + bench.DETECTOR_LIGHT_UP
    for ratio, start, stop in bench.SKEW_WINDOWS:
        inside = (t >= start * us) & (t < stop * us)
        top_r[inside] = truth["top"] * ratio

    gain, share = truth["gain"], truth["share"]
    det_s = truth["dark_s"] + gain * np.maximum(top_s - truth["knee"], 0) - gain * share * (top_r - top_s)
    det_r = truth["dark_r"] + gain * np.maximum(top_r - truth["knee"], 0) + gain * share * (top_r - top_s)
    for code, half, start, _, stop in bench.DARK_WINDOWS:
        inside = (t >= start * us) & (t < stop * us)
        det_r[inside] += (code - 16) * truth["step"] + half * truth["half"]

    # attack after the 10 % rise, one update a period
    t_step = bench.LIGHT_UP_US * us + 0.015e-6
    first = math.ceil((t_step - 5e-9) / PERIOD) * PERIOD + 5e-9
    before = truth["dark_s"] + gain * (truth["top"] - truth["knee"])
    after = truth["dark_s"] + gain * (truth["top"] * (1 + bench.DETECTOR_LIGHT_UP) - truth["knee"])
    for det, dark in ((det_s, truth["dark_s"]), (det_r, truth["dark_r"])):
        shift = dark - truth["dark_s"]
        rising = (t >= t_step) & (t < first)
        det[rising] = before + shift
        for k in range(16):
            inside = (t >= first + k * PERIOD) & (t < first + (k + 1) * PERIOD)
            det[inside] = after + shift - (after - before) * (1 - truth["covered"]) ** (k + 1)

    # decay once the light goes off
    off = bench.LIGHT_OFF_US * us
    for det, dark in ((det_s, truth["dark_s"]), (det_r, truth["dark_r"])):
        level = np.interp(off - 1e-9, t, det)
        falling = t >= off
        det[falling] = np.maximum(level - truth["decay"] * (t[falling] - off), dark)

    # detectors reach each skew's level with a time constant
    if truth["settle"] > 0:
        for _, start, stop in bench.SKEW_WINDOWS:
            inside = (t >= start * us) & (t < stop * us)
            first = np.flatnonzero(inside)[0]
            for det in (det_s, det_r):
                before = det[first - 1]
                lag = np.exp(-(t[inside] - start * us) / truth["settle"])
                det[inside] += (before - det[inside]) * lag

    # integrator: reset to det_s in hold, ramps when released
    vint = det_s.copy()
    releases = [(r, s) for _, _, _, r, s in bench.DARK_WINDOWS]
    releases.append((bench.LIGHT_ON_US + 0.1, bench.LIGHT_OFF_US))
    for release, stop in releases:
        inside = (t >= release * us) & (t < stop * us)
        start = np.flatnonzero(inside)[0]
        drive = det_r[inside] - det_s[inside] + truth["offset"]
        vint[inside] = vint[start] - np.cumsum(drive) * 0.1e-9 / truth["tau"]

    train = unit_train(t)
    columns = {"ts": 1.6 + top_s * train, "tr": 1.6 + top_r * train,
               "det_s": det_s, "det_r": det_r, "vint": vint}
    return t, columns


def detector_figures(t, columns):
    us = 1e-6
    return fit.detector_figures(
        t, columns, [(c, h, r * us, s * us) for c, h, _, r, s in bench.DARK_WINDOWS],
        (bench.LIGHT_ON_US * us, bench.LIGHT_UP_US * us, bench.LIGHT_BACK_US * us,
         bench.LIGHT_OFF_US * us),
        bench.skew_reads(), bench.READ_SPAN_US * us)


@pytest.fixture(scope="module")
def known_run():
    return detector_run(TRUTH)


def test_detector_figures_read_every_known_figure(known_run):
    figures = detector_figures(*known_run)
    assert figures["dark_signal_v"] == pytest.approx(TRUTH["dark_s"], abs=1e-5)
    assert figures["dark_reference_v"] == pytest.approx(TRUTH["dark_r"], abs=1e-5)
    assert figures["dac_step_v"] == pytest.approx(TRUTH["step"], rel=0.01)
    assert figures["dac_half_v"] == pytest.approx(TRUTH["half"], rel=0.01)
    assert figures["swing_gain"] == pytest.approx(TRUTH["gain"], rel=0.01)
    assert figures["knee_v"] == pytest.approx(TRUTH["knee"], rel=0.03)
    assert figures["attack_ns"] == pytest.approx(-25 / math.log(1 - TRUTH["covered"]), rel=0.02)
    assert figures["decay_v_per_us"] == pytest.approx(TRUTH["decay"] * 1e-6, rel=0.05)
    assert figures["integrator_tau_ns"] == pytest.approx(TRUTH["tau"] * 1e9, rel=0.02)
    assert figures["integrator_offset_v"] == pytest.approx(TRUTH["offset"], abs=2e-5)
    assert figures["summing_share"] == pytest.approx(TRUTH["share"], rel=0.03)


def test_detector_figures_follow_a_doubled_time_constant_and_share():
    truth = dict(TRUTH, tau=400e-9, share=0.3)
    figures = detector_figures(*detector_run(truth))
    assert figures["integrator_tau_ns"] == pytest.approx(400.0, rel=0.02)
    assert figures["summing_share"] == pytest.approx(0.3, rel=0.05)


def test_detector_figures_read_the_ramp_once_the_detectors_have_settled():
    truth = dict(TRUTH, settle=100e-9)
    figures = detector_figures(*detector_run(truth))
    assert figures["integrator_tau_ns"] == pytest.approx(TRUTH["tau"] * 1e9, rel=0.01)
    assert figures["summing_share"] == pytest.approx(TRUTH["share"], rel=0.02)


def test_detector_figures_keep_the_sign_of_the_half_step():
    truth = dict(TRUTH, half=0.7e-3)
    assert detector_figures(*detector_run(truth))["dac_half_v"] == pytest.approx(0.7e-3, rel=0.01)


def test_detector_figures_fail_when_the_integrator_ramps_the_wrong_way(known_run):
    t, columns = known_run
    columns = dict(columns, vint=2 * columns["det_s"] - columns["vint"])
    with pytest.raises(MeasureError):
        detector_figures(t, columns)


def test_detector_figures_fail_when_the_light_never_comes(known_run):
    t, columns = known_run
    columns = dict(columns, ts=np.full_like(t, 1.6), tr=np.full_like(t, 1.6))
    with pytest.raises(MeasureError):
        detector_figures(t, columns)


def test_detector_figures_fail_on_a_short_trace(known_run):
    t, columns = known_run
    keep = t < 3e-6
    with pytest.raises(MeasureError):
        detector_figures(t[keep], {name: trace[keep] for name, trace in columns.items()})


# comparator

def test_comparator_threshold_lies_between_the_levels_it_turns_at():
    levels = [-4e-3, -2e-3, 0.0, 2e-3, 4e-3]
    assert fit.comparator_threshold(levels, [0, 0, 0, 1, 1]) == pytest.approx(1e-3)
    assert fit.comparator_threshold(levels, [0, 1, 1, 1, 1]) == pytest.approx(-3e-3)


@pytest.mark.parametrize("decisions", [[1, 1, 0, 0, 0], [0, 1, 0, 1, 1], [0, 0, 0, 0, 0], [0, 0, 2, 1, 1]])
def test_comparator_threshold_refuses_decisions_that_do_not_turn_once_upwards(decisions):
    with pytest.raises(MeasureError):
        fit.comparator_threshold([-2, -1, 0, 1, 2], decisions)


def test_comparator_threshold_refuses_falling_levels():
    with pytest.raises(MeasureError):
        fit.comparator_threshold([2, 1, 0, -1, -2], [0, 0, 1, 1, 1])


# agreement

def test_settle_error_is_relative_to_the_transistors_either_way():
    assert fit.settle_error_pct(1.1, 1.0) == pytest.approx(10.0)
    assert fit.settle_error_pct(0.9, 1.0) == pytest.approx(10.0)
    assert fit.settle_error_pct(1.0, 2.0) == pytest.approx(50.0)


@pytest.mark.parametrize("model, transistor", [(1.0, 0.0), (math.nan, 1.0), (1.0, -1.0)])
def test_settle_error_refuses_missing_times(model, transistor):
    with pytest.raises(MeasureError):
        fit.settle_error_pct(model, transistor)


# pixel record

def write_record(path, rows, header="pixel ratio reference_gain imbalance_pct"):
    path.write_text(header + "\n" + "".join(" ".join(str(v) for v in row) + "\n" for row in rows))
    return path


def test_tracking_record_reads_every_pixel(tmp_path):
    ratios = [0.8, 1.2, 1.0]
    path = write_record(tmp_path / "t.txt", [(0, 0.8, 0.86, 0.1), (1, 1.2, 1.29, -0.2), (2, 1.0, 1.07, 0.0)])
    record = fit.tracking_record(path, ratios)
    assert record["reference_gain"][1] == pytest.approx(1.29)
    assert record["imbalance_pct"][1] == pytest.approx(-0.2)


@pytest.mark.parametrize("rows", [
    [(0, 0.8, 0.86, 0.1), (1, 1.2, 1.29, -0.2)],
    [(0, 0.8, 0.86, 0.1), (2, 1.2, 1.29, -0.2), (1, 1.0, 1.07, 0.0)],
    [(0, 0.8, 0.86, 0.1), (1, 1.3, 1.29, -0.2), (2, 1.0, 1.07, 0.0)],
    [(0, 0.8, 0.86, 0.1), (1, 1.2, "nan", -0.2), (2, 1.0, 1.07, 0.0)],
    [(0, 0.8, 0.86, 0.1), (1, 1.2, "x", -0.2), (2, 1.0, 1.07, 0.0)],
])
def test_tracking_record_refuses_short_shuffled_or_garbled_records(tmp_path, rows):
    path = write_record(tmp_path / "t.txt", rows)
    with pytest.raises(MeasureError):
        fit.tracking_record(path, [0.8, 1.2, 1.0])


def test_tracking_record_refuses_a_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        fit.tracking_record(tmp_path / "none.txt", [1.0])
