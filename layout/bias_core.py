#!/usr/bin/env python3
"""Draws the daptrim bias core with the kit's PCells: build/gds/bias_core.gds.

Floor plan, bottom to top: the NMOS row, two PMOS rows on VDDA, the op-amp input pair in
its own well on the tail, then the rppd array and the op-amp's resistors. Every row sends
its terminals up on Metal2 into a channel of Metal3 tracks above it, one track a net; nets
that leave a channel, and every port, run on a Metal4 column at the left, where the two
MIM capacitors sit. Units are um.

    python3 layout/bias_core.py build/gds/bias_core.gds
"""
import os
import sys
from pathlib import Path

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout"
sys.path[:0] = [str(KIT / "python"), str(KIT / "python/pycell4klayout-api/source/python")]
os.environ.setdefault("KLAYOUT_PATH", str(KIT))

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the SG13_dev PCells)

CELL = "bias_core"
PORTS = ["VDDA", "VSSA", "VREF", "ENA", "TRIM4A", "TRIM3A", "TRIM2A", "TRIM1A", "TRIM0A",
         "DRIVE", "GATE", "VBP", "VBC", "OUTP", "OUTN"]
# The nodes of RB keep their schematic names in the extraction, so that the whole-macro decks
# can set the bias resistor's nodes at their operating point.
# The same holds for the joints of the op-amp's reference resistor, drawn in eight segments.
NAMED = {f"rb{k:02d}" for k in range(1, 17)} | {f"opres{k}" for k in range(1, 8)}
# nets that carry the 4 mA of the outputs, or feed every row
WIDE = {"VSSA": 1.0, "VDDA": 1.0, "OUTP": 1.0, "OUTN": 1.0}

ly = db.Layout()
ly.dbu = 0.001
top = ly.create_cell(CELL)
LAYER = {name: ly.layer(*number) for name, number in {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "Metal1": (8, 0),
    "Metal2": (10, 0), "pSD": (14, 0), "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "NWell": (31, 0), "ThickGateOx": (44, 0), "Via3": (49, 0), "Metal4": (50, 0),
    "Metal3.text": (30, 25), "Metal4.pin": (50, 2), "Metal4.text": (50, 25), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0)}.items()}


def um(value):
    return int(round(value * 1000))


def rect(layer, x1, y1, x2, y2):
    top.shapes(LAYER[layer]).insert(db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))


def square(layer, x, y, size):
    rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def pcell(name, x, y, **params):
    cell = ly.create_cell(name, "SG13_dev", {key: f"{value}u" if isinstance(value, float) else str(value)
                                             for key, value in params.items()})
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(um(x), um(y))))
    return cell


def boxes(cell, layer):
    """Boxes of one layer in a placed PCell, in um relative to its origin."""
    found = []
    for shape in cell.shapes(LAYER[layer]).each():
        box = shape.bbox()
        found.append((box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000))
    return sorted(found)


# Pins: (net, x, y, side) where a terminal leaves its device on Metal2, going "up" or
# "down" into the channel on that side of its row.
class Row:
    def __init__(self, y):
        self.y = y
        self.pins = []
        self.top = y

    def pin(self, net, x, y, side="up"):
        """A Via1 on a device terminal's Metal1 at (x, y), to be carried on Metal2."""
        square("Via1", x, y, 0.19)
        square("Metal1", x, y, 0.31)
        self.pins.append((net, x, y, side))


def mos(row, kind, x, w, l, fingers, drain, gate, source):
    """One sg13_hv MOS with its fingers' gates joined above the active area; returns its right edge."""
    cell = pcell(kind, x, row.y, w=w, l=l, ng=fingers)
    finger = w / fingers
    strips = [b for b in boxes(cell, "Metal1") if b[3] - b[1] > 0.2]
    polys = boxes(cell, "GatPoly")
    for index, (x1, _, x2, _) in enumerate(strips):
        row.pin(source if index % 2 == 0 else drain, x + (x1 + x2) / 2, row.y + finger - 0.2)
    # gate bar above the active area, reached from every finger, with its contact at the right
    bar_low, bar_high = finger + 0.30, finger + 0.66
    for x1, _, x2, _ in polys:
        rect("GatPoly", x + x1, row.y + finger, x + x2, row.y + bar_high)
    pad = x + strips[-1][2] + 0.62
    rect("GatPoly", x + polys[0][0], row.y + bar_low, pad + 0.25, row.y + bar_high)
    square("Cont", pad, row.y + (bar_low + bar_high) / 2, 0.16)
    row.pin(gate, pad, row.y + (bar_low + bar_high) / 2)
    row.top = max(row.top, row.y + bar_high)
    return pad + 0.4


