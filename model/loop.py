#!/usr/bin/env python3
# =============================================================================
# loop.py    equations of the tuning loop: lock, settling, drift, yield
# =============================================================================
"""The tuning loop as equations, with parameters from block simulations.

The loop forces the error e = V_valley - V_peak/19 of the ladder's output
under the tuning wave to zero. The ladder's normal-mode response H(f) at a
set of V_ctrl values gives e for an ideal square wave (small signal), and a
transient of the ladder and the tuning chain at one V_ctrl near lock gives
the error that the integrator really sees there. Their difference holds the
ladder's large-signal behaviour, the wave's own shape, the mode loading and
the chain's systematic error, and is taken as constant near lock.
"""

import math
from dataclasses import dataclass

import numpy as np
from scipy.interpolate import CubicSpline, PchipInterpolator
from scipy.optimize import brentq

CLOCK_HZ = 35.328e6
PEAK_OVER_VALLEY = 19
TOLERANCE_PCT = 5.0
SETTLE_BAND = 0.01
HOLD_SECONDS = 10e-3
HARMONICS = 19

# Sequencer timing, in clock cycles. The loop bench releases reset 210 ns
# (7.4 cycles) after the supply reaches 90%, the clock starts with it, and
# the preset starts on the fifth clock edge.
POWER_UP_CYCLES = 11.4
PRESET_CYCLES = 64
TUNE_CYCLES = (768, 512, 384, 256, 192)

# Each extreme is read from 0.32 T after it for one period, so the
# integrator sees it 0.82 T late on average; the ladder's group delay at
# f0 adds to that.
READ_DELAY_PERIODS = 0.82
SUBSTEPS = 32


class ModelError(ValueError):
    pass


def target_hz(band):
    """Tuning frequency and target cutoff of a band, 35.328 MHz / 2^(5 - band)."""
    if band not in range(5):
        raise ModelError(f"band must be 0 to 4, got {band!r}")
    return CLOCK_HZ / 2 ** (5 - band)


# -----------------------------------------------------------------------------
# Square wave through a linear response
# -----------------------------------------------------------------------------

def _checked_response(freq, response):
    freq = np.asarray(freq, float)
    response = np.asarray(response, complex)
    if freq.ndim != 1 or freq.shape != response.shape or freq.size < 8:
        raise ModelError(f"need matching frequency and response arrays, got {freq.shape} and {response.shape}")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(response))):
        raise ModelError("the response has a value that is not finite")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise ModelError("frequencies must be positive and increasing")
    if np.any(response == 0):
        raise ModelError("the response has a zero")
    return freq, response


def response_at(freq, response, frequencies):
    """Complex response at other frequencies, by splines of log gain and phase over log f."""
    freq, response = _checked_response(freq, response)
    frequencies = np.atleast_1d(np.asarray(frequencies, float))
    if np.any(frequencies < freq[0]) or np.any(frequencies > freq[-1] * (1 + 1e-9)):
        raise ModelError(f"frequencies from {frequencies.min():g} to {frequencies.max():g} Hz "
                         f"are outside the response ({freq[0]:g} to {freq[-1]:g} Hz)")
    scale = np.log(freq)
    gain = CubicSpline(scale, np.log(np.abs(response)))
    phase = CubicSpline(scale, np.unwrap(np.angle(response)))
    points = np.log(np.minimum(frequencies, freq[-1]))
    return np.exp(gain(points) + 1j * phase(points))


def square_wave_output(freq, response, f0, amplitude=1.0, harmonics=HARMONICS, points=2048):
    """Steady-state output over one period for a wave from 0 to amplitude at f0, rising at t = 0.

    The lowest frequency of the response stands for DC, so it must lie at
    least a hundred times below f0.
    """
    freq, response = _checked_response(freq, response)
    if freq[0] > f0 / 100:
        raise ModelError(f"the response starts at {freq[0]:g} Hz, too near f0 = {f0:g} Hz for its DC gain")
    orders = np.arange(1, harmonics + 1, 2)
    at = response_at(freq, response, orders * f0)
    phase = np.arange(points) / points
    output = np.full(points, amplitude / 2 * abs(response[0]))
    for order, value in zip(orders, at):
        output += 2 * amplitude / (math.pi * order) * np.imag(value * np.exp(2j * math.pi * order * phase))
    return phase, output


def error_of(output):
    """e = valley - peak/19 of one period of the output."""
    output = np.asarray(output, float)
    if output.size < 8 or not np.all(np.isfinite(output)):
        raise ModelError("the output waveform is short or not finite")
    return float(output.min() - output.max() / PEAK_OVER_VALLEY)


def fundamental_over_dc(freq, response, f0):
    """The output's fundamental over its DC for an ideal square wave, 4/pi |H(f0)| / H(0)."""
    freq, response = _checked_response(freq, response)
    return float(4 / math.pi * abs(response_at(freq, response, f0)[0]) / abs(response[0]))


