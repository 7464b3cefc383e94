"""Every instance of a project cell in the cells and the plain decks has that cell's port count."""
import pathlib
import re

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def subckt_ports(paths):
    ports = {}
    for path in paths:
        for line in logical_lines(path.read_text()):
            fields = line.split()
            if fields and fields[0].lower() == ".subckt":
                ports[fields[1].lower()] = len([f for f in fields[2:] if "=" not in f])
    return ports


def instances(path, cells):
    found = []
    for number, line in enumerate(logical_lines(path.read_text()), 1):
        fields = line.split()
        if not fields or not fields[0].upper().startswith("X"):
            continue
        nodes = [f for f in fields[1:] if "=" not in f]
        if nodes and nodes[-1].lower() in cells:
            found.append((number, nodes[-1].lower(), len(nodes) - 1))
    return found


CELLS = subckt_ports(sorted((ROOT / "cells").glob("*.spice")))
FILES = sorted((ROOT / "cells").glob("*.spice")) + sorted((ROOT / "benches").glob("*.sp"))


def test_cells_found():
    assert {"switch_driver", "power_on_reset", "clock_buffer", "dac_analog"} <= set(CELLS)


@pytest.mark.parametrize("path", FILES, ids=lambda path: path.name)
def test_instance_port_counts(path):
    wrong = [f"line {number}: {cell} with {count} nodes, not {CELLS[cell]}"
             for number, cell, count in instances(path, CELLS) if count != CELLS[cell]]
    assert not wrong, "; ".join(wrong)


def test_counts_a_short_instance(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\nXD vdda 0 voff cka d db swp swn switch_driver\n"
                    "XP vdda 0 vddd\n+ ens ena rsta power_on_reset\n")
    found = instances(deck, CELLS)
    assert found == [(2, "switch_driver", 8), (3, "power_on_reset", 6)]
    assert CELLS["switch_driver"] == 9


def test_port_list_with_parameters(tmp_path):
    cell = tmp_path / "cell.spice"
    cell.write_text(".subckt pair A B\n+ C w=1u\n.ends pair\n")
    assert subckt_ports([cell]) == {"pair": 3}
