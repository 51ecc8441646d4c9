"""Harmonic distortion of a steady tone."""

import math

import numpy as np

from .waveform import MeasureError, check_trace


def harmonic_dbc(t, y, f0, t_start, cycles, harmonic=3, points_per_cycle=200):
    """Level of one harmonic against the fundamental, in dBc.

    The trace is resampled evenly over a whole number of cycles, so both tones
    fall on exact bins of a rectangular window.
    """
    t, y = check_trace(t, y)
    t_stop = t_start + cycles / f0
    if t_start < t[0] or t_stop > t[-1]:
        raise MeasureError("distortion window runs outside the trace")
    count = cycles * points_per_cycle
    grid = t_start + np.arange(count) * (t_stop - t_start) / count
    samples = np.interp(grid, t, y)
    samples = samples - samples.mean()

    def amplitude(f):
        return 2 * abs(np.mean(samples * np.exp(-2j * np.pi * f * (grid - t_start))))

    fundamental = amplitude(f0)
    if fundamental <= 0:
        raise MeasureError("no fundamental")
    return 20 * math.log10(max(amplitude(harmonic * f0), 1e-30) / fundamental), fundamental
