#!/usr/bin/env python3
"""Datasheet curves from the bench runs under one folder, as small PNGs."""

import math
import re
import sys
import tomllib
from pathlib import Path

import matplotlib
import matplotlib.ticker
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.model import START_US, STEP_US  # noqa: E402
from measure.balance import FINAL_SPAN, SETTLE_BAND, reference_gain  # noqa: E402
from measure.model import tracking_record  # noqa: E402
from measure.ngspice import read_wrdata  # noqa: E402
from measure.waveform import MeasureError, settling  # noqa: E402

LIMITS = ROOT / "signoff/kernbalance.limits.toml"
RATIOS = (0.7, 1.0, 1.3)
SPOT_HZ = 5e6

# run folders under the root, as the datasheet-plots target leaves them
RUNS = {
    "tracking": "tracking/spec/model_tracking/tt",
    "model": "model/spec/model/tt",
    "balance": "balance/spec/balance_full/tt",
    "noise": "noise/spec/noise_spectrum/tt",
}

FIGURE_INCHES = (6.4, 4.0)
DPI = 100
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class RunError(ValueError):
    """A run folder that lacks a file or a figure that a curve needs."""


def need(path):
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path} is missing; run 'make datasheet-plots' to make the runs")
    return path


def command_figures(path):
    """Every 'name = number' line of a command bench's log, as a dict of floats.

    Lines of other shapes are passed over, but a named value that is no number
    is an error, and so is a log that holds no figure at all.
    """
    figures = {}
    for line in need(path).read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise RunError(f"{path}: {name} = {text} is not a number") from None
        if not math.isfinite(value):
            raise RunError(f"{path}: {name} is not finite")
        figures[name] = value
    if not figures:
        raise RunError(f"{path} holds no figures")
    return figures


def level_imbalance(figures, level, ratios=RATIOS):
    """Imbalance (%) at each ratio of one level, from the balance bench's figures."""
    names = [f"imbalance_{level}_r{round(ratio * 100):03d}_pct" for ratio in ratios]
    missing = [name for name in names if name not in figures]
    if missing:
        raise RunError(f"the balance run printed no {', '.join(missing)}")
    return np.array([figures[name] for name in names])


def spec_limit(path, row):
    """The max of one [[spec]] row of a limits file."""
    try:
        with open(path, "rb") as handle:
            rows = tomllib.load(handle).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise RunError(f"cannot read {path}: {error}") from error
    for entry in rows:
        if entry.get("name") == row and "max" in entry:
            return float(entry["max"])
    raise RunError(f"{path} has no row {row} with a max")


def read_numbers(path):
    """A file of one number a line."""
    lines = [line for line in need(path).read_text().splitlines() if line.strip()]
    try:
        numbers = np.array([float(line) for line in lines])
    except ValueError as error:
        raise RunError(f"{path} holds a line that is not a number: {error}") from None
    if numbers.size == 0 or not np.all(np.isfinite(numbers)):
        raise RunError(f"{path} holds no numbers or one that is not finite")
    return numbers


def read_law(path):
    """The VGA law file: control (V) and gain, a pair a line."""
    try:
        table = np.loadtxt(need(path), ndmin=2)
    except ValueError as error:
        raise RunError(f"cannot read the VGA law {path}: {error}") from None
    if table.shape[1] != 2 or table.shape[0] < 2 or not np.all(np.isfinite(table)):
        raise RunError(f"{path} is not a table of control and gain")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise RunError(f"the control in {path} does not rise")
    return table[:, 0], table[:, 1]


def control_at_gain(control, gain, target):
    """Control voltage at which a rising law first reaches the target gain."""
    above = np.flatnonzero(gain >= target)
    if above.size == 0 or above[0] == 0:
        raise RunError(f"the VGA law does not pass through a gain of {target:.3f}")
    k = above[0]
    share = (target - gain[k - 1]) / (gain[k] - gain[k - 1])
    return control[k - 1] + share * (control[k] - control[k - 1])


def value_at(frequency, values, at):
    """A spectrum read at one frequency, interpolated on log frequency."""
    frequency = np.asarray(frequency, dtype=float)
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise RunError("the frequencies of a spectrum must be positive and rise")
    if not frequency[0] <= at <= frequency[-1]:
        raise RunError(f"{at:g} Hz lies outside the spectrum")
    return float(np.interp(math.log10(at), np.log10(frequency), values))


