import math

import numpy as np
import pytest

from measure.signal_band import (TONES_HZ, band_figures, first_order_loss_pct, follow_tau, loss_pct, tone_fit,
                                 tone_name)
from measure.waveform import MeasureError
from tests.test_waveform import pulse_train, uneven_time

DEPTHS = (0.012, 0.007, 0.010, 0.005, 0.009)
PHASES = (0.3, -1.1, 2.0, 0.7, -2.5)
WINDOW = (2e-6, 4e-6)


def output(t, depths=DEPTHS, response=None, level=0.02, trend=0.0):
    """Channel output: a pulse train whose envelope carries one tone a depth."""
    envelope = np.ones_like(t)
    for f, depth, phase in zip(TONES_HZ, depths, PHASES):
        gain = 1.0 if response is None else response(f)
        envelope += depth * abs(gain) * np.sin(2 * np.pi * f * t + phase + np.angle(gain))
    return 0.3 * envelope * pulse_train(t) + level + trend * t


def first_order(tau):
    return lambda f: 2j * np.pi * f * tau / (1 + 2j * np.pi * f * tau)


def test_pulse_train_reads_each_depth():
    t = uneven_time(4.2e-6)
    fit = tone_fit(t, output(t, trend=3e3), TONES_HZ, *WINDOW)
    for f, depth in zip(TONES_HZ, DEPTHS):
        assert abs(fit["phasors"][f]) == pytest.approx(0.3 * depth, rel=5e-3)
    assert fit["residual"] < 1e-2 * 0.3 * min(DEPTHS)


def test_tones_keep_their_order():
    t = uneven_time(4.2e-6)
    y = output(t)
    forward = tone_fit(t, y, TONES_HZ, *WINDOW)
    backward = tone_fit(t, y, TONES_HZ[::-1], *WINDOW)
    for f in TONES_HZ:
        assert backward["phasors"][f] == pytest.approx(forward["phasors"][f], rel=1e-9)
    assert abs(forward["phasors"][1e6]) < abs(forward["phasors"][0.5e6])


def test_smooth_trace_reads_level_drift_and_tones():
    t = np.linspace(0, 4.2e-6, 50001)
    centre = 0.5 * (WINDOW[0] + WINDOW[1])
    y = 1.886 + 400.0 * (t - centre) + 0.004 * np.sin(2 * np.pi * 10e6 * t + 0.4)
    fit = tone_fit(t, y, TONES_HZ, *WINDOW, smooth=True)
    assert fit["level"] == pytest.approx(1.886, abs=2e-6)
    assert fit["drift"] == pytest.approx(400.0 * 2e-6, rel=1e-3)
    assert abs(fit["phasors"][10e6]) == pytest.approx(0.004, rel=1e-3)
    assert abs(fit["phasors"][5e6]) < 1e-6

    # A period mean takes 10 % off a smooth 10 MHz tone, which only the
    # smooth reading gives back.
    pulsed = tone_fit(t, y, TONES_HZ, *WINDOW)
    assert abs(pulsed["phasors"][10e6]) == pytest.approx(0.004 * np.sinc(0.25), rel=1e-3)


def test_loss_of_known_pair_in_both_orders():
    assert loss_pct(0.95, 1.0) == pytest.approx(5.0)
    assert loss_pct(1.0, 0.8) == pytest.approx(-25.0)
    assert loss_pct(0.6 + 0.8j, 2j) == pytest.approx(50.0)


def test_first_order_loop_gives_its_curve():
    tau = 0.3e-6
    t = uneven_time(4.2e-6, seed=7)
    held = tone_fit(t, output(t), TONES_HZ, *WINDOW)
    running = tone_fit(t, output(t, response=first_order(tau), trend=-2e3), TONES_HZ, *WINDOW)
    figures = band_figures(running, held)
    for f in TONES_HZ:
        gain = first_order(tau)(f)
        assert figures[f]["loss_pct"] == pytest.approx(100 * (1 - abs(gain)), abs=0.15)
        assert figures[f]["lead_deg"] == pytest.approx(math.degrees(np.angle(gain)), abs=0.2)
        assert figures[f]["loss_pct"] == pytest.approx(first_order_loss_pct(f, tau), abs=0.15)
    assert figures[5e6]["loss_pct"] == pytest.approx(0.557, abs=0.01)

    # swapped runs read a gain and a lag
    swapped = band_figures(held, running)
    assert swapped[0.5e6]["loss_pct"] < -40
    assert swapped[0.5e6]["lead_deg"] < -40


