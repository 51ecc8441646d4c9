"""Figures read from transient waveforms: tone amplitudes, pulse amplitudes, settling."""

import numpy as np


class MeasureError(ValueError):
    """A waveform that cannot give the figure asked for."""


def check_trace(t, y):
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.ndim != 1 or t.shape != y.shape:
        raise MeasureError("time and value traces differ in shape")
    if t.size < 2:
        raise MeasureError("trace has fewer than two points")
    if not np.all(np.isfinite(t)) or not np.all(np.isfinite(y)):
        raise MeasureError("trace holds a value that is not finite")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time does not increase")
    return t, y


def whole_periods(t, period, t_start, t_stop):
    """Number of whole periods from t_start that fit before t_stop and inside the trace."""
    count = int(np.floor((t_stop - t_start) / period + 1e-9))
    if count < 1:
        raise MeasureError("window shorter than one period")
    if t_start < t[0] - 1e-15 or t_start + count * period > t[-1] + 1e-15:
        raise MeasureError("window runs outside the trace")
    return count


def period_means(t, y, period, t_start, t_stop):
    """Mean of y over each whole period in [t_start, t_stop], with the period centres.

    The trace is integrated piecewise linearly, as the simulator interpolates it,
    so a pulse train averages exactly to its mean whatever the time steps were.
    """
    t, y = check_trace(t, y)
    count = whole_periods(t, period, t_start, t_stop)
    area = np.concatenate(([0.0], np.cumsum(0.5 * (y[1:] + y[:-1]) * np.diff(t))))
    edges = t_start + period * np.arange(count + 1)
    at_edges = np.interp(edges, t, area)
    return 0.5 * (edges[1:] + edges[:-1]), np.diff(at_edges) / period


def tone_amplitudes(t, y, freqs, t_start, t_stop, period):
    """Peak amplitudes of the tones at freqs within one window.

    Each pulse period is averaged first, a straight line is fitted and removed,
    and a Hann window is applied before the tones are projected out. The
    boxcar of one period is divided out again, so a pure tone reads its true
    amplitude. The window should hold whole cycles of every tone.
    """
    centres, means = period_means(t, y, period, t_start, t_stop)
    if centres.size < 8:
        raise MeasureError("window holds too few periods for a tone read-out")
    for f in freqs:
        if f <= 0 or f * period >= 0.5:
            raise MeasureError(f"tone at {f} Hz cannot be read with this period")

    # The line is fitted together with the tones. Over a few cycles a tone
    # correlates with a straight line, so a line fitted alone would carry part
    # of the large Signal tone into the small common one.
    span = centres - centres[0]
    basis = [np.ones_like(span), span]
    for f in freqs:
        basis += [np.sin(2 * np.pi * f * centres), np.cos(2 * np.pi * f * centres)]
    fit, *_ = np.linalg.lstsq(np.column_stack(basis), means, rcond=None)
    detrended = means - (fit[0] + fit[1] * span)

    phase = (centres - t_start) / (t_stop - t_start)
    window = 0.5 - 0.5 * np.cos(2 * np.pi * phase)
    amplitudes = []
    for f in freqs:
        projection = np.sum(window * detrended * np.exp(-2j * np.pi * f * centres))
        boxcar = np.sinc(f * period)
        amplitudes.append(2 * abs(projection) / np.sum(window) / boxcar)
    return amplitudes


def pulse_amplitudes(t, y, period, t_start, t_stop):
    """Pulse top above the period's mean, for each whole period in the window."""
    t, y = check_trace(t, y)
    centres, means = period_means(t, y, period, t_start, t_stop)
    edges = t_start + period * np.arange(centres.size + 1)
    index = np.searchsorted(t, edges)
    tops = np.empty(centres.size)
    for k in range(centres.size):
        inside = y[index[k]:index[k + 1]]
        ends = np.interp(edges[k:k + 2], t, y)
        tops[k] = max(inside.max(initial=-np.inf), ends.max())
    return centres, tops - means


