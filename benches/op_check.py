#!/usr/bin/env python3
"""Fails a deck run whose operating point needed ngspice's transient fallback."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.ngspice import check_operating_point  # noqa: E402
from measure.waveform import MeasureError  # noqa: E402


def main():
    log = Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    try:
        check_operating_point(log.read_text(errors="replace"))
    except (OSError, MeasureError) as error:
        print(f"op_check: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
