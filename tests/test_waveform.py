import math

import numpy as np
import pytest

from measure.waveform import (MeasureError, moving_average, nodes_settle, period_fundamentals, period_means,
                              pulse_amplitudes, settling, tone_amplitudes)

PERIOD = 25e-9


def pulse_train(t):
    """Unit-mean sin^2 pulses, 6 ns wide, every 25 ns."""
    phase = np.mod(t, PERIOD)
    shape = np.where(phase < 6e-9, np.sin(np.pi * phase / 6e-9) ** 2, 0.0)
    return shape * PERIOD / 3e-9


def uneven_time(stop, seed=3):
    """Time points as a simulator would leave them: dense on pulses, sparse between."""
    generator = np.random.default_rng(seed)
    steps = generator.uniform(0.02e-9, 0.1e-9, size=int(stop / 0.06e-9) + 10)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(t[t < stop], stop)


def channel_output(t, common, signal, tail=0.0, trend=0.0):
    envelope = (1 + common * np.sin(2 * np.pi * 1e6 * t) + signal * np.sin(2 * np.pi * 2e6 * t + 0.3))
    return 0.2 * envelope * pulse_train(t) + tail * np.exp(-t / 3.2e-6) + trend * t


def test_period_means_of_pulse_train_is_its_mean():
    t = uneven_time(2e-6)
    _, means = period_means(t, 0.7 * pulse_train(t) + 0.1, PERIOD, 0.0, 1.5e-6)
    assert np.allclose(means, 0.8, rtol=2e-3)


def test_tones_read_their_amplitudes():
    t = uneven_time(6e-6)
    y = channel_output(t, 0.002, 0.05)
    common, signal = tone_amplitudes(t, y, [1e6, 2e6], 1e-6, 5e-6, PERIOD)
    assert common == pytest.approx(0.2 * 0.002, rel=0.02)
    assert signal == pytest.approx(0.2 * 0.05, rel=0.01)


def test_tones_keep_their_order():
    t = uneven_time(6e-6)
    y = channel_output(t, 0.03, 0.01)
    common, signal = tone_amplitudes(t, y, [1e6, 2e6], 1e-6, 5e-6, PERIOD)
    swapped = tone_amplitudes(t, y, [2e6, 1e6], 1e-6, 5e-6, PERIOD)
    assert common == pytest.approx(3 * signal, rel=0.02)
    assert swapped == pytest.approx([signal, common], rel=1e-9)


def test_coupling_tail_does_not_read_as_imbalance():
    # The tail after a 30 % step stands about six times the Signal tone at
    # the output and decays with 3.2 us. There is no 1 MHz residual.
    t = uneven_time(10e-6)
    y = channel_output(t, 0.0, 0.05, tail=0.06, trend=2e3)
    common, signal = tone_amplitudes(t, y, [1e6, 2e6], 5e-6, 9e-6, PERIOD)
    assert 100 * common / signal < 0.1
    # a plain rectangular window, for contrast, reads several times more
    _, means = period_means(t, y, PERIOD, 5e-6, 9e-6)
    centres = 5e-6 + PERIOD * (np.arange(means.size) + 0.5)
    plain = 2 * abs(np.mean(means * np.exp(-2j * np.pi * 1e6 * centres)))
    assert 100 * plain / signal > 0.5


def test_tone_window_must_fit_the_trace():
    t = uneven_time(3e-6)
    with pytest.raises(MeasureError):
        tone_amplitudes(t, channel_output(t, 0.01, 0.05), [1e6], 1e-6, 5e-6, PERIOD)


def test_garbled_traces_fail():
    t = uneven_time(2e-6)
    y = pulse_train(t)
    y[10] = np.nan
    with pytest.raises(MeasureError):
        period_means(t, y, PERIOD, 0.0, 1e-6)
    with pytest.raises(MeasureError):
        period_means(t[:-1], pulse_train(t), PERIOD, 0.0, 1e-6)
    with pytest.raises(MeasureError):
        period_means(t[::-1], pulse_train(t), PERIOD, 0.0, 1e-6)


def test_pulse_top_above_mean():
    t = uneven_time(1e-6)
    _, tops = pulse_amplitudes(t, 0.03 * pulse_train(t) + 1.6, PERIOD, 0.0, 1e-6)
    # peak 25/3 of the mean, so the top stands 22/3 of the mean above it
    assert np.allclose(tops, 0.03 * 22 / 3, rtol=0.01)


def first_order(t, t_step, before, after, tau):
    return np.where(t < t_step, before, after + (before - after) * np.exp(-(t - t_step) / tau))


@pytest.mark.parametrize("before, after", [(1.0, 1.3), (1.3, 0.7)])
def test_settling_of_first_order_step(before, after):
    t = np.arange(0, 10e-6, PERIOD)
    tau = 1e-6
    g = first_order(t, 1e-6, before, after, tau)
    settle, final, overshoot = settling(t, g, 1e-6, 10e-6, 0.02, 1e-6)
    expected = tau * math.log(abs(before - after) / (0.02 * after))
    assert settle == pytest.approx(expected, abs=2 * PERIOD)
    assert final == pytest.approx(after, rel=1e-3)
    assert overshoot < 1e-3