def tap_strip(row, net, x1, x2, well):
    """A well or substrate tie along the bottom of a transistor row; its pin is at the left end."""
    y1, y2 = row.y - 1.6, row.y - 1.0
    rect("Activ", x1, y1, x2, y2)
    rect("Metal1", x1, y1 + 0.05, x2, y2 - 0.05)
    step = 0.5
    x = x1 + 0.25
    while x < x2 - 0.2:
        square("Cont", x, (y1 + y2) / 2, 0.16)
        x += step
    if not well:
        rect("pSD", x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2)
    row.pin(net, x1 + 0.3, (y1 + y2) / 2)


def transistor_row(y, kind, devices, body, x0):
    """A row of one MOS kind on one body net, its tie strip, well and thick-oxide marker."""
    row = Row(y)
    x = x0 + 1.5
    for device in devices:
        x = mos(row, kind, x, *device) + 1.6
    right = x
    tap_strip(row, body, x0, right, well=(kind == "pmosHV"))
    if kind == "pmosHV":
        rect("NWell", x0 - 0.8, y - 2.4, right + 0.8, row.top + 0.8)
    rect("ThickGateOx", x0 - 0.5, y - 2.1, right + 0.5, row.top + 0.5)
    row.right = right
    return row


def resistor_row(y, units, x0, pitch):
    """rppd units standing side by side; units = [(w, l, bottom net, top net) or None for a gap]."""
    row = Row(y)
    x = x0
    for unit in units:
        if unit is not None:
            w, l, bottom, top_net = unit
            pcell("rppd", x, y, w=w, l=l)
            # the bars are w wide; bottom terminals leave at the left, top ones at the right
            row.pin(bottom, x + 0.3, y - 0.28, "down")
            row.pin(top_net, x + w - 0.3, y + l + 0.28, "up")
            row.top = max(row.top, y + l + 0.43)
        x += pitch
    row.right = x
    return row


class Channel:
    """Metal3 tracks between two rows, one a net, fed from the pins that point into it."""

    labelled = {}

    def __init__(self, y, pins):
        self.pins = pins
        nets = []
        for net, *_ in pins:
            if net not in nets:
                nets.append(net)
        self.tracks = {}
        yy = y + 0.6
        for net in nets:
            width = WIDE.get(net, 0.3)
            self.tracks[net] = (yy + width / 2, width)
            yy += width + 0.45
        self.top = yy + 0.3
        self.span = {net: [min(p[1] for p in pins if p[0] == net), max(p[1] for p in pins if p[0] == net)]
                     for net in nets}

    def draw(self, columns):
        for net, x, y, _ in self.pins:
            track, width = self.tracks[net]
            rect("Metal2", x - 0.13, min(y, track) - 0.145, x + 0.13, max(y, track) + 0.145)
            square("Via2", x, track, 0.19)
        for net, (track, width) in self.tracks.items():
            x1, x2 = self.span[net]
            if net in columns:
                x1 = min(x1, columns[net])
                square("Via3", columns[net], track, 0.19)
            rect("Metal3", x1 - 0.3, track - width / 2, x2 + 0.3, track + width / 2)
            if net in NAMED and not self.labelled.get(net):
                top.shapes(LAYER["Metal3.text"]).insert(db.Text(net, db.Trans(um(x2), um(track))))
                Channel.labelled[net] = True


def array_units():
    """The rppd array: RB (17), RTP (5) and RTN (5) interleaved about the centre, dummies around it.

    Grid positions (i, j) with i = -4 .. 4 and j = -1 .. 1; each set has its centroid at (0, 0),
    so a linear gradient in x or y moves RB and both terminations alike.
    """
    rtp = {(0, 1), (-3, -1), (3, -1), (-2, 1), (2, 0)}
    rtn = {(0, -1), (3, 1), (-3, 1), (2, -1), (-2, 0)}
    grid = {}
    for j in (-1, 0, 1):
        for i in range(-4, 5):
            grid[(i, j)] = "RTP" if (i, j) in rtp else "RTN" if (i, j) in rtn else "RB"
    return grid


