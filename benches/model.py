#!/usr/bin/env python3
"""Model testbench: block runs at the corner, the real-number model, and one transistor step."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.balance import DEPTH_COMMON, DEPTH_SIGNAL, SOLVER, loop_deck  # noqa: E402
from benches.channel import ROOT, print_cpu, run_ngspice, run_with_steps  # noqa: E402
from measure import model as fit  # noqa: E402
from measure.balance import FINAL_SPAN, SETTLE_BAND, reference_gain  # noqa: E402
from measure.ngspice import read_wrdata  # noqa: E402
from measure.waveform import MeasureError, settling  # noqa: E402

# The VGA's xrsp and xrsn, which the detector run copies
SENSE_OHMS = 422.0
SENSE_GEOMETRY = "w=4u l=6.5u"

# Light of the steps, as the balance bench's two levels. At the low level the
# Reference input carries 71.4 uA and the Signal input falls from r = 1 to
# r = 0.7; at the high level the Reference carries 153.8 uA in the high range
# and the Signal rises to r = 1.3. Both carry the bench's two tones. The
# loop starts balanced, so the step comes early.
IREF_UA = 50 / 0.7
START_US = 1.0
STEP_US = 4.0
LEVELS = {
    "low": {"iref_ua": IREF_UA, "range_hi": 0, "ratios": [0.7], "step_us": STEP_US,
            "preset": "{0.55*vdd}"},
    "high": {"iref_ua": 200 / 1.3, "range_hi": 1, "ratios": [1.3], "step_us": STEP_US,
             "preset": "{0.55*vdd}"},
}
LOOP_STEPS_NS = (2, 1.5)

# VGA law: control from 0 to vdd in 50 mV steps, small signal at 5 MHz
LAW_STEP_V = 0.05

# Detector and integrator run, all times in us
# Dark windows at codes 16, 8 and 24 and with the half step, each held and
# released. Then light with the integrator released throughout, as in the
# loop: both taps at one top, both 10 % higher, the Reference tap 2 % above
# and then 2 % below the Signal one, and dark again.
DETECTOR_LIGHT_UP = 0.1
DETECTOR_SKEW = 0.02
DARK_WINDOWS = [  # (code, half, hold from, release at, read until)
    (16, 0, 0.0, 0.2, 0.6),
    (8, 0, 0.6, 0.8, 1.2),
    (24, 0, 1.2, 1.4, 1.8),
    (16, 1, 1.8, 2.0, 2.4),
]
LIGHT_ON_US = 2.4
LIGHT_UP_US = 3.2
LIGHT_BACK_US = 3.8
SKEW_WINDOWS = [  # (Reference top over Signal top, from, read until)
    (1 + DETECTOR_SKEW, LIGHT_BACK_US, 4.5),
    (1 - DETECTOR_SKEW, 4.5, 5.2),
]
LIGHT_OFF_US = 5.2
DETECTOR_STOP_US = 5.5
HOLDS = [window[2:4] for window in DARK_WINDOWS] + [(LIGHT_ON_US, LIGHT_ON_US + 0.1)]
READ_SPAN_US = 0.3


BIAS_OUTPUTS = ["ib_tia_s", "ib_tia_r", "ib_vga_s", "ib_vga_r", "ib_sub", "ib_det", "ib_int", "ib_cmp"]


def bias(*used):
    """The bias block, with every output that the deck leaves unused loaded to vdd."""
    nodes = [name if name in used else f"spare_{name}" for name in BIAS_OUTPUTS]
    lines = ["iref 0 ibias 20u", f"xbias ibias vmid {' '.join(nodes)} vdd 0 bias"]
    lines += [f"r{node} {node} vdd 100k" for node in nodes if node.startswith("spare_")]
    return "\n".join(lines)


def skew_reads():
    """Release and end of each skew window as detector_figures takes them, in seconds.

    Means and slopes are read over the last READ_SPAN_US of each window, so
    from 0.4 us after each change of the Reference top.
    """
    return [((start + 0.1) * 1e-6, stop * 1e-6) for _, start, stop in SKEW_WINDOWS]


def tia_deck(header, netlist, range_hi):
    """TIA with its photodiode and the VGA input as load, pulses at the level's Reference current."""
    current_ma = (IREF_UA if not range_hi else 200 / 1.3) * 1e-3
    rng = "{vdd}" if range_hi else "0"
    return f"""* kernbalance model: TIA pulse response
{header}
.include {netlist}
.include benches/include/pulses.inc

vdd vdd 0 {{vdd}}
{bias("ib_tia_s")}
venv env 0 {current_ma:.6g}
xpd in env shape photodiode
vrng rng_src 0 {rng}
rrng rng_src rng 1k
xtia in out rng ib_tia_s vdd 0 tia
* VGA input coupling
xload out 0 cap_cmim w=81.65u l=81.65u
xwire out 0 cparasitic c=40f
{SOLVER}

.control
set num_threads=1
save in out
tran 0.1n 500n 300n
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata tia.txt v(in) v(out)
.endc
.end
"""


