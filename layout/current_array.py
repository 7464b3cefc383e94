#!/usr/bin/env python3
"""Draws the daptrim current array with the kit's PCells: build/gds/current_array.gds.

One unit site is drawn once and placed at all 18 by 18 sites of model/array_order.py. A site
holds the source and cascode in a VDDA well column on its left and the switch pair in its own
well on com at its bottom right. Above the switches, every row of sites carries its gate lines,
VDDA, VBC and VBP on Metal2; OUTP and OUTN run down every column on Metal3 to two Metal4 buses
at the bottom. The gate lines leave at the left, where the MSB cells' rows meet on Metal3
risers. Units are um.

    python3 layout/current_array.py build/gds/current_array.gds
"""
import os
import sys
from collections import namedtuple
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import array_order  # noqa: E402

CELL = "current_array"
UNIT = "unit_site"
SITES = array_order.SITES
PITCH = (13.18, 12.75)

# devices in the site: (PCell w, l, lower left corner of the active area)
SOURCE = ("12u", "2u", (1.18, 0.2))
CASCODE = ("6u", "0.5u", (4.07, 4.9))
SWITCH_P = ("2u", "0.45u", (8.29, 1.0))
SWITCH_N = ("2u", "0.45u", (9.63, 1.0))
# active areas the PCells draw for those sizes, checked when drawing
ACTIVE = {"12u": (2.68, 12.0), "6u": (1.18, 6.0), "2u": (1.13, 2.0)}

# wells: the VDDA column stacks up with its neighbours in y, the switch well stands alone
VDDA_WELL = (0.0, -0.42, 5.87, 12.82)
SWITCH_WELL = (7.67, -0.42, 11.38, 3.62)
SWITCH_WELL_UM = (round(SWITCH_WELL[2] - SWITCH_WELL[0], 3), round(SWITCH_WELL[3] - SWITCH_WELL[1], 3))

# a dummy's Metal1 ties: its source's drain strip to the VDDA well tie, over the source's gate,
# and its common node's tie to that strip
DUMMY_BRIDGE = (1.3, 6.0, 3.75, 6.3)
DUMMY_COMMON = (3.7, 0.2, 5.1, 0.5)

# row tracks on Metal2, centre y in the site
GATE_TRACKS = [2.65 + 0.62 * k for k in range(14)]
GATE_WIDTH = 0.22
VDDA_TRACK, VDDA_TRACK_WIDTH = 11.25, 0.36
VBC_TRACK, VBP_TRACK, BIAS_WIDTH = 11.85, 12.42, 0.3

# where each gate's Metal1 spur runs (x), from its contact pad at y
SPUR = {"source": (2.52, 12.42), "cascode": (4.66, 11.12), "switch_p": (8.855, 3.22), "switch_n": (10.195, 3.22)}
# drain pads of the switches on Metal2, under the column's output lines
OUTPUT_X = {"OUTP": 8.44, "OUTN": 10.61}
OUTPUT_VIA1, OUTPUT_VIA2 = 1.45, 1.95
# the site's VDDA stack from Metal1 up to its column's Metal5 strap
STACK_X, STACK_Y = 1.02, (1.0, 1.6)
# bias straps on Metal4 over the VDDA column, one pair in every column
STRAP_X = {"VBP": 2.0, "VBC": 3.1}

# VDDA grid
M5_STRAP = (0.3, 5.6)
TM1_STRAP = (4.8, 7.8)

# edges, in the frame of site R00C00's lower left corner
RING_WIDTH, RING_GAP = 1.0, 1.0
BIAS_RISER_X = {"VBP": -3.0, "VBC": -3.8}
BIAS_RISER_WIDTH = 0.5
VDDA_BAR_WIDTH = 4.0
GATE_RISER_X0, GATE_RISER_PITCH, GATE_RISER_WIDTH = -5.0, 0.5, 0.26
OUTPUT_BUS = {"OUTP": (-5.0, -3.0), "OUTN": (-8.0, -6.0)}
OUTPUT_LINE_WIDTH = 0.3

