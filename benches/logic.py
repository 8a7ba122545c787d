#!/usr/bin/env python3
# =============================================================================
# logic.py    sequencer testbench and reset test in Icarus
# =============================================================================

import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "tune_seq.sv"
BENCHES = {
    "tune_seq_tb": ([ROOT / "benches/logic/tune_seq_ref.sv", ROOT / "benches/logic/tune_seq_tb.sv"],
                    ["samples", "phases", "failures"]),
    "tune_seq_reset_tb": ([ROOT / "benches/logic/tune_seq_reset_tb.sv"], ["samples", "unknown_outputs"]),
}


class LogicError(RuntimeError):
    pass


def parse(text, top, names):
    """Figures that a testbench printed as 'name = integer', once each, before its end line."""
    if f"{top} done" not in text.splitlines():
        raise LogicError(f"{top} did not reach its end")
    found = {}
    for name in names:
        values = re.findall(rf"^{name} = (-?\d+)$", text, re.MULTILINE)
        if len(values) != 1:
            raise LogicError(f"{top} printed {name} {len(values)} times")
        found[name] = int(values[0])
    if found.get("samples", 1) <= 0:
        raise LogicError(f"{top} compared no samples")
    return found


def run(top, sources, names, folder):
    binary = folder / f"{top}.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(binary), str(RTL)]
                              + [str(source) for source in sources], capture_output=True, text=True)
    if compiled.returncode != 0:
        raise LogicError(f"iverilog failed on {top}:\n{compiled.stderr}")
    simulated = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, timeout=600)
    (folder / f"{top}.log").write_text(simulated.stdout + simulated.stderr)
    if simulated.returncode != 0:
        raise LogicError(f"vvp failed on {top}:\n{simulated.stderr}")
    return parse(simulated.stdout, top, names)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="logic_"))
    folder.mkdir(parents=True, exist_ok=True)
    try:
        bench = run("tune_seq_tb", *BENCHES["tune_seq_tb"], folder)
        reset = run("tune_seq_reset_tb", *BENCHES["tune_seq_reset_tb"], folder)
    except (LogicError, OSError, subprocess.TimeoutExpired) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    print(f"phases = {bench['phases']}")
    print(f"failures = {bench['failures']}")
    print(f"unknown_outputs = {reset['unknown_outputs']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
