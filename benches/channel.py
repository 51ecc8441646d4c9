"""Decks around the whole channel for the script testbenches."""

import re
import resource
import subprocess
import sys
from pathlib import Path

from measure.ngspice import check_operating_point
from measure.waveform import MeasureError

ROOT = Path(__file__).resolve().parent.parent


def inline_includes(text):
    """Project includes read in place, with $ROOT made the project's folder, as in a deck."""
    def inline(match):
        return inline_includes((ROOT / match.group(1)).read_text())
    text = re.sub(r"(?m)^\.include (?!/)(\S+)[ \t]*$", inline, text)
    return text.replace("$ROOT", str(ROOT))


def channel(header, netlist, temp=None):
    """Corner header, the cells, and the channel with its bench around it."""
    if temp is not None:
        header = re.sub(r"(?m)^\.temp .*$", f".temp {temp}", header)
    bench = "".join(inline_includes((ROOT / "benches/include" / name).read_text())
                    for name in ["supplies.inc", "channel.inc"])
    return f"{header}\n.include {netlist}\n{bench}\n"


def logic_source(name, level="0", pwl=None):
    """A 1.2 V control through a driver's resistance."""
    wave = f"pwl({pwl})" if pwl else level
    return f"v{name} {name}_src 0 {wave}\nr{name} {name}_src {name} 500\n"


def fixed_inputs(**levels):
    """Controls held for a whole run: every trim input low unless named."""
    text = ""
    names = ["agc_hold", "range_hi", "trim_start", "code_load"] + [f"code_in{b}" for b in range(5)]
    for name in names:
        text += logic_source(name, levels.get(name, "0"))
    return text


LOGIC = ROOT / "build/rtl/trim_sar.vvp"
LOGIC_LINK = "trim_sar.vvp"


def link_logic(text, workdir):
    """Point the co-simulated logic at a lower-case link in the run folder.

    ngspice lowercases the model card of a d_cosim instance, so a compiled
    logic file whose path holds a capital letter is never found.
    """
    link = Path(workdir) / LOGIC_LINK
    if not link.is_symlink() or link.resolve() != LOGIC.resolve():
        if link.exists() or link.is_symlink():
            link.unlink()
        link.symlink_to(LOGIC)
    return text.replace(str(LOGIC), LOGIC_LINK)


class TimestepError(RuntimeError):
    """ngspice gave up on a transient with its time step too small."""


def run_ngspice(deck_text, name, workdir):
    deck = Path(workdir) / f"{name}.sp"
    text = inline_includes(deck_text)
    if str(LOGIC) in text:
        text = link_logic(text, workdir)
    deck.write_text(text)
    log = deck.with_suffix(".log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir,
                                stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text()
    if re.search(r"(?i)timestep too small", text):
        raise TimestepError(f"ngspice stopped with its time step too small on {name}; see {log}")
    if result.returncode != 0 or re.search(r"(?im)^\s*error|simulation interrupted|aborted", text):
        raise RuntimeError(f"ngspice failed on {name}; see {log}")
    try:
        check_operating_point(text)
    except MeasureError as error:
        raise RuntimeError(f"{name}: {error}; see {log}") from error
    return text


def run_with_steps(make_deck, steps_ns, name, workdir):
    """Run a transient deck at its largest time step, and retry smaller ones if it stalls.

    Returns the step that ran.
    """
    for step_ns in steps_ns:
        try:
            run_ngspice(make_deck(step_ns), name, workdir)
            return step_ns
        except TimestepError as error:
            print(f"{name}: {error}", file=sys.stderr)
    raise RuntimeError(f"{name} stalled at every time step tried")


def print_cpu():
    """CPU seconds of this bench and of every simulation it ran, for the CI table."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    runs = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {own.ru_utime + own.ru_stime + runs.ru_utime + runs.ru_stime:.2f}")
