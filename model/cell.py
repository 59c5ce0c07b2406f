# ============================================================================
# cell.py   bias-offset transconductor, Iout(Vin) and its fit
# ============================================================================
"""Iout = (I1 + I4) - (I2 + I3). The direct pair M1/M3 and the offset pair
M2/M4 share the source node and the tail, the offset pair's gates sit V_B
lower and its sources reach the shared node through the triode devices M5/M6,
whose gate the follower M7 holds vov7 above threshold. Each device follows

    I = K vov^2 / (1 + theta vov),

with vov smoothed into weak inversion, and each triode device follows

    I5 = K5 (2 vov7 vds - vds^2),

so its small-signal resistance is R = 1 / (2 K5 vov7). With theta = 0 and no
degeneration the differential Gm is exactly 2 K V_B."""

from dataclasses import dataclass, replace

import numpy as np
from scipy.optimize import least_squares

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
OUTER = 80
NEWTON = 8


@dataclass(frozen=True)
class Cell:
    k: float             # K_N of each quad device, A/V2
    theta: float         # mobility degradation, 1/V
    vb: float            # offset V_B, V
    tail: float          # tail current, A
    k5: float            # K of each triode device, A/V2
    vov7: float          # gate drive of the triode devices, V
    temp: float = 27.0   # C
    slope: float = 1.3   # weak-inversion slope factor, 0 for square law alone

    @property
    def resistance(self):
        return 1.0 / (2.0 * self.k5 * self.vov7)


def _smooth(vov, cell):
    """Overdrive smoothed into weak inversion, and its slope."""
    if cell.slope <= 0.0:
        return np.maximum(vov, 0.0), (vov > 0.0).astype(float)
    width = 2.0 * cell.slope * BOLTZMANN * (cell.temp + 273.15) / CHARGE
    return width * np.logaddexp(0.0, vov / width), 0.5 * (1.0 + np.tanh(vov / (2 * width)))


def device_current(cell, vov, slope=False):
    vov, dvov = _smooth(vov, cell)
    current = cell.k * vov * vov / (1.0 + cell.theta * vov)
    if not slope:
        return current
    denominator = 1.0 + cell.theta * vov
    dcurrent = cell.k * vov * (2.0 + cell.theta * vov) / (denominator * denominator)
    return current, dcurrent * dvov


def triode_current(cell, vds, slope=False):
    below = vds < cell.vov7
    vds = np.minimum(vds, cell.vov7)
    current = cell.k5 * (2.0 * cell.vov7 * vds - vds * vds)
    if not slope:
        return current
    return current, np.where(below, 2.0 * cell.k5 * (cell.vov7 - vds), 0.0)


def _offset_current(cell, drive):
    """Current of one degenerated offset device whose gate is drive above
    threshold, referred to the shared source, and its slope. Newton on the
    drop across the triode device, kept inside its bracket."""
    if cell.k5 <= 0.0:
        return device_current(cell, drive, slope=True)
    high = np.maximum(drive, 0.0) + 1.0
    drop = np.minimum(device_current(cell, drive) / (2 * cell.k5 * cell.vov7), 0.5 * cell.vov7)
    for _ in range(NEWTON):
        triode, dtriode = triode_current(cell, drop, slope=True)
        device, ddevice = device_current(cell, drive - drop, slope=True)
        step = (triode - device) / np.maximum(dtriode + ddevice, 1e-30)
        drop = np.clip(drop - step, 0.0, high)
    triode, dtriode = triode_current(cell, drop, slope=True)
    _, ddevice = device_current(cell, drive - drop, slope=True)
    # series combination: the device's and the triode's conductances
    return triode, dtriode * ddevice / np.maximum(dtriode + ddevice, 1e-30)


def currents(cell, vin):
    """The four quad currents (I1, I2, I3, I4) at differential input vin.
    The shared overdrive is found by Newton on the tail current, inside a
    bracket that bisection keeps."""
    vin = np.atleast_1d(np.asarray(vin, dtype=float))

    def branch(overdrive):
        i1, d1 = device_current(cell, overdrive + vin / 2, slope=True)
        i3, d3 = device_current(cell, overdrive - vin / 2, slope=True)
        i2, d2 = _offset_current(cell, overdrive - cell.vb + vin / 2)
        i4, d4 = _offset_current(cell, overdrive - cell.vb - vin / 2)
        return (i1, i2, i3, i4), d1 + d2 + d3 + d4

    low = np.full_like(vin, -1.0)
    high = np.full_like(vin, 3.0)
    overdrive = np.full_like(vin, 0.5)
    for _ in range(OUTER):
        parts, slope = branch(overdrive)
        error = sum(parts) - cell.tail
        if np.max(np.abs(error)) < 1e-13 * cell.tail:
            break
        high = np.where(error > 0, overdrive, high)
        low = np.where(error > 0, low, overdrive)
        newton = overdrive - error / np.maximum(slope, 1e-30)
        inside = (newton > low) & (newton < high)
        overdrive = np.where(inside, newton, 0.5 * (low + high))
    return branch(overdrive)[0]