def group_delay_periods(freq, response, f0):
    """Group delay of the response at f0, in periods of f0."""
    at = response_at(freq, response, f0 * np.array([0.99, 1.01]))
    step = np.unwrap(np.angle(at))
    return float(-(step[1] - step[0]) / (2 * math.pi * 0.02 * f0) * f0)


# -----------------------------------------------------------------------------
# Lock
# -----------------------------------------------------------------------------

@dataclass
class Ladder:
    """The ladder's small-signal figures against V_ctrl.

    vctrl holds the V_ctrl points, cutoff_hz the normal-mode cutoff at each,
    and error_per_volt the error e for a square wave of 1 V at each.
    """
    vctrl: np.ndarray
    cutoff_hz: np.ndarray
    error_per_volt: np.ndarray

    def __post_init__(self):
        order = np.argsort(self.vctrl)
        self.vctrl = np.asarray(self.vctrl, float)[order]
        self.cutoff_hz = np.asarray(self.cutoff_hz, float)[order]
        self.error_per_volt = np.asarray(self.error_per_volt, float)[order]
        if self.vctrl.size < 3 or np.any(np.diff(self.vctrl) <= 0):
            raise ModelError("need at least three distinct V_ctrl points")
        if not (np.all(np.isfinite(self.cutoff_hz)) and np.all(np.isfinite(self.error_per_volt))):
            raise ModelError("a cutoff or error is not finite")
        if np.any(self.cutoff_hz <= 0):
            raise ModelError("a cutoff is not positive")
        self.cutoff = PchipInterpolator(self.vctrl, self.cutoff_hz)
        self.error = PchipInterpolator(self.vctrl, self.error_per_volt)

    def sensitivity_pct_per_v(self, vctrl):
        """Relative slope of the cutoff against V_ctrl, in % a volt."""
        return float(100 * self.cutoff(vctrl, 1) / self.cutoff(vctrl))

    def dead_zone_edge(self, vctrl):
        """V_ctrl at which the cutoff's tangent at vctrl reaches zero.

        Above threshold the degeneration device's conductance, and with it
        the cutoff, grows about linearly with V_ctrl; below that edge the
        device is off and the cells' gm falls to their output conductance.
        """
        slope = float(self.cutoff(vctrl, 1))
        if slope <= 0:
            raise ModelError(f"the cutoff does not rise with V_ctrl at {vctrl:.4f} V")
        return float(vctrl - self.cutoff(vctrl) / slope)


@dataclass
class Loop:
    """The loop near lock.

    The transient at probe_v gave the error that the integrator sees there,
    probe_error_mv, under a wave whose step is amplitude volts. top_v is the
    top of the usable V_ctrl range, and preset_v the V_ctrl that the preset
    leaves when tuning starts.
    """
    ladder: Ladder
    band: int
    amplitude: float
    probe_v: float
    probe_error_mv: float
    top_v: float
    preset_v: float

    def error_mv(self, vctrl, offset_mv=0.0):
        """The integrator's error at a V_ctrl, with an offset at e added."""
        shape = self.ladder.error(vctrl) - self.ladder.error(self.probe_v)
        return 1e3 * self.amplitude * shape + self.probe_error_mv + offset_mv

    def slope_mv_per_v(self, vctrl):
        return float(1e3 * self.amplitude * self.ladder.error(vctrl, 1))

    def lock_v(self, offset_mv=0.0):
        """V_ctrl where the loop settles, from the bottom of the points to top_v.

        The loop raises V_ctrl while e is positive, so it rests where e falls
        through zero; of several such points it reaches the one nearest the
        preset. Returns None where there is none.
        """
        low, high = float(self.ladder.vctrl[0]), min(self.top_v, float(self.ladder.vctrl[-1]))
        grid = np.linspace(low, high, 401)
        values = self.error_mv(grid, offset_mv)
        falls = np.nonzero((values[:-1] > 0) & (values[1:] <= 0))[0]
        if not falls.size:
            return None
        index = falls[np.argmin(np.abs(grid[falls] - self.preset_v))]
        return float(brentq(lambda v: self.error_mv(v, offset_mv), grid[index], grid[index + 1], xtol=1e-7))

    def rest_v(self, offset_mv=0.0):
        """V_ctrl where the loop comes to rest: its lock, or else the end of the range that e drives it to.

        With no lock the integrator runs V_ctrl to the top of the usable range
        while e stays positive there, and otherwise down to the bottom of the
        points, into the dead zone.
        """
        found = self.lock_v(offset_mv)
        if found is not None:
            return found
        low, high = float(self.ladder.vctrl[0]), min(self.top_v, float(self.ladder.vctrl[-1]))
        return high if self.error_mv(high, offset_mv) > 0 else low

    def cutoff_error_pct(self, vctrl):
        return float(100 * (self.ladder.cutoff(vctrl) / target_hz(self.band) - 1))

    def slope_mv_per_pct(self, vctrl):
        """S, the error's change for 1% of cutoff."""
        return self.slope_mv_per_v(vctrl) / self.ladder.sensitivity_pct_per_v(vctrl)


