# =============================================================================
# test_measure.py    known answers for the bench measures
# =============================================================================

import math

import numpy as np
import pytest

from benches import measure


# -----------------------------------------------------------------------------
# Frequency response
# -----------------------------------------------------------------------------

def first_order(fc, freq):
    return 1 / np.sqrt(1 + (freq / fc) ** 2)


# a first-order section is 3.000 dB down at this fraction of its pole
THREE_DB = math.sqrt(10 ** 0.3 - 1)


def test_cutoff_of_first_order_section():
    freq = np.logspace(3, 8, 2001)
    found = measure.cutoff(freq, 2.0 * first_order(1.7e6, freq))
    assert found == pytest.approx(1.7e6 * THREE_DB, rel=2e-4)


def test_cutoff_is_relative_to_low_frequency_gain():
    freq = np.logspace(3, 8, 2001)
    assert measure.cutoff(freq, 0.5 * first_order(3e6, freq)) == pytest.approx(3e6 * THREE_DB, rel=2e-4)


def test_cutoff_fails_without_a_drop():
    freq = np.logspace(3, 5, 50)
    with pytest.raises(measure.MeasureError):
        measure.cutoff(freq, np.ones_like(freq))


def test_ripple_of_known_bump():
    freq = np.logspace(3, 7, 4001)
    bump = 10 ** (0.5 * np.exp(-((np.log10(freq) - 5.5) ** 2) * 20) / 20)
    assert measure.ripple(freq, bump, fc=5e6) == pytest.approx(0.5, abs=0.01)


def test_ripple_sign_is_peak_to_peak():
    freq = np.logspace(3, 7, 4001)
    dip = 10 ** (-0.7 * np.exp(-((np.log10(freq) - 5.5) ** 2) * 20) / 20)
    assert measure.ripple(freq, dip, fc=5e6) == pytest.approx(0.7, abs=0.01)


def test_ripple_reads_the_band_edge_between_grid_points():
    # On a grid of 10 points a decade the gain is flat up to 10**-0.1 fc and
    # falls as a straight line in log frequency to -2 dB at fc, so at 0.9 fc
    # it reads -2 * log10(0.9 / 10**-0.1) / 0.1 = -1.085 dB. The last grid
    # point inside the band lies at 0.794 fc, where the gain is still flat.
    fc = 1e6
    freq = np.logspace(3, 7, 41)
    slope = np.clip(np.log10(freq / fc) / 0.1 + 1, 0, None)
    gain = 10 ** (-2.0 * slope / 20)
    expected = 2.0 * (math.log10(0.9) + 0.1) / 0.1
    assert measure.ripple(freq, gain, fc=fc) == pytest.approx(expected, abs=0.01)


def test_ripple_band_outside_the_data_fails():
    freq = np.logspace(4, 7, 301)
    with pytest.raises(measure.MeasureError):
        measure.ripple(freq, np.ones_like(freq), fc=5e6)


def butterworth4(fc, freq):
    return 1 / np.sqrt(1 + (freq / fc) ** 8)


def test_magnitude_at_pole_of_first_order_section():
    freq = np.logspace(3, 8, 501)
    assert measure.magnitude_at(freq, 3.0 * first_order(2e6, freq), 2e6) == pytest.approx(3.0 / math.sqrt(2), rel=1e-4)


def test_log_slope_of_fourth_order_butterworth():
    freq = np.logspace(5, 8, 3001)
    assert measure.log_slope(freq, butterworth4(1e6, freq), 1e6) == pytest.approx(-2.0, rel=1e-3)
    assert measure.log_slope(freq, butterworth4(1e6, freq), 2e6) == pytest.approx(-4 * 256 / 257, rel=1e-3)


def test_mode_error_of_a_waveform_that_reads_one_percent_high():
    freq = np.logspace(3, 8, 5001)
    high = 4 / math.pi * butterworth4(1.01e6, 1e6)
    assert measure.mode_error_pct(high, freq, butterworth4(1e6, freq), 1e6) == pytest.approx(-1.0, abs=0.05)
    low = 4 / math.pi * butterworth4(0.98e6, 1e6)
    assert measure.mode_error_pct(low, freq, butterworth4(1e6, freq), 1e6) == pytest.approx(2.0, abs=0.15)


def test_mode_error_is_zero_for_the_ideal_square_wave():
    freq = np.logspace(3, 8, 5001)
    ideal = 4 / math.pi * butterworth4(1e6, 1.3e6)
    assert measure.mode_error_pct(ideal, freq, butterworth4(1e6, freq), 1.3e6) == pytest.approx(0.0, abs=1e-3)


@pytest.mark.parametrize("ratio, frequency", [(0.0, 1e6), (-0.9, 1e6), (0.9, 2e8), (0.9, 10.0)])
def test_mode_error_fails_on_bad_input(ratio, frequency):
    freq = np.logspace(3, 8, 501)
    with pytest.raises(measure.MeasureError):
        measure.mode_error_pct(ratio, freq, butterworth4(1e6, freq), frequency)


