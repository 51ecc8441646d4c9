"""Balance figures of the whole channel from its loop runs.

Both inputs carry a common 1 MHz modulation and the Signal input alone a 2 MHz
one. The 1 MHz residual at the output, relative to the Signal path's own
response (the 2 MHz tone scaled by the two modulation depths), is the
imbalance. The Reference path gain is followed period by period as the ratio of the
40 MHz amplitudes at the Reference VGA's output and input, so the common
modulation drops out of the settling figure.

A settling time is only as good as the final value it is read against, and an
imbalance only as good as a window that opens once the loop has settled, so
each step also reports how far its gain still moves over the final span and
where its tone window opens against its settling time.
"""

import math

import numpy as np

from .waveform import (MeasureError, final_drift, moving_average, period_fundamentals, settling,
                       tone_amplitudes)

PERIOD = 25e-9
COMMON_HZ = 1e6
SIGNAL_HZ = 2e6
SETTLE_BAND = 0.02
FINAL_SPAN = 1e-6
# The gain may move by at most a quarter of the settling band over the final
# span, or the settling time was read against a final value still on its way.
DRIFT_LIMIT = SETTLE_BAND / 4
TONE_CYCLE = 1 / COMMON_HZ


def imbalance_pct(t, out, window, depth_common, depth_signal):
    common, signal = tone_amplitudes(t, out, [COMMON_HZ, SIGNAL_HZ], window[0], window[1], PERIOD)
    if signal <= 0:
        raise MeasureError("no Signal tone at the output")
    return 100.0 * (common / depth_common) / (signal / depth_signal)


def reference_gain(t, ref_out, ref_in, t_start, t_stop):
    """Reference VGA gain at 40 MHz, period by period, averaged over one common-tone cycle.

    The bench's own tones ripple the gain at 1 and 2 MHz by about 1 %, which
    is no part of the loop's settling. A centred average over one cycle of the
    common tone removes both and delays the trace by nothing.
    """
    centres, fund_out = period_fundamentals(t, ref_out, PERIOD, t_start, t_stop)
    _, fund_in = period_fundamentals(t, ref_in, PERIOD, t_start, t_stop)
    if np.any(fund_in <= 1e-6 * np.max(np.abs(ref_in))):
        raise MeasureError("no pulses at the Reference VGA input")
    return moving_average(centres, fund_out / fund_in, TONE_CYCLE)


def balance_figures(t, out, ref_out, ref_in, phases, depth_common, depth_signal):
    """Figures of one loop run; phases are dicts with kind 'start' or 'step'.

    A start phase has a tone window. A step phase has t_step, t_end and a tone
    window after the settling time allowed.
    """
    figures = {"imbalance": [], "rejection": [], "settle": [], "overshoot": [], "drift": [],
               "window_lead": []}
    for phase in phases:
        value = imbalance_pct(t, out, phase["window"], depth_common, depth_signal)
        if phase["kind"] == "start":
            figures["rejection"].append(-20 * math.log10(max(value, 1e-9) / 100))
            continue
        if phase["kind"] != "step":
            raise MeasureError(f"unknown phase kind {phase['kind']}")
        figures["imbalance"].append(value)
        first = phase["t_step"] - FINAL_SPAN - TONE_CYCLE
        centres, gain = reference_gain(t, ref_out, ref_in, first, phase["t_end"])
        settle, _, overshoot = settling(centres, gain, phase["t_step"], phase["t_end"],
                                        SETTLE_BAND, FINAL_SPAN)
        figures["settle"].append(settle)
        figures["overshoot"].append(100 * overshoot)
        figures["drift"].append(100 * final_drift(centres, gain, phase["t_end"], FINAL_SPAN))
        figures["window_lead"].append(phase["window"][0] - (phase["t_step"] + settle))
    return figures


def unsettled(figures):
    """What makes a run's settling and imbalance figures unreadable, one line each.

    A step whose gain still moves by more than DRIFT_LIMIT over its final
    span, or whose tone window opens before its settling time, is listed.
    """
    problems = []
    for k, (drift, lead) in enumerate(zip(figures["drift"], figures["window_lead"])):
        if drift > 100 * DRIFT_LIMIT:
            problems.append(f"step {k + 1}: the Reference gain still moves {drift:.3f} % over its "
                            f"final {FINAL_SPAN * 1e6:g} us, more than {100 * DRIFT_LIMIT:g} %")
        if lead < 0:
            problems.append(f"step {k + 1}: the tone window opens {-lead * 1e6:.3f} us before "
                            f"the loop has settled")
    return problems
