# ============================================================================
# dac.py   trim DAC: V_B against code
# ============================================================================
"""V_B = V0 + step (code + 1/2 - half/2), with the measured departure of
each code from that line kept as its integral nonlinearity."""

from dataclasses import dataclass

import numpy as np

CODES = 64


@dataclass(frozen=True)
class Dac:
    low: np.ndarray     # V_B at each code, half low (the filter)
    high: np.ndarray    # V_B at each code, half high (the master in the search)

    def __post_init__(self):
        if len(self.low) != CODES or len(self.high) != CODES:
            raise ValueError(f"the DAC needs V_B at {CODES} codes")
        if np.any(np.diff(self.low) <= 0):
            raise ValueError("V_B does not rise with the code")

    @property
    def line(self):
        """Step and V0 of the best straight line through the filter's V_B."""
        step, intercept = np.polyfit(np.arange(CODES) + 0.5, self.low, 1)
        return float(step), float(intercept)

    @property
    def step(self):
        return self.line[0]

    @property
    def inl_steps(self):
        step, intercept = self.line
        return (self.low - (intercept + step * (np.arange(CODES) + 0.5))) / step

    @property
    def dnl_steps(self):
        return np.diff(self.low) / self.step - 1.0

    @property
    def half_step(self):
        """What half takes off V_B, in steps, the mean over the codes."""
        return float(np.mean(self.low - self.high) / self.step)

    def vb(self, code, half=False):
        return (self.high if half else self.low)[code]