def gain_step(path):
    """Reference gain against time of a step run, with its settling time and final value."""
    t, columns = read_wrdata(need(path), ["ref_out", "ref_in"])
    t_step = START_US * 1e-6
    t_end = (START_US + STEP_US) * 1e-6
    centres, gain = reference_gain(t, columns["ref_out"], columns["ref_in"], 0.0, t_end)
    settle, final, _ = settling(centres, gain, t_step, t_end, SETTLE_BAND, FINAL_SPAN)
    return centres, gain, settle, final


# loading, all before any plotting

def load(root):
    runs = {name: Path(root) / folder for name, folder in RUNS.items()}
    for name, folder in runs.items():
        if not folder.is_dir():
            raise RunError(f"no {name} run in {folder}; run 'make datasheet-plots' to make it")

    tracking = command_figures(runs["tracking"] / "command.log")
    missing = {"vga_gain_vmid", "pixel_us", "worst_imbalance_pct"} - set(tracking)
    if missing:
        raise RunError(f"the tracking run printed no {', '.join(sorted(missing))}")
    ratios = read_numbers(runs["tracking"] / "pixels.txt")
    control, gain = read_law(runs["tracking"] / "vga_law.txt")
    targets = [tracking["vga_gain_vmid"] * ratio for ratio in RATIOS]

    balance = command_figures(runs["balance"] / "command.log")
    frequency, noise = read_wrdata(need(runs["noise"] / "noise_spectrum.txt"), ["in_pa_rthz"])
    density = noise["in_pa_rthz"]

    return {
        "runs": runs,
        "law": (control, gain, [(ratio, target, control_at_gain(control, gain, target))
                                for ratio, target in zip(RATIOS, targets)]),
        "steps": {"transistors": gain_step(runs["model"] / "loop_low.txt"),
                  "model": gain_step(runs["model"] / "model_low.txt")},
        "imbalance": {level: level_imbalance(balance, level) for level in ("low", "high")},
        "imbalance_limit": spec_limit(LIMITS, "imbalance"),
        "noise": (frequency, density, value_at(frequency, density, SPOT_HZ)),
        "noise_limit": spec_limit(LIMITS, "noise"),
        "pixels": tracking_record(need(runs["tracking"] / "tracking.txt"), ratios),
        "signal_gain": tracking["vga_gain_vmid"],
        "pixel_us": tracking["pixel_us"],
        "worst_pct": tracking["worst_imbalance_pct"],
    }


def save(figure, path, run):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI, metadata={"Description": f"Made by doc/plots.py from {run}"})
    plt.close(figure)


# curves

def plot_vga_gain(data, out):
    control, gain, marks = data["law"]
    figure, axes = plt.subplots(figsize=FIGURE_INCHES)
    axes.plot(control, gain, color="C0")
    for ratio, target, at in marks:
        axes.plot(at, target, "o", color="C1")
        axes.annotate(f"r = {ratio:.1f}, gain {target:.2f}", (at, target), xytext=(8, -4),
                      textcoords="offset points", fontsize=9)
    axes.set_xlabel("Control voltage (V)")
    axes.set_ylabel("Gain (V/V)")
    axes.set_title("Reference VGA gain against control, tt")
    axes.grid(alpha=0.3)
    save(figure, out / "vga-gain.png", data["runs"]["tracking"] / "vga_law.txt")


def plot_settling(data, out):
    figure, axes = plt.subplots(figsize=FIGURE_INCHES)
    for (name, (t, gain, settle, final)), color in zip(data["steps"].items(), ("C0", "C1")):
        axes.plot(t * 1e6, gain, color=color, label=f"{name}, settles in {settle * 1e6:.3f} us")
        axes.axhspan(final * (1 - SETTLE_BAND), final * (1 + SETTLE_BAND), color=color, alpha=0.12)
        settled = START_US + settle * 1e6
        axes.plot(settled, np.interp(settled, t * 1e6, gain), "o", color=color)
    axes.axvline(START_US, color="grey", linestyle=":")
    axes.annotate("step", (START_US, 1.0), xycoords=("data", "axes fraction"), xytext=(4, -14),
                  textcoords="offset points", color="grey", fontsize=9)
    axes.text(0.98, 0.55, f"shaded: {SETTLE_BAND * 100:.0f} % about each final value, dot: settled\n"
              "gain averaged over a centred 1 us window",
              transform=axes.transAxes, ha="right", fontsize=8, color="dimgrey")
    axes.set_xlabel("Time (us)")
    axes.set_ylabel("Reference path gain (V/V)")
    axes.set_title("Reference gain after a 30 % step (r 1.0 to 0.7), low level, tt")
    axes.legend(loc="upper right", fontsize=9)
    axes.grid(alpha=0.3)
    save(figure, out / "settling.png", data["runs"]["model"])


