#!/usr/bin/env python3
"""CPU minutes per bench of a sign-off run, from the cpu_s line that each run prints."""

import re
import sys
from collections import defaultdict
from pathlib import Path

CPU_LINE = re.compile(r"^cpu_s = (\S+)\s*$")
LOGS = ("run.log", "command.log")


class TableError(ValueError):
    """Logs that give no CPU table."""


def run_cpu(log):
    """CPU seconds printed by one run, or None when it printed none (a run cut short)."""
    found = None
    for line in Path(log).read_text(errors="replace").splitlines():
        match = CPU_LINE.match(line.strip())
        if match:
            try:
                found = float(match.group(1))
            except ValueError as error:
                raise TableError(f"{log}: cannot read the CPU line {line.strip()!r}") from error
            if found < 0:
                raise TableError(f"{log}: negative CPU time")
    return found


def bench_of(log, root):
    """(configuration, bench) of a run log below root, or None for a log of no bench run."""
    parts = Path(log).relative_to(root).parts
    if "spec" not in parts:
        return None
    spec = parts.index("spec")
    if spec + 2 >= len(parts):
        return None
    bench = parts[spec + 1]
    if "faults" in parts[:spec]:
        bench = f"{bench} (fault {parts[parts.index('faults') + 1]})"
    return parts[0], bench


def cpu_table(root):
    """Rows of (configuration, bench, runs, CPU seconds, runs with no CPU line)."""
    root = Path(root)
    if not root.is_dir():
        raise TableError(f"no sign-off folder {root}")
    totals = defaultdict(lambda: [0, 0.0, 0])
    for log in sorted(p for name in LOGS for p in root.rglob(name)):
        key = bench_of(log, root)
        if key is None:
            continue
        # A command bench leaves its own simulations' logs beside command.log;
        # only the bench's own log counts.
        if log.name == "run.log" and (log.parent / "command.log").exists():
            continue
        seconds = run_cpu(log)
        row = totals[key]
        row[0] += 1
        if seconds is None:
            row[2] += 1
        else:
            row[1] += seconds
    if not totals:
        raise TableError(f"no bench runs below {root}")
    return [(config, bench, runs, seconds, missing)
            for (config, bench), (runs, seconds, missing) in sorted(totals.items())]


def main(root):
    rows = cpu_table(root)
    print(f"{'configuration':<24} {'bench':<40} {'runs':>5} {'CPU min':>8}")
    for config, bench, runs, seconds, missing in rows:
        note = f"  ({missing} runs printed no CPU time)" if missing else ""
        print(f"{config:<24} {bench:<40} {runs:>5} {seconds / 60:>8.1f}{note}")
    print(f"{'benches in all':<65} {sum(r[3] for r in rows) / 60:>14.1f}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: cpu_table.py SIGNOFF_FOLDER")
    try:
        main(sys.argv[1])
    except (TableError, OSError) as error:
        sys.exit(f"cpu_table: {error}")