def vga_deck(header, netlist, vdd):
    """Gain of the VGA from its input to the tap against the control voltage."""
    controls = " ".join(f"{LAW_STEP_V * k:.3f}" for k in range(int(vdd / LAW_STEP_V + 1e-6) + 1))
    return f"""* kernbalance model: VGA gain against control
{header}
.include {netlist}

vdd vdd 0 {{vdd}}
ib ib 0 10u
vmid mid 0 {{0.55*vdd}}
rmid mid vref 10k
vc vcs 0 {{0.55*vdd}}
rvc vcs vc 10k
vin src 0 dc 1.2 ac 1
rin src in 50
* summing nodes at the subtractor's input level
vsp sp 0 {{0.52*vdd}}
vsn sn 0 {{0.52*vdd}}
ctap op 0 0.3p
xdut in vc vref op on sp sn ib vdd 0 vga

.control
set num_threads=1
op
let vmid_v = v(mid)
echo "law_vmid $&vmid_v"
foreach control {controls}
  alter vc dc = $control
  ac lin 1 5e6 5e6
  let gain = abs(v(op))
  echo "law_point $control $&gain"
end
.endc
.end
"""


# VGA offset run, all times in us
# The Signal VGA alone, driven with the TIA's pulses at the level's Signal
# current after its step. Their mean steps up by OFFSET_SPAN times the
# level's own step of mean, then down by twice that, as a light step does
# through the input coupling.
OFFSET_SPAN = 1.5
OFFSET_BASELINE = (0.2, 0.4)
OFFSET_WINDOWS = [(0.412, 0.9), (0.912, 1.4)]


def offset_deck(header, netlist, ohms, tau_ns, current_a, step_v):
    """VGA at vmid with the TIA's pulse train and a stepped mean, summing nodes held."""
    (up, _), (down, stop) = OFFSET_WINDOWS
    offsets = (f"0 0 {up:.3f}u 0 {up + 0.005:.3f}u {step_v:.6g} "
               f"{down:.3f}u {step_v:.6g} {down + 0.005:.3f}u {-step_v:.6g}")
    return f"""* kernbalance model: VGA top gain against input offset
{header}
.include {netlist}
.include benches/include/pulses.inc

vdd vdd 0 {{vdd}}
ib ib 0 10u
vmid mid 0 {{0.55*vdd}}
rmid mid vref 10k
rvc mid vc 10k

* TIA output: the train through its pole, plus the stepped mean
bpulse 0 pole i = v(shape) * {current_a * ohms:.6g}
rpole pole 0 1
cpole pole 0 {tau_ns * 1e-9:.6g}
voffset offset 0 pwl({offsets})
bin src 0 v = 1.2 + v(pole) + v(offset)
rin src in 50

vsp sp 0 {{0.52*vdd}}
vsn sn 0 {{0.52*vdd}}
ctap op 0 0.3p
ctapn on 0 0.3p
xdut in vc vref op on sp sn ib vdd 0 vga
{SOLVER}

.control
set num_threads=1
save v(in) v(op) v(sp) v(xdut.gn1)
tran 0.2n {stop:.3f}u
set wr_singlescale
set wr_vecnames
option numdgt=9
let drop = v(op) - v(sp)
wrdata offset.txt v(in) drop v(xdut.gn1)
.endc
.end
"""


