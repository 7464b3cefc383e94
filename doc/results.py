#!/usr/bin/env python3
"""The results table of README and the datasheet, from a signoff run's values.

    python3 doc/results.py build/signoff/daptrim/spec/values.csv signoff/daptrim.toml signoff/pending

Each row of the configuration gets its limit, what was simulated, the range of its values at each
corner (over supply pairs and seeds) and its status: met, or pending when signoff/pending lists it.
A row with no value at a corner where others have one says so; a garbled value line fails.

What was simulated comes from the row's bench: a model bench says model, any other transistor bench
schematic, and either names the drawn blocks (a [[cell]] with a layout) that its deck or its cell
list holds, directly or inside a parent cell.
"""
import csv
import re
import sys
import tomllib
from pathlib import Path

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
SOURCES = {"schematic": "schematic", "extracted": "extracted core", "model": "model"}
# benches whose row is read from the model, fed by block runs
MODEL_BENCHES = {"linearity", "spectrum", "gradient"}
INSTANCE = re.compile(r"^\s*x\S*\s+(.*)$", re.IGNORECASE)
CELL_FILES = "cells"


def instances(text):
    """Subcircuit names instantiated in a netlist or deck text, continuation lines joined."""
    joined = re.sub(r"\n\s*\+", " ", text)
    names = set()
    for line in joined.splitlines():
        match = INSTANCE.match(line)
        if match:
            words = [word for word in match.group(1).split() if "=" not in word]
            if words:
                names.add(words[-1].lower())
    return names


def hierarchy(root):
    """{subcircuit: subcircuits it instantiates} over the project's cell files."""
    found = {}
    for path in sorted((Path(root) / CELL_FILES).glob("*.spice")):
        for match in re.finditer(r"^\s*\.subckt\s+(\S+)(.*?)^\s*\.ends", path.read_text(),
                                 re.IGNORECASE | re.MULTILINE | re.DOTALL):
            found[match.group(1).lower()] = instances(match.group(2))
    return found


def blocks(names, tree):
    """names and everything below them."""
    seen, todo = set(), list(names)
    while todo:
        name = todo.pop()
        if name not in seen:
            seen.add(name)
            todo += tree.get(name, ())
    return seen


def simulated(config, root=None):
    """{bench: what it simulated} for every bench of a configuration."""
    config = Path(config)
    root = Path(root) if root else config.parent.parent
    data = tomllib.loads(config.read_text())
    drawn = [cell["name"] for cell in data.get("cell", []) if cell.get("layout")]
    tree = hierarchy(root)
    labels = {}
    for bench in data.get("bench", []):
        if "deck" in bench:
            deck = root / bench["deck"]
            if not deck.is_file():
                raise FileNotFoundError(f"deck {deck} of bench {bench['name']} is missing")
            held = blocks(instances(deck.read_text()), tree)
        else:
            held = blocks({name.lower() for name in bench.get("cell", [])}, tree)
        kind = "model" if bench["name"] in MODEL_BENCHES else "schematic"
        shown = [name.replace("_", " ") for name in drawn if name.lower() in held]
        labels[bench["name"]] = kind + (f", {' and '.join(shown)} drawn" if shown else "")
    return labels


def rows(config):
    """Every [[spec]] row of a configuration and its includes, in order."""
    config = Path(config)
    data = tomllib.loads(config.read_text())
    found = []
    for name in [data["include"]] if isinstance(data.get("include"), str) else data.get("include", []):
        found += rows(config.parent.parent / name)
    return found + data.get("spec", [])


def limit(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    if low is not None:
        return f"at least {low:g}"
    if high is not None:
        return f"at most {high:g}"
    raise ValueError(f"row {row['name']} has no limit")


def read_values(path):
    """{row: {corner: [values]}} and {row: {netlists}} from values.csv."""
    values, netlists = {}, {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "netlist"} <= set(reader.fieldnames):
            raise ValueError(f"{path} has no row, where, value and netlist columns")
        for line in reader:
            corner = line["where"].split()[0] if line["where"] else ""
            if corner not in CORNERS:
                raise ValueError(f"{path}: {line['row']} at an unknown corner: {line['where']!r}")
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise ValueError(f"{path}: {line['row']} at {line['where']} has no number: {line['value']!r}")
            values.setdefault(line["row"], {}).setdefault(corner, []).append(value)
            netlists.setdefault(line["row"], set()).add(line["netlist"])
    if not values:
        raise ValueError(f"{path} holds no value")
    return values, netlists


def spread(numbers):
    low, high = min(numbers), max(numbers)
    return f"{low:.4g}" if f"{low:.4g}" == f"{high:.4g}" else f"{low:.4g} to {high:.4g}"


def pending_rows(path):
    keys = [line.split()[0] for line in Path(path).read_text().splitlines() if line.strip() and not line.startswith("#")]
    return {key.split(":")[-1] for key in keys if key.count(":") == 2 and ":spec:" in key}


def table(values_csv, config, pending):
    values, netlists = read_values(values_csv)
    waiting = pending_rows(pending)
    labels = simulated(config)
    lines = ["| row | limit | unit | simulated | " + " | ".join(CORNERS) + " | status |",
             "|---|---|---|---|" + "---|" * len(CORNERS) + "---|"]
    for row in rows(config):
        name = row["name"]
        found = values.get(name, {})
        cells = [spread(found[corner]) if corner in found else ("no value" if found and name in waiting else "")
                 for corner in CORNERS]
        if not found:
            cells = ["no value"] * len(CORNERS)
        source = ", ".join(sorted(SOURCES.get(n, n) for n in netlists.get(name, ()))) or "none"
        bench = row["figure"].split(".")[0]
        if source == "schematic" and bench in labels:
            source = labels[bench]
        if name in waiting:
            status = "pending"
        elif not found:
            status = "no value: its run failed"
        else:
            status = "stretch, met" if row.get("stretch") else "met"
        lines.append(f"| {name} | {limit(row)} | {row.get('unit', '')} | {source} | " + " | ".join(cells) + f" | {status} |")
    return "\n".join(lines)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit(__doc__)
    print(table(*sys.argv[1:]))
