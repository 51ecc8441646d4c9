#!/usr/bin/env python3
"""Balance testbench: trim at 27 C, then the AGC loop at the corner, low and high level."""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.channel import channel, fixed_inputs, print_cpu, run_ngspice, run_with_steps  # noqa: E402
from measure.balance import balance_figures, unsettled  # noqa: E402
from measure.ngspice import read_wrdata  # noqa: E402
from measure.waveform import MeasureError  # noqa: E402

# The loop follows the Signal tone a little, and that gain ripple mixes with
# the common tone into the 1 MHz bin as half the Signal depth times the loop
# gain at 2 MHz. A shallow Signal tone keeps this reading error near 0.1 %.
DEPTH_COMMON = 0.1
DEPTH_SIGNAL = 0.01
HOLD_US = 0.3
START_WINDOW_US = (0.5, 4.5)
TRIM_STOP_US = 50.0

# Largest time steps of the trim and loop decks, tried in turn. At ff_cold
# sample 1 the trim stopped with its time step too small at 45 ns and passed
# at 40 ns; the logic's bridge edges make such stalls depend on where the
# steps fall.
TRIM_STEPS_NS = (45, 40, 35)
LOOP_STEPS_NS = (2, 1.5)

# Reference current, range and the ratio steps of each level. At the low
# level the weakest input (Signal at r = 0.7) carries 50 uA; at the high level
# the strongest (Signal at r = 1.3) carries 200 uA and the weakest still
# exceeds 100 uA. Each step lasts step_us, and the tones are read from the
# last 4 us of it.
SEQUENCES = {
    # One step a level, the slow direction at the low level. Each step holds
    # its slowest settling at any corner and sample, plus the 4 us tone
    # window, plus margin: at ss_hot the high level settles in up to 4.5 us
    # and still moves about 0.7 % over its sixth microsecond, because the
    # Signal VGA's input coupling holds the step's mean for microseconds.
    "ci": {
        "low": {"iref_ua": 50 / 0.7, "range_hi": 0, "ratios": [0.7], "step_us": 7.5},
        "high": {"iref_ua": 200 / 1.3, "range_hi": 1, "ratios": [1.3], "step_us": 10.0},
    },
    # both ratios at both levels, each read 5 us after its step
    "full": {
        "low": {"iref_ua": 50 / 0.7, "range_hi": 0, "ratios": [1.3, 1.0, 0.7], "step_us": 9.0},
        "high": {"iref_ua": 200 / 1.3, "range_hi": 1, "ratios": [0.7, 1.0, 1.3], "step_us": 9.0},
    },
    # the range switch point: the weaker input at 100 uA still in the low range
    "switch": {
        "switch_r070": {"iref_ua": 100 / 0.7, "range_hi": 0, "ratios": [0.7], "step_us": 6.5},
        "switch_r130": {"iref_ua": 100, "range_hi": 0, "ratios": [1.3], "step_us": 6.5},
    },
    # light at r = 0.7 while the integrator sits at either rail, as after a
    # dark interval; each run lasts step_us from the release
    "rail": {
        "rail_low": {"iref_ua": 50 / 0.7, "range_hi": 0, "ratios": [0.7], "step_us": 12.0,
                     "rail": "0.1"},
        "rail_high": {"iref_ua": 50 / 0.7, "range_hi": 0, "ratios": [0.7], "step_us": 12.0,
                      "rail": "{vdd-0.1}"},
    },
}
WINDOW_US = 4.0

# KLU runs the channel's transients about 12 % faster than the default
# solver. The noise deck keeps the default, because KLU breaks .noise.
SOLVER = ".option klu"

# The dark detector offset at the operating point, in the trim deck's netlist
# and in each loop run. One device drawn differently moves it by millivolts.
DRAW_TOLERANCE_MV = 0.05


