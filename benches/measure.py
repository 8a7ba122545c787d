# =============================================================================
# measure.py    waveform and response measures of the benches
# =============================================================================
"""Measures that the bench scripts apply to what ngspice wrote.

Every function raises MeasureError on a missing, short or garbled input, so a
figure is never printed from data that could not be read.
"""

import math
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    pass


# -----------------------------------------------------------------------------
# Reading ngspice output
# -----------------------------------------------------------------------------

def read_wrdata(path, names):
    """Columns of a file that 'wrdata' wrote with wr_singlescale and wr_vecnames.

    Returns {name: array} for the scale (first column, under its own name) and
    for every name asked for. Names are matched without case.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = path.read_text().split("\n")
    header = lines[0].split()
    if not header:
        raise MeasureError(f"{path}: empty file")
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable number ({error})") from None
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != len(header):
        raise MeasureError(f"{path}: {data.shape} values for {len(header)} columns")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    found = {word.lower(): data[:, index] for index, word in enumerate(header)}
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)} (has {', '.join(header)})")
    return {name: found[name.lower()] for name in [header[0]] + list(names)}


def _series(x, y, least=2):
    x, y = np.asarray(x, float), np.asarray(y, float)
    if x.shape != y.shape or x.ndim != 1 or x.size < least:
        raise MeasureError(f"need two matching series of at least {least} points, got {x.shape} and {y.shape}")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasureError("a value is not finite")
    if np.any(np.diff(x) < 0):
        raise MeasureError("the scale is not increasing")
    return x, y


# -----------------------------------------------------------------------------
# Frequency response
# -----------------------------------------------------------------------------

def gain_db(magnitude):
    magnitude = np.abs(np.asarray(magnitude))
    if np.any(magnitude <= 0):
        raise MeasureError("a gain of zero has no level in dB")
    return 20 * np.log10(magnitude)


def cutoff(freq, magnitude, drop_db=3.0):
    """First frequency where the gain falls drop_db below its value at the lowest frequency."""
    freq, level = _series(freq, gain_db(magnitude))
    if freq[0] <= 0:
        raise MeasureError("frequencies must be positive")
    relative = level - level[0]
    below = np.nonzero(relative <= -drop_db)[0]
    if not below.size:
        raise MeasureError(f"the gain never falls {drop_db} dB")
    index = below[0]
    if index == 0:
        raise MeasureError("the first point is already below the reference")
    span = [relative[index - 1], relative[index]]
    return float(10 ** np.interp(-drop_db, span[::-1], np.log10(freq[index - 1:index + 1])[::-1]))


def ripple(freq, magnitude, fc, edge=0.9, start=1e3):
    """Peak-to-peak gain in dB from start to edge times the cutoff.

    The gain at both ends of the band is interpolated (log frequency), so the
    figure does not depend on how near the last point of the grid falls to
    the band's edge, where the response may already be falling.
    """
    freq, level = _series(freq, gain_db(magnitude))
    stop = edge * fc
    if not freq[0] <= start < stop <= freq[-1]:
        raise MeasureError(f"the band {start:g} to {stop:g} Hz is outside the data ({freq[0]:g} to {freq[-1]:g} Hz)")
    inside = (freq >= start) & (freq <= stop)
    if np.count_nonzero(inside) < 3:
        raise MeasureError("fewer than three points in the passband")
    ends = np.interp(np.log10([start, stop]), np.log10(freq), level)
    band = np.concatenate([level[inside], ends])
    return float(band.max() - band.min())


def magnitude_at(freq, magnitude, frequency):
    """Gain interpolated at one frequency, on a log-log scale."""
    freq, level = _series(freq, gain_db(magnitude))
    if not freq[0] <= frequency <= freq[-1]:
        raise MeasureError(f"{frequency:g} Hz is outside the data ({freq[0]:g} to {freq[-1]:g} Hz)")
    return float(10 ** (np.interp(math.log10(frequency), np.log10(freq), level) / 20))


def log_slope(freq, magnitude, frequency):
    """Slope d ln|H| / d ln f at one frequency, from the two points around it."""
    freq, level = _series(freq, gain_db(magnitude), least=3)
    index = int(np.searchsorted(freq, frequency))
    if index < 1 or index >= freq.size:
        raise MeasureError(f"{frequency:g} Hz is outside the data ({freq[0]:g} to {freq[-1]:g} Hz)")
    low, high = max(index - 1, 0), min(index + 1, freq.size - 1)
    span = math.log(freq[high] / freq[low])
    if span <= 0:
        raise MeasureError("repeated frequencies around the point")
    return float((level[high] - level[low]) / 20 * math.log(10) / span)


def mode_error_pct(ratio_tuning, freq, magnitude, frequency):
    """Cutoff error that the difference between tuning and normal mode makes.

    ratio_tuning is the output's fundamental over its DC under the tuning
    wave. The normal-mode response predicts 4/pi |H(f0)|/H(0) for the same
    square wave. The loop forces the tuning-mode ratio, so a ratio that reads
    high pulls the normal-mode cutoff low by the excess over the response's
    own slope at f0 (the cutoff scales f, so d ln|H| / d ln fc = -slope).
    """
    if not ratio_tuning > 0:
        raise MeasureError("the tuning-mode ratio must be positive")
    dc = magnitude_at(freq, magnitude, float(np.asarray(freq)[0]))
    expected = 4 / math.pi * magnitude_at(freq, magnitude, frequency) / dc
    slope = log_slope(freq, magnitude, frequency)
    if slope >= 0:
        raise MeasureError("the response does not fall at the tuning frequency")
    return float(100 * math.log(ratio_tuning / expected) / slope)


def integrated_noise(freq, density, f_low, f_high):
    """Rms of an output noise density (V/sqrt(Hz)) from f_low to f_high."""
    freq, density = _series(freq, density)
    if not freq[0] <= f_low < f_high <= freq[-1]:
        raise MeasureError(f"band {f_low:g} to {f_high:g} Hz is outside the data ({freq[0]:g} to {freq[-1]:g} Hz)")
    grid = np.logspace(math.log10(f_low), math.log10(f_high), 2000)
    power = np.interp(np.log10(grid), np.log10(freq), density ** 2)
    return float(math.sqrt(np.trapezoid(power, grid)))


# -----------------------------------------------------------------------------
# Transient waveforms
# -----------------------------------------------------------------------------

def crossings(time, value, level, edge):
    """Times where value crosses level, rising or falling, linearly interpolated."""
    time, value = _series(time, value)
    above = value > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    elif edge == "fall":
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise MeasureError(f"edge is rise or fall, not {edge!r}")
    v0, v1, t0, t1 = value[index], value[index + 1], time[index], time[index + 1]
    return t0 + (level - v0) / (v1 - v0) * (t1 - t0)


def first_crossing(time, value, level, edge="rise"):
    found = crossings(time, value, level, edge)
    if not found.size:
        raise MeasureError(f"the waveform never crosses {level:g} ({edge})")
    return float(found[0])


def settle_time(time, value, final, tolerance=0.01, start=0.0):
    """Time of the last exit from final +- tolerance*|final| after start."""
    time, value = _series(time, value)
    if final == 0:
        raise MeasureError("a relative band around zero is empty")
    band = tolerance * abs(final)
    window = time >= start
    if not np.any(window):
        raise MeasureError("no data after the start time")
    outside = np.abs(value - final) > band
    outside &= window
    if not np.any(outside):
        return float(start)
    last = np.nonzero(outside)[0][-1]
    if last == time.size - 1:
        raise MeasureError("the waveform is still outside the band at its end")
    v0, v1 = value[last], value[last + 1]
    edge = final + math.copysign(band, v0 - final)
    return float(time[last] + (edge - v0) / (v1 - v0) * (time[last + 1] - time[last]))


def clock_cycles(start, end, clock_hz):
    """Whole clock periods from start to end, rounded up."""
    if end < start:
        raise MeasureError(f"end {end:g} s lies before start {start:g} s")
    return int(math.ceil((end - start) * clock_hz - 1e-9))


def window_ripple_pct(time, value, end, span):
    """Peak-to-peak of value over [end - span, end], in percent of its mean there."""
    time, value = _series(time, value)
    if end > time[-1] or end - span < time[0]:
        raise MeasureError("the window lies outside the waveform")
    inside = (time >= end - span) & (time <= end)
    if np.count_nonzero(inside) < 3:
        raise MeasureError("fewer than three points in the window")
    mean = np.mean(value[inside])
    if mean == 0:
        raise MeasureError("the mean over the window is zero")
    return float((value[inside].max() - value[inside].min()) / abs(mean) * 100)


def value_at(time, value, when):
    time, value = _series(time, value)
    if not time[0] <= when <= time[-1]:
        raise MeasureError(f"{when:g} s lies outside the waveform")
    return float(np.interp(when, time, value))


def harmonic_dbc(time, value, frequency, start, cycles, order=3, points=64):
    """Level of a harmonic relative to the fundamental, over whole cycles from start."""
    time, value = _series(time, value)
    end = start + cycles / frequency
    if start < time[0] or end > time[-1]:
        raise MeasureError("the analysis window lies outside the waveform")
    grid = start + np.arange(points * order * cycles) / (points * order * frequency)
    sample = np.interp(grid, time, value)
    phase = 2 * np.pi * frequency * (grid - start)
    fundamental = abs(np.mean(sample * np.exp(-1j * phase)))
    harmonic = abs(np.mean(sample * np.exp(-1j * order * phase)))
    if fundamental == 0:
        raise MeasureError("no fundamental in the window")
    return float(20 * np.log10(max(harmonic, 1e-30) / fundamental))


def least_gap(time, select, reset, level, leave_edge, start=0.0):
    """Least time from the mux leaving a cell to that cell's reset rising.

    select is the mux control, and leave_edge the edge on which the mux leaves
    the cell ("fall" where the cell is read while select is high). A reset that
    rises while the cell is still selected gives a negative gap.
    """
    time, select = _series(time, select)
    leaves = crossings(time, select, level, leave_edge)
    resets = crossings(time, reset, level, "rise")
    resets = resets[resets >= start]
    if not resets.size:
        raise MeasureError("no reset rises in the window")
    gaps = []
    for moment in resets:
        selected = np.interp(moment, time, select) > level
        if leave_edge == "rise":
            selected = not selected
        if selected:
            later = leaves[leaves > moment]
            if not later.size:
                raise MeasureError("the mux never leaves a cell that was reset")
            gaps.append(moment - later[0])
        else:
            earlier = leaves[leaves <= moment]
            if not earlier.size:
                continue
            gaps.append(moment - earlier[-1])
    if not gaps:
        raise MeasureError("no reset follows a mux change")
    return float(min(gaps))


def average(time, value, start, end):
    """Time average of value over [start, end]."""
    time, value = _series(time, value)
    if not time[0] <= start < end <= time[-1]:
        raise MeasureError("the averaging window lies outside the waveform")
    grid = np.union1d(time[(time > start) & (time < end)], [start, end])
    return float(np.trapezoid(np.interp(grid, time, value), grid) / (end - start))


def fundamental_over_dc(time, value, frequency, start, cycles=1, points=256):
    """Amplitude of the fundamental over the mean, over whole cycles from start."""
    time, value = _series(time, value)
    end = start + cycles / frequency
    if start < time[0] or end > time[-1] + 1e-15:
        raise MeasureError("the analysis window lies outside the waveform")
    grid = start + np.arange(points * cycles) / (points * frequency)
    sample = np.interp(grid, time, value)
    mean = np.mean(sample)
    if mean == 0:
        raise MeasureError("the waveform has no DC component")
    fundamental = 2 * abs(np.mean(sample * np.exp(-2j * np.pi * frequency * (grid - start))))
    return float(fundamental / abs(mean))


def largest_excursion(time, value, start, end):
    """Signed value of the largest distance from zero over [start, end]."""
    time, value = _series(time, value)
    if not time[0] <= start < end <= time[-1]:
        raise MeasureError("the window lies outside the waveform")
    grid = np.union1d(time[(time > start) & (time < end)], [start, end])
    inside = np.interp(grid, time, value)
    if inside.size < 3:
        raise MeasureError("fewer than three points in the window")
    return float(inside[np.argmax(np.abs(inside))])


def settled_high_level(time, value, clock, level, start, end, settled=0.5):
    """Mean of value over the last part of each half period in which clock is high.

    Only whole high half periods inside [start, end] count; in each, the mean is
    taken over its last `settled` fraction, after the edge has settled.
    """
    time, value = _series(time, value)
    _, clock = _series(time, clock)
    if not 0 < settled <= 1:
        raise MeasureError(f"the settled fraction must lie in (0, 1], got {settled}")
    rises = crossings(time, clock, level, "rise")
    falls = crossings(time, clock, level, "fall")
    levels = []
    for rise in rises[(rises >= start) & (rises < end)]:
        later = falls[falls > rise]
        if not later.size or later[0] > end:
            continue
        fall = later[0]
        levels.append(average(time, value, fall - settled * (fall - rise), fall))
    if not levels:
        raise MeasureError("no whole high half period in the window")
    return float(np.mean(levels))
