"""Block figures for the real-number model, read from the model bench's block runs."""

import math
import re

import numpy as np

from .waveform import MeasureError, check_trace, period_means, pulse_amplitudes

PERIOD = 25e-9
PULSE_WIDTH = 6e-9


def train_top(tau_ns, points=4096):
    """Top above the mean of the laser train (sin^2 pulses, mean 1) behind one pole of tau_ns.

    The periodic response is taken from the train's Fourier series, so it
    holds no start-up transient.
    """
    if not tau_ns >= 0:
        raise MeasureError("a pole's time constant must not be negative")
    phase = np.arange(points) / points * PERIOD
    train = np.where(phase < PULSE_WIDTH,
                     PERIOD / PULSE_WIDTH * 2 * np.sin(np.pi * phase / PULSE_WIDTH) ** 2, 0.0)
    spectrum = np.fft.rfft(train)
    harmonics = np.arange(spectrum.size)
    response = spectrum / (1 + 2j * np.pi * harmonics / PERIOD * tau_ns * 1e-9)
    out = np.fft.irfft(response, points)
    return out.max() - out.mean()


def pole_from_top(ratio, low_ns=0.0, high_ns=500.0):
    """Time constant (ns) of the one pole that gives the train this top over its mean."""
    if not (math.isfinite(ratio) and train_top(high_ns) < ratio < train_top(low_ns)):
        raise MeasureError(f"a top of {ratio} times the mean fits no single pole")
    for _ in range(60):
        middle = 0.5 * (low_ns + high_ns)
        if train_top(middle) > ratio:
            low_ns = middle
        else:
            high_ns = middle
    return 0.5 * (low_ns + high_ns)


def tia_figures(t, vin, vout, current, t_start, t_stop):
    """Transimpedance (ohm) and pole (ns) of the TIA from its pulse response at a mean current."""
    if not current > 0:
        raise MeasureError("the TIA run needs a positive mean current")
    _, out_means = period_means(t, vout, PERIOD, t_start, t_stop)
    _, in_means = period_means(t, vin, PERIOD, t_start, t_stop)
    _, tops = pulse_amplitudes(t, vout, PERIOD, t_start, t_stop)
    ohms = (out_means.mean() - in_means.mean()) / current
    if not ohms > 0:
        raise MeasureError("the TIA output sits below its input")
    return ohms, pole_from_top(tops.mean() / (ohms * current))


def law_points(log_text):
    """The VGA law from the lines 'law_point CONTROL GAIN' of a run's log, and vmid."""
    points = re.findall(r"(?m)^law_point (\S+) (\S+)\s*$", log_text)
    vmid = re.findall(r"(?m)^law_vmid (\S+)\s*$", log_text)
    try:
        control = np.array([float(c) for c, _ in points])
        gain = np.array([float(g) for _, g in points])
        vmid = float(vmid[0]) if len(vmid) == 1 else math.nan
    except ValueError as error:
        raise MeasureError(f"an unreadable VGA law point: {error}") from error
    if control.size < 10:
        raise MeasureError(f"the VGA law has {control.size} points")
    if not (np.all(np.isfinite(control)) and np.all(np.isfinite(gain)) and math.isfinite(vmid)):
        raise MeasureError("the VGA law or vmid holds a value that is not a number")
    if np.any(np.diff(control) <= 0) or np.any(gain <= 0):
        raise MeasureError("the VGA law's control does not rise or a gain is not positive")
    return control, gain, vmid


def offset_compression(t, vin, drop, gate, baseline, windows, step_v, read_after=50e-9):
    """Pulse-top gain of the VGA against the slow offset at its input, and its coupling.

    The run drives the VGA with the TIA's pulses and steps their mean at the
    start of each window, first by step_v and then by -2 * step_v. The gate
    carries each step through the input coupling, which then drains it.
    baseline: (start, stop) before the first step. windows: (step time, stop).
    Returns the relative change of the top gain per volt and per volt squared
    of input offset, and the coupling's time constant in ns.
    """
    if not step_v > 0:
        raise MeasureError("the offset run needs a positive step")
    if len(windows) != 2:
        raise MeasureError("the offset run needs one window up and one down")
    _, in_tops = pulse_amplitudes(t, vin, PERIOD, *baseline)
    _, out_tops = pulse_amplitudes(t, drop, PERIOD, *baseline)
    if not (np.all(in_tops > 0) and np.all(out_tops > 0)):
        raise MeasureError("no pulses through the VGA before the offset steps")
    gain0 = out_tops.mean() / in_tops.mean()
    rest = _mean(t, gate, *baseline)

    # The tap's mean drains with the offset, so each top is read above a line
    # through the period means rather than above its own period's mean.
    def tops(y, t_start, t_stop):
        centres, means = period_means(t, y, PERIOD, t_start, t_stop)
        return pulse_amplitudes(t, y - np.interp(t, centres, means), PERIOD, t_start, t_stop)

    offsets, ratios = [], []
    for step_time, stop in windows:
        first = np.ceil((step_time + read_after - 5e-9) / PERIOD) * PERIOD + 5e-9
        centres, in_tops = tops(vin, first, stop)
        _, out_tops = tops(drop, first, stop)
        _, levels = period_means(t, gate, PERIOD, first, stop)
        if np.any(in_tops <= 0):
            raise MeasureError("no pulses at the VGA input in an offset window")
        offsets.append((centres, levels - rest))
        ratios.append(out_tops / in_tops / gain0 - 1)

    # The coupling drains the first step exponentially, which gives its time
    # constant and the share of the input step that reaches the gate.
    centres, shift = offsets[0]
    if not np.all(shift > 0):
        raise MeasureError("the gate did not follow the step up")
    slope, intercept = np.polyfit(centres - windows[0][0], np.log(shift), 1)
    if not slope < 0:
        raise MeasureError("the gate offset did not drain")
    share = math.exp(intercept) / step_v
    if not 0.5 < share <= 1.05:
        raise MeasureError(f"{share:.3f} of the step reached the gate")
    if not np.all(offsets[1][1] < 0):
        raise MeasureError("the gate did not follow the step down")

    inputs = np.concatenate([shift for _, shift in offsets]) / share
    ratio = np.concatenate(ratios)
    linear, square = np.linalg.lstsq(np.column_stack([inputs, inputs ** 2]), ratio, rcond=None)[0]
    return linear, square, -1e9 / slope