def trim_netlist(header, netlist):
    """Bias and AGC blocks in the dark, with the taps at the VGA output level.

    In the dark, with the Reference VGA held at vmid, the VGA outputs are DC
    levels, and the detectors' high-pass inputs take nothing from them but
    that level. The trim therefore runs on the bias and the AGC blocks alone,
    which saves most of the run time of the whole channel. Both blocks are
    expanded first here and in the channel, so they get the same mismatch
    draws in the trim and in the loop.
    """
    return f"""{header}
.include {netlist}
.include circuits/kernbalance.spice
.include circuits/trim_logic.spice
.include benches/include/supplies.inc

xbias ibias vmid ib_tia_s ib_tia_r ib_vga_s ib_vga_r ib_sub ib_det ib_int ib_cmp vdd 0 bias
xtaps tap_s tap_r tapn_s tapn_r vctl gain_set vmid agc_hold range_hi h_rng
+ clk rst_n trim_start code_in4 code_in3 code_in2 code_in1 code_in0 code_load
+ trim_done trim_error trim_code4 trim_code3 trim_code2 trim_code1 trim_code0
+ ib_det ib_int ib_cmp vdd vdd_logic 0 agc

* unused bias outputs and the loads the channel puts on the AGC outputs
rspare1 ib_tia_s vdd 100k
rspare2 ib_tia_r vdd 100k
rspare3 ib_vga_s vdd 100k
rspare4 ib_vga_r vdd 100k
rspare5 ib_sub vdd 100k
xload_vctl vctl 0 cap_cmim w=8u l=8u
xload_rng h_rng 0 cparasitic c=120f

* taps at the VGA output level behind the sense resistors
vtap tap 0 {{0.5*vdd}}
xrs_s tap tap_s 0 rppd w=4u l=6.5u b=0 m=1
xrs_r tap tap_r 0 rppd w=4u l=6.5u b=0 m=1
xrsn_s tap tapn_s 0 rppd w=4u l=6.5u b=0 m=1
xrsn_r tap tapn_r 0 rppd w=4u l=6.5u b=0 m=1

* controls
rgain gain_src gain_set 10k
vgain gain_src 0 {{0.55*vdd}}
vrst rst_src 0 pwl(0 0 100n 0 100.2n {{vdd_logic}})
rrst rst_src rst_n 500
"""


def trim_deck(header, netlist, step_ns=TRIM_STEPS_NS[0]):
    """Trim at 27 C in the dark."""
    header = re.sub(r"(?m)^\.temp .*$", ".temp 27", header)
    deck = "* kernbalance balance: trim at 27 C\n" + trim_netlist(header, netlist)
    deck += """bclk clk_src 0 v = {vdd_logic} * 0.5 * (1 + tanh(30 * sin(2 * pi * 10meg * time)))
rclk clk_src clk 500
"""
    start = "0 0 500n 0 500.2n {vdd_logic} 700n {vdd_logic} 700.2n 0"
    deck += fixed_inputs(trim_start=f"pwl({start})")
    names = ["trim_done", "trim_error"] + [f"trim_code{b}" for b in range(5)]
    vectors = " ".join(f"v({n})" for n in names)
    deck += f"""
{SOLVER}
.control
set num_threads=1
save {vectors}
tran {step_ns}n {TRIM_STOP_US}u
set wr_singlescale
set wr_vecnames
wrdata trim.txt {vectors}
.endc
.end
"""
    return deck


def draws_deck(header, netlist):
    """The trim deck's netlist at the corner temperature, operating point only.

    The operating point is taken in hold with the logic in reset, as at the
    start of each loop run, so the dark detector offset here and there differ
    only if the mismatch draws differ.
    """
    deck = "* kernbalance balance: mismatch draws of the trim deck\n" + trim_netlist(header, netlist)
    deck += "rclk clk_src clk 500\nvclk clk_src 0 0\n"
    deck += fixed_inputs(agc_hold="{vdd_logic}")
    deck += """
.control
set num_threads=1
op
let offset_mv = 1e3 * (v(xtaps.det_r) - v(xtaps.det_s))
echo "draw_offset_mv = $&offset_mv"
.endc
.end
"""
    return deck


def ratio_pwl(ratios, step_us, start_us=START_WINDOW_US[1]):
    points = ["0 1"]
    level = 1.0
    for k, ratio in enumerate(ratios):
        t_step = start_us + k * step_us
        # steps land in the dark gap between two pulses
        t_edge = t_step + 0.012
        points.append(f"{t_edge:.3f}u {level}")
        points.append(f"{t_edge + 0.005:.3f}u {ratio}")
        level = ratio
    return " ".join(points)


# A rail run reads the Reference gain from this time on: the settling figure
# needs 1 us before its step and the gain average another 1 us. A recovery
# faster than this reads as this.
RAIL_READ_US = 2.0


