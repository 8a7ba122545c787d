# =============================================================================
# test_model.py    known answers of the loop model and its bench
# =============================================================================

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "sizing"))

import ladder  # noqa: E402
import loop  # noqa: E402
import waveform  # noqa: E402

BENCH = ROOT / "benches" / "model.py"


def ideal_response(fc, points=4000):
    """The ideal ladder's response with its cutoff at fc, from 1 kHz up."""
    capacitors = ladder.scaled_capacitors(ladder.prototype())
    pole = fc / ladder.figures(capacitors)["fc_over_fp"]
    freq = np.logspace(3, math.log10(40 * fc), points)
    _, response = ladder.response(capacitors, omega=freq / pole)
    return freq, response


def linear_loop(band=4, offset_mv=0.0, sensitivity=3.0, slope_per_v=-1.5, span=0.25):
    """A loop whose cutoff and error are straight lines in V_ctrl, locked at 1.2 V plus an offset."""
    f0 = loop.target_hz(band)
    vctrl = np.linspace(1.2 - span, 1.2 + span, 12)
    cutoff = f0 * (1 + sensitivity * (vctrl - 1.2))
    error = slope_per_v * (vctrl - 1.2)
    return loop.Loop(loop.Ladder(vctrl, cutoff, error), band, 1.0, 1.2, offset_mv, 1.2 + span, 1.2)


# -----------------------------------------------------------------------------
# Square wave through the ladder
# -----------------------------------------------------------------------------

def test_ideal_ladder_ratio_at_its_cutoff():
    f0 = loop.target_hz(4)
    freq, response = ideal_response(f0)
    assert loop.fundamental_over_dc(freq, response, f0) == pytest.approx(4 / math.pi / math.sqrt(2), abs=2e-3)
    assert loop.fundamental_over_dc(freq, response, f0) == pytest.approx(0.9003, abs=2e-3)


def test_square_wave_matches_the_state_space_ladder():
    # the harmonic sum against the time-domain steady state of model/waveform.py
    f0 = loop.target_hz(2)
    for ratio in (0.95, 1.0, 1.05):
        freq, response = ideal_response(ratio * f0)
        _, output = loop.square_wave_output(freq, response, f0, amplitude=waveform.STEP_V)
        peak, valley = waveform.peak_valley(ratio)
        assert output.max() == pytest.approx(peak, abs=1e-3)
        assert output.min() == pytest.approx(valley, abs=5e-4)


def test_error_at_lock_and_its_sign():
    f0 = loop.target_hz(4)
    at_lock = loop.error_of(loop.square_wave_output(*ideal_response(f0), f0, amplitude=0.2)[1])
    high = loop.error_of(loop.square_wave_output(*ideal_response(1.01 * f0), f0, amplitude=0.2)[1])
    low = loop.error_of(loop.square_wave_output(*ideal_response(0.99 * f0), f0, amplitude=0.2)[1])
    assert abs(at_lock) < 0.3e-3
    assert (high - low) / 2 * 1e3 == pytest.approx(-6.2, rel=0.05)


def test_response_outside_its_range_fails():
    freq, response = ideal_response(1e6)
    with pytest.raises(loop.ModelError):
        loop.response_at(freq, response, 100 * freq[-1])
    garbled = response.copy()
    garbled[10] = np.nan
    with pytest.raises(loop.ModelError):
        loop.square_wave_output(freq, garbled, 1e6)


# -----------------------------------------------------------------------------
# Lock and dead zone
# -----------------------------------------------------------------------------

def test_lock_moves_with_an_offset():
    # e falls by 1.5 V a volt, so +3 mV at e needs V_ctrl 2 mV higher
    assert linear_loop().lock_v() == pytest.approx(1.2, abs=1e-6)
    assert linear_loop(offset_mv=3.0).lock_v() == pytest.approx(1.202, abs=1e-6)
    assert linear_loop(offset_mv=-3.0).lock_v() == pytest.approx(1.198, abs=1e-6)


def test_lock_outside_the_range_is_none():
    assert linear_loop(offset_mv=2000.0).lock_v() is None


