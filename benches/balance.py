#!/usr/bin/env python3
"""Balance testbench: trim at 27 C, then the AGC loop at the corner, low and high level."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.channel import channel, fixed_inputs, run_ngspice  # noqa: E402
from measure.balance import balance_figures  # noqa: E402
from measure.ngspice import read_wrdata  # noqa: E402
from measure.waveform import MeasureError  # noqa: E402

# The loop follows the Signal tone a little, and that gain ripple mixes with
# the common tone into the 1 MHz bin as half the Signal depth times the loop
# gain at 2 MHz. A shallow Signal tone keeps this reading error near 0.1 %.
DEPTH_COMMON = 0.1
DEPTH_SIGNAL = 0.01
HOLD_US = 0.5
START_WINDOW_US = (2.0, 6.0)
STEP_US = 9.0
SETTLE_ALLOWED_US = 5.0
TRIM_STOP_US = 50.0

# Reference current and range for each level. At the low level the weakest
# input (Signal at r = 0.7) carries 50 uA; at the high level the strongest
# (Signal at r = 1.3) carries 200 uA, and the weakest still exceeds 100 uA.
LEVELS = {
    "low": {"iref_ua": 50 / 0.7, "range_hi": 0, "ratios": [1.3, 1.0, 0.7]},
    "high": {"iref_ua": 200 / 1.3, "range_hi": 1, "ratios": [0.7, 1.0, 1.3]},
}

# The range switch point: the weaker input at 100 uA still in the low range,
# where the stronger one drives the VGA hardest.
SWITCH_LEVELS = {
    "switch_r070": {"iref_ua": 100 / 0.7, "range_hi": 0, "ratios": [0.7]},
    "switch_r130": {"iref_ua": 100, "range_hi": 0, "ratios": [1.3]},
}


def trim_deck(header, netlist):
    deck = "* kernbalance balance: trim at 27 C\n" + channel(header, netlist, temp=27)
    deck += "\n* dark, unmodulated\n.include benches/include/photodiode.inc\nvshape shape 0 1\nvenv_s env_s 0 0\nvenv_r env_r 0 0\n"
    deck += "vgain gain_src 0 {0.55*vdd}\n"
    start = "0 0 500n 0 500.2n {vdd_logic} 700n {vdd_logic} 700.2n 0"
    deck += fixed_inputs(trim_start=f"pwl({start})")
    names = ["trim_done", "trim_error"] + [f"trim_code{b}" for b in range(5)]
    vectors = " ".join(f"v({n})" for n in names)
    deck += f"""
.control
set num_threads=1
save {vectors}
tran 10n {TRIM_STOP_US}u
set wr_singlescale
set wr_vecnames
wrdata trim.txt {vectors}
.endc
.end
"""
    return deck


def ratio_pwl(ratios):
    points = ["0 1"]
    level = 1.0
    for k, ratio in enumerate(ratios):
        t_step = START_WINDOW_US[1] + k * STEP_US
        # steps land in the dark gap between two pulses
        t_edge = t_step + 0.012
        points.append(f"{t_edge:.3f}u {level}")
        points.append(f"{t_edge + 0.005:.3f}u {ratio}")
        level = ratio
    return " ".join(points)


def loop_phases(ratios):
    phases = [{"kind": "start", "window": (START_WINDOW_US[0] * 1e-6, START_WINDOW_US[1] * 1e-6)}]
    for k, _ in enumerate(ratios):
        t_step = (START_WINDOW_US[1] + k * STEP_US) * 1e-6
        t_end = t_step + STEP_US * 1e-6
        phases.append({"kind": "step", "t_step": t_step, "t_end": t_end,
                       "window": (t_step + SETTLE_ALLOWED_US * 1e-6, t_end)})
    return phases


def loop_deck(header, netlist, level, setting, code):
    stop_us = START_WINDOW_US[1] + STEP_US * len(setting["ratios"])
    iref = setting["iref_ua"] * 1e-3
    deck = f"* kernbalance balance: AGC loop, {level} level\n" + channel(header, netlist)
    deck += "\n.include benches/include/pulses.inc\n"
    deck += f"""
