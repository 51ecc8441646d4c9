import numpy as np
import pytest

from benches.vga_pulse_post import deviations, main, top_ratio, worst
from measure.waveform import MeasureError

PERIOD = 25e-9
WIDTH = 6e-9


def modulated_pulses(top, depth, stop=4.5e-6, step=0.05e-9):
    """sin^2 pulses of the given peak, their light modulated at 1 MHz."""
    t = np.arange(0.0, stop + step / 2, step)
    phase = np.mod(t, PERIOD)
    pulses = np.where(phase < WIDTH, np.sin(np.pi * phase / WIDTH) ** 2, 0.0)
    return t, top * pulses * (1 + depth * np.sin(2 * np.pi * 1e6 * t))


def expected_ratio(depth):
    # top above the period mean over the envelope of the period mean
    mean = WIDTH / (2 * PERIOD)
    return (1 - mean) / (mean * depth)


def test_ratio_of_a_known_train():
    t, y = modulated_pulses(0.3, 0.1)
    assert top_ratio(t, y, 0.25e-6, 4.25e-6) == pytest.approx(expected_ratio(0.1), rel=5e-3)


def test_ratio_follows_the_depth_not_the_amplitude():
    t, y = modulated_pulses(0.3, 0.1)
    _, deeper = modulated_pulses(0.6, 0.2)
    assert top_ratio(t, deeper, 0.25e-6, 4.25e-6) == pytest.approx(
        top_ratio(t, y, 0.25e-6, 4.25e-6) / 2, rel=2e-3)


def test_ratio_without_envelope_fails():
    t, y = modulated_pulses(0.3, 0.0)
    with pytest.raises(MeasureError):
        top_ratio(t, np.zeros_like(y), 0.25e-6, 4.25e-6)


def test_deviation_sign_and_size():
    result = deviations({"g075": 7.6, "g107": 8.0, "g139": 8.4})
    assert result["g075"] == pytest.approx(-5.0)
    assert result["g139"] == pytest.approx(5.0)
    assert "g107" not in result


def test_deviations_need_the_reference():
    with pytest.raises(MeasureError):
        deviations({"g075": 7.6, "g139": 8.4})


def test_worst_in_both_orders():
    assert worst([0.2, -0.7, 0.4]) == pytest.approx(0.7)
    assert worst([0.4, 0.7, -0.2]) == pytest.approx(0.7)
    with pytest.raises(MeasureError):
        worst([])


def test_missing_run_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        main()


def test_garbled_run_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "vga_pulse_case1").write_text("time v(op_g070)\n0 0.1\n1e-9 nan?\n")
    with pytest.raises(MeasureError):
        main()