def rail_phases(step_us):
    t_end = step_us * 1e-6
    return [{"kind": "step", "t_step": RAIL_READ_US * 1e-6, "t_end": t_end,
             "window": (t_end - WINDOW_US * 1e-6, t_end)}]


def loop_phases(ratios, step_us):
    phases = [{"kind": "start", "window": (START_WINDOW_US[0] * 1e-6, START_WINDOW_US[1] * 1e-6)}]
    for k, _ in enumerate(ratios):
        t_step = (START_WINDOW_US[1] + k * step_us) * 1e-6
        t_end = t_step + step_us * 1e-6
        phases.append({"kind": "step", "t_step": t_step, "t_end": t_end,
                       "window": (t_end - WINDOW_US * 1e-6, t_end)})
    return phases


def loop_deck(header, netlist, level, setting, code, step_ns=LOOP_STEPS_NS[0],
              start_us=START_WINDOW_US[1]):
    rail = setting.get("rail")
    if rail:
        stop_us = setting["step_us"]
        ratio = f"dc {setting['ratios'][0]}"
    else:
        stop_us = start_us + setting["step_us"] * len(setting["ratios"])
        ratio = f"pwl({ratio_pwl(setting['ratios'], setting['step_us'], start_us)})"
    iref = setting["iref_ua"] * 1e-3
    deck = f"* kernbalance balance: AGC loop, {level} level\n" + channel(header, netlist)
    deck += "\n.include benches/include/pulses.inc\n"
    deck += f"""
* envelopes in mA: common 1 MHz on both, 2 MHz on Signal alone
vratio ratio 0 {ratio}
benv_r env_r 0 v = {iref:.6g} * (1 + {DEPTH_COMMON} * sin(2 * pi * 1e6 * time))
benv_s env_s 0 v = {iref:.6g} * v(ratio) * (1 + {DEPTH_COMMON} * sin(2 * pi * 1e6 * time)
+ + {DEPTH_SIGNAL} * sin(2 * pi * 2e6 * time))
"""
    high = "{vdd_logic}"
    deck += "vgain gain_src 0 {0.55*vdd}\n"
    # The clock runs only while the stored code loads, then stops low, which
    # spares the loop run its edges.
    edges = " ".join(f"{50 + 100 * k}n 0 {50.2 + 100 * k}n {high} {100 + 100 * k}n {high} "
                     f"{100.2 + 100 * k}n 0" for k in range(4))
    deck += f"vclk clk_src 0 pwl(0 0 {edges})\n"
    levels = {"agc_hold": f"pwl(0 {high} {HOLD_US}u {high} {HOLD_US + 0.0002}u 0)",
              "code_load": f"pwl(0 0 120n 0 120.2n {high} 280n {high} 280.2n 0)"}
    start = rail or setting.get("preset")
    if start:
        # Hold would reset the integrator, so such a run starts without it,
        # from the level that the initial condition holds at the operating point.
        del levels["agc_hold"]
        deck += f".ic v(xdut.xagc.vint)={start}\n"
    if setting["range_hi"]:
        levels["range_hi"] = high
    for bit in range(5):
        if (code >> bit) & 1:
            levels[f"code_in{bit}"] = high
    deck += fixed_inputs(**levels)
    deck += f"""
{SOLVER}
.control
set num_threads=1
save v(out_p) v(out_n) v(xdut.op_r) v(xdut.sum_n) v(xdut.tia_r) v(xdut.xagc.det_r) v(xdut.xagc.det_s)
tran {step_ns}n {stop_us}u
let outd = v(out_p) - v(out_n)
* The summing nodes are no virtual ground at 40 MHz, so the Reference
* VGA's own output is read across its sense resistor.
let ref_out = v(xdut.op_r) - v(xdut.sum_n)
let ref_in = v(xdut.tia_r)
let dark_offset = v(xdut.xagc.det_r) - v(xdut.xagc.det_s)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata loop_{level}.txt outd ref_out ref_in dark_offset
.endc
.end
"""
    return deck


