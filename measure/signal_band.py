"""Signal-band loss: Signal-only tones at the output with the loop running against hold."""

import math

import numpy as np

from .waveform import MeasureError, period_means

PERIOD = 25e-9
TONES_HZ = (0.5e6, 1e6, 2e6, 5e6, 10e6)

# A held tone must stand this many times above the rms of what the fit
# leaves, or it is taken as missing.
PRESENCE = 10.0


def tone_name(freq):
    """0.5e6 -> '0p5mhz', 5e6 -> '5mhz'."""
    return f"{freq / 1e6:g}".replace(".", "p") + "mhz"


def tone_fit(t, y, freqs, t_start, t_stop, smooth=False, period=PERIOD):
    """Tones, level and drift of y within one window, by least squares.

    Each pulse period is averaged first, and a level, a line, a parabola and
    every tone are then fitted together. The parabola takes up the bend of a
    slow settling tail, which a line alone would leave to the lowest tones. Each tone comes back as a complex
    peak amplitude P with the tone equal to Im(P exp(j 2 pi f t)), referred
    to t = 0, so two runs of the same bench compare in phase as well. The
    level is the line at the window's centre, and the drift is the line's
    change over the window.

    The period means of a modulated pulse train sample its envelope at the
    pulses, so they need no correction. A trace that is smooth within a
    period (smooth=True) has the boxcar of one period divided out.
    """
    centres, means = period_means(t, y, period, t_start, t_stop)
    freqs = list(freqs)
    if not freqs:
        raise MeasureError("no tones to fit")
    for f in freqs:
        if f <= 0 or f * period >= 0.5:
            raise MeasureError(f"tone at {f} Hz cannot be read with this period")

    middle = 0.5 * (centres[0] + centres[-1])
    span = (centres - middle) / (0.5 * (t_stop - t_start))
    basis = [np.ones_like(span), span, span ** 2]
    for f in freqs:
        basis += [np.sin(2 * np.pi * f * centres), np.cos(2 * np.pi * f * centres)]
    if centres.size < 4 * len(basis):
        raise MeasureError("window holds too few periods for the tones asked for")
    matrix = np.column_stack(basis)
    fit, _, rank, _ = np.linalg.lstsq(matrix, means, rcond=None)
    if rank < len(basis):
        raise MeasureError("tones cannot be told apart within the window")

    residual = means - matrix @ fit
    phasors = {}
    for k, f in enumerate(freqs):
        boxcar = np.sinc(f * period) if smooth else 1.0
        phasors[f] = complex(fit[3 + 2 * k], fit[4 + 2 * k]) / boxcar
    return {"phasors": phasors, "level": fit[0], "drift": 2 * fit[1],
            "residual": float(np.sqrt(np.mean(residual ** 2)))}


def loss_pct(running, held):
    """Share of the held tone that the running loop takes away, in percent."""
    running, held = abs(running), abs(held)
    if not (math.isfinite(running) and math.isfinite(held)) or held <= 0:
        raise MeasureError("no held tone to compare against")
    return 100.0 * (1.0 - running / held)


def first_order_loss_pct(freq, tau):
    """Loss of a first-order loop, which passes a Signal-only tone with |s tau / (1 + s tau)|."""
    x = 2 * np.pi * freq * tau
    if not x > 0:
        raise MeasureError("a first-order loss needs a positive frequency and time constant")
    return 100.0 * (1.0 - 1.0 / math.sqrt(1 + x ** -2))


def follow_tau(control, freqs=TONES_HZ[:3]):
    """Loop time constant from the control's tones, as |1/(1 + s tau)|.

    1/|C|^2 is fitted as a line in omega^2 over the tones given. The control
    must carry the lowest tone clear of its fit's residual, or the loop is
    not running. Tones that no first-order loop gives read infinite.
    """
    amplitudes = np.array([abs(control["phasors"][f]) for f in freqs])
    if amplitudes[0] < PRESENCE * control["residual"]:
        raise MeasureError(f"the control carries no {freqs[0] / 1e6:g} MHz tone, so the loop is not running")
    if np.any(amplitudes <= 0):
        return math.inf
    omega_squared = (2 * np.pi * np.asarray(freqs)) ** 2
    slope, intercept = np.polyfit(omega_squared, amplitudes ** -2.0, 1)
    if slope <= 0 or intercept <= 0:
        return math.inf
    return math.sqrt(slope / intercept)


def band_figures(running, held, freqs=TONES_HZ):
    """Loss and phase lead of the running tone against the held one, at each tone.

    running and held are tone_fit results of the two runs. Every held tone
    must stand clear of the held fit's residual.
    """
    figures = {}
    for f in freqs:
        if f not in running["phasors"] or f not in held["phasors"]:
            raise MeasureError(f"no tone at {f} Hz in both runs")
        tone_run, tone_held = running["phasors"][f], held["phasors"][f]
        if abs(tone_held) < PRESENCE * held["residual"]:
            raise MeasureError(f"held tone at {f / 1e6:g} MHz is missing "
                               f"({abs(tone_held):.3g} against a residual of {held['residual']:.3g})")
        ratio = tone_run / tone_held
        figures[f] = {"loss_pct": loss_pct(tone_run, tone_held),
                      "lead_deg": math.degrees(math.atan2(ratio.imag, ratio.real))}
    return figures
