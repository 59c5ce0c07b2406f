# ============================================================================
# design.py   nominal loop of the design as drawn
# ============================================================================
"""Values of the design as drawn, not of any simulation run: they give the
search's cycle-based testbench a loop with the shape of the real one. The
model bench takes its own parameters from block testbenches instead."""

from pathlib import Path

import numpy as np

from model import calibration
from model.blocks import device_size
from model.cell import Cell

ROOT = Path(__file__).resolve().parent.parent

K_N = 82.5e-6          # A/V2, each quad device (three units)
THETA = 0.2            # 1/V
TAIL = 28.75e-6        # A
TRIODE = 8.7e3         # ohm, M5 and M6 at their bias
VOV7 = 0.15            # V
DAC_STEP = 6.9e-3      # V, 0.1 uA into 69 kohm
HALF_STEP = 0.5        # steps that half takes off V_B
CS = 9.4e-12           # F per side, 21 MIM units and the MOS share
CH = 3.2e-12           # F
FCLK = 4e6             # Hz
VREF = 0.1             # V
CYCLES = 8
TEMP = 27.0
OTA_OFFSET = 3e-3      # V, three sigma of the integrator's input pair
UNDECIDED = 1e-3       # V, the StrongARM decides +/-1 mV within the strobe


def nominal_cell():
    return Cell(k=K_N, theta=THETA, vb=0.2, tail=TAIL, k5=1 / (2 * TRIODE * VOV7),
                vov7=VOV7, temp=TEMP)


def nominal_vb():
    codes = np.arange(64)
    low = DAC_STEP * (codes + 0.5)
    return low, low - HALF_STEP * DAC_STEP


def loop_table(path):
    """The table that the search's testbench reads: loop constants, then the
    master's chord Gm at each code with half low and high."""
    low, high = nominal_vb()
    width, length = device_size((ROOT / "circuit" / "strongarm.sp").read_text(),
                                "strongarm", "xinput_p")
    comparator = 3 * calibration.pair_offset(width * length)
    noise = float(np.hypot(calibration.integrator_noise(CS, CH, CYCLES, TEMP),
                           calibration.pair_noise(width * length, TEMP)))
    loop = calibration.Loop(cell=nominal_cell(), sign=1.0, vb_high=high, vb_low=low, cs=CS,
                            fclk=FCLK, vref=VREF, dout_zero=0.0, gain=1.0)
    lines = ["# loop table of the nominal design, written by python3 -m model loop-table",
             f"fclk_hz {FCLK:.9g}",
             f"vref_v {VREF:.9g}",
             f"cs_f {CS:.9g}",
             f"ch_f {CH:.9g}",
             "packet_error 0",
             f"integrating_cycles {CYCLES}",
             f"integrator_offset_v {OTA_OFFSET * CS / CH:.9g}",
             f"comparator_offset_v {comparator:.9g}",
             f"noise_sigma_v {noise:.9g}",
             f"undecided_v {UNDECIDED:.9g}",
             "codes 64"]
    for code in range(64):
        lines.append(f"{code} {loop.master_gm(code, half=False):.9g} "
                     f"{loop.master_gm(code, half=True):.9g}")
    path.write_text("\n".join(lines) + "\n")
