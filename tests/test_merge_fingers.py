# =============================================================================
# test_merge_fingers.py    known answers for the finger merge
# =============================================================================

import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))

import merge_fingers  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
SCRIPT = Path(__file__).resolve().parent.parent / "layout" / "merge_fingers.py"


def devices(lines):
    found = {}
    for line in lines:
        words = line.split()
        if words and words[0].startswith("X"):
            found[words[0]] = (words[1:6], merge_fingers.parameters(" ".join(words[6:])))
    return found


def test_three_fingers_become_one_device():
    merged = devices(merge_fingers.merge((CASES / "fingers.spice").read_text().splitlines()))
    nodes, values = merged["X0"]
    assert nodes == ["a", "g", "s", "vss", "sky130_fd_pr__nfet_01v8"]
    assert values["w"] == pytest.approx(6.0)
    assert values["nf"] == pytest.approx(3.0)
    assert values["ad"] == pytest.approx(1.5)
    assert values["as"] == pytest.approx(2.5)
    assert values["pd"] == pytest.approx(9.0)
    assert values["ps"] == pytest.approx(15.0)
    assert "X1" not in merged and "X2" not in merged


def test_other_drain_length_or_model_stays_apart():
    merged = devices(merge_fingers.merge((CASES / "fingers.spice").read_text().splitlines()))
    assert set(merged) == {"X0", "X3", "X4", "X5"}
    for name in ("X3", "X4", "X5"):
        assert merged[name][1]["w"] == pytest.approx(2.0)
        assert merged[name][1]["nf"] == pytest.approx(1.0)


def test_capacitors_and_subcircuit_lines_pass_through():
    merged = merge_fingers.merge((CASES / "fingers.spice").read_text().splitlines())
    assert "C0 a b 1e-15" in merged
    assert merged[1].startswith(".subckt pair") and merged[-1].startswith(".ends")


def test_garbled_parameter_fails():
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge([".subckt x a", "X0 a a a a sky130_fd_pr__nfet_01v8 w=two l=1", ".ends"])
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge([".subckt x a", "X0 a a a a sky130_fd_pr__nfet_01v8 l=1", ".ends"])


def test_missing_or_empty_input_fails(tmp_path):
    missing = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.spice"), str(tmp_path / "out.spice")],
                             capture_output=True, text=True)
    assert missing.returncode != 0
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    result = subprocess.run([sys.executable, str(SCRIPT), str(empty), str(tmp_path / "out.spice")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert not (tmp_path / "out.spice").exists()