def main(levels):
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = os.environ["SIGNOFF_NETLIST"]
    workdir = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd_logic = float(os.environ.get("SIGNOFF_VDD_LOGIC", "1.2"))

    draws_log = run_ngspice(draws_deck(header, netlist), "draws", workdir)
    match = re.search(r"(?m)^draw_offset_mv = (\S+)", draws_log)
    if not match:
        raise RuntimeError("the draws deck printed no offset")
    draw_trim = float(match.group(1))
    print(f"draw_offset_trim_mv = {draw_trim:.4f}")

    step_ns = run_with_steps(lambda step: trim_deck(header, netlist, step), TRIM_STEPS_NS,
                             "trim", workdir)
    print(f"trim_step_ns = {step_ns}")
    _, trim = read_wrdata(workdir / "trim.txt",
                          ["v(trim_done)", "v(trim_error)"] + [f"v(trim_code{b})" for b in range(5)])
    bits = {name: value[-1] > vdd_logic / 2 for name, value in trim.items()}
    if not bits["v(trim_done)"]:
        raise RuntimeError("trim did not finish")
    code = sum(1 << b for b in range(5) if bits[f"v(trim_code{b})"])
    print(f"trim_code = {code}")
    print(f"trim_error = {int(bits['v(trim_error)'])}")

    worst = {"imbalance": [], "rejection": [], "settle": [], "overshoot": [], "drift": [],
             "window_lead": []}
    problems = []
    for level, setting in levels.items():
        run_with_steps(lambda step: loop_deck(header, netlist, level, setting, code, step),
                       LOOP_STEPS_NS, f"loop_{level}", workdir)
        t, columns = read_wrdata(workdir / f"loop_{level}.txt",
                                 ["outd", "ref_out", "ref_in", "dark_offset"])
        if setting.get("rail"):
            # A rail run starts lit and off balance, so its first point holds
            # no dark offset to compare; its netlist is the CI runs' own.
            phases = rail_phases(setting["step_us"])
        else:
            draw_loop = 1e3 * columns["dark_offset"][0]
            print(f"draw_offset_{level}_mv = {draw_loop:.4f}")
            if abs(draw_loop - draw_trim) > DRAW_TOLERANCE_MV:
                raise RuntimeError(f"the {level} loop run holds other mismatch draws than the trim "
                                   f"(dark offset {draw_loop:.4f} against {draw_trim:.4f} mV)")
            phases = loop_phases(setting["ratios"], setting["step_us"])
        figures = balance_figures(t, columns["outd"], columns["ref_out"], columns["ref_in"],
                                  phases, DEPTH_COMMON, DEPTH_SIGNAL)
        for key, values in figures.items():
            worst[key].extend(values)
        problems += [f"{level} level, {problem}" for problem in unsettled(figures)]
        if setting.get("rail"):
            print(f"imbalance_{level}_pct = {figures['imbalance'][0]:.4f}")
            print(f"recovery_{level}_us = {RAIL_READ_US + figures['settle'][0] * 1e6:.3f}")
            print(f"drift_{level}_pct = {figures['drift'][0]:.4f}")
            continue
        print(f"rejection_{level}_db = {figures['rejection'][0]:.3f}")
        for ratio, imbalance, settle, drift, lead in zip(setting["ratios"], figures["imbalance"],
                                                         figures["settle"], figures["drift"],
                                                         figures["window_lead"]):
            tag = f"{level}_r{round(ratio * 100):03d}"
            print(f"imbalance_{tag}_pct = {imbalance:.4f}")
            print(f"settle_{tag}_us = {settle * 1e6:.3f}")
            print(f"drift_{tag}_pct = {drift:.4f}")
            print(f"window_lead_{tag}_us = {lead * 1e6:.3f}")

    print(f"imbalance_pct = {max(worst['imbalance']):.4f}")
    if worst["rejection"]:
        print(f"rejection_db = {min(worst['rejection']):.3f}")
        print(f"settle_us = {max(worst['settle']) * 1e6:.3f}")
        print(f"overshoot_pct = {max(worst['overshoot']):.3f}")
    print(f"drift_pct = {max(worst['drift']):.4f}")
    print(f"window_lead_us = {min(worst['window_lead']) * 1e6:.3f}")
    if problems:
        raise MeasureError("; ".join(problems))


if __name__ == "__main__":
    try:
        main(SEQUENCES[sys.argv[1] if len(sys.argv) > 1 else "ci"])
    except (MeasureError, RuntimeError, KeyError, OSError) as error:
        print(f"balance: {error}", file=sys.stderr)
        sys.exit(1)
    finally:
        print_cpu()
