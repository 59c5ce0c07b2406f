# ============================================================================
# solve.py   bias-offset transconductor: R, beta and Gm deviation
# ============================================================================

import argparse
import json
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from measure.figures import cutoff_3db, gm_deviation
from measure.wrdata import MeasureError

ROOT = Path(__file__).resolve().parent.parent
FIT_FILE = ROOT / "build" / "sizing" / "nfet_fit.json"

# ----------------------------------------------------------------------------
# Nominal values
# ----------------------------------------------------------------------------

GM_TARGET     = 33e-6
VB_MID        = 0.20
UNITS_BASE    = 40.0
UNITS_MID     = 71.5
TAIL_CURRENT  = 27e-6
COMMON_MODE   = 1.3
SPAN          = 0.15
C1_PER_SIDE   = 7.5e-12
C2_PER_SIDE   = 3.75e-12

# M5 and M6 are widened until this overdrive gives R, which leaves V_C
# near 1.3 V and the follower M7 in saturation.
TRIODE_OVERDRIVE = 0.30


class SizingError(Exception):
    pass


@dataclass
class Cell:
    k_n: float
    vt: float
    theta: float
    tail: float = TAIL_CURRENT
    common_mode: float = COMMON_MODE
    r: float = 0.0


def code_to_vb(code):
    return VB_MID * (UNITS_BASE + code) / UNITS_MID


# ----------------------------------------------------------------------------
# Large-signal cell
# ----------------------------------------------------------------------------

def drain_current(overdrive, k_n, theta):
    overdrive = np.maximum(overdrive, 0.0)
    return k_n * overdrive ** 2 / (1.0 + theta * overdrive)


def degenerated_current(overdrive, k_n, theta, r):
    # I = K u^2 / (1 + theta u) with u = x - R I is a quadratic in u, written
    # in the form that stays exact as R and theta go to zero.
    x = np.maximum(overdrive, 0.0)
    linear = 1.0 - theta * x
    u = 2.0 * x / (linear + np.sqrt(linear ** 2 + 4.0 * (k_n * r + theta) * x))
    return drain_current(u, k_n, theta)


def branch_currents(cell, vin, vb, vs):
    left = cell.common_mode + vin / 2 - vs - cell.vt
    right = cell.common_mode - vin / 2 - vs - cell.vt
    return (drain_current(left, cell.k_n, cell.theta),
            degenerated_current(left - vb, cell.k_n, cell.theta, cell.r),
            drain_current(right, cell.k_n, cell.theta),
            degenerated_current(right - vb, cell.k_n, cell.theta, cell.r))


def source_voltage(cell, vin, vb):
    def excess(vs):
        return sum(branch_currents(cell, vin, vb, vs)) - cell.tail

    top = cell.common_mode + abs(vin) / 2 - cell.vt
    return brentq(excess, top - 5.0, top, xtol=1e-15, rtol=4 * np.finfo(float).eps)


def output_current(cell, vin, vb):
    i1, i2, i3, i4 = branch_currents(cell, vin, vb, source_voltage(cell, vin, vb))
    return (i1 - i3) - (i2 - i4)


def gm_curve(cell, vb, span=SPAN, points=301):
    vin = np.linspace(-span, span, points)
    current = np.array([output_current(cell, v, vb) for v in vin])
    return vin, current


def gm_at_zero(cell, vb, step=1e-3):
    return (output_current(cell, step, vb) - output_current(cell, -step, vb)) / (2 * step)


def gm_curvature(cell, vb, step=0.01):
    # Iout is odd in Vin, so G''m(0) = Iout'''(0) needs only two points
    return (output_current(cell, 2 * step, vb) - 2 * output_current(cell, step, vb)) / step ** 3


# ----------------------------------------------------------------------------
# Linearization
# ----------------------------------------------------------------------------

def optimum_r(cell, vb=VB_MID, r_max=1e6):
    gm = gm_at_zero(cell, vb)
    plain = gm_curvature(replace(cell, r=0.0), vb)
    if abs(plain) <= 1e-9 * abs(gm):
        return 0.0

    def curvature(r):
        return gm_curvature(replace(cell, r=r), vb)

    resistances = np.concatenate(([0.0], np.geomspace(1.0, r_max, 61)))
    signs = np.sign([curvature(r) for r in resistances])
    change = np.nonzero(signs[1:] != signs[:-1])[0]
    if change.size == 0:
        raise SizingError(f"G''m(0) keeps its sign for R up to {r_max:g} ohm")

    k = change[0]
    return brentq(curvature, resistances[k], resistances[k + 1], xtol=1e-6)


