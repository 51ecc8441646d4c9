"""Layout of agcint from the kit's PCells, written as GDS: python3 layout/agcint.py OUT.gds"""

import os
import sys

import klayout.db as db

kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout")
sys.path.append(os.path.join(kit, "python"))
sys.path.append(os.path.join(kit, "python/pycell4klayout-api/source/python"))
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

POLY, CONT, PSD, NWELL, TGO, EXTB = (5, 0), (6, 0), (14, 0), (31, 0), (44, 0), (111, 0)

# metal levels 1 to 5, and 6 for TopMetal1
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
CUT = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}
PIN = {1: (8, 2), 2: (10, 2), 3: (30, 2), 4: (50, 2), 5: (67, 2), 6: (126, 2)}

GRID = 0.005
TRACK = 0.3
PITCH = 0.6
HEAD = 0.28     # rppd contact head centre beyond the body

layout = db.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell("agcint")


def snap(value):
    return round(value / GRID) * GRID


def rect(layer, x1, y1, x2, y2):
    x1, x2 = sorted((snap(x1), snap(x2)))
    y1, y2 = sorted((snap(y1), snap(y2)))
    top.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))


def pcell(name, x, y, rotation=0, **params):
    cell = layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in params.items()})
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(rotation, False, snap(x), snap(y))))
    return cell


def um(value):
    return f"{snap(value):.3f}u"


def via(x, y, low, high):
    """Cuts from metal low up to metal high, each pad laid along its metal's direction."""
    for level in range(low, high):
        half = 0.21 if level == 5 else 0.095
        rect(CUT[level], x - half, y - half, x + half, y + half)
    for level in range(low, high + 1):
        if level == 6:
            wide = tall = 0.85
        elif level == 5 and high == 6:
            wide = tall = 0.35
        elif level in (3, 5):
            wide, tall = 0.15, 0.26
        else:
            wide, tall = 0.26, 0.15
        rect(METAL[level], x - wide, y - tall, x + wide, y + tall)


def hwire(level, x1, x2, y, width=TRACK):
    rect(METAL[level], x1, y - width / 2, x2, y + width / 2)


def vwire(level, x, y1, y2, width=TRACK):
    rect(METAL[level], x - width / 2, y1, x + width / 2, y2)


