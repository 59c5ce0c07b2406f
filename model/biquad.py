# ============================================================================
# biquad.py   second-order gm-C low-pass, linear and large-signal
# ============================================================================
"""With differential node voltages v1 (n1) and v2 (n2) and per-side node
capacitances,

    C1 dv1/dt = G1(vin) - G3a(v2) - g1 v1
    C2 dv2/dt = G2(v1)  - G3b(v2) - g2 v2,

where each G carries a feed-forward capacitance Cf from its input to its
output, so in the small-signal limit G(s) = Gm + s Cf. Then

    H(s) = G1 G2 / ((s C1 + g1)(s C2 + g2 + G3b) + G2 G3a)."""

from dataclasses import dataclass

import numpy as np
from scipy.integrate import solve_ivp
from scipy.interpolate import CubicSpline
from scipy.optimize import brentq

from measure.figures import tone_analysis

CELLS = ("g1", "g2", "g3a", "g3b")


@dataclass(frozen=True)
class Biquad:
    gm: dict        # cell name -> small-signal Gm, S
    feed: dict      # cell name -> feed-forward capacitance, F
    c1: float       # per-side capacitance of n1, F
    c2: float       # per-side capacitance of n2, ADC input included, F
    loss1: float    # output conductance at n1, S
    loss2: float    # output conductance at n2, S

    def cell(self, name, s):
        return self.gm[name] + s * self.feed[name]

    def transfer(self, frequency):
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        g1, g2, g3a, g3b = (self.cell(name, s) for name in CELLS)
        return g1 * g2 / ((s * self.c1 + self.loss1) * (s * self.c2 + self.loss2 + g3b)
                          + g2 * g3a)

    def cutoff(self):
        """-3 dB frequency against the DC gain."""
        reference = abs(self.transfer(1.0))
        return brentq(lambda f: abs(self.transfer(f)) / reference - 2 ** -0.5, 1e3, 1e8,
                      xtol=1e-3)

    def node_gains(self, frequency):
        """v1 and v2 per volt of vin."""
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        g1, g2, g3a, g3b = (self.cell(name, s) for name in CELLS)
        v2 = self.transfer(frequency)
        v1 = v2 * (s * self.c2 + self.loss2 + g3b) / g2
        return v1, v2


# ----------------------------------------------------------------------------
# Large signal
# ----------------------------------------------------------------------------
def curve_spline(cell_current, gm_cell, span=0.6, points=2401):
    """Cell Iout(v) normalised to unit small-signal Gm, as a spline, so each
    filter cell is its own Gm times this curve."""
    voltage = np.linspace(-span, span, points)
    current = cell_current(voltage)
    current = current - np.interp(0.0, voltage, current)
    return CubicSpline(voltage, current / gm_cell)


def tone(biquad, curve, amplitude_vpp, frequency, periods=4, settle_periods=3,
         samples_per_period=512):
    """Steady-state differential output of the large-signal biquad for a sine
    input, sampled on a uniform grid over whole periods."""
    peak = amplitude_vpp / 2
    omega = 2 * np.pi * frequency
    gm, feed = biquad.gm, biquad.feed
    mass = np.array([[biquad.c1, feed["g3a"]], [-feed["g2"], biquad.c2]])
    inverse = np.linalg.inv(mass)

    def slope(t, v):
        vin = peak * np.sin(omega * t)
        dvin = peak * omega * np.cos(omega * t)
        force1 = (gm["g1"] * curve(vin) + feed["g1"] * dvin
                  - gm["g3a"] * curve(v[1]) - biquad.loss1 * v[0])
        force2 = gm["g2"] * curve(v[0]) - gm["g3b"] * curve(v[1]) - biquad.loss2 * v[1]
        return inverse @ np.array([force1, force2])

    # start on the linear steady state, so little settling is left
    v1, v2 = biquad.node_gains(frequency)
    start = [peak * (-np.imag(v1)), peak * (-np.imag(v2))]
    begin = settle_periods / frequency
    stop = begin + periods / frequency
    solution = solve_ivp(slope, (0.0, stop), start, method="DOP853", rtol=1e-12,
                         atol=1e-15, dense_output=True)
    if not solution.success:
        raise RuntimeError(f"the biquad's transient failed: {solution.message}")
    # both ends of the record, so it spans whole periods exactly
    time = begin + np.arange(periods * samples_per_period + 1) / (frequency * samples_per_period)
    return time, solution.sol(time)[1]


def hd3_dbc(biquad, curve, amplitude_vpp, frequency):
    time, output = tone(biquad, curve, amplitude_vpp, frequency)
    return tone_analysis(time, output, frequency, start=time[0])["hd3_dbc"]
