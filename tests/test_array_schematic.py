"""The array's schematic against the site table of model/array_order.py."""
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import array_order  # noqa: E402
from tests.test_cell_ports import logical_lines  # noqa: E402

SCHEMATIC = ROOT / "cells/current_array.spice"
DUMMY = ["VDDA", "unit_dummy"]


def unit_instances(text):
    """Instance name to its nets and cell, for every instance of the array's subcircuit."""
    found = {}
    inside = False
    for line in logical_lines(text):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].lower() == ".subckt" and fields[1] == "current_array":
            inside = True
        elif fields[0].lower() == ".ends":
            inside = False
        elif inside and fields[0].upper().startswith("X"):
            if (fields[-1], len(fields)) not in (("unit_cell", 9), ("unit_dummy", 3)):
                raise ValueError(f"{fields[0]} is neither a unit_cell with seven nets nor a unit_dummy on one")
            if fields[0] in found:
                raise ValueError(f"{fields[0]} appears twice")
            found[fields[0]] = fields[1:]
    return found


def expected_nets(kind, index):
    if kind == "msb":
        return ["VDDA", "VBP", "VBC", f"SWPM{index}", f"SWNM{index}", "OUTP", "OUTN", "unit_cell"]
    if kind == "lsb":
        return ["VDDA", "VBP", "VBC", f"SWPL{index}", f"SWNL{index}", "OUTP", "OUTN", "unit_cell"]
    return DUMMY


def mismatches(found):
    wrong = []
    table = array_order.sites()
    names = {"XU" + array_order.site_name(row, col) for row, col, _, _ in table}
    for row, col, kind, index in table:
        name = "XU" + array_order.site_name(row, col)
        if name not in found:
            wrong.append(f"{name} missing")
        elif found[name] != expected_nets(kind, index):
            wrong.append(f"{name} has {' '.join(found[name])}, the table gives {kind} {index}")
    wrong += [f"{name} is no site" for name in found if name not in names]
    return wrong


def test_every_site_matches_the_table():
    wrong = mismatches(unit_instances(SCHEMATIC.read_text()))
    assert not wrong, "; ".join(wrong[:10])


def test_table_counts():
    kinds = [kind for _, _, kind, _ in array_order.sites()]
    assert kinds.count("msb") == 15 * 16
    assert kinds.count("lsb") == 15
    assert kinds.count("dummy") == 1
    assert kinds.count("ring") == 18 * 18 - 16 * 16


def test_each_msb_cell_has_one_unit_in_every_block():
    blocks = {}
    for row, col, kind, index in array_order.sites():
        if kind == "msb":
            block, _ = array_order.block_and_place(row, col)
            blocks.setdefault(index, []).append(block)
    assert sorted(blocks) == list(range(15))
    assert all(sorted(found) == list(range(16)) for found in blocks.values())


def test_first_msb_cell_sites():
    # MSB cell 0 is at place 5 (row 1, column 1 of each block): drawn R02C02, R02C06, ...
    sites = sorted((row, col) for row, col, kind, index in array_order.sites()
                   if kind == "msb" and index == 0)
    assert sites[:2] == [(2, 2), (2, 6)]
    assert sites[-1] == (14, 14)


def test_catches_two_swapped_lines():
    found = unit_instances(SCHEMATIC.read_text())
    first, second = "XUR02C02", "XUR02C03"
    found[first], found[second] = found[second], found[first]
    assert len(mismatches(found)) == 2


def test_catches_a_missing_and_an_extra_instance():
    found = unit_instances(SCHEMATIC.read_text())
    found["XUR20C20"] = found.pop("XUR05C05")
    wrong = mismatches(found)
    assert any("XUR05C05 missing" in item for item in wrong)
    assert any("XUR20C20 is no site" in item for item in wrong)


def test_refuses_a_garbled_instance():
    with pytest.raises(ValueError):
        unit_instances(".subckt current_array VDDA\nXUR01C01 VDDA VBP unit_cell\n.ends\n")
    with pytest.raises(ValueError):
        unit_instances(".subckt current_array VDDA\nXUR00C00 VDDA VDDA unit_dummy\n.ends\n")
    with pytest.raises(ValueError):
        array_order.role(18, 0)