* envelopes in mA: common 1 MHz on both, 2 MHz on Signal alone
vratio ratio 0 pwl({ratio_pwl(setting['ratios'])})
benv_r env_r 0 v = {iref:.6g} * (1 + {DEPTH_COMMON} * sin(2 * pi * 1e6 * time))
benv_s env_s 0 v = {iref:.6g} * v(ratio) * (1 + {DEPTH_COMMON} * sin(2 * pi * 1e6 * time)
+ + {DEPTH_SIGNAL} * sin(2 * pi * 2e6 * time))
"""
    high = "{vdd_logic}"
    deck += "vgain gain_src 0 {0.55*vdd}\n"
    levels = {"agc_hold": f"pwl(0 {high} {HOLD_US}u {high} {HOLD_US + 0.0002}u 0)",
              "code_load": f"pwl(0 0 150n 0 150.2n {high} 250n {high} 250.2n 0)"}
    if setting["range_hi"]:
        levels["range_hi"] = high
    for bit in range(5):
        if (code >> bit) & 1:
            levels[f"code_in{bit}"] = high
    deck += fixed_inputs(**levels)
    deck += f"""
.control
set num_threads=1
save v(out_p) v(out_n) v(xdut.op_r) v(xdut.tia_r)
tran 0.1n {stop_us}u
let outd = v(out_p) - v(out_n)
let ref_out = v(xdut.op_r)
let ref_in = v(xdut.tia_r)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata loop_{level}.txt outd ref_out ref_in
.endc
.end
"""
    return deck


def main(levels):
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = os.environ["SIGNOFF_NETLIST"]
    workdir = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd_logic = float(os.environ.get("SIGNOFF_VDD_LOGIC", "1.2"))

    run_ngspice(trim_deck(header, netlist), "trim", workdir)
    _, trim = read_wrdata(workdir / "trim.txt",
                          ["v(trim_done)", "v(trim_error)"] + [f"v(trim_code{b})" for b in range(5)])
    bits = {name: value[-1] > vdd_logic / 2 for name, value in trim.items()}
    if not bits["v(trim_done)"]:
        raise RuntimeError("trim did not finish")
    code = sum(1 << b for b in range(5) if bits[f"v(trim_code{b})"])
    print(f"trim_code = {code}")
    print(f"trim_error = {int(bits['v(trim_error)'])}")

    worst = {"imbalance": [], "rejection": [], "settle": [], "overshoot": []}
    for level, setting in levels.items():
        run_ngspice(loop_deck(header, netlist, level, setting, code), f"loop_{level}", workdir)
        t, columns = read_wrdata(workdir / f"loop_{level}.txt", ["outd", "ref_out", "ref_in"])
        figures = balance_figures(t, columns["outd"], columns["ref_out"], columns["ref_in"],
                                  loop_phases(setting["ratios"]), DEPTH_COMMON, DEPTH_SIGNAL)
        for key, values in figures.items():
            worst[key].extend(values)
        print(f"rejection_{level}_db = {figures['rejection'][0]:.3f}")
        for ratio, imbalance, settle in zip(setting["ratios"], figures["imbalance"], figures["settle"]):
            tag = f"{level}_r{round(ratio * 100):03d}"
            print(f"imbalance_{tag}_pct = {imbalance:.4f}")
            print(f"settle_{tag}_us = {settle * 1e6:.3f}")

    print(f"imbalance_pct = {max(worst['imbalance']):.4f}")
    print(f"rejection_db = {min(worst['rejection']):.3f}")
    print(f"settle_us = {max(worst['settle']) * 1e6:.3f}")
    print(f"overshoot_pct = {max(worst['overshoot']):.3f}")


if __name__ == "__main__":
    try:
        main(SWITCH_LEVELS if sys.argv[1:] == ["switch"] else LEVELS)
    except (MeasureError, RuntimeError, KeyError, OSError) as error:
        print(f"balance: {error}", file=sys.stderr)
        sys.exit(1)
