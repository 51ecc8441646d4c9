#!/usr/bin/env python3
"""HD3 testbench: 5 MHz tone on the Reference input, loop held at gain 0.7 and 1.5."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.channel import channel, fixed_inputs, print_cpu, run_ngspice  # noqa: E402
from measure.distortion import harmonic_dbc  # noqa: E402
from measure.ngspice import read_wrdata  # noqa: E402
from measure.waveform import MeasureError  # noqa: E402

TONE_HZ = 5e6
GAINS = [0.7, 1.5]
OUT_PEAK_V = 0.5
DC_MA = 0.1
SETTINGS = 9
SPAN_V = 0.9


def held(header, netlist, title, light):
    deck = f"* kernbalance hd3: {title}\n" + channel(header, netlist)
    deck += "\n.include benches/include/photodiode.inc\nvshape shape 0 1\n"
    deck += f"venv_s env_s 0 {DC_MA}\n{light}\n"
    deck += "vclk clk_src 0 0\n" + fixed_inputs(agc_hold="{vdd_logic}")
    return deck


def gain_table(header, netlist, workdir):
    """Reference VGA gain and channel transimpedance at 5 MHz against gain_set.

    One ngspice run for each setting: the co-simulated logic stops after the
    first analysis of a run, and the next operating point then fails.
    """
    vdd = float(os.environ.get("SIGNOFF_VDD", "3.3"))
    settings = 0.55 * vdd + SPAN_V * np.linspace(-1, 1, SETTINGS)
    rows = []
    for k, setting in enumerate(settings):
        deck = held(header, netlist, f"gain at gain_set {setting:.4f} V", f"venv_r env_r 0 {DC_MA}")
        deck += f"vgain gain_src 0 {setting:.4f}\niin 0 in_ref dc 0 ac 1\n"
        deck += f"""
.control
set num_threads=1
ac lin 1 {TONE_HZ} {TONE_HZ}
let gain = mag(v(xdut.op_r)) / mag(v(xdut.tia_r))
let ohms = mag(v(out_p) - v(out_n))
echo "table $&gain $&ohms"
.endc
.end
"""
        log = run_ngspice(deck, f"gain{k}", workdir)
        rows += [line.split()[1:] for line in log.splitlines() if line.startswith("table ")]
    if len(rows) != SETTINGS:
        raise RuntimeError("gain table is incomplete")
    table = np.array(rows, dtype=float)
    return settings, table[:, 0], table[:, 1]


def tone_run(header, netlist, workdir, gain_set, amplitude_ma, name):
    light = (f"benv_r env_r 0 v = {DC_MA} + {amplitude_ma:.6g} * sin(2 * pi * {TONE_HZ} * time)")
    deck = held(header, netlist, f"tone at gain_set {gain_set:.4f} V", light)
    deck += f"vgain gain_src 0 {gain_set:.5f}\n"
    deck += f"""
.control
set num_threads=1
save v(out_p) v(out_n)
tran 1n 1.82u 0 1n
let outd = v(out_p) - v(out_n)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata {name}.txt outd
.endc
.end
"""
    run_ngspice(deck, name, workdir)
    t, columns = read_wrdata(Path(workdir) / f"{name}.txt", ["outd"])
    return harmonic_dbc(t, columns["outd"], TONE_HZ, 0.6e-6, 6)


def main():
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = os.environ["SIGNOFF_NETLIST"]
    workdir = os.environ.get("SIGNOFF_DIR", ".")

    settings, gains, ohms = gain_table(header, netlist, workdir)
    worst = -200.0
    for target in GAINS:
        above = np.nonzero((gains[:-1] <= target) & (gains[1:] >= target))[0]
        if above.size == 0:
            raise RuntimeError(f"gain {target} is outside the control range: {gains.min():.3f} to {gains.max():.3f}")
        pair = slice(above[0], above[0] + 2)
        gain_set = float(np.interp(target, gains[pair], settings[pair]))
        amplitude_ma = 1e3 * OUT_PEAK_V / float(np.interp(target, gains[pair], ohms[pair]))
        if amplitude_ma >= DC_MA:
            raise RuntimeError("tone would need more than the steady photocurrent")
        hd3, fundamental = tone_run(header, netlist, workdir, gain_set, amplitude_ma,
                                    f"tone_g{round(target * 100):03d}")
        tag = f"g{round(target * 100):03d}"
        print(f"gain_set_{tag}_v = {gain_set:.4f}")
        print(f"out_pp_{tag}_v = {2 * fundamental:.4f}")
        print(f"hd3_{tag}_dbc = {hd3:.2f}")
        worst = max(worst, hd3)
    print(f"hd3_dbc = {worst:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, RuntimeError, KeyError, OSError) as error:
        print(f"hd3: {error}", file=sys.stderr)
        sys.exit(1)
    finally:
        print_cpu()