def size_quad(fit, tail=TAIL_CURRENT, gm_target=GM_TARGET, vb=VB_MID):
    # K_N scales with W at fixed L; R moves Gm(0) slightly, so iterate both
    width = fit["width"]
    cell = Cell(fit["k_n"], fit["vt"], fit["theta"], tail)
    for _ in range(20):
        cell = replace(cell, k_n=fit["k_n"] * width / fit["width"])
        cell = replace(cell, r=optimum_r(cell, vb))
        gm = gm_at_zero(cell, vb)
        if abs(gm / gm_target - 1.0) < 1e-6:
            return cell, width
        width *= gm_target / gm
    raise SizingError("quad width did not converge")


def triode_width(resistor, r, vds, overdrive=TRIODE_OVERDRIVE):
    # small-signal resistance of I = K (2 x V - V^2) / (1 + theta x), solved
    # for K at the chosen overdrive and scaled to W at the fitted L
    if r <= 0 or overdrive <= vds:
        raise SizingError(f"no triode device gives R = {r:g} ohm at {vds:g} V across it")
    k_n = (1.0 + resistor["theta"] * overdrive) / (2.0 * r * (overdrive - vds))
    return resistor["width"] * k_n / resistor["k_n"]


def follower_beta(cell, vb, resistor, follower):
    vs = source_voltage(cell, 0.0, vb)
    vds = branch_currents(cell, 0.0, vb, vs)[1] * cell.r
    width = triode_width(resistor, cell.r, vds)
    vcs = resistor["vt"] + TRIODE_OVERDRIVE
    beta = drain_current(vcs - follower["vt"], follower["k_n"], follower["theta"]) / cell.tail
    return {"vs_v": vs, "m5_vds_mv": vds * 1e3, "m5_w_um": width, "m5_l_um": resistor["length"],
            "vcs_v": vcs, "beta": beta,
            "m7_w_um": follower["width"], "m7_l_um": follower["length"]}


# ----------------------------------------------------------------------------
# Filter check
# ----------------------------------------------------------------------------

def biquad_response(frequency, gm, c1, c2):
    s = 2j * np.pi * np.asarray(frequency)
    return gm * gm / (s * s * c1 * c2 + s * c1 * gm + gm * gm)


def biquad_cutoff(gm=GM_TARGET, c1=C1_PER_SIDE, c2=C2_PER_SIDE):
    frequency = np.logspace(4, 8, 801)
    return cutoff_3db(frequency, biquad_response(frequency, gm, c1, c2))


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def load_fit(path):
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"{path}: no fit file (run python3 -m sizing.fit first)")
    try:
        fits = json.loads(path.read_text())
        for name in ("quad", "resistor", "follower"):
            for key in ("width", "length", "k_n", "vt", "theta"):
                float(fits[name][key])
    except (ValueError, KeyError, TypeError) as error:
        raise SizingError(f"{path}: not a fit file ({error})") from None
    return fits


def report(fits, tail):
    quad = fits["quad"]
    cell, width = size_quad(quad, tail)
    figures = {
        "k_n_ua": cell.k_n * 1e6, "vt_v": cell.vt, "theta": cell.theta,
        "quad_w_um": width, "quad_l_um": quad["length"], "quad_area_um2": width * quad["length"],
        "r_ohm": cell.r,
    }
    if cell.r > 0:
        figures.update(follower_beta(cell, VB_MID, fits["resistor"], fits["follower"]))
    figures["gm0_us"] = gm_at_zero(cell, VB_MID) * 1e6
    figures["f3db_mhz"] = biquad_cutoff() / 1e6

    for label, code in (("code0", 0), ("mid", 31.5), ("code63", 63)):
        figures[f"gm_dev_pct_{label}"] = gm_deviation(*gm_curve(cell, code_to_vb(code)), SPAN)[0]
    plain = replace(cell, r=0.0)
    figures["gm_dev_pct_mid_plain"] = gm_deviation(*gm_curve(plain, VB_MID), SPAN)[0]
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sizing.solve",
                                     description="Size R, beta and the quad of the bias-offset transconductor.")
    parser.add_argument("--fit", default=str(FIT_FILE), help="fit file written by sizing.fit")
    parser.add_argument("--tail", type=float, default=TAIL_CURRENT, help="tail current I_S in A")
    args = parser.parse_args(argv)

    try:
        figures = report(load_fit(args.fit), args.tail)
    except (SizingError, MeasureError) as error:
        print(f"solve: error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