def array_rows():
    """Unit nets of every array row, bottom to top, with the RB chain wired as a serpentine."""
    grid = array_units()
    order = []
    for j in (-1, 0, 1):
        line = [i for i in range(-4, 5) if grid[(i, j)] == "RB"]
        order += [(i, j) for i in (line if j != 0 else line[::-1])]
    assert len(order) == 17
    nets = {}
    # RB runs from rbtop to VSSA; each link between two units is its own node
    previous_side, node = None, "rbtop"
    for k, (i, j) in enumerate(order):
        following = order[k + 1] if k + 1 < len(order) else None
        out = "VSSA" if following is None else f"rb{k + 1:02d}"
        if following is None:
            enter = "bottom" if previous_side == "top" else "top"
        elif following[1] > j:
            enter = "bottom"      # leave from the top into the shared channel above
        elif following[1] < j:
            enter = "top"
        else:
            enter = "top" if previous_side == "top" else "bottom"
        if k == 0:
            enter = "bottom"
        leave = "top" if enter == "bottom" else "bottom"
        nets[(i, j)] = (node, out) if enter == "bottom" else (out, node)
        previous_side, node = leave, out
    for position, kind in grid.items():
        if kind == "RTP":
            nets[position] = ("VSSA", "OUTP")
        elif kind == "RTN":
            nets[position] = ("VSSA", "OUTN")
    rows = []
    for j in (-2, -1, 0, 1, 2):
        units = []
        for i in range(-5, 6):
            bottom, top_net = nets.get((i, j), ("VSSA", "VSSA"))
            units.append((4.0, 7.445, bottom, top_net))
        rows.append(units)
    return rows


def cap(x, y, side, top_net, bottom_net, columns):
    """A cap_cmim of side um at (x, y): top plate on TopMetal1, bottom plate on Metal5, both run right
    to their Metal4 columns."""
    pcell("cmim", x, y, w=side, l=side)
    # bottom plate strap on Metal5 near the lower edge, top plate strap on TopMetal1 near the upper edge
    yb = y + 1.5
    rect("Metal5", x + side, yb - 0.5, columns[bottom_net] + 0.3, yb + 0.5)
    square("Via4", columns[bottom_net], yb, 0.19)
    yt = y + side - 2.5
    rect("TopMetal1", x + side - 2.0, yt - 0.9, columns[top_net] + 0.9, yt + 0.9)
    square("TopVia1", columns[top_net], yt, 0.42)
    rect("Metal5", columns[top_net] - 0.4, yt - 0.4, columns[top_net] + 0.4, yt + 0.4)
    square("Via4", columns[top_net], yt, 0.19)
    return (y + 1.0, y + side - 1.0)