def test_loop_without_lock_rests_at_the_end_that_e_drives_it_to():
    # a large positive error raises V_ctrl to the top, a negative one lowers it to the bottom
    assert linear_loop(offset_mv=2000.0).rest_v() == pytest.approx(1.45)
    assert linear_loop(offset_mv=-2000.0).rest_v() == pytest.approx(0.95)
    assert linear_loop(offset_mv=3.0).rest_v() == pytest.approx(1.202, abs=1e-6)


def test_dead_zone_edge_is_the_tangent_intercept():
    # cutoff f0 (1 + 3 (V - 1.2)) reaches zero at 1.2 - 1/3 V
    model = linear_loop()
    assert model.ladder.dead_zone_edge(1.2) == pytest.approx(1.2 - 1 / 3, abs=1e-6)
    assert model.ladder.sensitivity_pct_per_v(1.2) == pytest.approx(300, rel=1e-6)


# -----------------------------------------------------------------------------
# Settling
# -----------------------------------------------------------------------------

def closed_form_cycles(gain, start, lock, band):
    """Without delay the error shrinks by 1 - gain/substeps in every substep."""
    per_step = 1 - gain / loop.SUBSTEPS
    steps = math.log(loop.SETTLE_BAND * abs(lock) / abs(start - lock)) / math.log(per_step)
    return loop.POWER_UP_CYCLES + loop.PRESET_CYCLES + steps / loop.SUBSTEPS * 2 ** (5 - band)


def test_settling_without_delay_matches_closed_form():
    for start in (1.0, 1.4):
        found = loop.settle_cycles(0.3, 0.0, start, 1.2, 4)
        assert found == pytest.approx(closed_form_cycles(0.3, start, 1.2, 4), abs=1.0)
    found = loop.settle_cycles(0.25, 0.0, 1.05, 1.2, 2)
    assert found == pytest.approx(closed_form_cycles(0.25, 1.05, 1.2, 2), abs=1.0)


def test_settling_trace_is_exponential():
    time, vctrl = loop.trace(0.2, 0.0, 1.0, 1.2, 20, substeps=400)
    assert vctrl[-1] - 1.2 == pytest.approx(-0.2 * math.exp(-0.2 * time[-1]), rel=1e-3)


def test_delay_overshoots_and_rings():
    # a gain times delay under 1/e settles without ringing, well above it the loop rings
    _, smooth = loop.trace(0.15, 1.8, 1.0, 1.2, 60)
    _, ringing = loop.trace(0.5, 1.8, 1.0, 1.2, 60)
    assert smooth.max() <= 1.2 + 1e-6
    assert ringing.max() > 1.2 + 0.2 * 0.3
    assert loop.settle_cycles(0.5, 1.8, 1.0, 1.2, 4) > loop.settle_cycles(0.5, 0.0, 1.0, 1.2, 4)


def test_preset_inside_the_band_counts_to_the_end_of_the_preset():
    assert loop.settle_cycles(0.3, 1.8, 1.205, 1.2, 4) == math.ceil(loop.POWER_UP_CYCLES + loop.PRESET_CYCLES)


def test_unstable_gain_fails():
    with pytest.raises(loop.ModelError):
        loop.trace(2.5, 0.0, 1.0, 1.2, 10)


def test_drift_of_the_hold():
    # 5 pA into 40 pF for 10 ms is 1.25 mV, which is 0.4% at 320% a volt
    assert loop.drift_pct(5e-12, 40e-12, 320) == pytest.approx(0.4, rel=1e-9)


# -----------------------------------------------------------------------------
# Monte Carlo
# -----------------------------------------------------------------------------

def test_no_spread_gives_every_draw_the_nominal():
    inside = linear_loop(offset_mv=-6.0)
    errors, dead = loop.monte_carlo(inside, [0.0, 0.0], draws=1000)
    assert np.allclose(errors, inside.cutoff_error_pct(inside.lock_v()))
    assert loop.yield_pct(errors, dead) == 100.0

    # 30 mV at e is 20 mV of V_ctrl, 6% of cutoff
    outside = linear_loop(offset_mv=30.0)
    errors, dead = loop.monte_carlo(outside, [0.0, 0.0], draws=1000)
    assert np.allclose(errors, 6.0)
    assert loop.yield_pct(errors, dead) == 0.0