def test_overshoot_share_of_step():
    t = np.arange(0, 10e-6, PERIOD)
    g = np.interp(t, [0, 1e-6, 1.5e-6, 3e-6, 10e-6], [1.0, 1.0, 1.36, 1.3, 1.3])
    settle, _, overshoot = settling(t, g, 1e-6, 10e-6, 0.02, 1e-6)
    assert overshoot == pytest.approx(0.2, abs=0.01)
    # back inside 2 % of 1.3 once the fall passes 1.326, at 2.35 us
    assert settle == pytest.approx(1.35e-6, abs=2 * PERIOD)
    falling = settling(t, 2.6 - g, 1e-6, 10e-6, 0.02, 1e-6)
    assert falling[2] == pytest.approx(0.2, abs=0.01)


def test_settling_that_never_comes_fails():
    t = np.arange(0, 10e-6, PERIOD)
    g = 1.0 + 0.2 * np.sin(2 * np.pi * 1e6 * t) * (t > 1e-6)
    settle, _, _ = settling(t, g, 1e-6, 10e-6, 0.02, 1e-6)
    assert settle == pytest.approx(9e-6)


def test_settling_needs_samples_before_the_step():
    t = np.arange(2e-6, 10e-6, PERIOD)
    with pytest.raises(MeasureError):
        settling(t, np.ones_like(t), 1e-6, 10e-6, 0.02, 1e-6)


def test_nodes_settle_takes_the_slowest_node():
    t = np.linspace(0, 60e-6, 6001)
    fast = 1.6 * (1 - np.exp(-t / 1e-6))
    slow = 0.9 * (1 - np.exp(-t / 4e-6))
    settle = nodes_settle(t, {"fast": fast, "slow": slow}, 0.01, 10e-6)
    assert settle == pytest.approx(4e-6 * np.log(0.9 / 0.01), abs=0.02e-6)
    assert nodes_settle(t, {"slow": slow, "fast": fast}, 0.01, 10e-6) == settle


def test_nodes_settle_fails_a_drifting_node():
    t = np.linspace(0, 60e-6, 6001)
    drift = 1.0 + 2e3 * t
    assert nodes_settle(t, {"a": np.ones_like(t), "drift": drift}, 0.01, 10e-6) == pytest.approx(60e-6)


def test_nodes_settle_garbled():
    t = np.linspace(0, 60e-6, 11)
    with pytest.raises(MeasureError):
        nodes_settle(t, {"a": np.ones(10)}, 0.01, 10e-6)


def test_period_fundamental_of_a_sine():
    t = uneven_time(1e-6)
    y = 0.3 * np.sin(2 * np.pi * 40e6 * t + 0.4) + 1.2
    _, amplitudes = period_fundamentals(t, y, PERIOD, 0.0, 1e-6)
    assert np.allclose(amplitudes, 0.3, rtol=2e-3)


def test_period_fundamental_of_the_pulse_train():
    # A sin^2 pulse of width w in period T has its fundamental at
    # 2 * sinc(w/T) / (1 - (w/T)^2) times its mean (a raised-cosine spectrum).
    t = uneven_time(1e-6)
    ratio = 6e-9 / PERIOD
    expected = 2 * np.sinc(ratio) / (1 - ratio ** 2)
    _, amplitudes = period_fundamentals(t, 0.05 * pulse_train(t) + 1.6, PERIOD, 0.0, 1e-6)
    assert np.allclose(amplitudes, 0.05 * expected, rtol=5e-3)


def test_period_fundamental_follows_an_amplitude_step():
    t = uneven_time(1e-6)
    y = np.where(t < 0.5e-6, 1.0, 1.3) * pulse_train(t)
    centres, amplitudes = period_fundamentals(t, y, PERIOD, 0.0, 1e-6)
    assert amplitudes[centres > 0.5e-6].mean() / amplitudes[centres < 0.5e-6].mean() == pytest.approx(1.3, rel=1e-3)


def test_period_fundamental_window_outside_fails():
    t = uneven_time(1e-6)
    with pytest.raises(MeasureError):
        period_fundamentals(t, pulse_train(t), PERIOD, 0.5e-6, 2e-6)


def test_moving_average_removes_both_tones():
    t = np.arange(0, 6e-6, PERIOD)
    y = 0.76 + 0.01 * np.sin(2 * np.pi * 1e6 * t) + 0.008 * np.sin(2 * np.pi * 2e6 * t + 1.0)
    centres, averaged = moving_average(t, y, 1e-6)
    assert np.allclose(averaged, 0.76, atol=2e-5)
    assert centres[0] == pytest.approx(0.5e-6 - PERIOD / 2, abs=1e-12)


def test_moving_average_of_a_ramp_has_no_delay():
    t = np.arange(0, 6e-6, PERIOD)
    centres, averaged = moving_average(t, 2e5 * t, 1e-6)
    assert np.allclose(averaged, 2e5 * centres, rtol=1e-9)


def test_moving_average_needs_even_samples_and_a_fitting_span():
    t = uneven_time(2e-6)
    with pytest.raises(MeasureError):
        moving_average(t, np.ones_like(t), 1e-6)
    even = np.arange(0, 2e-6, PERIOD)
    with pytest.raises(MeasureError):
        moving_average(even, np.ones_like(even), 3e-6)
