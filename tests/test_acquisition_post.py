# =============================================================================
# test_acquisition_post.py    known answers of the acquisition figures
# =============================================================================

import math

import numpy as np
import pytest

from benches import acquisition_post as post
from benches import measure

TARGET = 35.328e6 / 2
THREE_DB = math.sqrt(10 ** 0.3 - 1)


def write_response(path, fc):
    freq = np.logspace(3, 8, 501)
    gain = 1.33 / np.sqrt(1 + (freq * THREE_DB / fc) ** 2)
    rows = "".join(f" {f:.9e} {g:.9e}\n" for f, g in zip(freq, gain))
    path.write_text(" frequency gain\n" + rows)


def write_run(folder, cutoffs, low_at=2e-6, least=0.5):
    for (_, name), fc in zip(post.RESPONSES.items(), cutoffs):
        write_response(folder / name, fc)
    (folder / "schedule.txt").write_text(f" time v(tlow_n) v(thigh_n)\n 0 {low_at} 4e-6\n 1e-9 {low_at} 4e-6\n")
    time = np.linspace(0, 5e-6, 501)
    vctrl = np.where((time > low_at) & (time < low_at + 0.3e-6), least, 1.18)
    preset = np.where((time > 0.1e-6) & (time < 1.9e-6) | (time > 2.1e-6) & (time < 3.9e-6), 1.8, 0.0)
    rows = "".join(f" {t:.9e} {v:.6f} 1.8 {p:.3f} 0\n" for t, v, p in zip(time, vctrl, preset))
    (folder / "tran.txt").write_text(" time v(xdut.vctrl) v(busy) v(xdut.preset) v(xdut.dz)\n" + rows)


# -----------------------------------------------------------------------------
# Cutoff of each event
# -----------------------------------------------------------------------------

def test_target_of_band_four():
    assert post.target_hz(4) == pytest.approx(17.664e6)
    assert post.target_hz(2) == pytest.approx(4.416e6)


@pytest.mark.parametrize("band", [-1, 5])
def test_target_of_a_band_outside_the_range_fails(band):
    with pytest.raises(measure.MeasureError):
        post.target_hz(band)


def test_cutoff_error_high_and_low(tmp_path):
    write_response(tmp_path / "high.txt", TARGET * 1.03)
    write_response(tmp_path / "low.txt", TARGET * 0.96)
    assert post.cutoff_error_pct(tmp_path, "high.txt", TARGET) == pytest.approx(3.0, abs=0.02)
    assert post.cutoff_error_pct(tmp_path, "low.txt", TARGET) == pytest.approx(-4.0, abs=0.02)


def test_figures_of_a_whole_run(tmp_path):
    write_run(tmp_path, [TARGET * 1.02, TARGET * 0.99, TARGET * 1.045])
    found = post.figures(tmp_path, 4, 1.8)
    assert found["cutoff_band_change_pct"] == pytest.approx(2.0, abs=0.02)
    assert found["cutoff_low_start_pct"] == pytest.approx(-1.0, abs=0.02)
    assert found["cutoff_high_start_pct"] == pytest.approx(4.5, abs=0.02)
    assert found["vctrl_low_least_v"] == pytest.approx(0.5)
    assert found["presets_after_pull"] == 1


def test_figures_fail_on_a_missing_response(tmp_path):
    write_run(tmp_path, [TARGET, TARGET, TARGET])
    (tmp_path / "ac_low_start.txt").unlink()
    with pytest.raises(measure.MeasureError):
        post.figures(tmp_path, 4, 1.8)


def test_figures_fail_on_a_garbled_waveform(tmp_path):
    write_run(tmp_path, [TARGET, TARGET, TARGET])
    path = tmp_path / "tran.txt"
    path.write_text(path.read_text().replace("1.180000", "x", 1))
    with pytest.raises(measure.MeasureError):
        post.figures(tmp_path, 4, 1.8)


# -----------------------------------------------------------------------------
# Waveform checks
# -----------------------------------------------------------------------------

def test_presets_counted_after_a_time():
    time = np.linspace(0, 10, 1001)
    preset = ((time % 3) < 1).astype(float)
    assert post.presets_started(time, preset, 0.5, 0.5) == 3
    assert post.presets_started(time, preset, 0.5, 6.5) == 1


def test_lowest_after_in_both_orders():
    time = np.linspace(0, 1, 11)
    falling = np.linspace(1.0, 0.0, 11)
    assert post.lowest_after(time, falling, 0.2, 0.3) == pytest.approx(0.5)
    assert post.lowest_after(time, falling[::-1], 0.2, 0.3) == pytest.approx(0.2)


def test_lowest_after_an_empty_window_fails():
    time = np.linspace(0, 1, 11)
    with pytest.raises(measure.MeasureError):
        post.lowest_after(time, time, 2.0, 0.5)