def test_spread_gives_the_gaussian_share():
    # 3 mV and 4 mV add to 5 mV at e, 2 mV of V_ctrl and 0.6% of cutoff, so
    # +-5% is 8.33 sigma for one and the 3 sigma point is 1.8%
    errors, dead = loop.monte_carlo(linear_loop(), [3.0, 4.0], draws=4000)
    assert np.std(errors) == pytest.approx(1.0, rel=0.05)
    assert loop.yield_pct(errors, dead) == 100.0
    errors, dead = loop.monte_carlo(linear_loop(sensitivity=15.0, span=0.05), [3.0, 4.0], draws=4000)
    assert loop.yield_pct(errors, dead) == pytest.approx(100 * math.erf(1 / math.sqrt(2)), abs=2.0)


def test_draws_in_the_dead_zone_fail():
    errors = np.array([0.5, -1.0, 2.0, np.nan])
    assert loop.yield_pct(errors, np.array([False, False, False, False])) == 75.0
    assert loop.yield_pct(errors, np.array([False, True, False, False])) == 50.0
    assert loop.yield_pct(errors, np.array([True, False, False, False])) == 50.0


def test_monte_carlo_needs_a_thousand_draws():
    with pytest.raises(loop.ModelError):
        loop.monte_carlo(linear_loop(), [1.0], draws=100)


# -----------------------------------------------------------------------------
# Bench: missing or garbled simulation output
# -----------------------------------------------------------------------------

def fake_ngspice(folder, script):
    """A stand-in ngspice on the path, which runs the given shell lines."""
    tool = folder / "bin" / "ngspice"
    tool.parent.mkdir()
    tool.write_text("#!/bin/sh\n" + script + "\n")
    tool.chmod(0o755)
    return {**os.environ, "PATH": f"{tool.parent}:{os.environ['PATH']}"}


def bench_environment(folder, base):
    header = folder / "header.spice"
    header.write_text("* header\n.param MC_MM_SWITCH=0\n.option seed=1\n.param vdd=1.8\n.param band=4\n")
    netlist = folder / "cells.spice"
    netlist.write_text("* cells\n")
    return {**base, "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
            "SIGNOFF_DIR": str(folder / "run"), "SIGNOFF_BAND": "4", "SIGNOFF_VDD": "1.8",
            "SIGNOFF_PROCESS": "tt", "SIGNOFF_TEMP": "27", "SIGNOFF_CLOSED_LOOP": "0"}


def run_bench(environment):
    return subprocess.run([sys.executable, str(BENCH)], cwd=ROOT, env=environment, capture_output=True, text=True)


def test_bench_without_environment_fails():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = run_bench(environment)
    assert result.returncode != 0
    assert "= " not in result.stdout


def test_bench_fails_when_ngspice_reports_an_error(tmp_path):
    environment = bench_environment(tmp_path, fake_ngspice(tmp_path, 'echo "Error: no such vector"\nexit 0'))
    result = run_bench(environment)
    assert result.returncode != 0
    assert "ngspice failed" in result.stderr


def test_bench_fails_when_a_block_writes_nothing(tmp_path):
    # ngspice ends cleanly and echoes a figure, but writes no response file
    environment = bench_environment(tmp_path, fake_ngspice(tmp_path, 'echo "vpreset_v = 1.1"\n'
                                                                     'echo "held_first_mv = 800"\nexit 0'))
    result = run_bench(environment)
    assert result.returncode != 0
    assert "no such file" in result.stderr


def test_bench_fails_on_a_garbled_response(tmp_path):
    script = ('echo "vpreset_v = 1.1"\necho "held_first_mv = 800"\n'
              'for mv in 800 1000 1100 1200 1300 1450; do\n'
              '  printf "frequency re_d im_d\\n1e3 1.3 0\\n1e4 1.3 x\\n" > response_$mv\n'
              'done\nexit 0')
    environment = bench_environment(tmp_path, fake_ngspice(tmp_path, script))
    result = run_bench(environment)
    assert result.returncode != 0
    assert "unreadable number" in result.stderr
