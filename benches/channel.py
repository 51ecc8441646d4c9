"""Decks around the whole channel for the script testbenches."""

import re
import subprocess
from pathlib import Path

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


def run_ngspice(deck_text, name, workdir):
    deck = Path(workdir) / f"{name}.sp"
    deck.write_text(inline_includes(deck_text))
    log = deck.with_suffix(".log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir,
                                stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text()
    if result.returncode != 0 or re.search(r"(?im)^\s*error|simulation interrupted|aborted", text):
        raise RuntimeError(f"ngspice failed on {name}; see {log}")
    return text
