# ============================================================================
# calibration.py   master loop, integrator, comparator and the search
# ============================================================================
"""During the search the master runs at V_B(code, half) and takes the 100 mV
reference, so its chord Gm is Iout(vref) / vref. Each bit the chopped
integrator sums the master's charge against the Cs packets, and at the
strobe it holds

    dout = dout0 + gain * 100 (Gm_master / (fclk Cs) - 1)     (mV),

with dout0 and gain from the integrator testbench, whose master stand-in
has Gm = fclk Cs (1 + error) against the Cs that it states. The comparator keeps the trial bit when
dout + offset + noise < 0, because the master is then short of the
target. The master's half step below the filter makes the search round."""

from dataclasses import dataclass, replace

import numpy as np

from model import cell as cellmodel
from model.dac import CODES

BITS = 6
BOLTZMANN = 1.380649e-23
MATCHING = 4.75e-3          # V um, the PDK's Vt matching of nfet_01v8
OXIDE = 8.33e-3             # F/m2, the PDK's 4.1 nm gate oxide


@dataclass(frozen=True)
class Loop:
    cell: cellmodel.Cell     # cell fitted over the codes
    sign: float              # sign of the measured Iout
    vb_high: np.ndarray      # master V_B at each code during the search
    vb_low: np.ndarray       # filter V_B at each code
    cs: float                # Cs of the integrator testbench's balanced master, F
    fclk: float              # Hz
    vref: float              # differential reference, V
    dout_zero: float         # integrator output at a balanced master, V
    gain: float              # integrator output per % of master Gm, V
    comparator_offset: float = 0.0   # V at the integrator output
    noise_sigma: float = 0.0         # V rms at the strobe, per decision
    master_table: np.ndarray = None  # master Gm at each code in the search, if tabulated

    def tabulated(self, shift=0.0):
        """The same loop with the master's search Gm tabulated once, its V_B
        moved by shift through the local slope."""
        gm = np.array([self.master_gm(code) for code in range(CODES)])
        if shift:
            gm = gm + np.gradient(gm, self.vb_high) * shift
        return replace(self, master_table=gm)

    def master_gm(self, code, half=True):
        if half and self.master_table is not None:
            return self.master_table[code]
        vb = (self.vb_high if half else self.vb_low)[code]
        current = cellmodel.output_current(replace(self.cell, vb=vb), [self.vref])[0]
        return self.sign * current / self.vref

    def slave_gm(self, code):
        return self.sign * cellmodel.transconductance(
            replace(self.cell, vb=self.vb_low[code]), [0.0])[0]

    def error_pct(self, code, half=True):
        return 100.0 * (self.master_gm(code, half) / (self.fclk * self.cs) - 1.0)

    def dout(self, code):
        return self.dout_zero + self.gain * self.error_pct(code)

    def search(self, offset=None, random=None, undecided=0.0):
        """The successive approximation. random, if given, is a numpy
        generator for the decision noise. Inside +/-undecided the comparator
        keeps its previous decision. Returns the code."""
        offset = self.comparator_offset if offset is None else offset
        code = 0
        previous = False
        for bit in reversed(range(BITS)):
            trial = code | (1 << bit)
            level = self.dout(trial) + offset
            if random is not None:
                level += random.normal(0.0, self.noise_sigma)
            keep = previous if abs(level) < undecided else level < 0.0
            previous = keep
            if keep:
                code = trial
        return code

    def balance_code(self):
        """Fractional code at which dout crosses zero with the half step on.
        The search returns its integer part, whose filter V_B is half a
        step higher, so the filter lands within half a step."""
        levels = np.array([self.dout(code) for code in range(CODES)])
        if levels[0] >= 0:
            return 0.0
        if levels[-1] < 0:
            return float(CODES - 1)
        above = int(np.argmax(levels >= 0))
        return above - 1 + float(-levels[above - 1] / (levels[above] - levels[above - 1]))


# ----------------------------------------------------------------------------
# Noise and offset of a decision
# ----------------------------------------------------------------------------
def integrator_noise(cs, ch, cycles, temp):
    """kT/C of the Cs packets summed on Ch: each cycle each side samples and
    dumps once, so 4 cycles' worth of kT/Cs per integrating cycle."""
    kt = BOLTZMANN * (temp + 273.15)
    return float(np.sqrt(4 * cycles * kt / cs) * cs / ch)


def device_offset(area, matching=MATCHING):
    """Pelgrom Vt sigma of one device of gate area in um2: matching in V um."""
    return float(matching / np.sqrt(area))


def pair_offset(area, matching=MATCHING):
    """Offset sigma of a differential pair of two such devices."""
    return float(np.sqrt(2.0) * device_offset(area, matching))


def pair_noise(area, temp, oxide=OXIDE):
    """kT/C of the pair's gate capacitance, both sides, as the comparator's
    input noise. It is an estimate: ngspice devices are silent in transient
    and the StrongARM has no small-signal operating point."""
    kt = BOLTZMANN * (temp + 273.15)
    return float(np.sqrt(2 * kt / (oxide * area * 1e-12)))
