import pytest

from measure.ngspice import check_operating_point
from measure.waveform import MeasureError

CLEAN = """Circuit: * run at tt
Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed
"""

FALLBACK = """Circuit: * run at tt
Warning: source stepping failed
Note: Transient op started
Note: Transient op finished successfully
"""


def test_clean_operating_point_passes():
    check_operating_point(CLEAN)


def test_transient_fallback_fails():
    with pytest.raises(MeasureError):
        check_operating_point(FALLBACK)


def test_failed_transient_fallback_fails():
    with pytest.raises(MeasureError):
        check_operating_point(CLEAN + "Error: Transient op failed, timestep too small\n")


@pytest.mark.parametrize("text", ["", "garbled\x00text"])
def test_missing_or_garbled_log_fails(text):
    with pytest.raises(MeasureError):
        check_operating_point(text)