def label(net, level, x, y):
    rect(PIN[level], x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    top.shapes(layout.layer(*PIN[level])).insert(db.DText(net, snap(x), snap(y)))


# Transistor rows and their channels

class Channel:
    """Metal2 tracks, one net on each stretch, fed by Metal1 stubs from one side."""

    def __init__(self, first, step, track):
        self.first, self.step, self.track = first, step, track
        self.stubs, self.points = [], []

    def stub(self, net, x, start):
        """start() gives the far end of the stub once the heights are known."""
        self.stubs.append((net, x, start))

    def point(self, net, x):
        self.points.append((net, x))

    def spans(self):
        spans = {}
        for net, x, *_ in self.stubs + self.points:
            low, high = spans.get(net, (x, x))
            spans[net] = (min(low, x), max(high, x))
        return spans

    def assign(self):
        """Checks the fixed tracks: every net has one, and stretches on one track keep 1 um apart."""
        spans = self.spans()
        missing = sorted(set(spans) - set(self.track))
        if missing:
            raise SystemExit(f"no track for {missing}")
        ends = {}
        for net, (low, high) in sorted(spans.items(), key=lambda item: item[1]):
            slot = self.track[net]
            if slot in ends and ends[slot] + 1.0 >= low:
                raise SystemExit(f"{net} overlaps another net on track {slot}")
            ends[slot] = high
        return max(self.track[net] for net in spans) + 1

    def y(self, net):
        return self.first + self.step * self.track[net] * PITCH

    def draw(self):
        for net, (low, high) in self.spans().items():
            hwire(2, low - 0.25, high + 0.25, self.y(net))
        for net, x, start in self.stubs:
            y, ty = start(), self.y(net)
            end = ty + 0.145 * self.step
            vwire(1, x, y, end, 0.16)
            rect(METAL[1], x - 0.105, ty - 0.145, x + 0.105, ty + 0.145)
            rect(CUT[1], x - 0.095, ty - 0.095, x + 0.095, ty + 0.095)


class Row:
    """Transistors side by side, actives on one edge, gates and pins facing the channel."""

    def __init__(self, kind, channel, rail, x):
        self.kind, self.channel, self.rail, self.x = kind, channel, rail, x
        self.step = 1 if kind == "n" else -1
        self.start, self.deepest, self.devices = x, 0, []
        self.edge = self.rail_y = None

    def add(self, l, ws, diffs, gates, gap=1.2):
        # The kit's PCell puts a finger every l + 0.38 um, its diffusion stripes 0.15 um in.
        pitch, x0 = l + 0.38, self.x
        self.devices.append((x0, l, ws, diffs, gates))
        for k, net in enumerate(diffs):
            if net and net != self.rail:
                self.channel.stub(net, x0 + k * pitch + 0.15, lambda ws=ws: self.inner(ws))
        for k, net in enumerate(gates):
            self.channel.stub(net, x0 + k * pitch + 0.34 + l / 2, lambda ws=ws: self.inner(ws) + self.step * 0.2)
        self.deepest = max(self.deepest, ws)
        self.x = x0 + len(gates) * pitch + 0.3 + gap
        return x0

    def inner(self, ws):
        return self.edge + self.step * ws

    @property
    def end(self):
        return self.x - 1.2

    def draw(self):
        for x0, l, ws, diffs, gates in self.devices:
            pitch, inner = l + 0.38, self.inner(ws)
            y0 = self.edge if self.kind == "n" else self.edge - ws
            pcell("nmosHV" if self.kind == "n" else "pmosHV", x0, y0, w=um(ws * len(gates)), l=um(l), ng=len(gates))
            for k, net in enumerate(diffs):
                if net == self.rail:
                    vwire(1, x0 + k * pitch + 0.15, self.edge, self.rail_y, 0.16)
            # one gate contact per finger, beyond the active on the channel side
            for k, net in enumerate(gates):
                gx = x0 + k * pitch + 0.34 + l / 2
                rect(POLY, gx - l / 2, inner, gx + l / 2, inner + self.step * 0.55)
                rect(CONT, gx - 0.08, inner + self.step * 0.25, gx + 0.08, inner + self.step * 0.41)


# M3 verticals in the transistor block, each on its own column

columns = []


def column(net, near, low, high):
    """The free Metal3 column nearest to near for a vertical from low to high."""
    for offset in sorted((n * 0.6 for n in range(-60, 61)), key=abs):
        x = snap(near + offset)
        if all(abs(x - other) >= 0.6 or high < lo or low > hi for _, other, lo, hi in columns):
            columns.append((net, x, low, high))
            return x
    raise RuntimeError(f"no column for {net}")


# Rows
# Each add() is one PCell: gate length, finger width, the nets of its
# diffusions from left to right, then the nets of its gates.

# Metal2 tracks of each channel, counted away from its row
TRACKS_N = {
    "nb": 0, "vp": 0, "rstb": 0, "hold": 0, "selib": 0, "selhb": 0, "det_r": 0, "det_s": 0,
    "vo": 1, "tail": 1, "vm1": 1,
    "o1": 2, "vdd": 2, "rst": 2, "rstt": 2, "holdb": 2,
    "vn": 3, "seli": 3,
    "o1b": 4, "rstn": 4,
    "rsta": 5, "trimb": 5,
    "vint": 6, "selh": 6,
    "vctl": 7, "vm2": 7,
    "gain_set": 8, "vmid": 8, "vss": 8,
    "trim": 9,
}
TRACKS_P = {
    "ib": 0, "o1": 0, "vn": 0, "selib": 0,
    "nb": 1, "vo": 1, "vdd": 1, "vmid": 1, "vm2": 1, "rstb": 1, "rstt": 1, "trim": 1, "selh": 1,
    "o1b": 2, "vm1": 2, "rstn": 2, "holdb": 2,
    "rsta": 3, "hold": 3,
    "vint": 4, "gain_set": 4, "trimb": 4, "seli": 4,
    "vctl": 5, "vss": 5,
    "selhb": 6,
    "vp": 7,
    "rst": 8,
}
channel_n, channel_p = Channel(0, 1, TRACKS_N), Channel(0, -1, TRACKS_P)
row_n = Row("n", channel_n, "vss", 2.0)
row_p = Row("p", channel_p, "vdd", 2.0)

# sinks xm7, xm5 and the diode xmnb
row_n.add(2, 4, ["vss", "vo", "vss", "vo", "vss", "vo", "vss", "tail", "vss", "nb"], ["nb"] * 9)
# input pair: dummy, xm1 xm2 xm2 xm1 in two-finger units, dummy
row_n.add(2, 5, ["tail", "tail", "o1", "tail", "o1b", "tail", "o1b", "tail", "o1", "tail", "tail"],
          ["tail", "vp", "vp", "vn", "vn", "vn", "vn", "vp", "vp", "tail"])
# reset and mux switches, then the gates
switches = row_n.add(0.5, 2, ["vm1", "vn", "vint", "vctl", "gain_set"], ["rstn", "rsta", "seli", "selh"])
row_n.add(0.5, 2, ["vctl", "vmid"], ["trim"])
row_n.add(0.5, 2, ["vm2", "vp"], ["vdd"])
for diffs, gates in [(["rstb", "vss", "rsta"], ["rst", "rstn"]), (["rstt", "vss", "rstt"], ["rstb", "trimb"]),
                     (["rstn", "vss", "rstn"], ["rstt", "hold"]), (["trimb", "vss", "holdb"], ["trim", "hold"]),
                     (["seli", "vss", "seli"], ["trim", "hold"]), (["selh", "vss", "selh"], ["trim", "holdb"]),
                     (["selib", "vss", "selhb"], ["seli", "selh"])]:
    row_n.add(0.5, 0.5, diffs, gates)

# bias, second stage, then the mirror in the pattern of the pair
row_p.add(2, 5, ["vdd", "ib", "vdd", "nb", "vdd"], ["ib"] * 4)
row_p.add(1, 5, ["vdd", "vo", "vdd", "vo", "vdd", "vo", "vdd"], ["o1"] * 6)
row_p.add(1, 1.25, ["vdd", "vdd", "o1", "vdd", "o1b", "vdd", "o1b", "vdd", "o1", "vdd", "vdd"], ["vdd"] + ["o1b"] * 8 + ["vdd"])

# The PMOS switches and gates sit over their NMOS partners, so the links stay short.
row_p.x = max(row_p.x, switches)
row_p.add(0.5, 4, ["vm1", "vn", "vint", "vctl", "gain_set"], ["rsta", "rstn", "selib", "selhb"])
row_p.add(0.5, 4, ["vctl", "vmid"], ["trimb"])
row_p.add(0.5, 4, ["vm2", "vp"], ["vss"])
for diffs, gates, ws in [(["rstb", "vdd", "rsta"], ["rst", "rstn"], 1), (["vdd", None, "rstt"], ["rstb", "trimb"], 2),
                         (["vdd", None, "rstn"], ["rstt", "hold"], 2), (["trimb", "vdd", "holdb"], ["trim", "hold"], 1),
                         (["vdd", None, "seli"], ["trim", "hold"], 2), (["vdd", None, "selh"], ["trim", "holdb"], 2),
                         (["selib", "vdd", "selhb"], ["seli", "selh"], 1)]:
    row_p.add(0.5, ws, diffs, gates)


# Resistors: R1 (A) and R2 (B) in eight series segments each, ABBA across
# sixteen columns, with a grounded dummy at each end

SEGMENT = 35.125
RES_PITCH = 1.4
left = min(row_n.start, row_p.start) - 0.8
right = max(row_n.end, row_p.end) + 0.8
res_x = right + 2.0
order = ["dummy"] + ["AB"[n % 4 in (1, 2)] for n in range(16)] + ["dummy"]
terminals = {1: "det_r", 2: "det_s", 15: "vm2", 16: "vm1", 0: "vss", 17: "vss"}


def res_head(column_index):
    return res_x + column_index * RES_PITCH + 0.5


for index, net in terminals.items():
    channel_n.stub(net, res_head(index), lambda: res_y - HEAD - 0.15)


# Links between the channels and to the rails, on Metal3
# Levels: 0 vss rail, 1 channel N, 2 channel P, 3 vdd rail, 4 capacitors

links = []
spans_n, spans_p = channel_n.spans(), channel_p.spans()
for net in sorted(set(spans_n) & set(spans_p)):
    (low_n, high_n), (low_p, high_p) = spans_n[net], spans_p[net]
    near = (max(low_n, low_p) + min(high_n, high_p)) / 2
    links.append((net, column(net, near, 1, 2), 1, 2))
for net, (low, high) in spans_n.items():
    if net == "vss":
        links.append((net, column(net, right - 1.0, 0, 1), 0, 1))
for net, (low, high) in spans_p.items():
    if net == "vdd":
        links.append((net, column(net, (low + high) / 2, 2, 3), 2, 3))
    if net == "vss":
        links.append((net, column(net, (low + high) / 2, 0, 2), 0, 2))

# Cc lies over the left end of the transistors, with Rz on its right.
CC_W, CC_L, RZ_L = 40.1, 16.6, 7.0
cc_x = left + 0.6
risers = {"o1": column("o1", cc_x + CC_W + 3.4, 2, 4), "vo": column("vo", spans_p["vo"][0] + 2, 2, 4)}
for net in ("vint", "vmid", "vn", "vp"):
    low, high = spans_p[net]
    risers[net] = column(net, (low + high) / 2, 2, 4)
for net, x in risers.items():
    links.append((net, x, 2, 4))
rz_x = risers["o1"] - 0.5

for net, x, low, high in links:
    for level, channel in ((1, channel_n), (2, channel_p)):
        if low <= level <= high:
            channel.point(net, x)


# Heights

count_n, count_p = channel_n.assign(), channel_p.assign()
row_n.edge, row_n.rail_y = 1.5, 0.4
channel_n.first = row_n.edge + row_n.deepest + 1.15
channel_p.first = channel_n.first + (count_n + count_p - 1) * PITCH
row_p.edge = channel_p.first + 1.15 + row_p.deepest
row_p.rail_y = row_p.edge + 1.4
res_y = channel_n.first + (count_n - 1) * PITCH + 1.2
level_y = {0: row_n.rail_y, 3: row_p.rail_y}

cc_y = row_p.rail_y + 3.0
rz_y = cc_y + CC_L / 2 - RZ_L - HEAD
cap_y = max(cc_y + CC_L, res_y + SEGMENT) + 6.0


# Transistors, channels, rails and wells

row_n.draw()
row_p.draw()
channel_n.draw()
channel_p.draw()

hwire(1, left, right, row_n.rail_y, 0.8)
hwire(1, left, right, row_p.rail_y, 1.2)
pcell("ptap1", left + 0.3, row_n.rail_y - 0.25, w=um(right - left - 0.6), l="0.5u")
pcell("ntap1", row_p.start, row_p.rail_y - 0.5, w=um(row_p.end - row_p.start), l="1u")
# ThickGateOx covers the taps as well (TGO.b), and the well reaches 0.62 um past the ntap (NW.e1).
rect(NWELL, row_p.start - 0.62, row_p.edge - row_p.deepest - 0.62, row_p.end + 0.62, row_p.rail_y + 1.15)
rect(TGO, left - 0.3, -0.5, right + 0.3, row_p.rail_y + 1.5)

for net, x, low, high in links:
    if high == 4:
        continue
    ys = [level_y.get(level) or (channel_n if level == 1 else channel_p).y(net) for level in (low, high)]
    vwire(3, x, ys[0] - 0.25, ys[1] + 0.25)
    for level, y in zip((low, high), ys):
        via(x, y, 1 if level in (0, 3) else 2, 3)


# Resistor array

for index in range(len(order)):
    pcell("rppd", res_x + index * RES_PITCH, res_y, w="1u", l=um(SEGMENT), b="0")
lower, upper = res_y - HEAD, res_y + SEGMENT + HEAD
res_right = res_x + (len(order) - 1) * RES_PITCH + 1.0
# At this pitch the PCells' own pSD and EXTBlock come closer than their spacing, so cover the array whole.
rect(PSD, res_x - 0.18, res_y - 0.61, res_right + 0.18, res_y + SEGMENT + 0.61)
rect(EXTB, res_x - 0.2, res_y - 0.61, res_right + 0.2, res_y + SEGMENT + 0.61)


def head_link(first, second, y, level):
    if level == 1:
        rect(METAL[1], res_head(first) - 0.48, y - 0.15, res_head(second) + 0.48, y + 0.15)
    else:
        for index in (first, second):
            rect(CUT[1], res_head(index) - 0.095, y - 0.095, res_head(index) + 0.095, y + 0.095)
        hwire(2, res_head(first) - 0.2, res_head(second) + 0.2, y)


# series links alternate ends, neighbours on Metal1, longer hops on Metal2
for chain in "AB":
    columns_of = [index for index, kind in enumerate(order) if kind == chain]
    for n, (first, second) in enumerate(zip(columns_of, columns_of[1:])):
        y = upper if n % 2 == 0 else lower
        head_link(first, second, y, 1 if second == first + 1 else 2)
for index in (0, len(order) - 1):
    vwire(3, res_head(index), lower - 0.2, upper + 0.2)
    via(res_head(index), lower, 1, 3)
    via(res_head(index), upper, 1, 3)


# Miller capacitor and its zero resistor

pcell("cmim", cc_x, cc_y, w=um(CC_W), l=um(CC_L))
pcell("rppd", rz_x, rz_y, w="1u", l=um(RZ_L), b="0")
rz_top = rz_y + RZ_L + HEAD
via(rz_x + 0.5, rz_top, 1, 6)
rect(METAL[6], cc_x + CC_W - 1.0, rz_top - 0.82, rz_x + 1.35, rz_top + 0.82)
via(rz_x + 0.5, rz_y - HEAD, 1, 3)
vo_x = risers["vo"]
rect(METAL[5], vo_x - 1.0, cc_y - 1.5, vo_x + 1.0, cc_y)
via(vo_x, cc_y - 1.2, 3, 5)


# C1 (A) and C2 (B) in four units each, ABBA BAAB along one row

CU_W, CU_L, CU_PITCH = 11.7, 36.27, 13.5
units = "ABBABAAB"
centres = [left + 0.6 + n * CU_PITCH + CU_W / 2 for n in range(len(units))]
y_vint, y_vmid = cap_y - 1.8, cap_y - 3.3
y_vn = cap_y + CU_L + 1.8
y_vp = y_vn + 3.3
# The PCell insets its TopMetal1 plate from the MIM edge, and other TopMetal1 must keep
# 0.6 um off the MIM (MIM.e), so each tab starts 1.5 um inside the plate.
for centre, kind in zip(centres, units):
    pcell("cmim", centre - CU_W / 2, cap_y, w=um(CU_W), l=um(CU_L))
    if kind == "A":
        rect(METAL[5], centre - 1.0, y_vint - 0.4, centre + 1.0, cap_y)
        for dx in (-0.6, 0, 0.6):
            rect(CUT[4], centre + dx - 0.095, y_vint - 0.095, centre + dx + 0.095, y_vint + 0.095)
        rect(METAL[6], centre - 0.82, cap_y + CU_L - 1.5, centre + 0.82, y_vn + 0.7)
        rect(CUT[5], centre - 0.21, y_vn - 0.21, centre + 0.21, y_vn + 0.21)
    else:
        rect(METAL[5], centre - 1.0, y_vmid, centre + 1.0, cap_y)
        rect(METAL[6], centre - 0.82, cap_y + CU_L - 1.5, centre + 0.82, y_vp)


def span(net, xs):
    return min(xs + [risers[net]]) - 1.0, max(xs + [risers[net]]) + 1.0


a_centres = [c for c, kind in zip(centres, units) if kind == "A"]
b_centres = [c for c, kind in zip(centres, units) if kind == "B"]
hwire(4, *span("vint", a_centres), y_vint, 0.8)
hwire(5, *span("vmid", b_centres), y_vmid, 0.8)
hwire(5, *span("vn", a_centres), y_vn, 1.0)
hwire(6, *span("vp", b_centres), y_vp, 1.64)


# Risers
# vn and vp reach their buses above the row on Metal3 under the capacitors.

ends = {"o1": (rz_y - HEAD, 3), "vo": (cc_y - 1.2, 3), "vint": (y_vint, 4), "vmid": (y_vmid, 5), "vn": (y_vn, 5), "vp": (y_vp, 6)}
for net, x in risers.items():
    y, level = ends[net]
    low = channel_p.y(net)
    vwire(3, x, low - 0.25, y + 0.25)
    via(x, low, 2, 3)
    if level > 3:
        via(x, y, 3, level)


# Ports

for net in ("det_s", "det_r", "vo", "vint", "vn", "vctl", "gain_set", "vmid", "rst", "hold", "trim", "ib"):
    channel = channel_n if net in channel_n.track else channel_p
    label(net, 2, channel.spans()[net][0], channel.y(net))
label("vdd", 1, left + 1.0, row_p.rail_y)
label("vss", 1, left + 1.0, row_n.rail_y)

layout.write(sys.argv[1])