def _mean(t, y, t_start, t_stop):
    _, means = period_means(t, y, PERIOD, t_start, t_stop)
    return means.mean()


def _slope(t, y, t_start, t_stop):
    t, y = check_trace(t, y)
    inside = (t >= t_start) & (t <= t_stop)
    if np.count_nonzero(inside) < 10:
        raise MeasureError("too few points for a slope")
    return np.polyfit(t[inside], y[inside], 1)[0]


def decay(t, det, t_off, lit, dark, share=0.6):
    """Fall (V/s) of a detector once the light goes off, over the first share of its way down.

    The bleed discharges the hold capacitor at a constant current, so the
    period means fall on a straight line until they near the dark level.
    """
    if not lit > dark:
        raise MeasureError("the detector's lit level is not above its dark level")
    first = np.ceil((t_off - 5e-9) / PERIOD) * PERIOD + 5e-9
    centres, means = period_means(t, det, PERIOD, first, t[-1])
    falling = np.flatnonzero(means < lit - share * (lit - dark))
    if falling.size == 0:
        raise MeasureError("the detector did not fall once the light went off")
    last = falling[0]
    if last == 0:
        return (lit - means[0]) / (centres[0] - t_off)
    return -np.polyfit(centres[:last + 1], means[:last + 1], 1)[0]


def attack_ns(t, det, t_step, before, after):
    """Attack time constant (ns) from the first period after a rise in the tops.

    The model's detector moves once a period by 1 - exp(-T/attack) of its
    distance to the new level, so the share covered in the first whole
    period after the step gives the time constant directly.
    """
    if not after > before:
        raise MeasureError("the detector did not rise with the tops")
    first = np.ceil((t_step - 5e-9) / PERIOD) * PERIOD + 5e-9
    covered = (_mean(t, det, first, first + PERIOD) - before) / (after - before)
    covered = min(max(covered, 1e-3), 0.999)
    return PERIOD / -math.log(1 - covered) * 1e9


