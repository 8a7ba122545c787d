# =============================================================================
# test_ladder.py    ladder prototype and the netlist built from it
# =============================================================================

import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "sizing"))

import ladder  # noqa: E402

NETLIST = ROOT / "netlist" / "ladder.spice"


def normalised(capacitance):
    """Node capacitances scaled so that node 1 carries its prototype value."""
    return capacitance / capacitance[0] * ladder.prototype()[0]


def test_prototype_values():
    assert ladder.ripple_db() == pytest.approx(0.5115, abs=1e-4)
    assert ladder.scaled_capacitors(ladder.prototype()) == pytest.approx([1.682, 2.378, 2.378, 1.682], abs=1e-3)


def test_prototype_response():
    result = ladder.figures(ladder.scaled_capacitors(ladder.prototype()))
    assert result["dc_gain"] == pytest.approx(4 / 3)
    assert result["ripple_db"] == pytest.approx(0.5115, abs=0.002)
    assert result["fc_over_fp"] == pytest.approx(1.105, abs=0.001)


def test_swapped_terminations_fail():
    # terminations swapped, the load twice the source instead of half (finding DR1)
    swapped = ladder.CELLS_IN.copy()
    swapped[0, 1], swapped[3, 4] = -2, -1
    result = ladder.figures(ladder.scaled_capacitors(ladder.prototype()), swapped)
    assert result["ripple_db"] > 0.8


def test_netlist_rebuilds_the_prototype():
    cells_in, capacitance = ladder.read_netlist(NETLIST)
    assert np.array_equal(cells_in, ladder.CELLS_IN)
    assert int(abs(cells_in).sum()) == 13
    capacitors = normalised(capacitance)
    result = ladder.figures(capacitors, cells_in)
    fc_over_fp = result["fc_over_fp"] / ladder.passband_edge(capacitors, cells_in)
    assert result["ripple_db"] == pytest.approx(0.51, abs=0.01)
    assert fc_over_fp == pytest.approx(1.105, abs=0.002)


def test_netlist_with_crossed_output_cell_is_caught(tmp_path):
    text = NETLIST.read_text()
    crossed = text.replace("XRd3P  outn gd3p", "XRd3P  outp gd3p", 1).replace("XRd3N  outp gd3n", "XRd3N  outn gd3n", 1)
    assert crossed != text
    path = tmp_path / "ladder.spice"
    path.write_text(crossed)
    cells_in, _ = ladder.read_netlist(path)
    assert not np.array_equal(cells_in, ladder.CELLS_IN)


def test_netlist_without_ladder_fails(tmp_path):
    path = tmp_path / "empty.spice"
    path.write_text("* nothing here\n")
    with pytest.raises(ValueError):
        ladder.read_netlist(path)


def test_main_rejects_garbled_gm():
    with pytest.raises(SystemExit):
        ladder.main(["--gm", "nonsense"])


def test_chain_bench_output_node_matches_the_ladder():
    root = Path(__file__).resolve().parent.parent
    pattern = re.compile(r"^XK4\s+outp\s+outn\s+sky130_fd_pr__cap_mim_m3_1\s+W=\{([\d.]+)\*", re.MULTILINE)
    ladder = pattern.search((root / "netlist" / "ladder.spice").read_text())
    drive = pattern.search((root / "benches" / "tuning_drive.spice").read_text())
    assert ladder and drive
    assert float(drive.group(1)) == float(ladder.group(1))


def test_resistor_joining_two_states_fails(tmp_path):
    text = NETLIST.read_text()
    shorted = text.replace("XRa1P  inp ga1p", "XRa1P  inp n1p", 1)
    assert shorted != text
    path = tmp_path / "ladder.spice"
    path.write_text(shorted)
    with pytest.raises(ValueError):
        ladder.read_netlist(path)


def test_chain_bench_input_resistors_match_the_ladder():
    root = Path(__file__).resolve().parent.parent
    pattern = re.compile(r"^XR\w+\s+\S+\s+\S+\s+sky130_fd_pr__res_generic_po\s+W=([\d.]+)\s+L=([\d.]+)", re.MULTILINE)
    ladder_sizes = set(pattern.findall((root / "netlist" / "ladder.spice").read_text()))
    drive_sizes = pattern.findall((root / "benches" / "tuning_drive.spice").read_text())
    assert len(ladder_sizes) == 1
    assert len(drive_sizes) == 6
    assert set(drive_sizes) == ladder_sizes


def test_cell_benches_nominal_gm_matches_the_sizing():
    pattern = re.compile(r"^Vgnom\s+gnomv\s+0\s+\{([\d.]+)\s*\*\s*pow\(2,\s*band\)\}", re.MULTILINE)
    for name in ("gm.sp", "gm_offset.sp"):
        found = pattern.search((ROOT / "benches" / name).read_text())
        assert found, name
        assert float(found.group(1)) * 16 * 1e-6 == pytest.approx(ladder.GM_BAND4, rel=1e-9), name
