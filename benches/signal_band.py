#!/usr/bin/env python3
"""Signal-band testbench: Signal-only tones with the AGC loop running, against hold at its gain."""

import os
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.balance import LOOP_STEPS_NS, SOLVER  # noqa: E402
from benches.channel import channel, fixed_inputs, print_cpu, run_with_steps  # noqa: E402
from measure.ngspice import read_wrdata  # noqa: E402
from measure.signal_band import (TONES_HZ, band_figures, first_order_loss_pct, follow_tau, tone_fit,  # noqa: E402
                                 tone_name)
from measure.waveform import MeasureError  # noqa: E402

# Low level at r = 1, where the loop is fastest. The trim logic stays in
# reset, so the DAC sits at its mid code (16).
INPUT_UA = 50
DEPTH = 0.01
HOLD_US = 0.3
START_GAIN = "{0.55*vdd}"

# Both runs read the same window, 2 us long, which holds whole cycles of
# every tone. The channel keeps drifting for microseconds after the pulses
# start, so the held run cannot read an earlier window than the running one
# (at ff_cold its 0.5 MHz tone reads 1.4 % higher from 0.5 us than from 3 us).
WINDOW_US = (3.0, 5.0)

# The loop follows that drift too. At ss_hot its control still creeps with
# about 1.2 us, by 6 to 7 mV over the window, even when the run starts at
# the settled level. 10 mV is about 0.3 % of the Reference gain, while a loop
# still slewing from its start moves by tens of millivolts.
DRIFT_MV = 10.0


def tone_envelope(iref_ma):
    tones = " + ".join(f"sin(2 * pi * {f:g} * time)" for f in TONES_HZ)
    return f"{iref_ma:.6g} * (1 + {DEPTH} * ({tones}))"


def band_deck(header, netlist, name, hold, gain_set, stop_us, step_ns):
    iref_ma = INPUT_UA * 1e-3
    deck = f"* kernbalance signal band: {name}\n" + channel(header, netlist)
    deck += "\n.include benches/include/pulses.inc\n"
    deck += f"""
* envelopes in mA, the tones on Signal alone
benv_r env_r 0 v = {iref_ma:.6g}
benv_s env_s 0 v = {tone_envelope(iref_ma)}
vgain gain_src 0 {gain_set}
vclk clk_src 0 0

* A source with two corners in every laser period puts a breakpoint there,
* which restarts the time step at the same place in each period. The
* solver's error then repeats with the pulses and scales every tone alike,
* where a free-running grid spreads it over the band as noise of about 1 %.
vsync sync 0 pwl(0 0 12.5n 1 25n 0) r=0
rsync sync 0 1k
"""
    deck += fixed_inputs(agc_hold=hold)
    deck += f"""
{SOLVER}
.control
set num_threads=1
save v(out_p) v(out_n) v(xdut.vctl)
tran {step_ns}n {stop_us}u
let outd = v(out_p) - v(out_n)
let control = v(xdut.vctl)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata {name}.txt outd control
.endc
.end
"""
    return deck


def child_cpu_s():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run(header, netlist, workdir, name, hold, gain_set):
    stop_us = WINDOW_US[1]
    before = child_cpu_s()
    run_with_steps(lambda step: band_deck(header, netlist, name, hold, gain_set, stop_us, step),
                   LOOP_STEPS_NS, name, workdir)
    print(f"cpu_{name}_s = {child_cpu_s() - before:.1f}")
    t, columns = read_wrdata(workdir / f"{name}.txt", ["outd", "control"])
    window = (WINDOW_US[0] * 1e-6, WINDOW_US[1] * 1e-6)
    out = tone_fit(t, columns["outd"], TONES_HZ, *window)
    control = tone_fit(t, columns["control"], TONES_HZ, *window, smooth=True)
    return out, control


def main():
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = os.environ["SIGNOFF_NETLIST"]
    workdir = Path(os.environ.get("SIGNOFF_DIR", "."))

    # loop running, released from hold
    high = "{vdd_logic}"
    release = f"pwl(0 {high} {HOLD_US}u {high} {HOLD_US + 0.0002}u 0)"
    running, control = run(header, netlist, workdir, "running", release, START_GAIN)
    drift_mv = 1e3 * control["drift"]
    print(f"settled_control_v = {control['level']:.5f}")
    print(f"control_drift_mv = {drift_mv:.4f}")
    if abs(drift_mv) > DRIFT_MV:
        raise RuntimeError(f"the loop has not settled: the control drifts {drift_mv:.3f} mV "
                           f"over the window, against {DRIFT_MV} mV")
    for f in TONES_HZ:
        print(f"control_{tone_name(f)}_mv = {1e3 * abs(control['phasors'][f]):.4f}")
    tau = follow_tau(control)
    print(f"loop_tau_us = {tau * 1e6:.4f}")

    # loop held at the settled control
    held, _ = run(header, netlist, workdir, "held", high, f"{control['level']:.5f}")

    figures = band_figures(running, held)
    for f in TONES_HZ:
        name = tone_name(f)
        print(f"loss_{name}_pct = {figures[f]['loss_pct']:.4f}")
    for f in TONES_HZ:
        print(f"lead_{tone_name(f)}_deg = {figures[f]['lead_deg']:.3f}")

    # what a first-order loop with the control's own time constant would take
    for f in TONES_HZ:
        print(f"first_order_loss_{tone_name(f)}_pct = {first_order_loss_pct(f, tau):.4f}")
    print_cpu()


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, RuntimeError, KeyError, OSError) as error:
        print(f"signal_band: {error}", file=sys.stderr)
        sys.exit(1)