def test_first_order_loss():
    # 1 % at 5 MHz needs tau of at least 0.23 us
    assert first_order_loss_pct(5e6, 0.23e-6) == pytest.approx(0.95, abs=0.01)
    assert first_order_loss_pct(5e6, 0.2e-6) == pytest.approx(1.24, abs=0.01)
    assert first_order_loss_pct(1e6, 0.33e-6) == pytest.approx(100 * (1 - 2.0735 / math.sqrt(1 + 2.0735 ** 2)),
                                                               abs=0.01)
    assert first_order_loss_pct(5e6, math.inf) == 0.0
    with pytest.raises(MeasureError):
        first_order_loss_pct(5e6, 0.0)


def test_missing_held_tone_fails():
    t = uneven_time(4.2e-6)
    depths = list(DEPTHS)
    depths[2] = 0.0
    held = tone_fit(t, output(t, depths=depths), TONES_HZ, *WINDOW)
    running = tone_fit(t, output(t), TONES_HZ, *WINDOW)
    with pytest.raises(MeasureError, match="2 MHz"):
        band_figures(running, held)


def test_tone_left_out_of_a_fit_fails():
    t = uneven_time(4.2e-6)
    y = output(t)
    held = tone_fit(t, y, TONES_HZ, *WINDOW)
    running = tone_fit(t, y, TONES_HZ[:4], *WINDOW)
    with pytest.raises(MeasureError):
        band_figures(running, held)


@pytest.mark.parametrize("running, held", [(1.0, 0.0), (math.nan, 1.0), (1.0, math.inf)])
def test_loss_of_garbled_pair_fails(running, held):
    with pytest.raises(MeasureError):
        loss_pct(running, held)


def test_garbled_traces_fail():
    t = uneven_time(4.2e-6)
    y = output(t)
    broken = y.copy()
    broken[len(y) // 2] = np.nan
    with pytest.raises(MeasureError):
        tone_fit(t, broken, TONES_HZ, *WINDOW)
    with pytest.raises(MeasureError):
        tone_fit(t, y[:-1], TONES_HZ, *WINDOW)
    with pytest.raises(MeasureError):
        tone_fit(t, y, TONES_HZ, 3e-6, 5e-6)
    with pytest.raises(MeasureError):
        tone_fit(t, y, TONES_HZ, 2e-6, 2.5e-6)
    with pytest.raises(MeasureError):
        tone_fit(t, y, [1e6, 25e6], *WINDOW)
    with pytest.raises(MeasureError):
        tone_fit(t, y, [1e6, 1e6], *WINDOW)
    with pytest.raises(MeasureError):
        tone_fit(t, y, [], *WINDOW)


def test_tone_names():
    assert [tone_name(f) for f in TONES_HZ] == ["0p5mhz", "1mhz", "2mhz", "5mhz", "10mhz"]


def control_trace(t, tau, amplitude=0.008):
    """Control of a first-order loop that follows each Signal tone with 1/(1 + s tau)."""
    y = np.full_like(t, 1.886)
    for f, phase in zip(TONES_HZ, PHASES):
        gain = 1 / (1 + 2j * np.pi * f * tau)
        y += amplitude * abs(gain) * np.sin(2 * np.pi * f * t + phase + np.angle(gain))
    return y


@pytest.mark.parametrize("tau", [0.2e-6, 0.6e-6])
def test_control_gives_loop_time_constant(tau):
    t = np.linspace(0, 4.2e-6, 50001)
    control = tone_fit(t, control_trace(t, tau), TONES_HZ, *WINDOW, smooth=True)
    assert follow_tau(control) == pytest.approx(tau, rel=0.01)


def test_still_control_fails():
    t = np.linspace(0, 4.2e-6, 50001)
    still = 1.886 + 1e-7 * np.sin(2 * np.pi * 37e6 * t)
    control = tone_fit(t, still, TONES_HZ, *WINDOW, smooth=True)
    with pytest.raises(MeasureError, match="not running"):
        follow_tau(control)
