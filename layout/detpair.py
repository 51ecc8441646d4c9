#!/usr/bin/env python3
"""detpair layout: the matched peak detectors and the offset DAC, from the kit's PCells."""

import os
import sys

import klayout.db as db

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout")
sys.path.append(os.path.join(KIT, "python"))
sys.path.append(os.path.join(KIT, "python/pycell4klayout-api/source/python"))
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "SalBlock": (28, 0),
    "NWell": (31, 0), "ThickGateOx": (44, 0), "EXTBlock": (111, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
METALS = [None, "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
CUTS = [None, "Via1", "Via2", "Via3", "Via4", "TopVia1"]
WIRE = [None, 0.29, 0.29, 0.29, 0.29, 0.4, 1.64]

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("detpair")
index = {name: layout.layer(*pair) for name, pair in LAYERS.items()}
pcells = {}


def snap(value):
    return round(value / 0.005) * 0.005


def box(name, x1, y1, x2, y2):
    x1, x2 = sorted((snap(x1), snap(x2)))
    y1, y2 = sorted((snap(y1), snap(y2)))
    top.shapes(index[name]).insert(db.DBox(x1, y1, x2, y2))


def hline(level, y, x1, x2, width=None):
    half = (width or WIRE[level]) / 2
    x1, x2 = sorted((x1, x2))
    box(METALS[level], x1 - half, y - half, x2 + half, y + half)


def vline(level, x, y1, y2, width=None):
    half = (width or WIRE[level]) / 2
    y1, y2 = sorted((y1, y2))
    box(METALS[level], x - half, y1 - half, x + half, y2 + half)


def path(level, points, width=None):
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        if x1 == x2:
            vline(level, x1, y1, y2, width)
        else:
            hline(level, y1, x1, x2, width)


def via(level, x, y):
    """One cut from METALS[level] to the metal above, with its landing pads."""
    if level == 5:
        box("TopVia1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)
        box("Metal5", x - 0.31, y - 0.31, x + 0.31, y + 0.31)
        box("TopMetal1", x - 0.82, y - 0.82, x + 0.82, y + 0.82)
        return
    box(CUTS[level], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    for metal in (METALS[level], METALS[level + 1]):
        box(metal, x - 0.145, y - 0.145, x + 0.145, y + 0.145)


def stack(x, y, low, high):
    """Vias from METALS[low] up to METALS[high]; the metals between get pads of the minimum area."""
    for level in range(low, high):
        via(level, x, y)
        if low < level < 5:
            box(METALS[level], x - 0.19, y - 0.19, x + 0.19, y + 0.19)


def label(level, x, y, text):
    top.shapes(layout.layer(LAYERS[METALS[level]][0], 25)).insert(db.DText(text, snap(x), snap(y)))


def place(name, x, y, mirror=False, **params):
    """Place a kit PCell with its origin at (x, y); mirror flips it left to right over the same area."""
    key = (name, tuple(sorted(params.items())))
    if key not in pcells:
        pcells[key] = layout.create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})
    cell = pcells[key]
    if mirror:
        width = cell.dbbox().right + cell.dbbox().left
        trans = db.DTrans(db.DTrans.M90, db.DVector(snap(x + width), snap(y)))
    else:
        trans = db.DTrans(db.DVector(snap(x), snap(y)))
    top.insert(db.DCellInstArray(cell.cell_index(), trans))


def contacts(x1, y1, x2, y2, pitch=0.36):
    """A row or column of 0.16 um contacts, centred in the given box."""
    count_x = max(1, int((x2 - x1 - 0.16) / pitch) + 1)
    count_y = max(1, int((y2 - y1 - 0.16) / pitch) + 1)
    start_x = (x1 + x2) / 2 - (count_x - 1) * pitch / 2
    start_y = (y1 + y2) / 2 - (count_y - 1) * pitch / 2
    for i in range(count_x):
        for j in range(count_y):
            cx, cy = start_x + i * pitch, start_y + j * pitch
            box("Cont", cx - 0.08, cy - 0.08, cx + 0.08, cy + 0.08)


# Matched pairs of lines
# Each Signal net and its Reference twin run as two Metal3 lines between vss
# shields, and every wire that meets them crosses both. Either net then sees
# the same neighbours over the same length.
PAIR_PITCH = 0.5


def pair(first, step, signal, reference):
    """Shield, Signal, shield, Reference, shield, from first in steps of step."""
    return {"vss": [first, first + 2 * step, first + 4 * step], signal: first + step, reference: first + 3 * step}


def pair_lines(lines, x1, x2):
    for net, y in lines.items():
        for level_y in (y if net == "vss" else [y]):
            hline(3, level_y, x1, x2)


def leg(level, x, start, lines, net):
    """A vertical wire from start over both lines of its pair, joined to its own line on Metal3."""
    members = [y for name, y in lines.items() if name != "vss"]
    end = min(members) if start > max(members) else max(members)
    vline(level, x, start, end)
    via(min(level, 3), x, lines[net])


def tie_shields(x, y, lines):
    """Substrate tie and a Metal2 riser that holds the shields of a pair to vss."""
    place("ptap1", x - 0.5, y - 1.1, w="1u", l="2.2u")
    via(1, x, y)
    vline(2, x, y, min(lines["vss"]) if y > max(lines["vss"]) else max(lines["vss"]))
    for shield in lines["vss"]:
        via(2, x, shield)


# DAC unit array
# Four columns of 19 units (1 um by 16 um) hold the bias diode, the binary
# units, the half step and both bleeds, point-symmetric about the centre.
# Each column shares one gate poly and ends in a dummy with all terminals on
# nb, which LVS drops. Drains leave through two channels of vertical Metal2
# tracks. Columns 1 and 2 are offset by half a row so that the stubs from
# both sides of a channel never meet.
ROW = 1.6
COLUMN_X = [0.0, 21.54, 40.22, 61.76]
COLUMN_DY = [0.0, 0.8, -0.8, 0.0]
MIRRORED = [False, True, False, True]
ARRAY_AXIS = 39.22

# The bleed tracks sit at both edges of each channel, each beside its own
# copy of nb, so det_s and det_r have the same neighbours. The narrow tracks
# keep ten of them between the drain strips of two columns.
TRACK_NETS = ["det_s", "nb", "n4", "n3", "n2", "n1", "n0", "nh", "nb", "det_r"]
TRACK_PITCH = 0.48
TRACK_WIDTH = 0.25
CHANNEL = [16.95, 57.17]
TRACK_TOP = 34.02

DET = pair(-1.5, -PAIR_PITCH, "det_s", "det_r")
BUS_Y = {"nb": -4.0, "n4": -4.5, "n3": -5.0, "n2": -5.5, "n1": -6.0, "n0": -6.5, "nh": -7.0,
         "det_s": DET["det_s"], "det_r": DET["det_r"]}


def track(column, net):
    """Index and x of a net's track beside a column. nb has one track on each side of a channel."""
    places = [k for k, name in enumerate(TRACK_NETS) if name == net]
    k = places[0] if column % 2 == 0 else places[-1]
    return k, CHANNEL[column // 2] + TRACK_PITCH * k


def unit_grid():
    """Point-symmetric placement: a unit at (c, r) has its twin at (3 - c, 20 - r)."""
    weights = {"nb": 16, "n4": 8, "n3": 4, "n2": 2, "n1": 1, "det_s": 3, "det_r": 3}
    halves = [(c, r) for r in range(1, 20) for c in (0, 1) if (c, r) != (1, 10)]
    given = dict.fromkeys(weights, 0)
    grid = {(1, 10): "n0", (2, 10): "nh"}
    for step, (c, r) in enumerate(halves, start=1):
        net = max(weights, key=lambda n: (weights[n] * step / len(halves) - given[n], weights[n]))
        given[net] += 1
        grid[c, r] = grid[3 - c, 20 - r] = net
    return grid


def unit_array():
    grid = unit_grid()
    track_ends = {}

    def reach(column, net, y):
        k, _ = track(column, net)
        low, high = track_ends.get((column // 2, k), (y, y))
        track_ends[column // 2, k] = (min(low, y), max(high, y))

    for c in range(4):
        x0, dy, mirrored = COLUMN_X[c], COLUMN_DY[c], MIRRORED[c]
        drain_x = x0 + (0.15 if mirrored else 16.53)
        source_x = x0 + (16.53 if mirrored else 0.15)
        for r in range(21):
            place("nmosHV", x0, r * ROW + dy, mirrored, w="1u", l="16u", ng=1)

        # shared gate, contacted above and below the dummies
        low, high = dy, 20 * ROW + dy + 1
        box("GatPoly", x0 + 0.34, low - 0.37, x0 + 16.34, high + 0.37)
        for y1, y2 in ((low - 0.30, low - 0.14), (high + 0.14, high + 0.30)):
            contacts(x0 + 0.45, y1, x0 + 16.23, y2)
        for y1, y2 in ((low - 0.35, low - 0.09), (high + 0.09, high + 0.35)):
            box("Metal1", x0 + 0.07, y1, x0 + 16.61, y2)
        for strip in (x0 + 0.07, x0 + 16.45):
            box("Metal1", strip, low - 0.35, strip + 0.16, low)
            box("Metal1", strip, high, strip + 0.16, high + 0.35)
        _, nb = track(c, "nb")
        for y in (low - 0.22, high + 0.22):
            hline(1, y, drain_x, nb)
            via(1, nb, y)
            reach(c, "nb", y)

        # drain stubs to the channel
        for r in range(1, 20):
            net = grid[c, r]
            y = r * ROW + dy + 0.5
            _, x = track(c, net)
            hline(1, y, drain_x, x)
            via(1, x, y)
            reach(c, net, y)

        # sources to the substrate ties beside each column
        tie = {0: -1.0, 1: 38.9, 2: 39.3, 3: 79.4}[c]
        box("Metal1", min(tie, source_x - 0.08), ROW + dy, max(tie, source_x + 0.08), 19 * ROW + dy + 1)

    for left in (-1.5, 38.72, 78.94):
        place("ptap1", left, -1.2, w="1u", l="35.4u")
    box("ThickGateOx", -2.0, -1.75, 80.45, 34.75)

    # tracks down to the Metal3 buses, bleed and nb tracks over the full height
    for (channel, k), (low, high) in track_ends.items():
        net = TRACK_NETS[k]
        x = CHANNEL[channel] + TRACK_PITCH * k
        bottom = DET["det_r"] if net in ("det_s", "det_r") else BUS_Y[net]
        if net in ("det_s", "det_r", "nb"):
            high = TRACK_TOP
        vline(2, x, bottom, high, TRACK_WIDTH)
        via(2, x, BUS_Y[net])
    for net in ("nb", "n4", "n3", "n2", "n1", "n0", "nh"):
        places = [k for k, name in enumerate(TRACK_NETS) if name == net]
        hline(3, BUS_Y[net], CHANNEL[0] + TRACK_PITCH * places[0], CHANNEL[1] + TRACK_PITCH * places[-1])


# DAC switches
# Pairs share their source, which is a unit's drain. Gates leave downwards
# through pads shifted under the source side, clear of the drain's Metal2.
# vrs and vrr each run between vref and vg, and every drain and gate riser
# of either leg reaches down past vrr.
SWITCH_Y = -8.8
SWITCH_X = [24.0, 29.0, 34.0, 41.0, 46.0, 51.0]
SWITCH_BUS = {"vref": -10.0, "vrs": -10.5, "vg": -11.0, "vrr": -11.5, "vref_low": -12.0}
PORT_Y = -13.4
SWITCH_PAIRS = [
    ("n4", ("vrs", "dac4"), ("vrr", "vg")),
    ("n3", ("vrs", "dac3"), ("vrr", "vg")),
    ("n2", ("vrs", "dac2"), ("vrr", "vg")),
    ("n1", ("vrs", "dac1"), ("vrr", "vg")),
    ("n0", ("vrs", "dac0"), ("vrr", "vg")),
    ("nh", ("vrr", "half"), ("vref", "vg")),
]


def switches():
    y = SWITCH_Y
    for px, (source, (left_drain, left_gate), (right_drain, right_gate)) in zip(SWITCH_X, SWITCH_PAIRS):
        place("nmosHV", px, y, w="2u", l="0.5u", ng=1)
        place("nmosHV", px + 1.6, y, w="2u", l="0.5u", ng=1)

        box("Metal1", px + 0.95, y + 2.0, px + 1.83, y + 2.3)
        box("Metal1", px + 0.95, y + 1.9, px + 1.11, y + 2.3)
        box("Metal1", px + 1.67, y + 1.9, px + 1.83, y + 2.3)
        via(1, px + 1.39, y + 2.15)
        bus = BUS_Y[source]
        # The riser runs on below its via, so a short one still meets the
        # Metal2 minimum area.
        vline(2, px + 1.39, min(y + 1.9, bus), bus)
        vline(2, px + 1.39, y + 2.15, bus)
        via(2, px + 1.39, bus)

        for gate_x, pad, centre, drain_x, drain, gate in (
                (px + 0.34, (px + 0.34, px + 1.25), px + 1.04, px + 0.15, left_drain, left_gate),
                (px + 1.94, (px + 1.54, px + 2.44), px + 1.74, px + 2.63, right_drain, right_gate)):
            box("GatPoly", pad[0], y - 0.62, pad[1], y - 0.18)
            box("GatPoly", gate_x, y - 0.62, gate_x + 0.5, y)
            box("Cont", centre - 0.08, y - 0.53, centre + 0.08, y - 0.37)
            box("Metal1", centre - 0.145, y - 0.62, centre + 0.145, y - 0.3)
            via(1, centre, y - 0.45)
            via(1, drain_x, y + 0.3)
            vline(2, drain_x, y + 0.3, SWITCH_BUS["vrr" if drain != "vref" else "vref"])
            via(2, drain_x, SWITCH_BUS[drain])
            if gate in SWITCH_BUS:
                vline(2, centre, y - 0.45, SWITCH_BUS["vrr"])
                via(2, centre, SWITCH_BUS[gate])
            else:
                vline(2, centre, y - 0.45, PORT_Y)
                label(2, centre, PORT_Y, gate)

    place("ptap1", 23.0, y - 2.2, w="31u", l="0.8u")
    box("Metal1", 38.7, y - 2.0, 39.7, -1.0)


# Bias mirror
# Every device is split in 10 um halves, in four groups that share their
# source: vs pb pm vs vs pm pb vs, with a dummy at each end.
MIRROR_X = -33.8
MIRROR_Y = 2.0
MIRROR_BUS = {"nb": BUS_Y["nb"], "vref": -2.5, "ib": -1.9, "vdd": -4.6}
MIRROR_GROUPS = [("vref", "ib"), ("nb", "vref"), ("vref", "nb"), ("ib", "vref")]


def mirror():
    y = MIRROR_Y
    strips = []
    x = MIRROR_X
    dummies = []
    for group in [None, *MIRROR_GROUPS, None]:
        if group is None:
            place("pmosHV", x, y, w="10u", l="2u", ng=1)
            dummies.append(x)
            strips += [(x + 0.15, "vdd"), (x + 2.53, "vdd")]
            x += 2.68 + 0.8
            continue
        place("pmosHV", x, y, w="10u", l="2u", ng=1)
        place("pmosHV", x + 2.38, y, w="10u", l="2u", ng=1)
        strips += [(x + 0.15, group[0]), (x + 2.53, "vdd"), (x + 4.91, group[1])]
        x += 5.06 + 0.8
    right = x - 0.8

    # gates on a Metal1 bar above the channel, dummies tied to vdd
    for left in [MIRROR_X + 3.48 + 5.86 * g + o for g in range(4) for o in (0, 2.38)]:
        box("GatPoly", left + 0.34, y + 10.0, left + 2.34, y + 10.6)
        contacts(left + 0.45, y + 10.3, left + 2.23, y + 10.46)
    bar_left = MIRROR_X + 3.48 + 0.34
    box("Metal1", bar_left, y + 10.25, right - 3.48, y + 10.51)
    for left in dummies:
        box("GatPoly", left + 0.34, y + 10.0, left + 2.34, y + 10.6)
        contacts(left + 0.45, y + 10.3, left + 2.23, y + 10.46)
        box("Metal1", left + 0.07, y + 10.0, left + 2.2, y + 10.51)
        box("Metal1", left + 2.45, y + 10.0, left + 2.61, y + 11.5)
    via(1, bar_left + 0.15, y + 10.38)
    path(2, [(bar_left + 0.15, y + 10.38), (MIRROR_X - 0.8, y + 10.38), (MIRROR_X - 0.8, MIRROR_BUS["ib"])])
    via(2, MIRROR_X - 0.8, MIRROR_BUS["ib"])

    # well tie along the top, joined to both dummies
    place("ntap1", MIRROR_X, y + 11.2, w=f"{right - MIRROR_X:.2f}u", l="1u")
    box("NWell", MIRROR_X - 0.62, y - 0.62, right + 0.62, y + 12.82)
    box("ThickGateOx", MIRROR_X - 0.7, y - 0.7, right + 0.7, y + 12.9)

    for strip, net in strips:
        via(1, strip, y + 0.4)
        vline(2, strip, y + 0.4, MIRROR_BUS[net])
        via(2, strip, MIRROR_BUS[net])
    hline(3, MIRROR_BUS["nb"], MIRROR_X, track(0, "nb")[1])
    hline(3, MIRROR_BUS["vref"], MIRROR_X, X_VREF)
    via(3, X_VREF, MIRROR_BUS["vref"])
    hline(3, MIRROR_BUS["ib"], MIRROR_X - 0.8, right)
    hline(3, MIRROR_BUS["vdd"], MIRROR_X, X_VDD)
    via(3, X_VDD, MIRROR_BUS["vdd"])
    label(3, MIRROR_X - 0.5, MIRROR_BUS["ib"], "ib")
    label(3, MIRROR_X + 0.5, MIRROR_BUS["vdd"], "vdd")


# Shared reference follower, in its own well tied to vref
def follower_vref():
    x, y = -9.3, 18.0
    place("pmosHV", x, y, w="16u", l="1u", ng=2)
    place("ntap1", x - 2.6, y, w="1u", l="8u")
    box("NWell", x - 3.22, y - 0.62, x + 3.68, y + 8.62)
    box("ThickGateOx", x - 3.3, y - 0.7, x + 3.8, y + 8.9)
    for finger in (x + 0.34, x + 1.72):
        box("GatPoly", finger, y + 8.0, finger + 1.0, y + 8.6)
        contacts(finger + 0.11, y + 8.3, finger + 0.89, y + 8.46)
    box("Metal1", x + 0.34, y + 8.25, X_VG + 0.145, y + 8.51)
    stack(X_VG, y + 8.38, 1, 4)
    for strip in (x - 2.1, x + 0.15, x + 2.91):
        via(1, strip, y + 4.0)
        vline(2, strip, y + 4.0, y - 1.2)
        via(2, strip, y - 1.2)
    hline(3, y - 1.2, x - 2.1, X_VREF)
    via(3, X_VREF, y - 1.2)
    box("Metal1", x + 1.45, y - 0.85, x + 1.61, y)
    box("Metal1", x + 1.45, y - 0.85, -0.9, y - 0.55)


# Resistor groups
# Straight stripes in series, interleaved, tied by Metal1 where two stripes
# of one resistor sit side by side and by Metal2 where they do not. Every
# stripe brings its own contact resistance into the extracted netlist, about
# 1 % more than the schematic's single device, alike on both resistors.
def chain(pattern, name, first="bottom"):
    """Series links through the stripes of one resistor, alternating sides from first."""
    places = [s for s, n in enumerate(pattern) if n == name]
    other = "top" if first == "bottom" else "bottom"
    return [(a, b, other if i % 2 else first) for i, (a, b) in enumerate(zip(places, places[1:]))]


def stripes(x0, y0, width, pitch, pattern, lengths, links=True):
    """pattern: one name per stripe, '' for an edge dummy tied to vss at both heads.

    Returns the stripe's centre x and the centres of its bottom and top heads."""
    heads = {}
    for s, name in enumerate(pattern):
        length = lengths[name]
        x = x0 + pitch * s
        place("rppd", x, y0, w=f"{width}u", l=f"{length}u", b=0)
        heads[s] = (x + width / 2, y0 - 0.28, y0 + length + 0.28)
    right = x0 + pitch * (len(pattern) - 1) + width
    tallest = max(lengths.values())
    shortest = min(lengths.values())
    box("pSD", x0 - 0.18, y0 - 0.61, right + 0.18, y0 + tallest + 0.61)
    box("EXTBlock", x0 - 0.2, y0 - 0.61, right + 0.2, y0 + tallest + 0.61)
    box("SalBlock", x0 - 0.2, y0, right + 0.2, y0 + shortest)

    if links:
        for a, b, end in [link for name in sorted(set(pattern) - {""}) for link in chain(pattern, name)]:
            xa, ya = heads[a][0], heads[a][1 if end == "bottom" else 2]
            xb, yb = heads[b][0], heads[b][1 if end == "bottom" else 2]
            if b == a + 1:
                box("Metal1", xa, min(ya, yb) - 0.15, xb, max(ya, yb) + 0.15)
            else:
                via(1, xa, ya)
                via(1, xb, yb)
                hline(2, ya, xa, xb)
    for s, name in enumerate(pattern):
        if not name:
            x, bottom, top_y = heads[s]
            via(1, x, bottom)
            via(1, x, top_y)
            vline(2, x, bottom, top_y)
    return heads


def divider():
    pattern = ["", *"TBBTTBBTTBB", *"BBTTBBTTBBT", ""]
    t = [s for s, n in enumerate(pattern) if n == "T"]
    b = [s for s, n in enumerate(pattern) if n == "B"]
    heads = stripes(-26.0, -23.5, 0.5, 0.9, pattern, {"T": 17.0, "B": 17.335, "": 17.0})

    # top ends: T first to vdd, T last and B last to vg, B first to vss
    vg_t, vg_b = heads[t[-1]], heads[b[-1]]
    box("Metal1", vg_b[0] - 0.23, vg_t[2] - 0.15, vg_t[0] + 0.23, vg_b[2] + 0.15)
    via(1, vg_t[0], vg_t[2])
    vline(2, vg_t[0], vg_t[2], DIVIDER_VG)
    via(2, vg_t[0], DIVIDER_VG)
    hline(3, DIVIDER_VG, vg_t[0], X_VG)
    via(3, X_VG, DIVIDER_VG)
    x, _, y = heads[t[0]]
    via(1, x, y)
    vline(2, x, y, MIRROR_BUS["vdd"])
    via(2, x, MIRROR_BUS["vdd"])
    for s in (0, b[0], len(pattern) - 1):
        x, _, y = heads[s]
        if s == b[0]:
            via(1, x, y)
        vline(2, x, y, DIVIDER_VSS)
        via(2, x, DIVIDER_VSS)
    hline(3, DIVIDER_VSS, heads[0][0], X_VSS)
    via(3, X_VSS, DIVIDER_VSS)


# Detector block
# The followers, the high-pass resistors and capacitors and the legs of the
# DAC resistors are drawn about one vertical axis, and the mirror image of
# each Signal part is its Reference twin. The bleeds and hold capacitors
# reach the block through the det pair of lines.
AXIS = 112.0
BLOCK_HALF = 9.6

# DAC resistors, S R R S between grounded dummies, below the switch lines
DAC_Y = -24.33


def dac_resistors():
    pattern = ["", "S", "R", "R", "S", ""]
    heads = stripes(AXIS - 7.0, DAC_Y, 2, 2.4, pattern, {"S": 10.75, "R": 10.75, "": 10.75})
    box("Metal1", heads[1][0], heads[1][2] - 0.15, heads[2][0], heads[1][2] + 0.15)

    # vref to the lower vref line, vrr and vrs both up to the vrs line
    for s, net in ((2, "vref_low"), (3, "vrr"), (4, "vrs")):
        x, _, y = heads[s]
        via(1, x, y)
        vline(2, x, y, SWITCH_BUS["vref_low" if net == "vref_low" else "vrs"])
        via(2, x, SWITCH_BUS[net])
    for s, side in ((0, -1), (5, 1)):
        x, y, _ = heads[s]
        place("ptap1", AXIS + side * 9.0 - 0.5, DAC_Y - 1.0, w="1u", l="12u")
        hline(1, y, x, AXIS + side * 9.0)


# Source followers
# Sixteen 10 um fingers in one diffusion. Each follower takes three pairs of
# fingers that share a source strip, with their drains on vdd, in the order
# S R R - S S R. That order is common-centroid and is its own mirror image
# with Signal and Reference exchanged. The unused middle pair and both end
# fingers are dummies with every terminal on vdd.
FOLLOWER_Y = 1.0
FOLLOWER_GATES = "ESSRRRRDDSSSSRRE"
FOLLOWER_VDD = -4.0
GATE = pair(FOLLOWER_Y + 11.5, PAIR_PITCH, "gs", "gr")


def finger_x(j):
    return AXIS + 0.88 * (j - 8)


def followers():
    y = FOLLOWER_Y
    for j in range(16):
        place("nmosHV", finger_x(j) - 0.15, y, w="10u", l="0.5u", ng=1)

    # sources and drains down to the det pair and the vdd line
    for j in range(17):
        x = finger_x(j)
        side = FOLLOWER_GATES[j - 1] if j % 2 == 0 and 0 < j < 16 else ""
        net = {"S": "det_s", "R": "det_r"}.get(side, "vdd")
        via(1, x, y + 1.0)
        via(1, x, y + 9.0)
        if net == "vdd":
            vline(2, x, y + 9.0, FOLLOWER_VDD)
            via(2, x, FOLLOWER_VDD)
        else:
            vline(2, x, y + 9.0, y + 1.0)
            leg(2, x, y + 1.0, DET, net)

    # gates up to the gate pair, dummies to the vdd strip beside them
    for j, side in enumerate(FOLLOWER_GATES):
        centre = finger_x(j) + 0.44
        box("GatPoly", centre - 0.25, y + 10.0, centre + 0.25, y + 10.55)
        box("Cont", centre - 0.08, y + 10.3, centre + 0.08, y + 10.46)
        if side in "ED":
            strip = finger_x({0: 0, 7: 8, 8: 8, 15: 16}[j])
            box("Metal1", min(strip - 0.08, centre - 0.145), y + 10.25,
                max(strip + 0.08, centre + 0.145), y + 10.51)
            box("Metal1", strip - 0.08, y + 9.9, strip + 0.08, y + 10.51)
            continue
        box("Metal1", centre - 0.145, y + 10.22, centre + 0.145, y + 10.9)
        via(1, centre, y + 10.6)
        leg(2, centre, y + 10.6, GATE, "gs" if side == "S" else "gr")

    # substrate ties on both sides, holding the shields of both pairs
    for side in (-1, 1):
        x = AXIS + side * 8.39
        place("ptap1", x - 0.5, y, w="1u", l="10u")
        via(1, x, y + 0.5)
        vline(2, x, y + 0.5, DET["vss"][-1])
        via(1, x, y + 9.5)
        vline(2, x, y + 9.5, GATE["vss"][-1])
        for shield in DET["vss"] + GATE["vss"]:
            via(2, x, shield)
    box("ThickGateOx", AXIS - 9.3, y - 0.9, AXIS + 9.3, y + 11.0)

    pair_lines(GATE, AXIS - 12.4, AXIS + 12.4)
    hline(3, FOLLOWER_VDD, X_VDD_RIGHT, AXIS + BLOCK_HALF)
    via(3, X_VDD_RIGHT, FOLLOWER_VDD)


# High-pass resistors
# Eight 24 um stripes each, in an order that is common-centroid and its own
# mirror image with A (Signal) and B (Reference) exchanged. All four ends sit
# at the bottom. Where links of the two resistors overlap at the bottom, one
# of them drops to Metal2 below the heads through Metal1 jogs.
HP_PATTERN = ["", *"ABBABAABABBABAAB", ""]
HP_JOGGED = {(4, 6), (8, 10), (11, 13)}
HP_Y = 16.4


def highpass_resistors():
    heads = stripes(AXIS - 12.4, HP_Y, 1, 1.4, HP_PATTERN, {"A": 24.0, "B": 24.0, "": 24.0}, links=False)
    span = len(HP_PATTERN) - 1
    links = [link for name in "AB" for link in chain(HP_PATTERN, name, first="top")]
    levels = {}
    for a, b, end in links:
        y = heads[a][1 if end == "bottom" else 2]
        if b == a + 1:
            box("Metal1", heads[a][0], y - 0.15, heads[b][0], y + 0.15)
            continue
        jogged = (a, b) in HP_JOGGED
        for c, d in levels.get((end, jogged), []):
            assert b < c or d < a, f"links {a}-{b} and {c}-{d} overlap"
        levels.setdefault((end, jogged), []).append((a, b))
        if jogged:
            for s in (a, b):
                vline(1, heads[s][0], y, y - 0.6)
                via(1, heads[s][0], y - 0.6)
            y -= 0.6
        else:
            via(1, heads[a][0], y)
            via(1, heads[b][0], y)
        hline(2, y, heads[a][0], heads[b][0])

    a = [s for s, n in enumerate(HP_PATTERN) if n == "A"]
    b = [s for s, n in enumerate(HP_PATTERN) if n == "B"]
    ends = {"gs": a[0], "vrs": a[-1], "vrr": b[0], "gr": b[-1]}
    for net, s in ends.items():
        under = levels.get(("bottom", True), []) + levels.get(("bottom", False), [])
        assert not any(c < s < d for c, d in under), f"{net} leaves under a link"
        x, y, _ = heads[s]
        via(1, x, y)
        if net in ("gs", "gr"):
            leg(2, x, y, GATE, net)
        else:
            vline(2, x, y, SWITCH_BUS["vrr"])
            via(2, x, SWITCH_BUS[net])
    for s in (0, span):
        x, y, _ = heads[s]
        vline(2, x, y, GATE["vss"][-1])
        via(2, x, GATE["vss"][-1])


# Capacitors
# Each matched pair is a cross-quad of four halves: A at the bottom left and
# top right, B at the bottom right and top left, so every column and every
# row holds one half of each. Each half has its own leg to the pair of lines
# of each plate: straight out where the half faces those lines, else along
# the gap between the columns.
QUAD_GAP_X = 7.3
QUAD_GAP_Y = 2.0
GAP_PAD = 1.68
GAP_RISER = 2.7


def quad(cx, y0, width, length, outer, top_down, top_lines, bottom_lines, nets):
    """nets: A top, A bottom, B top, B bottom. top_down: the top-plate legs run downwards."""
    rows = [y0, y0 + length + QUAD_GAP_Y]
    for x in (cx - QUAD_GAP_X / 2 - width, cx + QUAD_GAP_X / 2):
        for y in rows:
            place("cmim", x, y, w=f"{width}u", l=f"{length}u")

    # The near row faces the lines of the top plates, the far row those of
    # the bottom plates. Left column first, then its mirror image.
    d = -1 if top_down else 1
    near, far = rows if top_down else rows[::-1]
    near_plate, far_plate = ("A", "B") if top_down else ("B", "A")
    near_outer, near_inner = (near, near + length) if top_down else (near + length, near)
    far_outer, far_inner = (far + length, far) if top_down else (far, far + length)
    top_net = {"A": nets[0], "B": nets[2]}
    bottom_net = {"A": nets[1], "B": nets[3]}
    for side in (-1, 1):
        def at(x):
            return cx + side * (x - cx)

        def plate(name):
            return name if side < 0 else {"A": "B", "B": "A"}[name]

        # top plate of the near half, straight out
        x, pad_y = at(cx - outer), near_outer + d * 1.8
        box("TopMetal1", x - 0.82, pad_y, x + 0.82, near_outer - d * 1.0)
        via(5, x, pad_y)
        via(4, x, pad_y)
        leg(4, x, pad_y, top_lines, top_net[plate(near_plate)])

        # top plate of the far half, along the gap
        x, tab_y = at(cx - GAP_PAD), far_inner - d * 1.38
        box("TopMetal1", at(cx - QUAD_GAP_X / 2 - 1.0), tab_y - 0.82, at(cx - GAP_PAD + 0.82), tab_y + 0.82)
        via(5, x, tab_y)
        via(4, x, tab_y)
        leg(4, x, tab_y, top_lines, top_net[plate(far_plate)])

        # bottom plate of the far half, straight out
        x, via_y = at(cx - outer), far_outer + d * 0.5
        via(4, x, via_y)
        leg(4, x, via_y, bottom_lines, bottom_net[plate(far_plate)])

        # bottom plate of the near half, along the gap
        corner, x, via_y = at(cx - QUAD_GAP_X / 2 - 0.2), at(cx - GAP_RISER), near_inner + d * 0.5
        via(4, corner, via_y)
        hline(4, via_y, corner, x)
        leg(4, x, via_y, bottom_lines, bottom_net[plate(near_plate)])


# Hold capacitors over the unit array. The top plates (det_s, det_r) have
# their legs down over the array to the det pair, and the bottom plates
# (tapn_s, tapn_r) theirs up to a pair of lines above.
HOLD_Y = 37.6
TAPN = pair(HOLD_Y + 2 * 17.5 + QUAD_GAP_Y + 1.4, PAIR_PITCH, "tapn_s", "tapn_r")

# High-pass capacitors over the high-pass resistors. The top plates take
# the taps from a pair of lines above, the bottom plates go down to the
# gate pair.
HIGHPASS_Y = 42.0
TAP = pair(HIGHPASS_Y + 2 * 12.5 + QUAD_GAP_Y + 3.5, PAIR_PITCH, "tap_s", "tap_r")


def capacitors():
    # shared reference, top plate down to vref, bottom plate to vss
    place("cmim", -35.0, HOLD_Y, w="30u", l="30u")
    box("TopMetal1", -8.0, 35.08, -6.0, HOLD_Y + 1.2)
    via(5, -7.0, 35.9)
    via(4, -7.0, 35.9)
    hline(4, 35.9, -7.0, X_VREF)
    box("Metal5", -4.4, 39.5, X_VSS + 0.31, 40.5)
    via(4, X_VSS, 40.0)

    quad(ARRAY_AXIS, HOLD_Y, 35.0, 17.5, 12.0, True, DET, TAPN, ("det_s", "tapn_s", "det_r", "tapn_r"))
    port_pair(TAPN, ARRAY_AXIS, ("tapn_s", "tapn_r"))

    quad(AXIS, HIGHPASS_Y, 25.0, 12.5, 8.4, False, TAP, GATE, ("tap_s", "gs", "tap_r", "gr"))
    port_pair(TAP, AXIS, ("tap_s", "tap_r"))


def port_pair(lines, axis, names):
    pair_lines(lines, axis - 15.0, axis + 15.0)
    for side in (-1, 1):
        tie_shields(axis + side * 15.0, lines["vss"][-1] + 1.6, lines)
    for name in names:
        label(3, axis, lines[name], name)


# Wiring between the blocks
X_VREF, X_VG, X_VDD, X_VSS = -3.6, -3.0, -2.4, -1.0
X_VDD_RIGHT = 83.0
VSS_HIGH, VDD_LOW = 34.7, -12.6
DIVIDER_VSS, DIVIDER_VG = -5.2, -5.8


def wiring():
    # vss: a line above the array, and a Metal4 spine on the left that the
    # divider, the reference capacitor and the det shields use
    for x in (-1.0, 39.2, 79.4):
        stack(x, 33.9, 1, 3)
        vline(3, x, 33.9, VSS_HIGH)
    hline(3, VSS_HIGH, -1.0, 79.4)
    label(3, 10.0, VSS_HIGH, "vss")
    stack(X_VSS, 33.9, 3, 4)
    stack(-1.0, -0.9, 1, 4)
    vline(4, X_VSS, DIVIDER_VSS, 40.0)
    vline(2, X_VSS, -0.9, DET["vss"][-1])
    for shield in DET["vss"]:
        via(2, X_VSS, shield)

    # vdd: mirror bus, under the switches, over to the followers
    vline(4, X_VDD, MIRROR_BUS["vdd"], VDD_LOW)
    via(3, X_VDD, VDD_LOW)
    hline(3, VDD_LOW, X_VDD, X_VDD_RIGHT)
    via(3, X_VDD_RIGHT, VDD_LOW)
    vline(4, X_VDD_RIGHT, VDD_LOW, FOLLOWER_VDD)

    # vref and vg down the left edge, then the switch lines to the detector block
    vline(4, X_VREF, SWITCH_BUS["vref_low"], 35.9)
    for net in ("vref", "vref_low"):
        via(3, X_VREF, SWITCH_BUS[net])
        hline(3, SWITCH_BUS[net], X_VREF, AXIS + BLOCK_HALF)
    vline(4, X_VG, SWITCH_BUS["vg"], 26.38)
    via(3, X_VG, SWITCH_BUS["vg"])
    hline(3, SWITCH_BUS["vg"], X_VG, AXIS + BLOCK_HALF)
    for net in ("vrs", "vrr"):
        hline(3, SWITCH_BUS[net], 23.5, AXIS + BLOCK_HALF)

    # det pair from the first channel to the followers
    pair_lines({"vss": DET["vss"]}, X_VSS, AXIS + BLOCK_HALF)
    pair_lines({net: DET[net] for net in ("det_s", "det_r")}, CHANNEL[0] - 0.15, AXIS + BLOCK_HALF)
    label(3, AXIS - BLOCK_HALF, DET["det_s"], "det_s")
    label(3, AXIS - BLOCK_HALF, DET["det_r"], "det_r")


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: detpair.py OUTPUT.gds")
    unit_array()
    switches()
    mirror()
    follower_vref()
    divider()
    dac_resistors()
    followers()
    highpass_resistors()
    capacitors()
    wiring()
    layout.write(sys.argv[1])


if __name__ == "__main__":
    main()
