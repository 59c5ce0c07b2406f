# ============================================================================
# figures.py   filter, transconductor and loop figures from waveforms
# ============================================================================

import numpy as np
from scipy.interpolate import CubicSpline

from measure.wrdata import MeasureError

HALF_POWER_DB = -10.0 * np.log10(2.0)


def _check_scale(scale, what):
    scale = np.asarray(scale, dtype=float)
    if scale.size < 2:
        raise MeasureError(f"{what}: needs at least two points")
    if np.any(np.diff(scale) <= 0):
        raise MeasureError(f"{what}: scale must rise strictly")
    return scale


def _transient(time, signal, what):
    """Drop repeated time points, which ngspice writes at breakpoints closer
    than the printed digits resolve, keeping the last value of each."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.size != signal.size:
        raise MeasureError(f"{what}: time and signal differ in length")
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{what}: time runs backwards")
    keep = np.append(np.diff(time) > 0, True)
    return _check_scale(time[keep], what), signal[keep]


def _interpolate_crossing(x0, x1, y0, y1, level):
    return x0 + (level - y0) * (x1 - x0) / (y1 - y0)


# ----------------------------------------------------------------------------
# Frequency response
# ----------------------------------------------------------------------------

def cutoff_3db(frequency, response):
    frequency = _check_scale(frequency, "cutoff")
    magnitude = np.abs(np.asarray(response))
    if magnitude[0] <= 0:
        raise MeasureError("cutoff: zero response at the lowest frequency")

    gain_db = 20.0 * np.log10(np.maximum(magnitude, 1e-300) / magnitude[0])
    below = np.nonzero(gain_db <= HALF_POWER_DB)[0]
    if below.size == 0:
        raise MeasureError("cutoff: response never falls 3 dB below its low-frequency gain")

    k = below[0]
    log_f = _interpolate_crossing(np.log10(frequency[k - 1]), np.log10(frequency[k]),
                                  gain_db[k - 1], gain_db[k], HALF_POWER_DB)
    return 10.0 ** log_f


def phase_margin(frequency, loop_gain):
    frequency = _check_scale(frequency, "phase margin")
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if loop_gain.real[0] <= 0:
        raise MeasureError("phase margin: loop gain must be positive real at low frequency")
    if abs(loop_gain[0]) <= 1:
        raise MeasureError("phase margin: |T| is not above 1 at the lowest frequency")

    log_magnitude = np.log10(np.abs(loop_gain))
    below = np.nonzero(log_magnitude < 0)[0]
    if below.size == 0:
        raise MeasureError("phase margin: |T| never crosses 1")

    # unwrap from the low-frequency end, where the phase is near 0
    k = below[0]
    log_f = np.log10(frequency)
    crossing = _interpolate_crossing(log_f[k - 1], log_f[k], log_magnitude[k - 1], log_magnitude[k], 0.0)
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    phase_at_crossing = np.interp(crossing, log_f[k - 1:k + 1], phase[k - 1:k + 1])
    return 180.0 + phase_at_crossing, 10.0 ** crossing


# ----------------------------------------------------------------------------
# Tone analysis
# ----------------------------------------------------------------------------

def _coherent_spectrum(time, signal, frequency, start, stop, points_per_period):
    time, signal = _transient(time, signal, "tone")
    if frequency <= 0:
        raise MeasureError("tone: frequency must be positive")

    start = time[0] if start is None else start
    stop = time[-1] if stop is None else stop
    if stop > time[-1]:
        raise MeasureError(f"tone: stop {stop:g} s is past the record's end {time[-1]:g} s")
    periods = int(np.floor((stop - start) * frequency + 1e-9))
    if start < time[0] or periods < 1:
        raise MeasureError(f"tone: record holds no whole period of {frequency:g} Hz "
                           f"between {start:g} and {stop:g} s")

    # last whole periods before stop, resampled on a uniform grid, no window
    count = periods * points_per_period
    begin = stop - periods / frequency
    uniform = begin + np.arange(count) / (frequency * points_per_period)
    samples = CubicSpline(time, signal)(uniform)
    return np.fft.rfft(samples) * 2.0 / count, periods


def tone_analysis(time, signal, frequency, start=None, stop=None, points_per_period=256):
    spectrum, periods = _coherent_spectrum(time, signal, frequency, start, stop, points_per_period)
    fundamental = abs(spectrum[periods])
    if fundamental <= 0:
        raise MeasureError("tone: no fundamental")

    return {
        "amplitude": fundamental,
        "hd2_dbc": 20.0 * np.log10(max(abs(spectrum[2 * periods]), 1e-300) / fundamental),
        "hd3_dbc": 20.0 * np.log10(max(abs(spectrum[3 * periods]), 1e-300) / fundamental),
    }


def tone_gain_db(time, output, stimulus, frequency, start=None, stop=None):
    out = tone_analysis(time, output, frequency, start, stop)["amplitude"]
    into = tone_analysis(time, stimulus, frequency, start, stop)["amplitude"]
    return 20.0 * np.log10(out / into)


def rising_edge(time, signal, count=1):
    """Time of the count-th rising crossing of the signal's mid level."""
    time, signal = _transient(time, signal, "edge")
    level = 0.5 * (np.max(signal) + np.min(signal))
    if np.max(signal) - np.min(signal) <= 0:
        raise MeasureError("edge: the signal never moves")
    crossings = np.nonzero((signal[:-1] < level) & (signal[1:] >= level))[0]
    if crossings.size < count:
        raise MeasureError(f"edge: {crossings.size} rising edges, edge {count} was asked for")
    k = crossings[count - 1]
    return _interpolate_crossing(time[k], time[k + 1], signal[k], signal[k + 1], level)


