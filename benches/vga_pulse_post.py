#!/usr/bin/env python3
"""Pulse top against the 1 MHz envelope at the VGA output, from the runs of benches/vga_pulse.sp."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.ngspice import read_wrdata  # noqa: E402
from measure.waveform import MeasureError, pulse_amplitudes, tone_amplitudes  # noqa: E402

PERIOD = 25e-9
TONE_HZ = 1e6
WINDOW = (0.25e-6, 4.25e-6)
GAINS = ["g070", "g075", "g107", "g139", "g150"]
REFERENCE = "g107"

# in the order the deck runs them: low range first, then high range
CASES = ["lo050", "lo071", "lo100", "hi050", "hi071", "hi100"]


def top_ratio(t, y, t_start, t_stop):
    """Mean pulse top above the local mean, divided by the 1 MHz envelope amplitude."""
    _, tops = pulse_amplitudes(t, y, PERIOD, t_start, t_stop)
    envelope = tone_amplitudes(t, y, [TONE_HZ], t_start, t_stop, PERIOD)[0]
    if envelope <= 0:
        raise MeasureError("no 1 MHz envelope in the window")
    return tops.mean() / envelope


def deviations(ratios):
    """Each gain's ratio against the reference gain's, in percent."""
    if REFERENCE not in ratios:
        raise MeasureError(f"no ratio at the reference gain {REFERENCE}")
    base = ratios[REFERENCE]
    return {gain: 100 * (ratio / base - 1) for gain, ratio in ratios.items() if gain != REFERENCE}


def worst(values):
    """Largest magnitude among the values."""
    if not values:
        raise MeasureError("no deviations to judge")
    return max(abs(value) for value in values)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    names = [f"v(op_{gain})" for gain in GAINS]
    every = []
    for index, case in enumerate(CASES, start=1):
        t, columns = read_wrdata(folder / f"vga_pulse_case{index}", names)
        ratios = {gain: top_ratio(t, columns[f"v(op_{gain})"], *WINDOW) for gain in GAINS}
        print(f"top_ratio_{case}_{REFERENCE} = {ratios[REFERENCE]:.5f}")
        for gain, deviation in deviations(ratios).items():
            print(f"top_ratio_{case}_{gain}_pct = {deviation:.4f}")
            every.append(deviation)
    print(f"top_ratio_dev_pct = {worst(every):.4f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"vga_pulse: {error}", file=sys.stderr)
        sys.exit(1)
