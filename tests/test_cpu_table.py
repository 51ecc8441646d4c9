import pytest

from benches.cpu_table import TableError, cpu_table


def write(root, path, text):
    log = root / path
    log.parent.mkdir(parents=True, exist_ok=True)
    log.write_text(text)


def test_known_table(tmp_path):
    write(tmp_path, "kernbalance/spec/balance/tt/command.log", "imbalance_pct = 0.4\ncpu_s = 60.00\n")
    write(tmp_path, "kernbalance/spec/balance/tt/1/command.log", "cpu_s = 30.5\ncpu_s = 120.00\n")
    write(tmp_path, "kernbalance/spec/balance/tt/loop_low.log", "cpu_s = 999\n")
    write(tmp_path, "kernbalance/spec/noise/ff_cold/run.log", "x\n Reference value : 1e-6cpu_s = 7\ncpu_s = 4.5\n")
    write(tmp_path, "agcint/faults/agcint_swapped_pair/run/spec/agcint_loop/tt/run.log", "cpu_s = 3\n")
    write(tmp_path, "agcint/drc/front.log", "cpu_s = 50\n")
    rows = cpu_table(tmp_path)
    assert rows == [
        ("agcint", "agcint_loop (fault agcint_swapped_pair)", 1, 3.0, 0),
        ("kernbalance", "balance", 2, 180.0, 0),
        ("kernbalance", "noise", 1, 4.5, 0),
    ]


def test_run_cut_short_is_counted_as_missing(tmp_path):
    write(tmp_path, "kernbalance/spec/hd3/tt/command.log", "cpu_s = 10\n")
    write(tmp_path, "kernbalance/spec/hd3/ss_hot/command.log", "hd3: ngspice failed\n")
    assert cpu_table(tmp_path) == [("kernbalance", "hd3", 2, 10.0, 1)]


def test_garbled_cpu_line_fails(tmp_path):
    write(tmp_path, "kernbalance/spec/power/tt/run.log", "cpu_s = 1.2.3\n")
    with pytest.raises(TableError):
        cpu_table(tmp_path)


def test_no_runs_fails(tmp_path):
    with pytest.raises(TableError):
        cpu_table(tmp_path)
    with pytest.raises(TableError):
        cpu_table(tmp_path / "missing")