def period_change(time, signal, frequency, start, window):
    """Largest change of a periodic waveform against the same point one
    period earlier, for times from start to start + window. On a steady
    tone it is zero, so it shows a step or glitch riding on the tone."""
    time, signal = _transient(time, signal, "period change")
    if frequency <= 0 or window <= 0:
        raise MeasureError("period change: frequency and window must be positive")
    period = 1.0 / frequency
    if start - period < time[0] or start + window > time[-1]:
        raise MeasureError(f"period change: {start:g} to {start + window:g} s with one period "
                           f"before it is not inside the record")

    inside = (time >= start) & (time <= start + window)
    now = time[inside]
    earlier = CubicSpline(time, signal)(now - period)
    return float(np.max(np.abs(signal[inside] - earlier)))


def phase_referenced(time, signal, frequency, start, at):
    """Signal at each time in at, less its value at the same phase of the
    tone in the last period before start."""
    period = 1.0 / frequency
    at = np.asarray(at, dtype=float)
    periods = np.maximum(np.ceil((at - start) / period - 1e-9), 1.0)
    earlier = at - periods * period
    if np.min(earlier) < time[0]:
        raise MeasureError("retune: a reference period before the request is not inside the record")
    return np.interp(at, time, signal) - np.interp(earlier, time, signal)


def retune_move(time, signal, done, codes, frequency, start, rise):
    """Largest move of the signal from the retune request at start to the
    rise-th rising edge of done, and one code step read from the move from
    the code before the request to the code at the end of the record. Each
    value is taken against the same phase of the tone in the last period
    before the request, so the tone's residue in the signal cancels."""
    if frequency <= 0:
        raise MeasureError("retune: frequency must be positive")
    end = rising_edge(time, done, rise)
    _, codes = _transient(time, codes, "retune")
    time, signal = _transient(time, signal, "retune")
    if not start < end <= time[-1]:
        raise MeasureError(f"retune: done's rising edge {rise} at {end:g} s is not after {start:g} s")

    inside = (time >= start) & (time <= end)
    move = float(np.max(np.abs(phase_referenced(time, signal, frequency, start, time[inside]))))

    before = int(codes[min(np.searchsorted(time, start - 0.5e-6), len(time) - 1)])
    after = int(codes[-1])
    if before == after:
        raise MeasureError("retune: the code before the request equals the code after it")
    final = time[-1] - 0.5e-6
    shift = float(phase_referenced(time, signal, frequency, start, [final])[0])
    step = abs(shift) / abs(before - after)
    return move, step


# ----------------------------------------------------------------------------
# Transconductor linearity
# ----------------------------------------------------------------------------