def detector_deck(header, netlist, top_v, tau_ns, step_ns=0.5):
    """Detector pair and integrator, taps driven as the VGAs drive them at the low level.

    Each VGA output is a current source into its sense resistor and the real
    subtractor. Its current follows the laser train through the TIA's pole,
    with a drop of top_v above its mean across the nominal sense resistor.
    """
    def code_pwl(bit):
        points = []
        for code, half, start, _, stop in DARK_WINDOWS:
            on = half if bit == "half" else (code >> bit) & 1
            level = "{vdd}" if on else "0"
            points += [f"{start + 0.001:.3f}u {level}", f"{stop:.3f}u {level}"]
        return " ".join(points)

    hold = []
    for start, release in HOLDS:
        hold += [f"{start:.3f}u 0", f"{start + 0.002:.3f}u {{vdd}}"] if start > 0 else ["0 {vdd}"]
        hold += [f"{release:.3f}u {{vdd}}", f"{release + 0.002:.3f}u 0"]
    hold = " ".join(hold)

    def tops(skewed):
        # Steps land in the dark gap between two pulses.
        level = top_v
        points = [(0, 0), (LIGHT_ON_US, 0), (LIGHT_ON_US + 0.05, level)]
        changes = [(LIGHT_UP_US, top_v * (1 + DETECTOR_LIGHT_UP))]
        changes += [(start, top_v * (ratio if skewed else 1)) for ratio, start, _ in SKEW_WINDOWS]
        changes.append((LIGHT_OFF_US, 0))
        for time, value in changes:
            points += [(time + 0.012, level), (time + 0.017, value)]
            level = value
        return " ".join(f"{time:.3f}u {value:.6g}" for time, value in points)

    tau = tau_ns * 1e-9
    return f"""* kernbalance model: detector pair and integrator
{header}
.include {netlist}

* laser train from light on, mean 1, as in the channel benches
bshape shape 0 v = time < {LIGHT_ON_US}u ? 1 : (time - 5n - 25n * floor((time - 5n) / 25n) < 6n
+ ? 8.333333333 * sin(pi * (time - 5n - 25n * floor((time - 5n) / 25n)) / 6n) ^ 2 : 0)

vdd vdd 0 {{vdd}}
{bias("ib_sub", "ib_det", "ib_int")}

* through the TIA pole
rpole shape pulse 1k
cpole pulse 0 {tau * 1e-3:.6g}
* tops against time
vtop_s top_s 0 pwl({tops(False)})
vtop_r top_r 0 pwl({tops(True)})
* VGA outputs: current sources about their mean into the sense resistors
* and the subtractor's summing nodes, which are no virtual ground at the
* pulse harmonics
bis 0 tap_s i = v(top_s)*(v(pulse) - 1)/{fit.train_top(tau_ns) * SENSE_OHMS:.6g}
bisn 0 tapn_s i = -v(top_s)*(v(pulse) - 1)/{fit.train_top(tau_ns) * SENSE_OHMS:.6g}
bir 0 tap_r i = v(top_r)*(v(pulse) - 1)/{fit.train_top(tau_ns) * SENSE_OHMS:.6g}
birn 0 tapn_r i = -v(top_r)*(v(pulse) - 1)/{fit.train_top(tau_ns) * SENSE_OHMS:.6g}
xrs_s tap_s sum_p 0 rppd {SENSE_GEOMETRY} b=0 m=1
xrsn_s tapn_s sum_n 0 rppd {SENSE_GEOMETRY} b=0 m=1
xrs_r tap_r sum_n 0 rppd {SENSE_GEOMETRY} b=0 m=1
xrsn_r tapn_r sum_p 0 rppd {SENSE_GEOMETRY} b=0 m=1
xw_tap_s tap_s 0 cparasitic c=30f
xw_tapn_s tapn_s 0 cparasitic c=20f
xw_tap_r tap_r 0 cparasitic c=30f
xw_tapn_r tapn_r 0 cparasitic c=20f
xw_sum_p sum_p 0 cparasitic c=40f
xw_sum_n sum_n 0 cparasitic c=40f
xsub sum_p sum_n out_p out_n ib_sub vdd 0 subtractor
cl_p out_p 0 1p
cl_n out_n 0 1p

* code, half step and hold
vd4 dac4 0 pwl({code_pwl(4)})
vd3 dac3 0 pwl({code_pwl(3)})
vd2 dac2 0 pwl({code_pwl(2)})
vd1 dac1 0 pwl({code_pwl(1)})
vd0 dac0 0 pwl({code_pwl(0)})
vhalf half 0 pwl({code_pwl("half")})
vhold hold 0 pwl({hold})
vrst rst 0 {{vdd}}
vtrim trim 0 0
vgain gain_set 0 {{0.55*vdd}}

xdet tap_s tap_r tapn_s tapn_r det_s det_r dac4 dac3 dac2 dac1 dac0 half ib_det vdd 0 detpair
xint det_s det_r vint vint vn vctl gain_set vmid rst hold trim ib_int vdd 0 agcint
* the channel's loads on the AGC nets
xw_det_s det_s 0 cparasitic c=20f
xw_det_r det_r 0 cparasitic c=20f
xw_vint vint 0 cparasitic c=20f
xload_vctl vctl 0 cap_cmim w=8u l=8u
* Default solver: with KLU, source stepping failed on this deck's operating
* point at ss_cold and ngspice fell back on a transient one.

.control
set num_threads=1
save v(tap_s) v(tap_r) v(sum_p) v(sum_n) v(det_s) v(det_r) v(vint)
tran {step_ns}n {DETECTOR_STOP_US}u
set wr_singlescale
set wr_vecnames
option numdgt=9
let drop_s = v(tap_s) - v(sum_p)
let drop_r = v(tap_r) - v(sum_n)
wrdata detector.txt drop_s drop_r v(det_s) v(det_r) v(vint)
.endc
.end
"""


