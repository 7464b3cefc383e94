"""Sign test of the bias-loop bench: a swapped op-amp must not report a phase margin."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice"
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.IGNORECASE)


def header():
    models = KIT / "models"
    return "\n".join([
        f".lib {models}/cornerMOShv.lib mos_tt",
        f".lib {models}/cornerRES.lib res_typ",
        f".lib {models}/cornerCAP.lib cap_typ",
        ".temp 27",
        ".param vdd=3.3 vddd=1.2",
    ])


def inline(path):
    # ngspice does not expand $ROOT, so project includes are pasted in,
    # and other relative includes are made absolute for the temporary folder
    lines = []
    for line in path.read_text().splitlines():
        match = INCLUDE.match(line.strip())
        if not match:
            lines.append(line)
        elif match.group(1).startswith("$ROOT/"):
            lines.extend(inline(ROOT / match.group(1)[len("$ROOT/"):]))
        else:
            lines.append(f".include {(path.parent / match.group(1)).resolve()}")
    return lines


def run_deck(deck, cells, tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not installed"
    spiceinit = KIT / ".spiceinit"
    assert spiceinit.is_file(), f"no kit .spiceinit at {spiceinit}"
    shutil.copy(spiceinit, tmp_path / ".spiceinit")

    lines = inline(deck)
    cell_lines = [f".include {ROOT / 'cells' / (cell + '.spice')}" for cell in cells]
    text = "\n".join([lines[0], header(), *cell_lines, *lines[1:]]) + "\n"
    (tmp_path / "run.sp").write_text(text)

    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(PDK_ROOT))
    result = subprocess.run([ngspice, "-b", "run.sp"], cwd=tmp_path, env=env,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (tmp_path / "run.log").write_text(log)
    assert result.returncode == 0, log[-2000:]
    assert not re.search(r"^\s*Error", log, re.MULTILINE), log[-2000:]
    return figures(log)


def figures(log):
    found = {}
    for name, value in re.findall(r"^(\w+) = (\S+)\s*$", log, re.MULTILINE):
        found[name] = float(value)
    assert "loop_sign_ok" in found, "the bench printed no loop_sign_ok"
    return found


def test_good_loop_reports_margin(tmp_path):
    found = run_deck(ROOT / "benches" / "loop.sp",
                     ["bias_opamp", "bias_core"], tmp_path)
    assert found["loop_sign_ok"] == 1
    assert "pm_deg" in found


def test_swapped_inputs_report_no_margin(tmp_path):
    # the case brings its own bias_opamp wrapper
    found = run_deck(ROOT / "tests" / "cases" / "loop_swapped.sp",
                     ["bias_core"], tmp_path)
    assert found["loop_sign_ok"] == 0
    assert "pm_deg" not in found


def test_missing_figure_fails():
    with pytest.raises(AssertionError):
        figures("pm_deg = 70\n")