def plot_imbalance(data, out):
    figure, axes = plt.subplots(figsize=FIGURE_INCHES)
    for level, label in (("low", "low level, 50 uA weakest input"),
                         ("high", "high level, 200 uA strongest input")):
        axes.plot(RATIOS, data["imbalance"][level], "o-", label=label)
    limit = data["imbalance_limit"]
    axes.axhline(limit, color="C3", linestyle="--", label=f"limit {limit:g} %")
    axes.set_xticks(RATIOS)
    highest = max(values.max() for values in data["imbalance"].values())
    axes.set_ylim(0, max(1.25 * limit, 1.1 * highest))
    axes.set_xlabel("Signal/Reference ratio r")
    axes.set_ylabel("Residual imbalance (%)")
    axes.set_title("Residual imbalance after settling, tt")
    axes.legend(fontsize=9)
    axes.grid(alpha=0.3)
    save(figure, out / "imbalance-ratio.png", data["runs"]["balance"] / "command.log")


def plot_noise(data, out):
    frequency, density, spot = data["noise"]
    limit = data["noise_limit"]
    figure, axes = plt.subplots(figsize=FIGURE_INCHES)
    axes.loglog(frequency, density, color="C0")

    # The limit holds at 5 MHz alone, so it is drawn as a short bar there.
    axes.hlines(limit, SPOT_HZ / 2, SPOT_HZ * 2, color="C3", linewidth=2,
                label=f"limit at 5 MHz, {limit:g} pA/rtHz")
    axes.plot(SPOT_HZ, spot, "o", color="C1", label=f"{spot:.2f} pA/rtHz at 5 MHz")
    axes.yaxis.set_major_formatter(matplotlib.ticker.ScalarFormatter())
    axes.yaxis.set_minor_formatter(matplotlib.ticker.ScalarFormatter())
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Input-referred noise (pA/rtHz)")
    axes.set_title("Input-referred noise, Signal input, low range, tt")
    axes.legend(loc="upper center", fontsize=9)
    axes.grid(alpha=0.3, which="both")
    save(figure, out / "noise.png", data["runs"]["noise"] / "noise_spectrum.txt")


def plot_tracking(data, out):
    record = data["pixels"]
    limit = data["imbalance_limit"]
    signal_gain = data["signal_gain"]
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=FIGURE_INCHES,
                                         height_ratios=(3, 2))

    # The gain's axis is the ratio's times the Signal gain, so the two
    # traces lie on each other when the loop tracks.
    top.step(record["pixel"], record["ratio"], where="mid", color="C0", linewidth=1)
    top.set_ylim(0.6, 1.5)
    top.set_ylabel("Ratio r", color="C0")
    gain_axis = top.twinx()
    gain_axis.plot(record["pixel"], record["reference_gain"], ".", color="C1", markersize=5)
    gain_axis.set_ylim(0.6 * signal_gain, 1.5 * signal_gain)
    gain_axis.set_ylabel("Reference gain", color="C1")
    top.set_title(f"Real-number model over a line of {record['pixel'].size} pixels, "
                  f"{data['pixel_us']:g} us each, tt")
    top.grid(alpha=0.3)

    bottom.plot(record["pixel"], record["imbalance_pct"], ".", color="C2", markersize=5,
                label=f"imbalance over each pixel's last 1 us, worst {data['worst_pct']:.2f} %")
    bottom.axhline(limit, color="C3", linestyle="--", label=f"limit \u00b1{limit:g} %")
    bottom.axhline(-limit, color="C3", linestyle="--")
    bottom.set_ylim(-1.4 * limit, 1.4 * limit)
    bottom.set_xlabel("Pixel")
    bottom.set_ylabel("Imbalance (%)")
    bottom.legend(loc="lower center", bbox_to_anchor=(0.5, 0.16), fontsize=8, ncol=2)
    bottom.grid(alpha=0.3)
    save(figure, out / "tracking.png", data["runs"]["tracking"] / "tracking.txt")


def main(root, out):
    data = load(root)
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    for plot in (plot_vga_gain, plot_settling, plot_imbalance, plot_noise, plot_tracking):
        plot(data, out)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plots.py RUNS_FOLDER PNG_FOLDER")
    try:
        main(sys.argv[1], sys.argv[2])
    except (RunError, MeasureError) as error:
        sys.exit(f"plots: {error}")