def gm_deviation(voltage, current, span=0.15):
    order = np.argsort(voltage)
    voltage = _check_scale(np.asarray(voltage, dtype=float)[order], "gm")
    current = np.asarray(current, dtype=float)[order]
    if voltage[0] > -span + 1e-9 or voltage[-1] < span - 1e-9:
        raise MeasureError(f"gm: sweep {voltage[0]:g} to {voltage[-1]:g} V does not cover +/-{span:g} V")

    gm = np.gradient(current, voltage)
    gm_zero = np.interp(0.0, voltage, gm)
    if gm_zero == 0:
        raise MeasureError("gm: Gm(0) is zero")

    inside = np.abs(voltage) <= span + 1e-9
    deviation = np.max(np.abs(gm[inside] - gm_zero)) / abs(gm_zero)
    return 100.0 * deviation, gm_zero


# ----------------------------------------------------------------------------
# Shift from a reference
# ----------------------------------------------------------------------------

def worst_shift_pct(reference, values, steps=None):
    """Largest |value - reference| / |reference| in percent. With steps, each
    shift is divided by the size of its own step (a temperature difference)."""
    try:
        reference = float(reference)
        values = np.asarray(values, dtype=float).ravel()
        steps = None if steps is None else np.asarray(steps, dtype=float).ravel()
    except (TypeError, ValueError):
        raise MeasureError("shift: reference, values and steps must be numbers") from None
    if not np.isfinite(reference) or reference == 0:
        raise MeasureError(f"shift: reference {reference:g} must be finite and non-zero")
    if values.size == 0:
        raise MeasureError("shift: no values")
    if not np.all(np.isfinite(values)):
        raise MeasureError("shift: non-finite value")

    shift = 100.0 * np.abs(values - reference) / abs(reference)
    if steps is not None:
        if steps.size != values.size:
            raise MeasureError(f"shift: {values.size} values against {steps.size} steps")
        if not np.all(np.isfinite(steps)) or np.any(steps == 0):
            raise MeasureError("shift: every step must be finite and non-zero")
        shift = shift / np.abs(steps)
    return float(np.max(shift))


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------

def _band_power(f0, f1, s0, s1):
    if s0 <= 0 or s1 <= 0:
        return 0.5 * (s0 + s1) * (f1 - f0)

    # exact for white and 1/f segments on a log-spaced sweep
    slope = np.log(s1 / s0) / np.log(f1 / f0)
    if abs(slope + 1.0) < 1e-9:
        return s0 * f0 * np.log(f1 / f0)
    return s0 * f0 / (slope + 1.0) * ((f1 / f0) ** (slope + 1.0) - 1.0)


def integrated_noise(frequency, density, low=1e3, high=1e6):
    frequency = _check_scale(frequency, "noise")
    power = np.asarray(density, dtype=float) ** 2
    if not frequency[0] <= low < high <= frequency[-1]:
        raise MeasureError(f"noise: sweep {frequency[0]:g} to {frequency[-1]:g} Hz "
                           f"does not cover {low:g} to {high:g} Hz")

    # band edges by log-log interpolation
    edges = np.log([low, high])
    edge_power = np.exp(np.interp(edges, np.log(frequency), np.log(np.maximum(power, 1e-300))))
    inside = (frequency > low) & (frequency < high)
    points = np.concatenate(([low], frequency[inside], [high]))
    values = np.concatenate(([edge_power[0]], power[inside], [edge_power[1]]))

    total = sum(_band_power(points[i], points[i + 1], values[i], values[i + 1])
                for i in range(points.size - 1))
    return np.sqrt(total)


# ----------------------------------------------------------------------------
# Settling
# ----------------------------------------------------------------------------

def settling_time(time, signal, start, tolerance, final=None):
    time, signal = _transient(time, signal, "settle")
    final = signal[-1] if final is None else final
    band = tolerance * abs(final)
    if band <= 0:
        raise MeasureError("settle: tolerance band is zero (zero final value or tolerance)")
    if not time[0] <= start < time[-1]:
        raise MeasureError(f"settle: start {start:g} s is outside the record")

    error = np.abs(signal - final)
    outside = np.nonzero((error > band) & (time >= start))[0]
    if outside.size == 0:
        return 0.0
    k = outside[-1]
    if k == time.size - 1:
        raise MeasureError("settle: waveform is outside the band at the end of the record")

    entry = _interpolate_crossing(time[k], time[k + 1], error[k], error[k + 1], band)
    return entry - start
