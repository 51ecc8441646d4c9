import numpy as np
import pytest

from measure.dac import dac_figures
from measure.ngspice import read_wrdata
from measure.waveform import MeasureError


def test_ideal_dac():
    offsets = (np.arange(32) - 15.5) * 1.5
    step, dnl = dac_figures(offsets)
    assert step == pytest.approx(1.5)
    assert dnl == pytest.approx(0.0, abs=1e-9)


def test_one_wide_code():
    offsets = (np.arange(32) - 15.5) * 1.5
    offsets[16:] += 0.6
    step, dnl = dac_figures(offsets)
    assert step == pytest.approx(1.5 + 0.6 / 31)
    assert dnl == pytest.approx((1.5 + 0.6) / step - 1, rel=1e-9)


def test_reversed_dac_reads_negative_step():
    step, _ = dac_figures((15.5 - np.arange(32)) * 1.5)
    assert step == pytest.approx(-1.5)


def test_worst_dnl_either_side():
    offsets = (np.arange(32) - 15.5) * 1.5
    low = offsets.copy()
    low[10:] -= 0.45
    high = offsets.copy()
    high[20:] += 0.3
    assert dac_figures(low)[1] > dac_figures(high)[1]
    both = offsets.copy()
    both[10:] -= 0.45
    both[20:] += 0.3
    assert dac_figures(both)[1] == pytest.approx(dac_figures(low)[1], rel=0.05)


@pytest.mark.parametrize("bad", [[1.0, 2.0], [0.0, np.nan, 3.0], [2.0, 2.0, 2.0]])
def test_bad_dac_data_fails(bad):
    with pytest.raises(MeasureError):
        dac_figures(bad)


def test_read_wrdata(tmp_path):
    path = tmp_path / "a.txt"
    path.write_text(" time  outd  ref_out\n 0 1.0 2.0\n 1e-9 1.5 2.5\n")
    t, columns = read_wrdata(path, ["ref_out", "outd"])
    assert list(t) == [0, 1e-9]
    assert list(columns["ref_out"]) == [2.0, 2.5]
    assert list(columns["outd"]) == [1.0, 1.5]


@pytest.mark.parametrize("text", ["", " time outd\n", " time outd\n 0 1\n 1 \n",
                                  " time outd\n 0 x\n", " time other\n 0 1\n"])
def test_read_wrdata_garbled(tmp_path, text):
    path = tmp_path / "a.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        read_wrdata(path, ["outd"])


def test_read_wrdata_missing(tmp_path):
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path / "none.txt", ["outd"])
