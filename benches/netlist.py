"""Netlist helpers for command benches: inline parent cells and make the typical header."""
import re
from pathlib import Path

SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)

# typical sections of the kit's corner libraries
TYPICAL = {"mos": "tt", "res": "typ", "cap": "typ", "hbt": "typ", "dio": "tt"}


def defined_subckts(text):
    return {name.lower() for name in SUBCKT.findall(text)}


def inline(path, defined):
    """Text of a parent cell file with its includes inlined, skipping subcircuits already defined.

    A file whose subcircuits all stand in `defined` (listed cells from the signoff netlist, or
    files already inlined) is dropped, so a listed or extracted cell is never defined twice.
    """
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"cell file {path} is missing")
    text = path.read_text()
    names = defined_subckts(text)
    if names and names <= defined:
        return ""
    defined |= names
    out = []
    for line in text.splitlines():
        match = INCLUDE.match(line)
        if match:
            out.append(inline(path.parent / match.group(1), defined))
        else:
            out.append(line)
    return "\n".join(out)


def typical_header(header):
    """The run's header with the typical sections, 27 C, 3.3 V and 1.2 V; the seed is kept."""
    out = []
    seen = set()
    for line in header.splitlines():
        match = re.match(r"^(\.lib\s+\S+\s+)(mos|res|cap|hbt|dio)_([a-z]+)(_\w+)?\s*$", line, re.IGNORECASE)
        if match:
            prefix, kind, _, suffix = match.groups()
            seen.add(kind.lower())
            line = f"{prefix}{kind}_{TYPICAL[kind.lower()]}{suffix or ''}"
        elif re.match(r"^\.temp\s", line, re.IGNORECASE):
            seen.add("temp")
            line = ".temp 27"
        elif re.match(r"^\.param\s+vdd\s*=", line, re.IGNORECASE):
            seen.add("vdd")
            line = ".param vdd=3.3"
        elif re.match(r"^\.param\s+vddd\s*=", line, re.IGNORECASE):
            seen.add("vddd")
            line = ".param vddd=1.2"
        out.append(line)
    missing = {"mos", "res", "cap", "temp", "vdd", "vddd"} - seen
    if missing:
        raise ValueError(f"header lacks {', '.join(sorted(missing))}")
    return "\n".join(out) + "\n"
