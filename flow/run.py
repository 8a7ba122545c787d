#!/usr/bin/env python3
# =============================================================================
# run.py    tune_seq through the kit's stock OpenROAD flow
# =============================================================================

import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
CORNERS = {"slow": "sky130_fd_sc_hd__ss_100C_1v60.lib", "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib"}
STAGE = "sky130hd/tune_seq/base"


class FlowError(RuntimeError):
    pass


def worst_slacks(text):
    """Worst setup and hold slack in ns from report_worst_slack -max and -min."""
    found = {}
    for kind in ("max", "min"):
        values = re.findall(rf"^worst slack {kind} (-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)\s*$", text, re.MULTILINE)
        if len(values) != 1:
            raise FlowError(f"timing report gives the worst {kind} slack {len(values)} times")
        found[kind] = float(values[0])
    return found["max"], found["min"]


def drc_violations(metrics):
    """Violations that the detailed router left, from its metrics file."""
    try:
        count = json.loads(metrics)["detailedroute__route__drc_errors"]
    except (ValueError, KeyError, TypeError) as error:
        raise FlowError(f"route metrics carry no DRC count ({error})") from error
    if not isinstance(count, int) or count < 0:
        raise FlowError(f"route metrics give a DRC count of {count!r}")
    return count


def flow(work, cores):
    environment = dict(os.environ, FRISK_ROOT=str(ROOT))
    log = work / "make.log"
    with log.open("w") as stream:
        done = subprocess.run(["make", "-f", f"{os.environ['FLOW_HOME']}/Makefile",
                               f"DESIGN_CONFIG={ROOT}/flow/config.mk", f"WORK_HOME={work}",
                               f"NUM_CORES={cores}", "finish"],
                              stdout=stream, stderr=subprocess.STDOUT, env=environment, timeout=3600)
    if done.returncode != 0:
        raise FlowError(f"the flow stopped with exit {done.returncode}; see {log}")


def timing(work, corner, library):
    results = work / "results" / STAGE
    environment = dict(os.environ, FLOW_ODB=str(results / "6_final.odb"), FLOW_LIB=str(LIBRARY / library),
                       FLOW_SPEF=str(results / "6_final.spef"), FLOW_SDC=str(ROOT / "flow/constraint.sdc"))
    for name in ("FLOW_ODB", "FLOW_LIB", "FLOW_SPEF"):
        if not Path(environment[name]).is_file():
            raise FlowError(f"{environment[name]} is missing")
    done = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(ROOT / "flow/sta.tcl")],
                          capture_output=True, text=True, env=environment, timeout=600)
    (work / f"sta_{corner}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise FlowError(f"timing at the {corner} corner stopped with exit {done.returncode}")
    return worst_slacks(done.stdout)


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/flow").resolve()
    work.mkdir(parents=True, exist_ok=True)
    try:
        flow(work, int(os.environ.get("FLOW_CORES", "2")))
        drc = drc_violations((work / "logs" / STAGE / "5_2_route.json").read_text())
        slacks = {corner: timing(work, corner, library) for corner, library in CORNERS.items()}
    except (FlowError, OSError, subprocess.TimeoutExpired, KeyError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for corner, (setup, hold) in slacks.items():
        print(f"setup_slack_{corner}_ns = {setup:.4f}")
        print(f"hold_slack_{corner}_ns = {hold:.4f}")
    print(f"drc_violations = {drc}")
    print(f"setup_slack_ns = {min(setup for setup, _ in slacks.values()):.4f}")
    print(f"hold_slack_ns = {min(hold for _, hold in slacks.values()):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
