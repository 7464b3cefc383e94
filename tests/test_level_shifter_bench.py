"""Measures of the level-shifter bench on ideal waveforms, and the wiring of the shifters' input buffers."""
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches/level_shifter.sp"
ANALOG = ROOT / "cells/dac_analog.spice"

# pin crosses mid-rail at 2.05 and 12.05 ns, IN at 2.25 and 12.2024 ns (it falls to 50 mV
# over 0.1 ns and holds there), OUT at 2.95 and 12.45 ns
SOURCES = {
    "pin": "VPIN pin 0 pwl(0 0 2n 0 2.1n 1.08 12n 1.08 12.1n 0)",
    "in": "VIN in 0 pwl(0 0 2.2n 0 2.3n 1.08 12.15n 1.08 12.25n 0.05 13n 0.05 13.1n 0)",
    "out": "VOUT out 0 pwl(0 0 2.9n 0 3n 3.6 12.4n 3.6 12.5n 0)",
    "outb": "VOUTB outb 0 pwl(0 3.6 2.5n 3.6 2.6n 0 12.3n 0 12.6n 3.6)",
    "voff": "VVOFF voff 0 0.99",
    "supply": "VDDLS ls 0 0",
    "current": "ILS 0 ls pwl(0 3n 15n 3n 15.1n 7n)",
}


def control_block():
    text = BENCH.read_text()
    start, end = text.find(".control"), text.find(".endc")
    assert 0 <= start < end, "the bench has no control block"
    return text[start:end + len(".endc")]


def run(tmp_path, sources):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not installed"
    deck = "\n".join(["level-shifter bench measures on ideal waveforms", *sources.values(), control_block(), ".end", ""])
    (tmp_path / "run.sp").write_text(deck)
    result = subprocess.run([ngspice, "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True)
    log = result.stdout + result.stderr
    figures = {}
    for name, value in re.findall(r"^(\w+) = (\S*)\s*$", log, re.MULTILINE):
        figures[name] = value
    return log, figures


def numbers(figures):
    return {name: float(value) for name, value in figures.items()}


def test_known_edges_give_their_delays(tmp_path):
    log, figures = run(tmp_path, SOURCES)
    assert not re.search(r"^\s*Error", log, re.MULTILINE), log[-2000:]
    found = numbers(figures)
    assert found["flips"] == 1
    assert found["rise_ns"] == pytest.approx(0.70, abs=0.005)
    assert found["fall_ns"] == pytest.approx(0.2476, abs=0.005)
    assert found["buffer_rise_ns"] == pytest.approx(0.20, abs=0.005)
    assert found["buffer_fall_ns"] == pytest.approx(0.1524, abs=0.005)
    assert found["in_flip_mv"] == pytest.approx(50, abs=1)
    assert found["static_na"] == pytest.approx(7, rel=0.01)
    assert found["voff_v"] == pytest.approx(0.99, abs=1e-3)


def test_static_current_is_the_larger_state_either_way(tmp_path):
    sources = SOURCES | {"current": "ILS 0 ls pwl(0 7n 15n 7n 15.1n 3n)"}
    _, figures = run(tmp_path, sources)
    assert float(figures["static_na"]) == pytest.approx(7, rel=0.01)


def test_swapped_outputs_do_not_flip(tmp_path):
    sources = SOURCES | {"out": SOURCES["outb"].replace("VOUTB outb", "VOUT out"),
                         "outb": SOURCES["out"].replace("VOUT out", "VOUTB outb")}
    _, figures = run(tmp_path, sources)
    assert float(figures["flips"]) == 0


def test_output_that_never_falls_is_an_error(tmp_path):
    sources = SOURCES | {"out": "VOUT out 0 pwl(0 0 2.9n 0 3n 3.6)"}
    log, figures = run(tmp_path, sources)
    assert re.search(r"^\s*Error", log, re.MULTILINE)
    assert figures["fall_ns"] == ""
    assert float(figures["flips"]) == 0


def test_missing_node_is_an_error(tmp_path):
    sources = {name: line for name, line in SOURCES.items() if name != "pin"}
    log, figures = run(tmp_path, sources)
    assert re.search(r"^\s*Error", log, re.MULTILINE)
    assert figures.get("buffer_rise_ns", "") == ""


def instances(path):
    found = []
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields and fields[0].upper().startswith("X"):
            found.append(fields)
    return found


def test_bench_feeds_the_shifter_from_real_blocks():
    parts = {fields[-1]: fields for fields in instances(BENCH)}
    sources = [line.split() for line in BENCH.read_text().splitlines() if line[:1].upper() == "V"]
    assert not [fields for fields in sources if "voff" in fields[1:3]], "an ideal source holds VOFF"
    bias, voff, kit, buffer, shifter = (parts[name] for name in
                                        ("bias_core", "voff_buffer", "sg13g2_buf_2", "input_buffer", "level_shifter"))
    assert voff[3] == bias[12] and voff[5] == "voff"
    assert buffer[3] == kit[1] and buffer[4] == shifter[4]
    assert parts["switch_driver"][3] == "voff"


def test_every_shifter_in_the_analog_part_has_its_buffer():
    parts = instances(ANALOG)
    ports = set(next(line.split()[2:] for line in ANALOG.read_text().splitlines()
                     if line.lower().startswith(".subckt dac_analog")))
    buffers = {fields[4]: fields for fields in parts if fields[-1] == "input_buffer"}
    shifters = [fields for fields in parts if fields[-1] == "level_shifter"]
    assert len(shifters) == 37 and len(buffers) == 37
    for fields in shifters:
        buffer = buffers.get(fields[4])
        assert buffer, f"{fields[0]} takes {fields[4]}, which no input buffer drives"
        assert buffer[1:3] == ["VDDD", "VSSA"] and buffer[3] in ports
        assert buffer[0][3:] == fields[0][3:], f"{buffer[0]} is not named by its line {fields[0]}"
    assert len({buffer[3] for buffer in buffers.values()}) == 37