Area = namedtuple("Area", "left bottom right top")

# the SWP risers side by side, then the SWN risers, as on the row tracks
MSB_NETS = [f"SW{side}M{k}" for side in "PN" for k in range(array_order.MSB_CELLS)]


def vdda_grid():
    """The VDDA grid as drawn, for the model's supply drop."""
    return {
        "site_um": PITCH,
        "sites": SITES,
        "straps": [
            {"layer": "Metal5", "direction": "vertical", "width_um": round(M5_STRAP[1] - M5_STRAP[0], 3),
             "every_sites": 1},
            {"layer": "TopMetal1", "direction": "horizontal", "width_um": round(TM1_STRAP[1] - TM1_STRAP[0], 3),
             "every_sites": 1},
            {"layer": "Metal2", "direction": "horizontal", "width_um": VDDA_TRACK_WIDTH, "every_sites": 1},
        ],
        "feeds": ["left", "right"],
        "tap": ("each unit's source strip, joined to its n-well tie on Metal1, climbs to its column's Metal5 strap "
                "through a stack of two cuts on each via level at the bottom of the site, and meets its row's "
                "Metal2 VDDA track through one Via1; TopMetal1 rows join the Metal5 columns at every site "
                "and end on a TopMetal1 bar at the left and at the right edge"),
    }


def right_edge():
    """x of the last switch well's right edge, the array's right side."""
    return (SITES - 1) * PITCH[0] + SWITCH_WELL[2]


def top_edge():
    """y of the top row's VDDA well edge, the array's top side."""
    return (SITES - 1) * PITCH[1] + VDDA_WELL[3]


def row_lines(row):
    """The gate lines of one drawn row, bottom first: [(net, track y, switch, [columns])].

    MSB pairs come first, then the LSB units'. A full-scale step moves every SWP line one way and
    every SWN line the other, so the SWP lines take one half of the tracks and the SWN lines the
    other, in the opposite order: neighbours mostly move together, and only a cell's own pair
    meets across the middle. A half of fewer lines than tracks spreads them out.
    """
    pairs = {}
    for col in range(1, SITES - 1):
        kind, index = array_order.role(row, col)
        if kind in ("msb", "lsb"):
            letter = "M" if kind == "msb" else "L"
            pairs.setdefault((kind != "msb", index), (f"SWP{letter}{index}", f"SWN{letter}{index}", []))[2].append(col)
    ordered = [pairs[key] for key in sorted(pairs, key=lambda key: (key[0], pairs[key][2][0]))]
    half = len(GATE_TRACKS) // 2
    if len(ordered) > half:
        raise ValueError(f"row {row} needs {len(ordered)} gate line pairs, more than the {half} a half holds")
    spread = [round(k * (half - 1) / max(len(ordered) - 1, 1)) for k in range(len(ordered))]
    # Every other block row trades the halves, so that each cell's SWP and SWN lines meet the
    # site's bias nets in equal measure and a full-scale step kicks VBP by no net charge.
    low, high = ("switch_p", "switch_n") if (row - 1) // array_order.BLOCK % 2 == 0 else ("switch_n", "switch_p")
    lines = []
    for index, (swp, swn, cols) in enumerate(ordered):
        nets = {"switch_p": swp, "switch_n": swn}
        lines.append((nets[low], GATE_TRACKS[spread[index]], low, cols))
        lines.append((nets[high], GATE_TRACKS[len(GATE_TRACKS) - 1 - spread[index]], high, cols))
    return sorted(lines, key=lambda line: line[1])


