#!/usr/bin/env python3
"""The results table of README and the datasheet, from a signoff run's values.

    python3 doc/results.py build/signoff/daptrim/spec/values.csv signoff/daptrim.toml signoff/pending

Each row of the configuration gets its limit, what was simulated, the range of its values at each
corner (over supply pairs and seeds) and its status: met, or pending when signoff/pending lists it.
A row with no value at a corner where others have one says so; a garbled value line fails.
"""
import csv
import sys
import tomllib
from pathlib import Path

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
SOURCES = {"schematic": "schematic", "extracted": "extracted core", "model": "model"}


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
