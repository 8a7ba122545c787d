# ================================================================
# test_waveform.py    known answers of the tuning-wave model
# ================================================================
import pathlib
import subprocess
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "model"))
import waveform  # noqa: E402

SCRIPT = pathlib.Path(waveform.__file__)


# ratio at lock
def test_lock_ratio_is_nineteen():
    peak, valley = waveform.peak_valley(1.0)
    assert peak / valley == pytest.approx(19.0, rel=0.01)
    assert peak == pytest.approx(0.2533, abs=0.002)
    assert valley == pytest.approx(0.0133, abs=0.001)


# direction and size of the error
def test_error_moves_with_cutoff():
    # a cutoff 5% high leaves the valley under peak/19, 5% low leaves it above
    high_peak, high_valley = waveform.peak_valley(1.05)
    low_peak, low_valley = waveform.peak_valley(0.95)
    assert high_valley - high_peak / 19 < -0.02
    assert low_valley - low_peak / 19 > 0.02


def test_error_slope_near_lock():
    # e = valley - peak/19 moves by about 6.2 mV for each 1% of cutoff
    def error(ratio):
        peak, valley = waveform.peak_valley(ratio)
        return valley - peak / 19
    slope_mv = (error(1.01) - error(0.99)) / 2 * 1e3
    assert slope_mv == pytest.approx(-6.2, rel=0.05)


# extremes at the documented phases
def test_extreme_phases():
    phase, out = waveform.periodic_output(1.0, 1024)
    assert phase[out.argmax()] == pytest.approx(0.93, abs=0.01)
    assert phase[out.argmin()] == pytest.approx(0.43, abs=0.01)


# node 3, which drives the output node's cells in the chain benches
def test_node3_range_and_dc():
    phase, n3 = waveform.periodic_state(1.0, 1024, "n3")
    assert n3.min() == pytest.approx(-0.060, abs=0.002)
    assert n3.max() == pytest.approx(0.193, abs=0.002)
    # DC gain 2/3 on a 100 mV mean input
    assert n3[:-1].mean() == pytest.approx(0.0667, abs=0.001)


def test_output_follows_from_node3():
    # the output node is two node-3 cells into one load cell on 1.682 units,
    # so out' = (2 n3 - out) / 1.682 in units of omega_p
    phase, n3 = waveform.periodic_state(1.0, 4096, "n3")
    _, out = waveform.periodic_output(1.0, 4096)
    dt = 2 * 3.141592653589793 / waveform.CUTOFF_OVER_POLE / 4096
    slope = (out[2:] - out[:-2]) / (2 * dt)
    model = (2 * n3[1:-1] - out[1:-1]) / waveform.CAPACITORS[3]
    assert abs(slope - model).max() < 0.002 * abs(model).max()


def test_bad_state_fails():
    with pytest.raises(ValueError):
        waveform.periodic_state(1.0, 64, "n4")
    with pytest.raises(ValueError):
        waveform.write_stimulus("unused.pwl", [1.0], 1, 16, state="s2")


# stimulus file
def test_node3_stimulus_names(tmp_path):
    path = tmp_path / "n3.pwl"
    waveform.write_stimulus(path, [1.0], 2, 16, state="n3")
    text = path.read_text()
    assert "vn3_p n3p vcm AC 0.5 PWL(" in text
    assert "vn3_n n3n vcm AC -0.5 PWL(" in text


def periodic_pairs(text, leg):
    """(phase, volts) pairs of one leg's pwl() in a periodic stimulus."""
    body = text.split(f"bn3_{leg} ")[1].split("floor(time/{tper}),")[1].split(")")[0]
    numbers = [float(x) for x in body.replace("+", " ").replace(",", " ").split()]
    return numbers[0::2], numbers[1::2]


def test_periodic_stimulus_is_one_period(tmp_path):
    path = tmp_path / "n3.spice"
    waveform.write_periodic_stimulus(path, 1.0, 16, "n3")
    text = path.read_text()
    # the ac drive sits in series with each leg's function of time
    assert "vn3_p n3p n3p_wave AC 0.5" in text
    assert "vn3_n n3n n3n_wave AC -0.5" in text
    assert "PWL(" not in text
    phase_p, volts_p = periodic_pairs(text, "p")
    phase_n, volts_n = periodic_pairs(text, "n")
    assert phase_p == pytest.approx([k / 16 for k in range(17)], abs=1e-6)
    assert phase_n == phase_p
    # each leg is half the differential state, the two opposite
    _, n3 = waveform.periodic_state(1.0, 16, "n3")
    assert volts_p == pytest.approx(list(n3 / 2), abs=1e-7)
    assert volts_n == pytest.approx(list(-n3 / 2), abs=1e-7)
    # the period closes on itself, so the wrap adds no step
    assert volts_p[0] == pytest.approx(volts_p[-1], abs=1e-7)


def test_periodic_stimulus_bad_state_fails(tmp_path):
    with pytest.raises(ValueError):
        waveform.write_periodic_stimulus(tmp_path / "x.spice", 1.0, 16, "s2")
    assert not (tmp_path / "x.spice").exists()


def test_stimulus_legs_are_opposite(tmp_path):
    path = tmp_path / "wave.pwl"
    waveform.write_stimulus(path, [1.0, 1.01], 2, 16, band=4)
    text = path.read_text()
    assert text.count("PWL(") == 2
    assert "vwave_p wave_p vcm" in text and "vwave_n wave_n vcm" in text
    first_p = text.split("vwave_p")[1].split("\n")[1].split()[2]
    first_n = text.split("vwave_n")[1].split("\n")[1].split()[2]
    assert float(first_p) == pytest.approx(-float(first_n))


# bad input
@pytest.mark.parametrize("ratio", [0, -1.0, float("nan"), "1.0"])
def test_bad_ratio_fails(ratio):
    with pytest.raises(ValueError):
        waveform.periodic_output(ratio)


def test_bad_band_fails():
    with pytest.raises(ValueError):
        waveform.target_hz(5)


@pytest.mark.parametrize("args", [["--ratio", "abc"], ["--ratio", "-1"], ["--band", "7"], ["--periods", "0"]])
def test_garbled_command_line_fails(args, tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), *args, "--output", str(tmp_path / "w.pwl")],
                            capture_output=True, text=True)
    assert result.returncode != 0