def main(out):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout"
    sys.path[:0] = [str(kit / "python"), str(kit / "python/pycell4klayout-api/source/python")]
    os.environ.setdefault("KLAYOUT_PATH", str(kit))
    import klayout.db as db
    import sg13g2_pycell_lib  # noqa: F401  (registers the SG13_dev PCells)

    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(CELL)
    unit = ly.create_cell(UNIT)
    layer = {name: ly.layer(*number) for name, number in {
        "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0),
        "pSD": (14, 0), "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0),
        "ThickGateOx": (44, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
        "TopVia1": (125, 0), "TopMetal1": (126, 0),
        "Metal1.pin": (8, 2), "Metal2.pin": (10, 2), "Metal3.pin": (30, 2), "Metal4.pin": (50, 2),
        "TopMetal1.pin": (126, 2), "Metal1.text": (8, 25), "Metal2.text": (10, 25), "Metal3.text": (30, 25),
        "Metal4.text": (50, 25), "TopMetal1.text": (126, 25)}.items()}

    def um(value):
        return int(round(value * 1000))

    def rect(cell, name, x1, y1, x2, y2):
        cell.shapes(layer[name]).insert(db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))

    def square(cell, name, x, y, size):
        rect(cell, name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(name, net, x1, y1, x2, y2):
        rect(top, f"{name}.pin", x1, y1, x2, y2)
        top.shapes(layer[f"{name}.text"]).insert(db.Text(net, db.Trans(um((x1 + x2) / 2), um((y1 + y2) / 2))))

    def contacts(cell, x1, y1, x2, y2):
        """A line of contacts along the long side of a tie's active area, 0.5 um apart."""
        along_x = x2 - x1 > y2 - y1
        start, stop = (x1, x2) if along_x else (y1, y2)
        count = int((stop - start - 0.3) / 0.5) + 1
        first = (start + stop) / 2 - 0.5 * (count - 1) / 2
        for k in range(count):
            position = first + 0.5 * k
            square(cell, "Cont", position if along_x else (x1 + x2) / 2, (y1 + y2) / 2 if along_x else position, 0.16)

    # unit site
    def mos(device):
        w, l, (x, y) = device
        cell = ly.create_cell("pmosHV", "SG13_dev", {"w": w, "l": l, "ng": "1"})
        box = [shape.bbox() for shape in cell.shapes(layer["Activ"]).each()]
        width, height = max(b.width() for b in box) / 1000, max(b.height() for b in box) / 1000
        if (width, height) != ACTIVE[w]:
            raise ValueError(f"the pmosHV PCell drew a {width} x {height} um active area for w={w}, l={l}")
        unit.insert(db.CellInstArray(cell.cell_index(), db.Trans(um(x), um(y))))
        return Area(x, y, x + width, y + height)

    def gate_contact(device, name, cuts):
        """Poly above the active area with a row of contacts and a Metal1 pad, centred on the spur."""
        rect(unit, "GatPoly", device.left + 0.34, device.top, device.right - 0.34, device.top + 0.37)
        spur_x, pad_y = SPUR[name]
        for k in range(cuts):
            square(unit, "Cont", spur_x + 0.5 * (k - (cuts - 1) / 2), pad_y, 0.16)
        # a lone contact's pad runs on upwards to reach the Metal1 area rule
        half = 0.25 * (cuts - 1) + 0.13
        rect(unit, "Metal1", spur_x - half, pad_y - 0.13, spur_x + half, pad_y + (0.23 if cuts == 1 else 0.13))

    source = mos(SOURCE)
    cascode = mos(CASCODE)
    switch_p = mos(SWITCH_P)
    switch_n = mos(SWITCH_N)
    gate_contact(source, "source", 2)
    gate_contact(cascode, "cascode", 1)
    gate_contact(switch_p, "switch_p", 1)
    gate_contact(switch_n, "switch_n", 1)
    for x1, y1, x2, y2 in (VDDA_WELL, SWITCH_WELL):
        rect(unit, "NWell", x1, y1, x2, y2)
        rect(unit, "ThickGateOx", x1, y1, x2, y2)

    # VDDA well tie beside the source, sharing its source strip
    tie = Area(VDDA_WELL[0] + 0.62, source.bottom, VDDA_WELL[0] + 0.92, source.top)
    rect(unit, "Activ", *tie)
    contacts(unit, *tie)
    rect(unit, "Metal1", tie.left, tie.bottom, source.left + 0.23, tie.top)

    # source drain to cascode source
    rect(unit, "Metal1", source.right - 0.23, cascode.bottom, cascode.left + 0.23, cascode.top)

    # switch well tie under the pair, joined to both switch sources and to the cascode drain
    tie = Area(switch_p.left, 0.2, switch_n.right, 0.5)
    rect(unit, "Activ", *tie)
    contacts(unit, *tie)
    rect(unit, "Metal1", *tie)
    rect(unit, "Metal1", switch_p.right - 0.23, tie.bottom, switch_n.left + 0.23, switch_p.top)
    drain_x = cascode.right - 0.15
    rect(unit, "Metal1", drain_x - 0.1, tie.bottom, drain_x + 0.1, cascode.bottom + 0.1)
    rect(unit, "Metal1", drain_x - 0.1, tie.bottom, switch_p.left + 0.3, tie.top)

    # switch drains up to Metal2 pads
    for x in OUTPUT_X.values():
        rect(unit, "Metal1", x - 0.105, OUTPUT_VIA1 - 0.145, x + 0.105, OUTPUT_VIA1 + 0.145)
        square(unit, "Via1", x, OUTPUT_VIA1, 0.19)
        rect(unit, "Metal2", x - 0.145, OUTPUT_VIA1 - 0.2, x + 0.145, OUTPUT_VIA2 + 0.3)

    # VDDA stack, and the source strip's cut to the row's VDDA track
    for name in ("Metal2", "Metal3", "Metal4"):
        rect(unit, name, STACK_X - 0.22, STACK_Y[0] - 0.25, STACK_X + 0.23, STACK_Y[1] + 0.25)
    for y in STACK_Y:
        for name in ("Via1", "Via2", "Via3", "Via4"):
            square(unit, name, STACK_X, y, 0.19)
    square(unit, "Via1", STACK_X, VDDA_TRACK, 0.19)

    # sites, with the metal that joins each one's pins to its row and column
    def spur(x0, y0, name, track):
        x, pad_y = SPUR[name]
        rect(top, "Metal1", x0 + x - 0.13, y0 + min(pad_y, track - 0.145), x0 + x + 0.13, y0 + max(pad_y, track + 0.145))
        square(top, "Via1", x0 + x, y0 + track, 0.19)

    lines = {row: row_lines(row) for row in range(1, SITES - 1)}
    for row in range(SITES):
        for col in range(SITES):
            x0, y0 = col * PITCH[0], row * PITCH[1]
            top.insert(db.CellInstArray(unit.cell_index(), db.Trans(um(x0), um(y0))))
            kind, _ = array_order.role(row, col)
            if kind in ("msb", "lsb"):
                track = {name: y for _, y, name, cols in lines[row] if col in cols}
                track.update(source=VBP_TRACK, cascode=VBC_TRACK)
                for name, y in track.items():
                    spur(x0, y0, name, y)
                for x in OUTPUT_X.values():
                    square(top, "Via2", x0 + x, y0 + OUTPUT_VIA2, 0.19)
            else:
                # dummies: every pin on VDDA, the drains through a Metal2 jumper to the stack
                for name in SPUR:
                    spur(x0, y0, name, VDDA_TRACK)
                rect(top, "Metal2", x0 + STACK_X - 0.22, y0 + OUTPUT_VIA1 - 0.1,
                     x0 + OUTPUT_X["OUTN"] + 0.145, y0 + OUTPUT_VIA1 + 0.2)
                # Inner nodes on VDDA too, so every dummy device is shorted and no node floats:
                # the source's drain strip across the source to its well tie, the common node's
                # tie along the bottom to that strip.
                rect(top, "Metal1", x0 + DUMMY_BRIDGE[0], y0 + DUMMY_BRIDGE[1], x0 + DUMMY_BRIDGE[2], y0 + DUMMY_BRIDGE[3])
                rect(top, "Metal1", x0 + DUMMY_COMMON[0], y0 + DUMMY_COMMON[1], x0 + DUMMY_COMMON[2], y0 + DUMMY_COMMON[3])

    left_end = GATE_RISER_X0 - GATE_RISER_PITCH * len(MSB_NETS) - 0.4
    riser_x = {net: GATE_RISER_X0 - GATE_RISER_PITCH * k for k, net in enumerate(MSB_NETS)}
    right = right_edge()
    right_riser_x = {net: right - x for net, x in BIAS_RISER_X.items()}

    # row tracks
    spans = {}
    for row in range(SITES):
        y0 = row * PITCH[1]
        rect(top, "Metal2", 0.0, y0 + VDDA_TRACK - VDDA_TRACK_WIDTH / 2, right, y0 + VDDA_TRACK + VDDA_TRACK_WIDTH / 2)
        if row not in lines:
            continue
        for net, y in (("VBP", VBP_TRACK), ("VBC", VBC_TRACK)):
            rect(top, "Metal2", BIAS_RISER_X[net] - 0.3, y0 + y - BIAS_WIDTH / 2,
                 right_riser_x[net] + 0.3, y0 + y + BIAS_WIDTH / 2)
        for net, track, _, cols in lines[row]:
            y = y0 + track
            # past both output lines of the last column, so each of the pair crosses as many
            x_right = max(cols) * PITCH[0] + OUTPUT_X["OUTN"] + 0.45
            if net in riser_x:
                left = riser_x[net]
                rect(top, "Metal2", left - 0.15, y - GATE_WIDTH / 2, x_right, y + GATE_WIDTH / 2)
                square(top, "Via2", left, y, 0.19)
                spans.setdefault(net, []).append(y)
            else:
                rect(top, "Metal2", left_end, y - GATE_WIDTH / 2, x_right, y + GATE_WIDTH / 2)
                label("Metal2", net, left_end, y - GATE_WIDTH / 2, left_end + 0.4, y + GATE_WIDTH / 2)

    # MSB risers at the left edge
    for net, x in riser_x.items():
        low, high = min(spans[net]) - 0.3, max(spans[net]) + 0.3
        rect(top, "Metal3", x - GATE_RISER_WIDTH / 2, low, x + GATE_RISER_WIDTH / 2, high)
        label("Metal3", net, x - GATE_RISER_WIDTH / 2, low, x + GATE_RISER_WIDTH / 2, low + 0.6)

    # bias grid: a Metal4 strap over every column and a riser at each edge, cut to every row's track.
    # Every column gets its pair of straps, so that every unit lies under the same metal.
    def bias_cut(x, y):
        square(top, "Via2", x, y, 0.19)
        rect(top, "Metal3", x - 0.145, y - 0.3, x + 0.145, y + 0.3)
        square(top, "Via3", x, y, 0.19)

    strap_bottom, strap_top = -0.4, top_edge()
    for net, track in (("VBP", VBP_TRACK), ("VBC", VBC_TRACK)):
        for col in range(SITES):
            x = col * PITCH[0] + STRAP_X[net]
            rect(top, "Metal4", x - 0.2, strap_bottom, x + 0.2, strap_top)
            for row in lines:
                bias_cut(x, row * PITCH[1] + track)
        for x in (BIAS_RISER_X[net], right_riser_x[net]):
            ys = [row * PITCH[1] + track for row in lines]
            rect(top, "Metal4", x - BIAS_RISER_WIDTH / 2, min(ys) - 0.4, x + BIAS_RISER_WIDTH / 2, max(ys) + 0.4)
            for y in ys:
                bias_cut(x, y)
            label("Metal4", net, x - BIAS_RISER_WIDTH / 2, min(ys) - 0.4, x + BIAS_RISER_WIDTH / 2, min(ys) + 0.2)

    # outputs: a balanced pair over every column, each line crossing the other's bus once
    for net, (y1, y2) in OUTPUT_BUS.items():
        xs = [col * PITCH[0] + OUTPUT_X[net] for col in range(1, SITES - 1)]
        for x in xs:
            rect(top, "Metal3", x - OUTPUT_LINE_WIDTH / 2, min(b[0] for b in OUTPUT_BUS.values()),
                 x + OUTPUT_LINE_WIDTH / 2, strap_top - 0.4)
            for y in (y1 + 0.5, (y1 + y2) / 2, y2 - 0.5):
                square(top, "Via3", x, y, 0.19)
        x1 = PITCH[0] + OUTPUT_X["OUTP"] - 1.0
        x2 = (SITES - 2) * PITCH[0] + OUTPUT_X["OUTN"] + 1.0
        rect(top, "Metal4", x1, y1, x2, y2)
        label("Metal4", net, (x1 + x2) / 2 - 1.0, y1, (x1 + x2) / 2 + 1.0, y2)

    # VDDA grid: Metal5 columns, TopMetal1 rows and a TopMetal1 bar at each side
    for col in range(SITES):
        x0 = col * PITCH[0]
        rect(top, "Metal5", x0 + M5_STRAP[0], strap_bottom, x0 + M5_STRAP[1], strap_top)
    bars = ((-0.6 - VDDA_BAR_WIDTH, -0.6), (right + 0.6, right + 0.6 + VDDA_BAR_WIDTH))
    for row in range(SITES):
        y0 = row * PITCH[1]
        rect(top, "TopMetal1", bars[0][0], y0 + TM1_STRAP[0], bars[1][1], y0 + TM1_STRAP[1])
        for col in range(SITES):
            x0 = col * PITCH[0]
            for k in range(6):
                for y in (TM1_STRAP[0] + 1.08, TM1_STRAP[1] - 1.08):
                    square(top, "TopVia1", x0 + M5_STRAP[0] + 0.7 + 0.84 * k, y0 + y, 0.42)
    for x1, x2 in bars:
        rect(top, "TopMetal1", x1, TM1_STRAP[0], x2, (SITES - 1) * PITCH[1] + TM1_STRAP[1])
        label("TopMetal1", "VDDA", x1, TM1_STRAP[0], x2, TM1_STRAP[1])

    # substrate tie ring on VSSA
    inner = Area(VDDA_WELL[0] - RING_GAP, VDDA_WELL[1] - RING_GAP, right + RING_GAP, strap_top + RING_GAP)
    outer = Area(inner.left - RING_WIDTH, inner.bottom - RING_WIDTH, inner.right + RING_WIDTH, inner.top + RING_WIDTH)
    sides = ((outer.left, outer.bottom, outer.right, inner.bottom), (outer.left, inner.top, outer.right, outer.top),
             (outer.left, inner.bottom, inner.left, inner.top), (inner.right, inner.bottom, outer.right, inner.top))
    for x1, y1, x2, y2 in sides:
        rect(top, "Activ", x1, y1, x2, y2)
        rect(top, "Metal1", x1, y1, x2, y2)
        rect(top, "pSD", x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2)
        if x2 - x1 > y2 - y1:
            contacts(top, x1 + 0.2, y1, x2 - 0.2, y2)
        else:
            contacts(top, x1, y1 + 0.6, x2, y2 - 0.6)
    label("Metal1", "VSSA", outer.left, outer.bottom, outer.left + RING_WIDTH, outer.bottom + RING_WIDTH)

    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out))
    box = top.bbox()
    print(f"{out}: {box.width() / 1000:.1f} x {box.height() / 1000:.1f} um, site {PITCH[0]} x {PITCH[1]} um")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/current_array.gds")
