import numpy as np
import pytest

from measure.balance import balance_figures
from measure.waveform import MeasureError
from tests.test_waveform import PERIOD, pulse_train, uneven_time


def loop_run(imbalance, tau=0.8e-6, ratios=(1.3,), start_imbalance=0.001, ripple=0.0):
    """A made-up loop run: Reference gain settling after each step, and an output
    whose 1 MHz residual is the imbalance asked for in each window."""
    stop = 6e-6 + 9e-6 * len(ratios)
    t = uneven_time(stop, seed=5)
    gain = np.full_like(t, 1.07)
    residual = np.full_like(t, start_imbalance)
    level = 1.07
    for k, ratio in enumerate(ratios):
        t_step = 6e-6 + 9e-6 * k
        after = 1.07 * ratio
        later = t >= t_step
        gain[later] = after + (level - after) * np.exp(-(t[later] - t_step) / tau)
        residual[later] = imbalance[k]
        level = after
    gain *= 1 + ripple * (np.sin(2 * np.pi * 1e6 * t) + np.sin(2 * np.pi * 2e6 * t + 0.5))
    common = 0.05 * np.sin(2 * np.pi * 1e6 * t)
    signal = 0.05 * np.sin(2 * np.pi * 2e6 * t)
    ref_in = 0.1 * (1 + common) * pulse_train(t) + 1.2
    ref_out = gain * 0.1 * (1 + common) * pulse_train(t) + 1.6
    out = 0.3 * (residual * common + signal) * pulse_train(t)
    phases = [{"kind": "start", "window": (2e-6, 6e-6)}]
    for k in range(len(ratios)):
        t_step = 6e-6 + 9e-6 * k
        phases.append({"kind": "step", "t_step": t_step, "t_end": t_step + 9e-6,
                       "window": (t_step + 5e-6, t_step + 9e-6)})
    return t, out, ref_out, ref_in, phases


def test_known_imbalance_and_settling():
    t, out, ref_out, ref_in, phases = loop_run([0.015, 0.004], ratios=(1.3, 0.7))
    figures = balance_figures(t, out, ref_out, ref_in, phases, 0.05, 0.05)
    assert figures["imbalance"] == pytest.approx([1.5, 0.4], rel=0.03)
    assert figures["rejection"][0] == pytest.approx(60.0, abs=0.5)
    expected = [0.8e-6 * np.log(0.3 / (0.02 * 1.3)), 0.8e-6 * np.log(0.6 / (0.02 * 0.7))]
    assert figures["settle"] == pytest.approx(expected, abs=0.06e-6)
    assert max(figures["overshoot"]) < 1.0


def smoothed(tau, span=1e-6):
    """How much later a centred boxcar of span lets a decaying exponential into its band."""
    return tau * np.log(np.sinh(span / (2 * tau)) * 2 * tau / span)


def test_tone_ripple_does_not_move_settling():
    tau = 0.5e-6
    t, out, ref_out, ref_in, phases = loop_run([0.01], tau=tau)
    clean = balance_figures(t, out, ref_out, ref_in, phases, 0.05, 0.05)
    t, out, ref_out, ref_in, phases = loop_run([0.01], tau=tau, ripple=0.012)
    rippled = balance_figures(t, out, ref_out, ref_in, phases, 0.05, 0.05)
    expected = tau * np.log(0.3 / (0.02 * 1.3)) + smoothed(tau)
    assert clean["settle"][0] == pytest.approx(expected, abs=0.05e-6)
    assert rippled["settle"][0] == pytest.approx(clean["settle"][0], abs=0.05e-6)
    assert rippled["overshoot"][0] < 0.01


def test_slow_loop_fails_settling():
    t, out, ref_out, ref_in, phases = loop_run([0.01], tau=4e-6)
    figures = balance_figures(t, out, ref_out, ref_in, phases, 0.05, 0.05)
    assert figures["settle"][0] > 5e-6


def test_missing_reference_pulses_fail():
    t, out, ref_out, _, phases = loop_run([0.01])
    with pytest.raises(MeasureError):
        balance_figures(t, out, ref_out, np.full_like(t, 1.2), phases, 0.05, 0.05)


def test_unknown_phase_fails():
    t, out, ref_out, ref_in, phases = loop_run([0.01])
    phases[1]["kind"] = "ramp"
    with pytest.raises(MeasureError):
        balance_figures(t, out, ref_out, ref_in, phases, 0.05, 0.05)


def rail_run(start_gain, tau, stop=12e-6):
    """A loop released from a rail at t = 0 with r = 0.7 throughout."""
    t = uneven_time(stop, seed=7)
    final = 1.07 * 0.7
    gain = final + (start_gain - final) * np.exp(-t / tau)
    common = 0.05 * np.sin(2 * np.pi * 1e6 * t)
    signal = 0.05 * np.sin(2 * np.pi * 2e6 * t)
    ref_in = 0.1 * (1 + common) * pulse_train(t) + 1.2
    ref_out = gain * 0.1 * (1 + common) * pulse_train(t) + 1.6
    out = 0.3 * (0.006 * common + signal) * pulse_train(t)
    return t, out, ref_out, ref_in


@pytest.mark.parametrize("start_gain", [0.46, 1.67])
def test_rail_recovery_from_either_rail(start_gain):
    from benches.balance import RAIL_READ_US, rail_phases
    tau = 1e-6
    t, out, ref_out, ref_in = rail_run(start_gain, tau)
    figures = balance_figures(t, out, ref_out, ref_in, rail_phases(12.0), 0.05, 0.05)
    final = 1.07 * 0.7
    expected = tau * np.log(abs(start_gain - final) / (0.02 * final)) + smoothed(tau)
    assert figures["imbalance"] == pytest.approx([0.6], rel=0.03)
    recovery = RAIL_READ_US * 1e-6 + figures["settle"][0]
    assert recovery == pytest.approx(expected, abs=0.06e-6)


def test_slow_rail_recovery_reads_long():
    from benches.balance import rail_phases
    t, out, ref_out, ref_in = rail_run(0.46, 6e-6)
    figures = balance_figures(t, out, ref_out, ref_in, rail_phases(12.0), 0.05, 0.05)
    assert figures["settle"][0] > 5e-6
