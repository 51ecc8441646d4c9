import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))

import plots  # noqa: E402


# command logs

def test_command_figures_reads_named_numbers(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("trim_code = 15\nnot a figure\nimbalance_low_r070_pct = 0.4123\n")
    assert plots.command_figures(log) == {"trim_code": 15.0, "imbalance_low_r070_pct": 0.4123}


def test_command_figures_refuses_a_value_that_is_no_number(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("imbalance_low_r070_pct = nan%\n")
    with pytest.raises(plots.RunError):
        plots.command_figures(log)


def test_command_figures_refuses_a_log_without_figures(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("balance: the loop run failed\n")
    with pytest.raises(plots.RunError):
        plots.command_figures(log)


def test_command_figures_refuses_a_missing_log(tmp_path):
    with pytest.raises(plots.RunError, match="missing"):
        plots.command_figures(tmp_path / "command.log")


def test_level_imbalance_follows_the_ratios():
    figures = {"imbalance_low_r070_pct": 0.5, "imbalance_low_r100_pct": 0.1,
               "imbalance_low_r130_pct": 0.3}
    assert list(plots.level_imbalance(figures, "low")) == [0.5, 0.1, 0.3]


def test_level_imbalance_refuses_a_missing_ratio():
    with pytest.raises(plots.RunError, match="imbalance_high_r100_pct"):
        plots.level_imbalance({"imbalance_high_r070_pct": 0.5, "imbalance_high_r130_pct": 0.3},
                              "high")


# limits

def test_spec_limit_reads_the_rows_max():
    assert plots.spec_limit(plots.LIMITS, "imbalance") == 2.0
    assert plots.spec_limit(plots.LIMITS, "noise") == 5.0


def test_spec_limit_refuses_an_unknown_row():
    with pytest.raises(plots.RunError):
        plots.spec_limit(plots.LIMITS, "no_such_row")


# small files and curves

def test_read_numbers_reads_a_number_a_line(tmp_path):
    path = tmp_path / "pixels.txt"
    path.write_text("0.75\n1.2\n\n")
    assert list(plots.read_numbers(path)) == [0.75, 1.2]


def test_read_numbers_refuses_a_garbled_line(tmp_path):
    path = tmp_path / "pixels.txt"
    path.write_text("0.75\n1.2 x\n")
    with pytest.raises(plots.RunError):
        plots.read_numbers(path)


def test_read_law_refuses_a_falling_control(tmp_path):
    path = tmp_path / "vga_law.txt"
    path.write_text("0.1 0.5\n0.05 0.6\n")
    with pytest.raises(plots.RunError):
        plots.read_law(path)


def test_control_at_gain_interpolates_the_first_crossing():
    control = np.array([0.0, 1.0, 2.0, 3.0])
    gain = np.array([0.5, 0.5, 1.5, 1.5])
    assert plots.control_at_gain(control, gain, 1.0) == pytest.approx(1.5)


def test_control_at_gain_refuses_a_gain_out_of_reach():
    with pytest.raises(plots.RunError):
        plots.control_at_gain(np.array([0.0, 1.0]), np.array([0.5, 1.0]), 1.4)


def test_value_at_interpolates_on_log_frequency():
    assert plots.value_at([1e6, 1e7], [2.0, 4.0], 10 ** 6.5) == pytest.approx(3.0)


def test_value_at_refuses_a_frequency_outside():
    with pytest.raises(plots.RunError):
        plots.value_at([1e6, 1e7], [2.0, 4.0], 2e7)


def test_main_stops_on_a_missing_run(tmp_path):
    with pytest.raises(plots.RunError, match="no tracking run"):
        plots.main(tmp_path, tmp_path / "img")
    assert not (tmp_path / "img").exists()
