#!/usr/bin/env python3
"""The array's extraction as the benches simulate it: Magic's netlist, each switch well's
junction to the substrate added, and each unit's common node named by its site.

Magic's extraction rules for the kit leave the n-well's capacitance out, so a unit's common
node, which is its switch well, would lose its largest capacitance. The kit's diode library has
no n-well-to-substrate diode and the SG13G2 Process Specification gives no n-well junction
capacitance (section 2.17, Parasitic Capacitances). The junction is in the kit's bipolar
models instead, as the collector-base junction of the pnpMPA, n-well base over substrate
collector (HBT model library, pnpMPA section): 0.97 fF/um2 at 0 V, vjc 0.58 V, mjc 0.3, with
no perimeter term. We hold it fixed at the common node's 1.1 V above the substrate, over the
drawn well of layout/current_array.py.

The dummies have every terminal on VDDA, so they carry no current and no charge, and their
devices are left out, which saves a fifth of a start-up deck's CPU. The switches are the
extraction's only 0.45 um devices and their body is the well, so every other such body net is
a common node. Magic names most of them by the well's lower left
corner (well_20_85_n0_42 is x 20.85, y -0.42 um), because the sixteen units of an MSB cell
can't be told apart by their wiring; the site follows from that corner.

    python3 layout/pex.py build/extracted/current_array.spice build/pex/current_array.spice
"""
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from layout.current_array import PITCH, SWITCH_WELL, SWITCH_WELL_UM  # noqa: E402
from model.array_order import SITES, node_name, site_name  # noqa: E402

ZERO_BIAS_FF_UM2 = 0.97
BUILT_IN_V = 0.58
GRADING = 0.3
WELL_V = 1.1
SWITCH_LENGTH = "0.45u"
SUBSTRATE = "VSSA"
SWITCHES_PER_WELL = 2
ADDED = "CWJ"
CORNER_NAME = re.compile(r"^well_(\d+)_(\d+)_(n?)(\d+)_(\d+)$")
SITE_NAME = re.compile(r"^xu(r\d\dc\d\d)_com$")


def junction_ff(area_um2):
    """Junction capacitance of an n-well of that area at WELL_V of reverse bias."""
    return area_um2 * ZERO_BIAS_FF_UM2 / (1 + WELL_V / BUILT_IN_V) ** GRADING


def drop_shorted(text):
    """The netlist without its devices whose four terminals sit on one net, and their count."""
    kept, dropped = [], 0
    for line in text.splitlines(keepends=True):
        fields = line.split()
        if len(fields) >= 6 and fields[0].upper().startswith("X") and len(set(fields[1:5])) == 1:
            dropped += 1
            continue
        kept.append(line)
    return "".join(kept), dropped


def switch_wells(text):
    """Body nets of the switches, in order of first appearance; each must hold two switches."""
    count = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) < 6 or not fields[0].upper().startswith("X") or fields[5] != "sg13_hv_pmos":
            continue
        if f"l={SWITCH_LENGTH}" in fields[6:]:
            count[fields[4]] = count.get(fields[4], 0) + 1
    odd = [net for net, found in count.items() if found != SWITCHES_PER_WELL]
    if odd:
        raise ValueError(f"switch wells without a pair of switches: {', '.join(odd[:5])}")
    return list(count)


def site_of(net, pitch=PITCH, well=SWITCH_WELL, sites=SITES):
    """The site name (R05C12) of a common node, from its site name or its well's corner."""
    named = SITE_NAME.match(net)
    if named:
        return named.group(1).upper()
    corner = CORNER_NAME.match(net)
    if not corner:
        raise ValueError(f"common node {net} has neither a site's name nor a well's corner")
    whole_x, part_x, sign, whole_y, part_y = corner.groups()
    x = float(f"{whole_x}.{part_x}")
    y = float(f"{whole_y}.{part_y}") * (-1 if sign else 1)
    col, row = (x - well[0]) / pitch[0], (y - well[1]) / pitch[1]
    if abs(col - round(col)) > 1e-3 or abs(row - round(row)) > 1e-3:
        raise ValueError(f"common node {net} lies off the site grid")
    col, row = round(col), round(row)
    if not (0 <= row < sites and 0 <= col < sites):
        raise ValueError(f"common node {net} lies outside the {sites} by {sites} sites")
    return site_name(row, col)


def complete(text, area_um2, pitch=PITCH, well=SWITCH_WELL, sites=SITES):
    """Magic's netlist with its common nodes named xuR05C12_com and a junction on each."""
    if re.search(rf"^{ADDED}\d", text, re.MULTILINE):
        raise ValueError("the netlist already holds well junctions")
    text, dropped = drop_shorted(text)
    wells = switch_wells(text)
    if not wells:
        raise ValueError("the netlist holds no switch")
    ends = [match.start() for match in re.finditer(r"^\.ends\b", text, re.MULTILINE)]
    if len(ends) != 1:
        raise ValueError("the netlist must hold exactly one subcircuit")
    names = {net: node_name(site_of(net, pitch, well, sites), "com") for net in wells}
    if len(set(names.values())) != len(names):
        raise ValueError("two common nodes fall on one site")
    taken = set(re.findall(r"\S+", text)) - set(names)
    clash = [name for net, name in names.items() if name != net and name in taken]
    if clash:
        raise ValueError(f"a net of the netlist is already called {clash[0]}")

    def rename(match):
        return names.get(match.group(0), match.group(0))

    body = re.sub(r"[^\s=]+", rename, text[:ends[0]])
    value = junction_ff(area_um2)
    lines = [f"* {dropped} shorted dummy devices left out; switch well junctions, {area_um2:.2f} um2 "
             f"at {WELL_V} V each (layout/pex.py)"]
    lines += [f"{ADDED}{index} {names[net]} {SUBSTRATE} {value:.3f}f" for index, net in enumerate(wells)]
    return body + "\n".join(lines) + "\n" + text[ends[0]:], len(wells), value


def main(source, target):
    text = Path(source).read_text()
    area = SWITCH_WELL_UM[0] * SWITCH_WELL_UM[1]
    out, wells, value = complete(text, area)
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    Path(target).write_text(out)
    print(f"{target}: {wells} common nodes named by site, each with {value:.2f} fF of well junction")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit(__doc__.strip().splitlines()[-1].strip())
    main(*sys.argv[1:])