def test_mode_error_fails_on_a_rising_response():
    freq = np.logspace(3, 8, 501)
    with pytest.raises(measure.MeasureError):
        measure.mode_error_pct(0.9, freq, 1 / butterworth4(1e6, freq), 1e6)


def test_integrated_white_noise():
    freq = np.logspace(3, 7, 400)
    density = np.full_like(freq, 10e-9)
    expected = 10e-9 * math.sqrt(1e6 - 1e3)
    assert measure.integrated_noise(freq, density, 1e3, 1e6) == pytest.approx(expected, rel=1e-3)


def test_noise_band_outside_data_fails():
    freq = np.logspace(3, 6, 40)
    with pytest.raises(measure.MeasureError):
        measure.integrated_noise(freq, np.ones_like(freq), 1e2, 1e6)


# -----------------------------------------------------------------------------
# Transient waveforms
# -----------------------------------------------------------------------------

def test_settle_time_of_exponential():
    time = np.linspace(0, 10e-6, 20001)
    tau = 1e-6
    value = 1.0 - 0.5 * np.exp(-time / tau)
    # 0.5 exp(-t/tau) = 0.01 at t = tau ln 50
    assert measure.settle_time(time, value, 1.0) == pytest.approx(tau * math.log(50), rel=1e-3)


def test_settle_time_from_above():
    time = np.linspace(0, 10e-6, 20001)
    value = 1.0 + 0.5 * np.exp(-time / 1e-6)
    assert measure.settle_time(time, value, 1.0) == pytest.approx(1e-6 * math.log(50), rel=1e-3)


def test_settle_time_fails_when_never_settled():
    time = np.linspace(0, 1e-6, 100)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, 2 * np.ones_like(time), 1.0)


def test_clock_cycles_rounds_up():
    assert measure.clock_cycles(0.0, 100.5 / 35.328e6, 35.328e6) == 101
    assert measure.clock_cycles(0.0, 100.0 / 35.328e6, 35.328e6) == 100
    with pytest.raises(measure.MeasureError):
        measure.clock_cycles(1e-6, 0.0, 35.328e6)


def test_window_ripple():
    time = np.linspace(0, 2e-6, 4001)
    value = 1.0 + 0.002 * np.sin(2 * np.pi * 5e6 * time)
    assert measure.window_ripple_pct(time, value, 2e-6, 1e-6) == pytest.approx(0.4, rel=0.01)


def test_harmonic_of_cubic_distortion():
    time = np.linspace(0, 4e-6, 40001)
    x = np.sin(2 * np.pi * 1e6 * time)
    k = 0.04
    y = x - k * x ** 3
    # x^3 = (3 sin - sin3)/4, so HD3 = (k/4) / (1 - 3k/4)
    expected = 20 * math.log10((k / 4) / (1 - 3 * k / 4))
    assert measure.harmonic_dbc(time, y, 1e6, 1e-6, 2) == pytest.approx(expected, abs=0.05)


def test_harmonic_window_outside_fails():
    time = np.linspace(0, 1e-6, 100)
    with pytest.raises(measure.MeasureError):
        measure.harmonic_dbc(time, np.sin(time), 1e6, 0.5e-6, 2)


def square(time, period, delay, duty=0.5):
    phase = ((time - delay) / period) % 1.0
    return np.where(phase < duty, 1.8, 0.0)


def test_least_gap_known_quarter_period():
    period = 56.6e-9
    time = np.linspace(0, 20 * period, 200001)
    select = square(time, 2 * period, 1.25 * period)             # high from 1.25 T for one period
    reset = square(time, 2 * period, 2.5 * period, duty=0.125)   # rises at 2.5 T
    assert measure.least_gap(time, select, reset, 0.9, "fall", 3 * period) == pytest.approx(0.25 * period, rel=1e-2)


def test_least_gap_negative_when_reset_comes_first():
    period = 56.6e-9
    time = np.linspace(0, 20 * period, 200001)
    select = square(time, 2 * period, 1.75 * period)             # leaves the cell at 2.75 T
    reset = square(time, 2 * period, 2.5 * period, duty=0.125)
    assert measure.least_gap(time, select, reset, 0.9, "fall", 3 * period) == pytest.approx(-0.25 * period, rel=1e-2)


def test_least_gap_picks_the_least_in_both_orders():
    period = 56.6e-9
    time = np.linspace(0, 8 * period, 80001)
    select = np.where((time > 1e-9) & (time < 1.0 * period), 1.8, 0.0) + \
        np.where((time > 2 * period) & (time < 3.0 * period), 1.8, 0.0)
    for first, second in ((0.3, 0.1), (0.1, 0.3)):
        reset = np.where((time > (1 + first) * period) & (time < (1.2 + first) * period), 1.8, 0.0) + \
            np.where((time > (3 + second) * period) & (time < (3.2 + second) * period), 1.8, 0.0)
        assert measure.least_gap(time, select, reset, 0.9, "fall") == pytest.approx(0.1 * period, rel=1e-2)


