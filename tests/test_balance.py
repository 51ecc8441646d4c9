import numpy as np
import pytest

from measure.balance import DRIFT_LIMIT, balance_figures, unsettled
from measure.waveform import MeasureError
from tests.test_waveform import PERIOD, pulse_train, uneven_time


def loop_run(imbalance, tau=0.8e-6, ratios=(1.3,), start_imbalance=0.001, ripple=0.0,
             step=9e-6, window_open=5e-6, tail=(0.0, 1e-6)):
    """A made-up loop run: Reference gain settling after each step, and an output
    whose 1 MHz residual is the imbalance asked for in each window.

    tail adds a slow second exponential to each step (its share of the step and
    its time constant)."""
    stop = 6e-6 + step * len(ratios)
    t = uneven_time(stop, seed=5)
    gain = np.full_like(t, 1.07)
    residual = np.full_like(t, start_imbalance)
    level = 1.07
    share, tau_tail = tail
    for k, ratio in enumerate(ratios):
        t_step = 6e-6 + step * k
        after = 1.07 * ratio
        later = t >= t_step
        since = t[later] - t_step
        gain[later] = after + (level - after) * ((1 - share) * np.exp(-since / tau)
                                                 + share * np.exp(-since / tau_tail))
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
        t_step = 6e-6 + step * k
        phases.append({"kind": "step", "t_step": t_step, "t_end": t_step + step,
                       "window": (t_step + window_open, t_step + step)})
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


def test_settled_run_passes_both_rules():
    t, out, ref_out, ref_in, phases = loop_run([0.01, 0.01], tau=0.5e-6, ratios=(1.3, 0.7),
                                               step=6.5e-6, window_open=2.5e-6)
    figures = balance_figures(t, out, ref_out, ref_in, phases, 0.05, 0.05)
    assert unsettled(figures) == []
    assert max(figures["drift"]) < 0.01
    assert min(figures["window_lead"]) > 0.5e-6


def test_slow_tail_fails_the_drift_rule():
    # Most of the step on a 3 us tail: the gain is inside its 2 % band at the
    # end of a 6.5 us step, but still moves about 0.7 % in the last microsecond.
    share, tau_tail, step = 0.6, 3e-6, 6.5e-6
    t, out, ref_out, ref_in, phases = loop_run([0.01], tau=0.3e-6, step=step, window_open=2.5e-6,
                                               tail=(share, tau_tail))
    figures = balance_figures(t, out, ref_out, ref_in, phases, 0.05, 0.05)
    final = 1.07 * 1.3
    slope = share * 1.07 * 0.3 / tau_tail * np.exp(-(step - 0.75e-6) / tau_tail)
    assert figures["drift"][0] == pytest.approx(100 * slope * 1e-6 / final, rel=0.15)
    assert figures["drift"][0] > 100 * DRIFT_LIMIT
    assert figures["settle"][0] < 5e-6
    assert any("still moves" in problem for problem in unsettled(figures))


def test_same_tail_settles_in_a_longer_step():
    t, out, ref_out, ref_in, phases = loop_run([0.01], tau=0.3e-6, step=12e-6, window_open=8e-6,
                                               tail=(0.6, 3e-6))
    assert unsettled(balance_figures(t, out, ref_out, ref_in, phases, 0.05, 0.05)) == []


def test_window_opening_before_settling_fails():
    # tau of 1.2 us settles a 30 % step in about 3.1 us; the window opens at 2.5 us.
    t, out, ref_out, ref_in, phases = loop_run([0.01], tau=1.2e-6, step=9e-6, window_open=2.5e-6)
    figures = balance_figures(t, out, ref_out, ref_in, phases, 0.05, 0.05)
    assert figures["window_lead"][0] == pytest.approx(2.5e-6 - figures["settle"][0])
    assert figures["window_lead"][0] < 0
    problems = unsettled(figures)
    assert len(problems) == 1 and "opens" in problems[0]


def test_window_rule_takes_every_step():
    t, out, ref_out, ref_in, phases = loop_run([0.01, 0.01], tau=1.2e-6, ratios=(1.3, 0.7),
                                               step=9e-6, window_open=5e-6)
    phases[2]["window"] = (phases[2]["t_step"] + 2.5e-6, phases[2]["t_end"])
    problems = unsettled(balance_figures(t, out, ref_out, ref_in, phases, 0.05, 0.05))
    assert len(problems) == 1 and problems[0].startswith("step 2")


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