# Comparator: the input sampled, then raised in steps, one strobe a step
COMPARATOR_LEVELS_MV = [2 * k - 40 for k in range(41)]
COMPARATOR_SAMPLE_US = 0.5
COMPARATOR_STEP_US = 0.12


def comparator_deck(header, netlist):
    """Latched comparator alone, its input stepped from 40 mV below its sample to 40 mV above."""
    points = ["0 0"]
    strobes = ["0 0"]
    reads = []
    for k, level in enumerate(COMPARATOR_LEVELS_MV):
        start = COMPARATOR_SAMPLE_US + k * COMPARATOR_STEP_US
        points += [f"{start:.4f}u {points[-1].split()[1]}", f"{start + 0.002:.4f}u {level * 1e-3:.6g}"]
        strobes += [f"{start + 0.05:.4f}u 0", f"{start + 0.051:.4f}u {{vdd}}",
                    f"{start + 0.09:.4f}u {{vdd}}", f"{start + 0.091:.4f}u 0"]
        reads.append(start + 0.11)
    stop = reads[-1] + 0.01
    echoes = "\n".join(f"meas tran dec{k} find v(dec) at={read:.4f}u\n"
                        f"echo \"comparator_point {level} $&dec{k}\""
                        for k, (level, read) in enumerate(zip(COMPARATOR_LEVELS_MV, reads)))
    return f"""* kernbalance model: comparator threshold
{header}
.include {netlist}

vdd vdd 0 {{vdd}}
{bias("ib_cmp")}

* input at vmid plus the steps, through the integrator's output resistance
vstep step 0 pwl({" ".join(points)})
bin vin_src 0 v = v(vmid) + v(step)
rin vin_src vin 100
vsmp smp 0 pwl(0 {{vdd}} {COMPARATOR_SAMPLE_US - 0.05:.3f}u {{vdd}} {COMPARATOR_SAMPLE_US - 0.049:.3f}u 0)
vstb stb 0 pwl({" ".join(strobes)})
xcmp vin smp stb dec ib_cmp vdd 0 latchcomp
cdec dec 0 10f
{SOLVER}

.control
set num_threads=1
save v(dec) v(vin)
tran 0.5n {stop:.4f}u
{echoes}
.endc
.end
"""