# -----------------------------------------------------------------------------
# Reading ngspice output
# -----------------------------------------------------------------------------

def test_read_wrdata(tmp_path):
    path = tmp_path / "data.txt"
    path.write_text(" time v(a) v(b)\n 0 1 2\n 1e-9 1.5 2.5\n")
    found = measure.read_wrdata(path, ["v(b)"])
    assert list(found["v(b)"]) == [2, 2.5]
    assert list(found["time"]) == [0, 1e-9]


def test_read_wrdata_fails_on_missing_column(tmp_path):
    path = tmp_path / "data.txt"
    path.write_text(" time v(a)\n 0 1\n 1e-9 1.5\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path, ["v(b)"])


def test_read_wrdata_fails_on_garbled_line(tmp_path):
    path = tmp_path / "data.txt"
    path.write_text(" time v(a)\n 0 1\n 1e-9 x\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path, ["v(a)"])


def test_read_wrdata_fails_on_missing_file(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(tmp_path / "none.txt", ["v(a)"])


def test_average_of_ramp_and_window():
    time = np.linspace(0, 1e-6, 101)
    value = time * 1e6          # 0 to 1
    assert measure.average(time, value, 0.0, 1e-6) == pytest.approx(0.5, rel=1e-6)
    assert measure.average(time, value, 0.5e-6, 1e-6) == pytest.approx(0.75, rel=1e-6)
    with pytest.raises(measure.MeasureError):
        measure.average(time, value, 0.5e-6, 2e-6)


def test_fundamental_over_dc_of_square_wave_sum():
    frequency = 1e6
    time = np.linspace(0, 3e-6, 30001)
    value = 0.2 + 0.18 * np.sin(2 * np.pi * frequency * time) + 0.01 * np.sin(6 * np.pi * frequency * time)
    assert measure.fundamental_over_dc(time, value, frequency, 1e-6) == pytest.approx(0.9, rel=1e-3)


def test_fundamental_over_dc_needs_a_mean():
    time = np.linspace(0, 2e-6, 2001)
    with pytest.raises(measure.MeasureError):
        measure.fundamental_over_dc(time, np.sin(2 * np.pi * 1e6 * time), 1e6, 0.5e-6)


def test_largest_excursion_keeps_its_sign_in_both_orders():
    time = np.linspace(0, 4e-6, 4001)
    low = -0.045 * np.exp(-((time - 1e-6) / 50e-9) ** 2)
    high = 0.030 * np.exp(-((time - 3e-6) / 50e-9) ** 2)
    assert measure.largest_excursion(time, low + high, 0.5e-6, 4e-6) == pytest.approx(-0.045, rel=1e-3)
    assert measure.largest_excursion(time, -low - high, 0.5e-6, 4e-6) == pytest.approx(0.045, rel=1e-3)


def test_largest_excursion_reads_only_its_window():
    time = np.linspace(0, 4e-6, 4001)
    value = 0.4 * (time < 1e-6) + 0.01 * np.sin(2 * np.pi * 1e6 * time)
    assert measure.largest_excursion(time, value, 2e-6, 4e-6) == pytest.approx(0.01, rel=1e-3)


def test_largest_excursion_fails_outside_the_waveform():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(measure.MeasureError):
        measure.largest_excursion(time, np.zeros_like(time), 0.5e-6, 2e-6)
    with pytest.raises(measure.MeasureError):
        measure.largest_excursion(time, np.zeros(50), 0.1e-6, 0.5e-6)


def test_settled_high_level_skips_the_edge():
    # The level is 0.1 V in the first half of each high half period and
    # 0.2 V in the second, so only the settled half is read.
    period = 1e-6
    time = np.linspace(0, 10 * period, 200001)
    clock = square(time, period, 0.1 * period)
    phase = ((time - 0.1 * period) / period) % 1.0
    value = np.where(phase < 0.25, 0.1, 0.2) * (clock > 0.9)
    assert measure.settled_high_level(time, value, clock, 0.9, 2 * period, 9 * period) == pytest.approx(0.2, rel=1e-3)
    assert measure.settled_high_level(time, value, clock, 0.9, 2 * period, 9 * period, 1.0) == \
        pytest.approx(0.15, rel=1e-2)


def test_settled_high_level_needs_a_whole_high_half_period():
    period = 1e-6
    time = np.linspace(0, 3 * period, 30001)
    clock = square(time, period, 0.0)
    with pytest.raises(measure.MeasureError):
        measure.settled_high_level(time, clock, clock, 0.9, 0.6 * period, 0.9 * period)
    with pytest.raises(measure.MeasureError):
        measure.settled_high_level(time, clock, clock, 0.9, 0.0, 3 * period, settled=0.0)
