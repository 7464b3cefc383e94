#!/usr/bin/env python3
"""flow: the logic through the kit's stock OpenROAD flow (ORFS), timed at slow and fast.

It runs ORFS on logic/flow/config.mk in the run's folder, reads the detailed router's last
violation count, and times the routed block with its extracted parasitics at both corners
(logic/flow/timing.tcl).
"""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
LIBS = FLOW_HOME / "platforms/ihp-sg13g2/lib"
SLOW = LIBS / "sg13g2_stdcell_slow_1p08V_125C.lib"
FAST = LIBS / "sg13g2_stdcell_fast_1p32V_m40C.lib"
TIMING = ("setup_slack_slow_ns", "hold_slack_slow_ns", "setup_slack_fast_ns", "hold_slack_fast_ns")


def route_violations(log):
    """The detailed router's count after its last iteration."""
    counts = re.findall(r"Number of violations = (\d+)\.", log)
    if not counts:
        raise ValueError("the detailed route log holds no violation count")
    return int(counts[-1])


def slacks(log):
    found = {}
    for name in TIMING:
        values = re.findall(rf"^{name} = (-?\d+\.\d+)$", log, re.MULTILINE)
        if len(values) != 1:
            raise ValueError(f"the timing script printed {name} {len(values)} times, not once")
        found[name] = float(values[0])
    return found


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", "build/flow")).resolve() / "orfs"
    work.mkdir(parents=True, exist_ok=True)
    environment = os.environ | {"DAPTRIM_ROOT": str(ROOT)}
    made = subprocess.run(["make", "-C", str(FLOW_HOME), f"DESIGN_CONFIG={ROOT}/logic/flow/config.mk",
                           f"WORK_HOME={work}", f"DAPTRIM_ROOT={ROOT}"],
                          capture_output=True, text=True, env=environment)
    (work / "make.log").write_text(made.stdout + made.stderr)
    if made.returncode != 0:
        raise RuntimeError(f"the flow stopped; see {work / 'make.log'}")

    results = work / "results/ihp-sg13g2/dac_logic/base"
    route_log = work / "logs/ihp-sg13g2/dac_logic/base/5_2_route.log"
    if not route_log.is_file():
        raise FileNotFoundError(f"{route_log} is missing")
    violations = route_violations(route_log.read_text())

    environment |= {"DAPTRIM_ODB": str(results / "6_final.odb"), "DAPTRIM_SPEF": str(results / "6_final.spef"),
                    "DAPTRIM_SDC": str(ROOT / "logic/flow/constraint.sdc"),
                    "SLOW_LIB_FILES": str(SLOW), "FAST_LIB_FILES": str(FAST)}
    for name in ("DAPTRIM_ODB", "DAPTRIM_SPEF"):
        if not Path(environment[name]).is_file():
            raise FileNotFoundError(f"{environment[name]} is missing")
    timed = subprocess.run(["openroad", "-threads", "1", "-no_init", "-exit", str(ROOT / "logic/flow/timing.tcl")],
                           capture_output=True, text=True, env=environment)
    (work / "timing.log").write_text(timed.stdout + timed.stderr)
    if timed.returncode != 0:
        raise RuntimeError(f"the timing script failed; see {work / 'timing.log'}")

    print(f"route_violations = {violations}")
    for name, value in slacks(timed.stdout).items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, RuntimeError, ValueError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
