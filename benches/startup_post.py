#!/usr/bin/env python3
"""Start-up time from the waveforms that benches/startup.sp writes."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.ngspice import read_wrdata  # noqa: E402
from measure.waveform import MeasureError, nodes_settle  # noqa: E402

NODES = ["vmid", "tia_s", "tia_r", "op_s", "op_r", "on_s", "on_r", "sum_p", "sum_n",
         "xagc.det_s", "xagc.det_r", "vctl"]
PINS = ["out_p", "out_n", "in_sig", "in_ref"]


def main():
    names = [f"v(xdut.{n})" for n in NODES] + [f"v({n})" for n in PINS]
    t, traces = read_wrdata(Path(os.environ.get("SIGNOFF_DIR", ".")) / "startup.txt", names)
    settle = nodes_settle(t, traces, 0.01, 10e-6)
    print(f"settle_us = {settle * 1e6:.3f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"startup: {error}", file=sys.stderr)
        sys.exit(1)
