"""Step and differential non-linearity of the trim DAC from its measured transfer."""

import numpy as np

from .waveform import MeasureError


def dac_figures(offsets_mv):
    """Mean step in mV and worst |DNL| in LSB from the offsets at codes 0, 1, 2 ...

    The step keeps its sign, so a DAC that runs backwards reads a negative step.
    """
    values = np.asarray(offsets_mv, dtype=float)
    if values.ndim != 1 or values.size < 3:
        raise MeasureError("DAC transfer needs at least three codes")
    if not np.all(np.isfinite(values)):
        raise MeasureError("DAC transfer holds a value that is not finite")
    step = (values[-1] - values[0]) / (values.size - 1)
    if step == 0:
        raise MeasureError("DAC transfer is flat")
    dnl = np.diff(values) / step - 1.0
    return step, float(np.max(np.abs(dnl)))