def detector_figures(t, columns, dark_windows, light, skew_windows, span):
    """Figures of the detector pair and integrator run.

    dark_windows: (code, half, release, stop) at codes 16, 8 and 24 and with
    the half step. light: times of light on, 10 % up, back, and off. skew_windows: (release, stop) with the Reference top above and below.
    Levels are means over whole periods of the last span of a window.
    """
    det_s, det_r, vint = columns["det_s"], columns["det_r"], columns["vint"]
    difference = det_r - det_s

    # dark: DAC steps and offsets
    dark = {}
    for code, half, release, stop in dark_windows:
        dark[(code, half)] = {"s": _mean(t, det_s, stop - span, stop),
                              "r": _mean(t, det_r, stop - span, stop),
                              "diff": _mean(t, difference, stop - span, stop),
                              "slope": _slope(t, vint, release + 0.2e-6, stop)}
    for key in [(16, 0), (8, 0), (24, 0), (16, 1)]:
        if key not in dark:
            raise MeasureError(f"no dark window at code {key[0]}, half {key[1]}")

    # light: swing gain, attack and droop
    on, up, back, off = light
    tops = {}
    levels = {}
    for name, stop in [("low", up), ("high", back)]:
        _, period_tops = pulse_amplitudes(t, columns["ts"], PERIOD, stop - span, stop)
        tops[name] = period_tops.mean()
        levels[name] = 0.5 * (_mean(t, det_s, stop - span, stop) + _mean(t, det_r, stop - span, stop))
    if not tops["high"] > tops["low"] > 0:
        raise MeasureError("the tap tops did not rise in the light window")
    swing_gain = (levels["high"] - levels["low"]) / (tops["high"] - tops["low"])
    if not swing_gain > 0:
        raise MeasureError("the detectors fell as the tops rose")
    mean_dark = 0.5 * (dark[(16, 0)]["s"] + dark[(16, 0)]["r"])
    knee = tops["low"] - (levels["low"] - mean_dark) / swing_gain
    attack = 0.5 * sum(attack_ns(t, det, up + 0.015e-6,
                                 _mean(t, det, up - span, up), _mean(t, det, back - span, back))
                       for det in (det_s, det_r))
    fall = 0.5 * sum(decay(t, det, off, _mean(t, det, off - span, off), dark[(16, 0)][side])
                     for det, side in ((det_s, "s"), (det_r, "r")))

    # integrator: slope against the detector difference, both signs
    skew = []
    # After each skew the detectors take up to 0.2 us to reach their new
    # levels, since a fall waits on the bleed, and a line fitted over that
    # bend reads tau_int about 4 % short. Both are read over the last span.
    for release, stop in skew_windows:
        begin = stop - span
        if begin < release + 0.1e-6:
            raise MeasureError("a skew window is too short to read its ramp")
        _, top_s = pulse_amplitudes(t, columns["ts"], PERIOD, begin, stop)
        _, top_r = pulse_amplitudes(t, columns["tr"], PERIOD, begin, stop)
        skew.append((_mean(t, difference, begin, stop),
                     _slope(t, vint, begin, stop), top_r.mean() - top_s.mean()))
    (diff_up, slope_up, tops_up), (diff_down, slope_down, tops_down) = skew
    if diff_up - diff_down <= 0 or slope_up - slope_down >= 0 or tops_up - tops_down <= 0:
        raise MeasureError("the integrator did not ramp against the detector difference")
    tau = -(diff_up - diff_down) / (slope_up - slope_down)

    # The summing nodes pass a share of the difference of the two VGA
    # currents to both taps with opposite signs, so a difference moves the
    # detectors 1 + 2 * share times as much as a common change does.
    share = ((diff_up - diff_down) / (swing_gain * (tops_up - tops_down)) - 1) / 2
    offset = -dark[(16, 0)]["slope"] * tau - dark[(16, 0)]["diff"]

    return {"dark_signal_v": dark[(16, 0)]["s"], "dark_reference_v": dark[(16, 0)]["r"],
            "dac_step_v": (dark[(24, 0)]["diff"] - dark[(8, 0)]["diff"]) / 16,
            "dac_half_v": dark[(16, 1)]["diff"] - dark[(16, 0)]["diff"],
            "swing_gain": swing_gain, "knee_v": knee, "swing_v": levels["low"] - mean_dark,
            "attack_ns": attack, "decay_v_per_us": fall * 1e-6,
            "integrator_tau_ns": tau * 1e9, "integrator_offset_v": offset, "summing_share": share}


def comparator_threshold(levels, decisions):
    """Input step at which the comparator's decision turns from 0 to 1, midway between levels.

    levels rise; the decision must be 0 at the lowest and 1 at the highest and
    turn exactly once.
    """
    levels = np.asarray(levels, dtype=float)
    decisions = np.asarray(decisions)
    if levels.size < 3 or levels.size != decisions.size:
        raise MeasureError("the comparator run needs three levels or more, each with a decision")
    if np.any(np.diff(levels) <= 0):
        raise MeasureError("the comparator's levels do not rise")
    if not np.all(np.isin(decisions, [0, 1])):
        raise MeasureError("a comparator decision is neither 0 nor 1")
    turns = np.flatnonzero(np.diff(decisions) != 0)
    if decisions[0] != 0 or decisions[-1] != 1 or turns.size != 1:
        raise MeasureError("the comparator's decisions do not turn once from 0 to 1")
    k = turns[0]
    return 0.5 * (levels[k] + levels[k + 1])


def settle_error_pct(model_us, transistor_us):
    """Model's settling time against the transistors', in percent of the latter."""
    if not (transistor_us > 0 and math.isfinite(model_us) and model_us >= 0):
        raise MeasureError("settling times must be finite, the transistors' above zero")
    return 100.0 * abs(model_us - transistor_us) / transistor_us


def tracking_record(path, ratios):
    """The model's pixel record: a line a pixel with its ratio, Reference gain and imbalance.

    Every pixel must be there, in order, with the ratio that the line was given.
    """
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
        table = np.array(rows, dtype=float)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read the pixel record {path}: {error}") from error
    names = ["pixel", "ratio", "reference_gain", "imbalance_pct"]
    ratios = np.asarray(ratios, dtype=float)
    if header != names or table.ndim != 2 or table.shape != (ratios.size, len(names)):
        raise MeasureError(f"{path} is not a record of {ratios.size} pixels")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path} holds a value that is not a number")
    if np.any(table[:, 0] != np.arange(ratios.size)) or np.any(np.abs(table[:, 1] - ratios) > 1e-5):
        raise MeasureError(f"{path} does not follow the line's pixels")
    return {name: table[:, k] for k, name in enumerate(names)}
