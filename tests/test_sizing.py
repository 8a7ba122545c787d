# =============================================================================
# test_sizing.py    gm/ID table reading and width lookup
# =============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "sizing"))

import gmid  # noqa: E402
import size_cells  # noqa: E402

HEADER = "device,l_um,vgs,id_per_um,gm_over_id,gm_per_um,gds_per_um\n"


def synthetic(tmp_path):
    """A square-law device above a 0.4 V threshold, 1 uA/um at 0.1 V overdrive."""
    rows = []
    for vgs in np.arange(0.45, 1.2, 0.01):
        overdrive = vgs - 0.4
        density = 1e-6 * (overdrive / 0.1) ** 2
        rows.append(f"nfet_test,0.5,{vgs:.3f},{density:.6g},{2 / overdrive:.6g},{2 * density / overdrive:.6g},1e-9")
    path = tmp_path / "table.csv"
    path.write_text("# synthetic\n" + HEADER + "\n".join(rows) + "\n")
    return path


def test_density_at_known_overdrive(tmp_path):
    table = gmid.read(synthetic(tmp_path))
    # gm/ID = 2/Vov = 10 at 0.2 V overdrive, where the density is 4 uA/um
    assert size_cells.density_at(table, "nfet_test", 0.5, 10.0) == pytest.approx(4e-6, rel=0.03)
    # a factor of two in gm/ID is a factor of four in density
    assert size_cells.density_at(table, "nfet_test", 0.5, 20.0) == pytest.approx(1e-6, rel=0.05)


def test_density_outside_table_fails(tmp_path):
    table = gmid.read(synthetic(tmp_path))
    with pytest.raises(ValueError):
        size_cells.density_at(table, "nfet_test", 0.5, 100.0)


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "bad.csv"
    path.write_text("device,length\nnfet,0.5\n")
    with pytest.raises(ValueError):
        gmid.read(path)


def test_unknown_corner_is_refused():
    with pytest.raises(SystemExit):
        gmid.main(["nokit_corner"])


# -----------------------------------------------------------------------------
# Sizing table against the transconductor netlist
# -----------------------------------------------------------------------------

def copied_cells(tmp_path, instance=None, old=None, new=None):
    """cells/ with gm_cell and bias_gen, one instance's text changed."""
    folder = tmp_path / "cells"
    folder.mkdir()
    for name in ("gm_cell", "bias_gen"):
        text = (size_cells.ROOT / "cells" / f"{name}.spice").read_text()
        if name == "gm_cell" and instance:
            lines = text.split("\n")
            changed = [line.replace(old, new, 1) if line.startswith(instance + " ") else line for line in lines]
            assert changed != lines
            text = "\n".join(changed)
        (folder / f"{name}.spice").write_text(text)
    return tmp_path


def test_gm_cell_choices_match_netlist():
    assert size_cells.mismatches() == []


def test_tail_current_from_mirror_ratios():
    # 10 uA into a W = 4 diode, a W = 1 copy, unity PMOS mirror, W = 5.93 diode
    assert size_cells.gm_cell_current("XT0P") == pytest.approx(10e-6 / 4 * 16 / 5.93)
    assert size_cells.gm_cell_current("XI4P") == pytest.approx(size_cells.gm_cell_current("XT4P"))


def test_changed_pair_length_is_caught(tmp_path):
    root = copied_cells(tmp_path, "XI4P", "L=1.2", "L=0.85")
    assert any("XI4P: L" in line for line in size_cells.mismatches(root))


def test_changed_tail_current_is_caught(tmp_path):
    root = copied_cells(tmp_path, "XT4P", "W=128", "W=110")
    found = size_cells.mismatches(root)
    assert any("XT4P" in line and "uA" in line for line in found)
    assert any("XI4P" in line and "uA" in line for line in found)