def period_fundamentals(t, y, period, t_start, t_stop, points=256):
    """Amplitude of the component at 1/period within each whole period of the window.

    The trace is resampled as the simulator interpolates it, piecewise
    linearly, so the figure does not depend on where the solver put its time
    points, as a pulse top read from those points would.
    """
    t, y = check_trace(t, y)
    count = whole_periods(t, period, t_start, t_stop)
    phase = (np.arange(points) + 0.5) / points
    grid = t_start + period * (np.arange(count)[:, None] + phase[None, :])
    samples = np.interp(grid, t, y)
    rotation = np.exp(-2j * np.pi * phase)
    amplitudes = 2 * np.abs(samples @ rotation) / points
    return t_start + period * (np.arange(count) + 0.5), amplitudes


def moving_average(t, y, span):
    """Centred boxcar average of an evenly sampled trace over span.

    Only the points whose whole window lies inside the trace are returned. A
    span of whole cycles of a tone removes that tone and its harmonics.
    """
    t, y = check_trace(t, y)
    steps = np.diff(t)
    if t.size < 3 or np.ptp(steps) > 1e-6 * steps.mean():
        raise MeasureError("moving average needs an evenly sampled trace")
    width = int(round(span / steps.mean()))
    if width < 1 or width > t.size:
        raise MeasureError("moving average span does not fit the trace")
    sums = np.concatenate(([0.0], np.cumsum(y)))
    averaged = (sums[width:] - sums[:-width]) / width
    centres = 0.5 * (t[width - 1:] + t[:t.size - width + 1])
    return centres, averaged


def settling(t, g, t_step, t_end, tolerance, final_span):
    """Time after t_step from which g stays within tolerance (a fraction) of its final value.

    The final value is the mean of g over the last final_span before t_end. When
    g is still outside the band within that span it never settled, and the whole
    phase length t_end - t_step is returned, which is a failing figure.
    Returns (settle time, final value, overshoot as a share of the step).
    """
    t = np.asarray(t, dtype=float)
    g = np.asarray(g, dtype=float)
    if t.size != g.size or t.size < 4:
        raise MeasureError("settling trace too short")
    if not np.all(np.isfinite(g)):
        raise MeasureError("settling trace holds a value that is not finite")
    before = g[(t < t_step) & (t >= t_step - final_span)]
    after = (t >= t_step) & (t <= t_end)
    tail = after & (t >= t_end - final_span)
    if before.size == 0 or not np.any(tail):
        raise MeasureError("no samples before the step or at the end of the phase")
    initial = before.mean()
    final = g[tail].mean()
    outside = after & (np.abs(g - final) > tolerance * abs(final))
    if np.any(outside & tail):
        settle = t_end - t_step
    elif np.any(outside):
        settle = t[outside].max() - t_step
    else:
        settle = 0.0
    step = final - initial
    if abs(step) < tolerance * abs(final):
        overshoot = 0.0
    else:
        beyond = (g[after] - final) * np.sign(step)
        overshoot = max(0.0, beyond.max()) / abs(step)
    return settle, final, overshoot


def final_drift(t, g, t_end, span):
    """How far g moves over the last span before t_end, as a share of its mean there.

    A straight line is fitted over that span, so a ripple that the trace
    still carries does not read as movement.
    """
    t = np.asarray(t, dtype=float)
    g = np.asarray(g, dtype=float)
    tail = (t >= t_end - span) & (t <= t_end)
    if np.count_nonzero(tail) < 3:
        raise MeasureError("too few samples in the final span")
    if not np.all(np.isfinite(g[tail])):
        raise MeasureError("final span holds a value that is not finite")
    slope, mean = np.polyfit(t[tail] - t[tail].mean(), g[tail], 1)
    if mean == 0:
        raise MeasureError("final value is zero")
    return abs(slope) * span / abs(mean)


def nodes_settle(t, traces, band, hold):
    """Time after which every trace stays within band (volts) of its last value.

    A trace that still leaves the band within the last hold seconds has not
    settled, and the whole run length is returned for it, which fails.
    """
    worst = 0.0
    for name, y in traces.items():
        t_checked, y = check_trace(t, y)
        outside = np.abs(y - y[-1]) > band
        if not np.any(outside):
            continue
        last = t_checked[outside].max()
        worst = max(worst, t_checked[-1] if last > t_checked[-1] - hold else last)
    return worst