def output_current(cell, vin):
    i1, i2, i3, i4 = currents(cell, vin)
    return (i1 + i4) - (i2 + i3)


def transconductance(cell, vin, step=1e-4):
    vin = np.asarray(vin, dtype=float)
    return (output_current(cell, vin + step) - output_current(cell, vin - step)) / (2 * step)


# ----------------------------------------------------------------------------
# Shape figures
# ----------------------------------------------------------------------------
def deviation_pct(voltage, current, span=0.15):
    """Largest departure of dI/dV from its value at 0 V over +/-span, in %."""
    voltage = np.asarray(voltage, dtype=float)
    current = np.asarray(current, dtype=float)
    inside = np.abs(voltage) <= span + 1e-12
    slope = np.gradient(current, voltage)
    at_zero = np.interp(0.0, voltage, slope)
    if at_zero == 0:
        raise ValueError("Gm is zero at 0 V")
    return 100.0 * float(np.max(np.abs(slope[inside] / at_zero - 1.0)))


def odd_coefficients(voltage, current, span=0.15):
    """c1, c3, c5 of Iout = c1 v + c3 v^3 + c5 v^5 by least squares over +/-span."""
    voltage = np.asarray(voltage, dtype=float)
    current = np.asarray(current, dtype=float)
    inside = np.abs(voltage) <= span + 1e-12
    odd = (current[inside] - current[inside][::-1]) / 2
    v = voltage[inside]
    basis = np.column_stack([v, v ** 3, v ** 5])
    return np.linalg.lstsq(basis, odd, rcond=None)[0]


# ----------------------------------------------------------------------------
# Fit to a DC sweep
# ----------------------------------------------------------------------------
FREE = ("k", "theta", "k5", "vov7", "tail")
LOWER = (1e-6, 1e-3, 1e-7, 0.02, 2e-6)
UPPER = (1e-3, 3.0, 1e-2, 1.0, 1e-4)
GUESS = {"k": 50e-6, "theta": 0.3, "k5": 100e-6, "vov7": 0.15, "tail": 18e-6}


def _prepare(voltage, current, span):
    voltage = np.asarray(voltage, dtype=float)
    current = np.asarray(current, dtype=float)
    inside = np.abs(voltage) <= span + 1e-12
    voltage, current = voltage[inside], current[inside]
    return voltage, current - np.interp(0.0, voltage, current)


def fit(sweeps, temp, start=None, span=0.2, evaluations=2000):
    """Fit K, theta, K5, vov7 and the tail to measured Iout(Vin) sweeps,
    each given as (voltage, current, V_B) with V_B as measured. Returns the
    cell (at the first sweep's V_B), the sign of the measured current and
    the rms residual relative to each sweep's largest current."""
    prepared = [(*_prepare(voltage, current, span), vb) for voltage, current, vb in sweeps]
    sign = 1.0 if np.polyfit(prepared[0][0], prepared[0][1], 1)[0] > 0 else -1.0
    if start is None:
        start = Cell(vb=prepared[0][2], temp=temp, **GUESS)
    start = replace(start, temp=temp)

    def residual(values):
        cell = replace(start, **dict(zip(FREE, np.exp(values))))
        parts = []
        for voltage, current, vb in prepared:
            model = output_current(replace(cell, vb=vb), voltage)
            parts.append((model - sign * current) / np.max(np.abs(current)))
        return np.concatenate(parts)

    result = least_squares(residual, np.log([getattr(start, name) for name in FREE]),
                           bounds=(np.log(LOWER), np.log(UPPER)),
                           x_scale="jac", diff_step=1e-6, xtol=1e-14, ftol=1e-14,
                           gtol=1e-14, max_nfev=evaluations)
    cell = replace(start, vb=prepared[0][2], **dict(zip(FREE, np.exp(result.x))))
    rms = float(np.sqrt(np.mean(result.fun ** 2)))
    return cell, sign, rms
