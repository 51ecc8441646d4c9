"""Balance figures of the whole channel from its loop runs.

Both inputs carry a common 1 MHz modulation and the Signal input alone a 2 MHz
one. The 1 MHz residual at the output, relative to the Signal path's own
response (the 2 MHz tone scaled by the two modulation depths), is the
imbalance. The Reference path gain is followed pulse by pulse as the ratio of
the Reference VGA output's pulse top to that of its input, so the common
modulation drops out of the settling figure.
"""

import math

import numpy as np

from .waveform import MeasureError, pulse_amplitudes, settling, tone_amplitudes

PERIOD = 25e-9
COMMON_HZ = 1e6
SIGNAL_HZ = 2e6
SETTLE_BAND = 0.02
FINAL_SPAN = 1e-6


def imbalance_pct(t, out, window, depth_common, depth_signal):
    common, signal = tone_amplitudes(t, out, [COMMON_HZ, SIGNAL_HZ], window[0], window[1], PERIOD)
    if signal <= 0:
        raise MeasureError("no Signal tone at the output")
    return 100.0 * (common / depth_common) / (signal / depth_signal)


def reference_gain(t, ref_out, ref_in, t_start, t_stop):
    centres, top_out = pulse_amplitudes(t, ref_out, PERIOD, t_start, t_stop)
    _, top_in = pulse_amplitudes(t, ref_in, PERIOD, t_start, t_stop)
    if np.any(top_in <= 0):
        raise MeasureError("no pulses at the Reference VGA input")
    return centres, top_out / top_in


def balance_figures(t, out, ref_out, ref_in, phases, depth_common, depth_signal):
    """Figures of one loop run; phases are dicts with kind 'start' or 'step'.

    A start phase has a tone window. A step phase has t_step, t_end and a tone
    window after the settling time allowed.
    """
    figures = {"imbalance": [], "rejection": [], "settle": [], "overshoot": []}
    for phase in phases:
        value = imbalance_pct(t, out, phase["window"], depth_common, depth_signal)
        if phase["kind"] == "start":
            figures["rejection"].append(-20 * math.log10(max(value, 1e-9) / 100))
            continue
        if phase["kind"] != "step":
            raise MeasureError(f"unknown phase kind {phase['kind']}")
        figures["imbalance"].append(value)
        first = phase["t_step"] - FINAL_SPAN
        centres, gain = reference_gain(t, ref_out, ref_in, first, phase["t_end"])
        settle, _, overshoot = settling(centres, gain, phase["t_step"], phase["t_end"],
                                        SETTLE_BAND, FINAL_SPAN)
        figures["settle"].append(settle)
        figures["overshoot"].append(100 * overshoot)
    return figures