# -----------------------------------------------------------------------------
# Settling
# -----------------------------------------------------------------------------

def loop_gain(chain_gain_s, slope_v_per_v, hold_farads, band):
    """V_ctrl's correction in one tuning period for each volt of V_ctrl error.

    The integrator's current, chain_gain_s for each volt of e, charges the
    hold for one period, and e moves by slope_v_per_v for each volt of V_ctrl.
    """
    if chain_gain_s <= 0 or hold_farads <= 0:
        raise ModelError("the chain's gain and the hold capacitance must be positive")
    return chain_gain_s * abs(slope_v_per_v) / (hold_farads * target_hz(band))


def trace(gain, delay_periods, start, lock, periods, substeps=SUBSTEPS):
    """V_ctrl of a sampled first-order loop with a delay, every 1/substeps of a period.

    V_ctrl moves by -gain/substeps times the error of delay_periods earlier
    in every substep, and sat at start before the tuning began.
    """
    if not 0 < gain < 2:
        raise ModelError(f"a loop gain of {gain:g} a period is outside the stable range")
    if delay_periods < 0 or periods < 1:
        raise ModelError("the delay must not be negative and the run must last a period")
    steps = int(round(periods * substeps))
    lag = int(round(delay_periods * substeps))
    error = np.empty(steps + 1)
    error[0] = start - lock
    for step in range(steps):
        seen = error[step - lag] if step >= lag else error[0]
        error[step + 1] = error[step] - gain / substeps * seen
    return np.arange(steps + 1) / substeps, lock + error


def settle_cycles(gain, delay_periods, start, lock, band):
    """Clock cycles from the supply's 90% point until V_ctrl stays within 1% of its value at freeze."""
    ratio = 2 ** (5 - band)
    periods = TUNE_CYCLES[band] / ratio
    time, vctrl = trace(gain, delay_periods, start, lock, periods)
    final = vctrl[-1]
    outside = np.nonzero(np.abs(vctrl - final) > SETTLE_BAND * abs(final))[0]
    if not outside.size:
        return math.ceil(POWER_UP_CYCLES + PRESET_CYCLES)
    last = outside[-1]
    if last == vctrl.size - 1:
        raise ModelError("V_ctrl is still outside the band at the freeze")
    v0, v1 = vctrl[last], vctrl[last + 1]
    edge = final + math.copysign(SETTLE_BAND * abs(final), v0 - final)
    exit_time = time[last] + (edge - v0) / (v1 - v0) * (time[last + 1] - time[last])
    return math.ceil(POWER_UP_CYCLES + PRESET_CYCLES + exit_time * ratio - 1e-9)


# -----------------------------------------------------------------------------
# Drift
# -----------------------------------------------------------------------------

def drift_pct(leak_amps, hold_farads, sensitivity_pct_per_v, seconds=HOLD_SECONDS):
    """Cutoff drift from the hold's leakage over a time, through the cutoff's sensitivity."""
    if hold_farads <= 0:
        raise ModelError("the hold capacitance must be positive")
    return abs(leak_amps) * seconds / hold_farads * abs(sensitivity_pct_per_v)


# -----------------------------------------------------------------------------
# Monte Carlo
# -----------------------------------------------------------------------------

def monte_carlo(loop, sigmas_mv, draws=2000, seed=20240917):
    """Tuned cutoff errors of fixed-seed draws of independent offsets at e.

    sigmas_mv lists the one-sigma offsets that add at e. Returns the errors
    in % (nan for a draw with no lock in the usable range) and a flag for
    each draw that locks below the dead zone's edge.
    """
    sigmas = np.asarray(sigmas_mv, float)
    if draws < 1000:
        raise ModelError("the Monte Carlo needs at least 1000 draws")
    if sigmas.ndim != 1 or not sigmas.size or np.any(sigmas < 0) or not np.all(np.isfinite(sigmas)):
        raise ModelError(f"bad sigmas {sigmas_mv!r}")
    nominal = loop.lock_v()
    if nominal is None:
        raise ModelError("the nominal loop has no lock in the usable range")
    edge = loop.ladder.dead_zone_edge(nominal)
    rng = np.random.default_rng(seed)
    offsets = rng.standard_normal((draws, sigmas.size)) @ sigmas
    errors = np.full(draws, np.nan)
    dead = np.zeros(draws, bool)
    for index, offset in enumerate(offsets):
        vctrl = loop.lock_v(offset)
        if vctrl is None:
            continue
        dead[index] = vctrl < edge
        errors[index] = loop.cutoff_error_pct(vctrl)
    return errors, dead


def yield_pct(errors, dead, limit=TOLERANCE_PCT):
    """Share of draws that lock above the dead zone within +-limit %."""
    errors = np.asarray(errors, float)
    dead = np.asarray(dead, bool)
    if errors.shape != dead.shape or not errors.size:
        raise ModelError("errors and dead-zone flags must match and not be empty")
    good = np.isfinite(errors) & ~dead
    good[good] = np.abs(errors[good]) <= limit
    return float(100 * np.count_nonzero(good) / errors.size)
