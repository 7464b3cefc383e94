#!/usr/bin/env python3
"""Reruns a deck that signoff wrote, with the resistor and capacitor sections moved to another corner.

    python3 benches/crossing.py DECK res=bcs cap=bcs

The run goes to a new folder beside the deck, and the figures that the deck prints are printed.
"""
import re
import shutil
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.netlist import run_ngspice, write_spiceinit  # noqa: E402

SECTIONS = {"res", "cap"}
CORNERS = {"typ", "bcs", "wcs"}
LIB = re.compile(r"^(\.lib\s+\S+\s+)(res|cap)_([a-z]+)(_\w+)?\s*$", re.IGNORECASE)
FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)")


def moved(text, changes):
    """The deck's text with the named .lib sections moved; each must be found exactly once."""
    found = set()
    out = []
    for line in text.splitlines():
        match = LIB.match(line)
        if match and match.group(2).lower() in changes:
            kind = match.group(2).lower()
            if kind in found:
                raise ValueError(f"the deck loads the {kind} section twice")
            found.add(kind)
            line = f"{match.group(1)}{kind}_{changes[kind]}{match.group(4) or ''}"
        out.append(line)
    missing = set(changes) - found
    if missing:
        raise ValueError(f"the deck loads no {', '.join(sorted(missing))} section")
    return "\n".join(out) + "\n"


def parse(arguments):
    changes = {}
    for argument in arguments:
        kind, _, corner = argument.partition("=")
        if kind not in SECTIONS or corner not in CORNERS:
            raise ValueError(f"{argument!r} is not res= or cap= with one of {', '.join(sorted(CORNERS))}")
        changes[kind] = corner
    if not changes:
        raise ValueError("nothing to move")
    return changes


def main(argv):
    if len(argv) < 2:
        print(__doc__, file=sys.stderr)
        return 2
    deck = Path(argv[0])
    changes = parse(argv[1:])
    folder = deck.parent.with_name(deck.parent.name + "-" + "-".join(f"{k}_{v}" for k, v in sorted(changes.items())))
    if folder.exists():
        shutil.rmtree(folder)
    shutil.copytree(deck.parent, folder)
    write_spiceinit(folder)
    try:
        log = run_ngspice(folder, deck.stem, moved(deck.read_text(), changes))
    except RuntimeError as error:
        print(error, file=sys.stderr)
        return 1
    for line in log.splitlines():
        if FIGURE.match(line):
            print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
