# ============================================================================
# fit.py   square-law fit of nfet_01v8 from ngspice sweeps
# ============================================================================

import argparse
import json
import os
import subprocess
import sys
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from measure.wrdata import MeasureError, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "sizing"

# ----------------------------------------------------------------------------
# Devices and bias
# ----------------------------------------------------------------------------

# name       W (um)   L (um)
DEVICES = {
    "quad":     (3.5,     9.0),
    "resistor": (8.0,     1.0),
    "follower": (1.0,     8.0),
}

SOURCE_V       = 0.35
DRAIN_SOURCE_V = 0.6
OVERDRIVE_MIN  = 0.05
OVERDRIVE_MAX  = 0.45

SPICE_INIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set ngbehavior=hsa"]


class FitError(Exception):
    pass


@dataclass
class DeviceFit:
    width: float
    length: float
    k_n: float
    vt: float
    theta: float
    rms_error: float
    points: int


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def model_lines(corner="tt"):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
    continuous = kit / "continuous"
    files = [continuous / f"parameters_fet_{corner}.spice",
             continuous / "parameters_res_nom.spice",
             continuous / "parameters_cap_nom.spice",
             *(continuous / f"models_{kind}.spice"
               for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")),
             kit / "corners" / f"{corner}.spice",
             kit / "corners" / corner / "specialized_cells.spice",
             kit / "rescap" / "res_typical__cap_typical.spice",
             kit / "rescap" / "res_typical__cap_typical__lin.spice"]
    missing = [str(path) for path in files if not path.is_file()]
    if missing:
        raise FitError("kit model files not found: " + ", ".join(missing))

    switches = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
                ".param process_mc_factor=1", ".param mismatch_factor=1"]
    return switches + [f".include {path}" for path in files]


def device_line(name, width, length):
    junction = 0.29 * width
    perimeter = 2 * (width + 0.29)
    return (f"x{name} d_{name} g s 0 sky130_fd_pr__nfet_01v8 w={width:g} l={length:g} "
            f"ad={junction:g} as={junction:g} pd={perimeter:g} ps={perimeter:g}")


def sweep_deck(devices, sweep_file, corner="tt", temp=27.0, step=0.005):
    drain = SOURCE_V + DRAIN_SOURCE_V
    lines = ["* nfet_01v8 Vgs sweeps for the square-law fit", *model_lines(corner), f".temp {temp:g}",
             f"vg g 0 {SOURCE_V + 0.5:g}", f"vs s 0 {SOURCE_V:g}"]
    for name, (width, length) in devices.items():
        lines += [f"vd_{name} d_{name} 0 {drain:g}", device_line(name, width, length)]

    currents = [f"id_{name}" for name in devices]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
              f"dc vg {SOURCE_V:g} {SOURCE_V + 1.3:g} {step:g}",
              *(f"let id_{name} = -i(vd_{name})" for name in devices),
              f"wrdata {sweep_file} {' '.join(currents)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_sweep(devices=DEVICES, folder=BUILD, corner="tt", temp=27.0, timeout=120):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(SPICE_INIT) + "\n")
    sweep_file = folder / f"nfet_sweep_{corner}.txt"
    deck = folder / f"nfet_sweep_{corner}.sp"
    deck.write_text(sweep_deck(devices, sweep_file.name, corner, temp))
    sweep_file.unlink(missing_ok=True)

    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                            text=True, timeout=timeout)
    (folder / f"nfet_sweep_{corner}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not sweep_file.is_file():
        raise FitError(f"ngspice failed on {deck} (see the .log beside it)")
    return sweep_file


# ----------------------------------------------------------------------------
# Fit
# ----------------------------------------------------------------------------

def square_law(overdrive, k_n, theta):
    overdrive = np.maximum(overdrive, 0.0)
    return k_n * overdrive ** 2 / (1.0 + theta * overdrive)


def initial_guess(vgs, current):
    # steepest point of sqrt(I) sits just above threshold
    root = np.sqrt(np.maximum(current, 0.0))
    slope = np.gradient(root, vgs)
    k = int(np.argmax(slope))
    if not slope[k] > 0:
        raise FitError("drain current never rises in the sweep")
    return slope[k] ** 2, vgs[k] - root[k] / slope[k], 0.1


def fit_device(vgs, current, width, length):
    vgs = np.asarray(vgs, dtype=float)
    current = np.asarray(current, dtype=float)
    k_n, vt, theta = initial_guess(vgs, current)

    # refit until the overdrive window stops moving
    window = None
    for _ in range(20):
        overdrive = vgs - vt
        inside = (overdrive >= OVERDRIVE_MIN) & (overdrive <= OVERDRIVE_MAX) & (current > 0)
        if inside.sum() < 10:
            raise FitError(f"only {inside.sum()} sweep points in the overdrive window")
        if window is not None and np.array_equal(inside, window):
            break
        window = inside

        # Weigh points by absolute current, because moderate inversion near the
        # bottom of the window would otherwise pull theta negative.
        scale = current[inside].max()

        def residual(params):
            return (square_law(vgs[inside] - params[1], params[0], params[2]) - current[inside]) / scale

        solution = least_squares(residual, [k_n, vt, theta], x_scale=[k_n, 0.1, 0.1])
        k_n, vt, theta = solution.x

    error = float(np.sqrt(np.mean(residual([k_n, vt, theta]) ** 2)))
    return DeviceFit(width, length, float(k_n), float(vt), float(theta), error, int(window.sum()))


def fit_sweep_file(path, devices=DEVICES):
    table = read_wrdata(path)
    if table.scale_name != "v-sweep":
        raise MeasureError(f"{path}: scale is '{table.scale_name}', a DC sweep (v-sweep) is needed")
    vgs = table.scale - SOURCE_V
    return {name: fit_device(vgs, table.real(f"id_{name}"), width, length)
            for name, (width, length) in devices.items()}


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sizing.fit",
                                     description="Fit K_N, VT and theta of nfet_01v8 from ngspice sweeps.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float, default=27.0)
    parser.add_argument("--sweep", help="fit an existing sweep file instead of running ngspice")
    parser.add_argument("--output", default=str(BUILD / "nfet_fit.json"))
    args = parser.parse_args(argv)

    try:
        sweep = args.sweep or run_sweep(corner=args.corner, temp=args.temp)
        fits = fit_sweep_file(sweep)
    except (FitError, MeasureError, subprocess.TimeoutExpired) as error:
        print(f"fit: error: {error}", file=sys.stderr)
        return 1

    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    Path(args.output).write_text(json.dumps({name: asdict(fit) for name, fit in fits.items()}, indent=2))
    for name, fit in fits.items():
        print(f"{name}_k_n_ua = {fit.k_n * 1e6:.4g}")
        print(f"{name}_vt_v = {fit.vt:.4g}")
        print(f"{name}_theta = {fit.theta:.4g}")
        print(f"{name}_fit_rms_pct = {fit.rms_error * 100:.3g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
