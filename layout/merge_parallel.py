#!/usr/bin/env python3
"""Merge the parallel fingers of an extracted netlist into one device each."""

import re
import sys
from collections import OrderedDict
from pathlib import Path

SIZE = re.compile(r"^(\w+)=(\S+)$")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
NUMBER = re.compile(r"^([-+]?[0-9.]+(?:e[-+]?\d+)?)([fpnum]?)$", re.IGNORECASE)


class NetlistError(ValueError):
    """An extracted netlist that this script cannot read."""


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"cannot read the size {text!r}")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not lines:
                raise NetlistError("continuation line before any element")
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def mos_key(fields, sizes):
    """Devices merge when every terminal, the model, the length and the finger width agree.

    Drain and source are swapped into one order, so a finger drawn the other
    way round joins its twins, and its drain and source areas swap with it.
    """
    drain, gate, source, bulk, model = fields[1:6]
    finger = value(sizes["w"]) / int(value(sizes.get("ng", "1")))
    flipped = source < drain
    ends = (source, drain) if flipped else (drain, source)
    return (model, ends, gate, bulk, sizes["l"], f"{finger:.4e}", sizes.get("m", "1")), flipped


def merge(text):
    """Return the netlist with parallel MOS fingers merged, and the device counts before and after."""
    header, body, footer = [], [], []
    section = header
    for line in logical_lines(text):
        word = line.split()[0].lower() if line.split() else ""
        if word == ".subckt":
            if section is not header:
                raise NetlistError("more than one subcircuit")
            header.append(line)
            section = body
        elif word == ".ends":
            footer.append(line)
            section = footer
        else:
            section.append(line)
    if not header or not footer:
        raise NetlistError("no .subckt ... .ends in the netlist")

    groups = OrderedDict()
    kept = []
    mos_in = 0
    for line in body:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            kept.append(line)
            continue
        nets = [f for f in fields[1:] if "=" not in f]
        if fields[0][0] in "Xx" and any(n.startswith("sg13_") and "mos" in n for n in nets):
            mos_in += 1
            sizes = dict(SIZE.match(f).groups() for f in fields[6:] if SIZE.match(f))
            if "w" not in sizes or "l" not in sizes:
                raise NetlistError(f"MOS without w and l: {line}")
            key, flipped = mos_key(fields, sizes)
            if flipped:
                for a, b in (("ad", "as"), ("pd", "ps")):
                    sizes[a], sizes[b] = sizes.get(b, "0"), sizes.get(a, "0")
            group = groups.setdefault(key, {"name": fields[0], "w": 0.0, "ng": 0,
                                            "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0,
                                            "extra": {}})
            group["w"] += value(sizes["w"])
            group["ng"] += int(value(sizes.get("ng", "1")))
            for name in ("ad", "as", "pd", "ps"):
                group[name] += value(sizes.get(name, "0"))
            for name, text_value in sizes.items():
                if name not in ("w", "l", "ng", "m", "ad", "as", "pd", "ps"):
                    group["extra"].setdefault(name, text_value)
            continue
        if fields[0][0] in "Xx" and len(set(nets[:-1])) == 1:
            # every terminal on one net: a shorted dummy resistor, which carries nothing
            continue
        kept.append(line)

    merged = []
    for (model, (drain, source), gate, bulk, length, _, mult), group in groups.items():
        sizes = [f"w={group['w'] * 1e6:.6g}u", f"l={length}", f"ng={group['ng']}", f"m={mult}"]
        # A junction area of zero makes the kit's model compute one for a
        # single finger, so zeros stay zeros.
        for name, scale, unit in (("ad", 1e12, "p"), ("as", 1e12, "p"), ("pd", 1e6, "u"), ("ps", 1e6, "u")):
            sizes.append(f"{name}={group[name] * scale:.6g}{unit}")
        sizes += [f"{name}={text_value}" for name, text_value in group["extra"].items()]
        merged.append(" ".join([group["name"], drain, gate, source, bulk, model] + sizes))
    out = "\n".join(header + merged + kept + footer) + "\n"
    return out, mos_in, len(merged)


def main(source, target):
    text, before, after = merge(Path(source).read_text())
    Path(target).write_text(f"* {Path(source).name} with parallel fingers merged by layout/merge_parallel.py\n"
                            + text)
    print(f"{target}: {before} MOS fingers merged into {after} devices")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: merge_parallel.py EXTRACTED.spice MERGED.spice")
    try:
        main(sys.argv[1], sys.argv[2])
    except (NetlistError, OSError) as error:
        sys.exit(f"merge_parallel: {error}")