# Line of pixels for the tracking record: each pixel's ratio drawn
# uniformly from 0.7 to 1.3 with a fixed seed, at the low level
PIXELS = 100
PIXEL_US = 5.0
PIXEL_SPREAD = 0.3
PIXEL_SEED = 7

# model parameters that no block run sets
RAIL_MARGIN_V = 0.1   # integrator output swing to either rail


def compile_model(workdir, parameters):
    """The model and its step testbench, built with the block figures as parameters."""
    options = []
    for name, value in parameters.items():
        text = f'"{value}"' if isinstance(value, str) else f"{value:.9g}"
        options.append(f"-Pmodel_tb.{name}={text}")
    sources = [str(ROOT / name) for name in ("model/kernbalance.sv", "rtl/trim_sar.sv",
                                                  "benches/model_tb.sv")]
    result = subprocess.run(["iverilog", "-g2012", *options, "-o", "model_tb.vvp", *sources],
                            cwd=workdir, capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(f"the model did not compile: {result.stderr.strip()}")


def run_model(workdir):
    result = subprocess.run(["vvp", "-n", "model_tb.vvp"], cwd=workdir,
                            capture_output=True, text=True)
    (Path(workdir) / "model_tb.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "$finish called" not in result.stdout:
        raise RuntimeError("the model run failed; see model_tb.log")
    found = dict(re.findall(r"(?m)^(trim_code|trim_error) = (\d+)$", result.stdout))
    if set(found) != {"trim_code", "trim_error"}:
        raise RuntimeError("the model run printed no trim result")
    return int(found["trim_code"]), int(found["trim_error"])


def step_settle(path):
    """Settling time (us) of the Reference gain after the step, as the balance bench reads it."""
    t, columns = read_wrdata(path, ["ref_out", "ref_in"])
    t_step = START_US * 1e-6
    t_end = (START_US + STEP_US) * 1e-6
    centres, gain = reference_gain(t, columns["ref_out"], columns["ref_in"], 0.0, t_end)
    settle, _, _ = settling(centres, gain, t_step, t_end, SETTLE_BAND, FINAL_SPAN)
    return settle * 1e6


def block_parameters(header, netlist, workdir, vdd, levels):
    """Run every block at the corner and return the model's parameters at each level.

    The detector pair and the integrator run at each level's pulse top, so
    the detectors' swing gain and knee are read where the loop works.
    """
    # TIA, both ranges
    tia = {}
    for range_hi in (0, 1):
        run_ngspice(tia_deck(header, netlist, range_hi), f"tia_{range_hi}", workdir)
        t, columns = read_wrdata(workdir / "tia.txt", ["v(in)", "v(out)"])
        current = (IREF_UA if not range_hi else 200 / 1.3) * 1e-6
        tia[range_hi] = fit.tia_figures(t, columns["v(in)"], columns["v(out)"], current,
                                        400e-9, 500e-9)
    ohms, tau_low = tia[0]
    tau_high = tia[1][1]
    print(f"tia_ohms = {ohms:.2f}")
    print(f"tia_tau_low_ns = {tau_low:.3f}")
    print(f"tia_tau_high_ns = {tau_high:.3f}")

    # VGA law
    log = run_ngspice(vga_deck(header, netlist, vdd), "vga", workdir)
    control, gain, vmid = fit.law_points(log)
    (workdir / "vga_law.txt").write_text("".join(f"{c:.4f} {g:.6f}\n" for c, g in zip(control, gain)))
    gain_mid = float(np.interp(vmid, control, gain))
    print(f"vga_gain_vmid = {gain_mid:.4f}")

    # VGA top gain against input offset, at each level's Signal current after its step
    offsets = {}
    for level, setting in levels.items():
        tau = tau_high if setting["range_hi"] else tau_low
        current = setting["iref_ua"] * 1e-6 * setting["ratios"][0]
        step_v = OFFSET_SPAN * abs(1 - setting["ratios"][0]) * setting["iref_ua"] * 1e-6 * ohms
        run_ngspice(offset_deck(header, netlist, ohms, tau, current, step_v), f"offset_{level}",
                    workdir)
        t, columns = read_wrdata(workdir / "offset.txt", ["v(in)", "drop", "v(xdut.gn1)"])
        offsets[level] = fit.offset_compression(
            t, columns["v(in)"], columns["drop"], columns["v(xdut.gn1)"],
            tuple(x * 1e-6 for x in OFFSET_BASELINE),
            [(start * 1e-6, stop * 1e-6) for start, stop in OFFSET_WINDOWS], step_v)
        suffix = "" if level == "low" else f"_{level}"
        print(f"vga_offset_gain{suffix}_per_v = {offsets[level][0]:.5g}")
        print(f"vga_offset_gain{suffix}_per_v2 = {offsets[level][1]:.5g}")
        print(f"vga_coupling{suffix}_ns = {offsets[level][2]:.1f}")

    # detector pair and integrator at each level's top
    detectors = {}
    for level, setting in levels.items():
        tau = tau_high if setting["range_hi"] else tau_low
        top_v = gain_mid * ohms * setting["iref_ua"] * 1e-6 * fit.train_top(tau)
        run_ngspice(detector_deck(header, netlist, top_v, tau), f"detector_{level}", workdir)
        t, columns = read_wrdata(workdir / "detector.txt",
                                 ["drop_s", "drop_r", "v(det_s)", "v(det_r)", "v(vint)"])
        columns = {"ts": columns["drop_s"], "tr": columns["drop_r"], "det_s": columns["v(det_s)"],
                   "det_r": columns["v(det_r)"], "vint": columns["v(vint)"]}
        detectors[level] = fit.detector_figures(
            t, columns, [(c, h, r * 1e-6, s * 1e-6) for c, h, _, r, s in DARK_WINDOWS],
            (LIGHT_ON_US * 1e-6, LIGHT_UP_US * 1e-6, LIGHT_BACK_US * 1e-6, LIGHT_OFF_US * 1e-6),
            skew_reads(), READ_SPAN_US * 1e-6)
        suffix = "" if level == "low" else f"_{level}"
        for name, value in detectors[level].items():
            print(f"{name}{suffix} = {value:.6g}")

    # comparator
    log = run_ngspice(comparator_deck(header, netlist), "comparator", workdir)
    points = re.findall(r"(?m)^comparator_point (\S+) (\S+)$", log)
    if len(points) != len(COMPARATOR_LEVELS_MV):
        raise RuntimeError("the comparator run printed no decisions")
    threshold = fit.comparator_threshold([float(level) * 1e-3 for level, _ in points],
                                         [int(float(dec) > vdd / 2) for _, dec in points])
    print(f"comparator_offset_mv = {threshold * 1e3:.3f}")

    common = {
        "TiaOhms": ohms, "TiaTauLowNs": tau_low, "TiaTauHighNs": tau_high,
        "VgaLawFile": "vga_law.txt",
        "RailLowV": RAIL_MARGIN_V, "RailHighV": vdd - RAIL_MARGIN_V,
        "ComparatorOffsetV": threshold, "VmidV": vmid, "GainSetV": vmid, "PresetV": vmid,
        "ReferenceA": IREF_UA * 1e-6}
    return {level: dict(common, **{
        "DarkSignalV": detector["dark_signal_v"], "DarkReferenceV": detector["dark_reference_v"],
        "SwingGain": detector["swing_gain"], "KneeV": detector["knee_v"],
        "AttackNs": detector["attack_ns"], "DecayVPerUs": detector["decay_v_per_us"],
        "IntegratorTauNs": detector["integrator_tau_ns"],
        "IntegratorOffsetV": detector["integrator_offset_v"],
        "DacStepV": detector["dac_step_v"], "DacHalfV": detector["dac_half_v"],
        "SummingShare": detector["summing_share"], "OffsetGain1": offsets[level][0],
        "OffsetGain2": offsets[level][1], "CouplingNs": offsets[level][2]})
        for level, detector in detectors.items()}


def step(header, netlist, workdir, parameters, transistors=True):
    """The model's steps, and the transistors' at the same corner unless told not to.

    The model alone runs the low level's step, which its own row judges. With
    the transistors, both levels' steps run on both. settle_error_pct is the
    low level's agreement, and settle_error_worst_pct the worse of the two:
    after the high level's step the transistors slow down while the Signal
    VGA recovers from the offset its coupling holds, which the model takes
    only in part (design notes, "Model too fast after the high-level step").
    """
    errors = {}
    for level, setting in LEVELS.items() if transistors else [("low", LEVELS["low"])]:
        compile_model(workdir, dict(parameters[level], Ratio=setting["ratios"][0], StartUs=START_US,
                                    StepUs=STEP_US, RangeHigh=setting["range_hi"],
                                    ReferenceA=setting["iref_ua"] * 1e-6,
                                    DepthCommon=DEPTH_COMMON, DepthSignal=DEPTH_SIGNAL,
                                    WaveFile=f"model_{level}.txt"))
        code, error = run_model(workdir)
        print(f"trim_code = {code}")
        print(f"trim_error = {error}")
        model_settle = step_settle(workdir / f"model_{level}.txt")
        print(f"settle_{level}_us = {model_settle:.3f}")
        if level == "low":
            print(f"settle_us = {model_settle:.3f}")
        if not transistors:
            return

        # transistors: the same step with the model's code
        run_with_steps(lambda step: loop_deck(header, netlist, level, setting, code, step, START_US),
                       LOOP_STEPS_NS, f"loop_{level}", workdir)
        transistor_settle = step_settle(workdir / f"loop_{level}.txt")
        errors[level] = fit.settle_error_pct(model_settle, transistor_settle)
        print(f"transistor_settle_{level}_us = {transistor_settle:.3f}")
        print(f"settle_error_{level}_pct = {errors[level]:.2f}")
    print(f"settle_error_pct = {errors['low']:.2f}")
    print(f"settle_error_worst_pct = {max(errors.values()):.2f}")


def tracking(workdir, parameters):
    """The model over a line of pixels whose ratio jumps within 0.7 to 1.3."""
    ratios = np.random.default_rng(PIXEL_SEED).uniform(1 - PIXEL_SPREAD, 1 + PIXEL_SPREAD, PIXELS)
    (workdir / "pixels.txt").write_text("".join(f"{ratio:.6f}\n" for ratio in ratios))
    compile_model(workdir, dict(parameters, Tracking=1, Pixels=PIXELS, PixelUs=PIXEL_US,
                                PixelFile="pixels.txt", WaveFile="tracking.txt"))
    code, error = run_model(workdir)
    print(f"trim_code = {code}")
    print(f"trim_error = {error}")
    record = fit.tracking_record(workdir / "tracking.txt", ratios)
    print(f"pixel_us = {PIXEL_US}")
    print(f"worst_imbalance_pct = {np.max(np.abs(record['imbalance_pct'])):.4f}")
    print(f"mean_imbalance_pct = {np.mean(np.abs(record['imbalance_pct'])):.4f}")


def main(run):
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = os.environ["SIGNOFF_NETLIST"]
    workdir = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    levels = LEVELS if run == "step" else {"low": LEVELS["low"]}
    parameters = block_parameters(header, netlist, workdir, vdd, levels)
    if run in ("step", "alone"):
        step(header, netlist, workdir, parameters, transistors=(run == "step"))
    elif run == "tracking":
        tracking(workdir, parameters["low"])
    else:
        raise KeyError(f"no model run named {run}")


if __name__ == "__main__":
    try:
        main(sys.argv[1] if len(sys.argv) > 1 else "step")
    except (MeasureError, RuntimeError, KeyError, OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
    finally:
        print_cpu()
