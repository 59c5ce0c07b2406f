# ============================================================================
# noise.py   output noise from the cells' input-referred densities
# ============================================================================
"""Each filter cell adds its input-referred noise e to its own input, so at
the output

    G1:  H e                  G3a: (G3a / G1) H e
    G2, G3b: e Gk (s C1 + g1) / D,   D = (s C1 + g1)(s C2 + g2 + G3b) + G2 G3a,

and the densities add in power, the four cells being uncorrelated."""

import numpy as np

from model.biquad import CELLS


def output_density(biquad, frequency, input_density):
    """Output noise density, V/sqrt(Hz), from a cell's input-referred
    density in V/sqrt(Hz) at the same frequencies."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    g1, g2, g3a, g3b = (biquad.cell(name, s) for name in CELLS)
    node1 = s * biquad.c1 + biquad.loss1
    denominator = node1 * (s * biquad.c2 + biquad.loss2 + g3b) + g2 * g3a
    transfer = g1 * g2 / denominator
    gains = [transfer, transfer * g3a / g1, g2 * node1 / denominator, g3b * node1 / denominator]
    power = sum(abs(gain) ** 2 for gain in gains)
    return np.sqrt(power) * np.asarray(input_density, dtype=float)