def main(out):
    x0 = 0.0
    nmos_devices = [
        (40.0, 1.0, 4, "VBP", "GATE", "rbtop"),      # follower
        (16.0, 2.0, 2, "nbn", "nbn", "VSSA"),        # VBC mirror
        (16.0, 2.0, 2, "VBC", "nbn", "VSSA"),
        (5.0, 2.0, 1, "n2", "n2", "VSSA"),           # op-amp load
        (5.0, 2.0, 1, "n1", "n2", "VSSA"),
        (20.0, 2.0, 2, "DRIVE", "n1", "VSSA"),       # op-amp output
        (2.0, 0.45, 1, "nres", "ENA", "VSSA"),       # power-down
        (1.0, 0.45, 1, "enb", "ENA", "VSSA"),
        (2.0, 0.45, 1, "DRIVE", "enb", "VSSA"),
        (1.0, 0.45, 1, "n1", "enb", "VSSA"),
    ]
    # slices drawn 0.099 um narrower than k units, the narrow hv PMOS's extra width in current
    slices = [0.34, 0.78, 1.66, 3.42, 6.94]
    # the master's fixed part in 12 um fingers like the unit source, split about its slices
    master_row = ([(48.0, 2.0, 4, "mid", "VBP", "VDDA")]
                  + [(w, 2.0, 1, f"mid{k}", "VBP", "VDDA") for k, w in enumerate(slices)]
                  + [(48.0, 2.0, 4, "mid", "VBP", "VDDA"),
                     (5.55, 2.0, 1, "mid", "VBP", "VDDA"),
                     (48.0, 2.0, 6, "nbn", "VBP", "VDDA"),       # VBC generator's copy
                     (8.0, 2.0, 1, "VBC", "VBC", "VDDA"),        # VBC load
                     (20.0, 1.0, 2, "pbias", "pbias", "VDDA"),   # op-amp reference
                     (40.0, 1.0, 4, "tail", "pbias", "VDDA"),
                     (80.0, 1.0, 8, "DRIVE", "pbias", "VDDA")])
    cascode_row = ([(50.85, 0.5, 6, "VBP", "VBC", "mid")]
                   + [(w, 1.0, 1, f"cas{k}", "VBC", f"mid{k}") for k, w in enumerate(slices)]
                   + [(2.0, 0.45, 1, "VBP", f"TRIM{k}A", f"cas{k}") for k in range(5)]
                   + [(2.0, 0.4, 1, "VBP", "ENA", "VDDA"),
                      (2.0, 0.4, 1, "pbias", "ENA", "VDDA"),
                      (2.0, 0.4, 1, "enb", "ENA", "VDDA")])
    pair_row = [(10.0, 2.0, 1, "n1", "VREF", "tail"), (10.0, 2.0, 1, "n2", "rbtop", "tail"),
                (10.0, 2.0, 1, "n2", "rbtop", "tail"), (10.0, 2.0, 1, "n1", "VREF", "tail")]

    rows, channels = [], []
    y = 3.0
    for kind, devices, body in (("nmosHV", nmos_devices, "VSSA"), ("pmosHV", master_row, "VDDA"),
                                ("pmosHV", cascode_row, "VDDA"), ("pmosHV", pair_row, "tail")):
        row = transistor_row(y, kind, devices, body, x0)
        rows.append(row)
        channel = Channel(row.top + 0.5, row.pins)
        channels.append(channel)
        y = channel.top + 3.2

    # rppd array and the op-amp's resistors; channels between rows take pins from both sides
    resistor_rows = array_rows()
    # the op-amp's 110 kohm reference resistor in eight series segments, wired end to end
    chain = []
    for k in range(8):
        low, high = f"opres{k}", f"opres{k + 1}"
        chain.append((0.5, 26.725, low if k % 2 == 0 else high, high if k % 2 == 0 else low))
    names = {"opres0": "pbias", "opres8": "nres"}
    chain = [(w, l, names.get(b, b), names.get(t, t)) for w, l, b, t in chain]
    opamp_resistors = chain + [None, (2.0, 20.0, "n1", "nz")]

    y += 1.0
    first_channel_y = y
    y += 8.0
    drawn = []
    for units in resistor_rows:
        drawn.append(resistor_row(y, units, x0 + 1.0, 5.0))
        y = drawn[-1].top + 13.0
    drawn.append(resistor_row(y, opamp_resistors, x0 + 1.0, 2.4))
    # channel below the array, then between rows, then above the top row
    pins = [p for p in drawn[0].pins if p[3] == "down"]
    channels.append(Channel(first_channel_y, pins))
    for lower, upper in zip(drawn, drawn[1:]):
        pins = [p for p in lower.pins if p[3] == "up"] + [p for p in upper.pins if p[3] == "down"]
        channels.append(Channel(lower.top + 0.2, pins))
    channels.append(Channel(drawn[-1].top + 0.2, [p for p in drawn[-1].pins if p[3] == "up"]))
    for upper, channel in zip(drawn, channels[-len(drawn) - 1:]):
        if channel.top > upper.y - 0.8:
            raise ValueError(f"the channel under the resistor row at {upper.y:.2f} um is too tall: {channel.top:.2f} {list(channel.tracks)}")

    # nets in more than one channel, and every port, get a Metal4 column at the left
    seen = {}
    for index, channel in enumerate(channels):
        for net in channel.tracks:
            seen.setdefault(net, set()).add(index)
    # VBC decoupling in two halves, because one MIM may hold at most 5625 um2
    capacitors = ((57.7, "VBC", "VBP"), (57.7, "VBC", "VBP"), (28.3, "nz", "DRIVE"))
    plates = {net for _, top_net, bottom_net in capacitors for net in (top_net, bottom_net)}
    global_nets = PORTS + sorted(n for n, s in seen.items() if (len(s) > 1 or n in plates) and n not in PORTS)
    columns, x = {}, x0 - 2.0
    for net in global_nets:
        width = WIDE.get(net, 0.3)
        columns[net] = x - width / 2
        x -= width + 0.6
    for channel in channels:
        channel.draw(columns)
    low = min(channel.tracks[n][0] for channel in channels for n in channel.tracks) - 1.0
    high = channels[-1].top + 2.0

    # capacitors left of the columns; their straps cross the columns on Metal5 and TopMetal1
    left = x - 2.0
    ends = {}
    for (side, top_net, bottom_net), yc in zip(capacitors, (low, low + 62.0, low + 124.0)):
        for net in (top_net, bottom_net):
            if net not in columns:
                raise ValueError(f"{net} has no column")
        span = cap(left - side, yc, side, top_net, bottom_net, columns)
        for net in (top_net, bottom_net):
            ends.setdefault(net, []).extend(span)
    for net in global_nets:
        tracks = [channel.tracks[net][0] for channel in channels if net in channel.tracks]
        if net in ends:
            tracks += ends[net]
        if not tracks:
            raise ValueError(f"port {net} is not on any device")
        width = WIDE.get(net, 0.3)
        y1, y2 = min(tracks) - 0.3, (high if net in PORTS else max(tracks) + 0.3)
        rect("Metal4", columns[net] - width / 2, y1, columns[net] + width / 2, y2)
        if net in PORTS:
            rect("Metal4.pin", columns[net] - width / 2, y2 - 1.0, columns[net] + width / 2, y2)
            top.shapes(LAYER["Metal4.text"]).insert(db.Text(net, db.Trans(um(columns[net]), um(y2 - 0.5))))

    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out))
    box = top.bbox()
    print(f"{out}: {box.width() / 1000:.1f} x {box.height() / 1000:.1f} um")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/bias_core.gds")
