import numpy as np
import pytest

from measure.distortion import harmonic_dbc
from measure.waveform import MeasureError


def tone(t, hd2=0.0, hd3=0.0):
    w = 2 * np.pi * 5e6 * t
    return 0.5 * np.sin(w) + 0.5 * hd2 * np.sin(2 * w + 1) + 0.5 * hd3 * np.sin(3 * w + 0.4) + 1.6


def test_hd3_known():
    t = np.sort(np.random.default_rng(1).uniform(0, 3e-6, 20000))
    level, fundamental = harmonic_dbc(t, tone(t, hd2=0.01, hd3=10 ** (-50 / 20)), 5e6, 0.5e-6, 10)
    assert level == pytest.approx(-50, abs=0.3)
    assert fundamental == pytest.approx(0.5, rel=1e-3)


def test_hd3_twice_as_large():
    t = np.linspace(0, 3e-6, 30001)
    small, _ = harmonic_dbc(t, tone(t, hd3=0.003), 5e6, 0.5e-6, 10)
    large, _ = harmonic_dbc(t, tone(t, hd3=0.006), 5e6, 0.5e-6, 10)
    assert large - small == pytest.approx(6.02, abs=0.1)
    assert harmonic_dbc(t, tone(t, hd2=0.006, hd3=0.003), 5e6, 0.5e-6, 10, harmonic=2)[0] > small


def test_hd3_window_outside_trace():
    t = np.linspace(0, 1e-6, 1001)
    with pytest.raises(MeasureError):
        harmonic_dbc(t, tone(t), 5e6, 0.5e-6, 10)
