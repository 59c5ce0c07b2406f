#!/usr/bin/env python3
# ============================================================================
# plots.py   datasheet figures from the sign-off run folders
# ============================================================================

import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from matplotlib.ticker import FuncFormatter  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.figures import cutoff_3db, gm_deviation, integrated_noise  # noqa: E402
from measure.wrdata import MeasureError, read_wrdata  # noqa: E402

FILTER_RUNS = ROOT / "build/signoff/claritytune/spec"
CORE_RUNS   = ROOT / "build/signoff/claritytune_core/spec"
RECORDS     = ROOT / "build/records"
LIMITS      = ROOT / "signoff/claritytune.limits.toml"

CORNERS = ("tt", "ss_cold", "ff_hot")
STYLE = {
    "tt":         {"color": "tab:blue",   "linestyle": "-"},
    "ss_cold":    {"color": "tab:purple", "linestyle": "--"},
    "ff_hot":     {"color": "tab:red",    "linestyle": "-."},
    "tt_temp_27": {"color": "tab:blue",   "linestyle": "-"},
    "tt_temp_85": {"color": "tab:orange", "linestyle": "--"},
}

SIZE       = (6.4, 4.0)
DPI        = 100
GM_SPAN    = 0.15
NOISE_BAND = (1e3, 1e6)
CODE_BITS  = 6
SWEEP_NAME = re.compile(r"gm_g(\w+)_c(\d+)")

PLAIN  = FuncFormatter(lambda value, _: f"{value:g}")
SPARSE = FuncFormatter(lambda value, _: f"{value:g}" if f"{value:g}"[0] in "2345" else "")

plt.rcParams.update({
    "font.size":        9,
    "axes.titlesize":   10,
    "legend.fontsize":  8,
    "axes.grid":        True,
    "grid.alpha":       0.3,
    "lines.linewidth":  1.4,
})


class PlotError(Exception):
    pass


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

def table(path):
    try:
        return read_wrdata(path)
    except MeasureError as error:
        raise PlotError(str(error)) from None


def run_folder(root, bench, corner):
    folder = Path(root) / bench / corner
    if not folder.is_dir():
        raise PlotError(f"{folder}: no such run folder")
    print(f"  {bench}/{corner}: {folder}")
    return folder


def selected_code(folder):
    log = folder / "command.log"
    if not log.is_file():
        return None
    found = re.search(r"^code = (\d+)$", log.read_text(errors="replace"), re.MULTILINE)
    if found is None:
        raise PlotError(f"{log}: no 'code = N' line")
    return int(found.group(1))


def cutoff_limits(path=LIMITS):
    try:
        limits = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise PlotError(f"{path}: {error}") from None
    for spec in limits.get("spec", []):
        if spec.get("name") == "cutoff":
            return spec["min"] * 1e6, spec["max"] * 1e6
    raise PlotError(f"{path}: no spec named cutoff")


def read_csv(path, columns):
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        missing = [name for name in columns if name not in (reader.fieldnames or [])]
        if missing:
            raise PlotError(f"{path}: header lacks {', '.join(missing)}")
        rows = []
        for number, row in enumerate(reader, 2):
            try:
                rows.append([float(row[name]) for name in columns])
            except (TypeError, ValueError):
                raise PlotError(f"{path}:{number}: not a number in {row}") from None
    if not rows:
        raise PlotError(f"{path}: no data rows")
    return np.array(rows)


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"  wrote {path}")


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def plot_response(filter_runs, out, corners=CORNERS):
    low, high = cutoff_limits()
    figure, axes = plt.subplots(figsize=SIZE)
    detail = axes.inset_axes([0.13, 0.4, 0.36, 0.43])
    for frame in (axes, detail):
        frame.axvspan(low, high, color="0.85")
        frame.axhline(-3, color="0.4", linewidth=0.8, linestyle=":")

    for corner in corners:
        folder = run_folder(filter_runs, "trimmed", corner)
        ac = table(folder / "ac.txt")
        response = ((ac.column("v(outp)") - ac.column("v(outn)"))
                    / (ac.column("v(inp)") - ac.column("v(inn)")))
        cutoff = cutoff_3db(ac.scale, response)
        code = selected_code(folder)
        label = corner if code is None else f"{corner}, code {code}"
        gain = 20 * np.log10(np.abs(response))
        axes.semilogx(ac.scale, gain, **STYLE[corner],
                      label=f"{label}, f3dB {cutoff / 1e6:.3f} MHz")
        detail.plot(ac.scale, gain, **STYLE[corner])

    axes.plot([], [], color="0.85", linewidth=6, label=f"cutoff {low / 1e6:g} to {high / 1e6:g} MHz")
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("|(outp - outn) / (inp - inn)| (dB)")
    axes.set_title("Trimmed filter response at the selected code (extracted core)")
    axes.legend(loc="lower left")

    detail.set_xlim(0.85e6, 1.15e6)
    detail.set_ylim(-4.5, -1.5)
    detail.xaxis.set_major_formatter(FuncFormatter(lambda value, _: f"{value / 1e6:g}"))
    detail.set_xlabel("MHz", fontsize=7, labelpad=1)
    detail.tick_params(labelsize=7)
    save(figure, out / "response.png")


def plot_gm_core(core_runs, out, corners=CORNERS):
    figure, axes = plt.subplots(figsize=SIZE)

    for corner in corners:
        folder = run_folder(core_runs, "core_gm", corner)
        sweeps = [path for path in sorted(folder.iterdir()) if SWEEP_NAME.fullmatch(path.name)]
        if not sweeps:
            raise PlotError(f"{folder}: no gm_gCELL_cCODE sweeps")

        # worst cell and code at this corner, as the sign-off row takes it
        worst = None
        for path in sweeps:
            sweep = table(path)
            deviation, _ = gm_deviation(sweep.scale, sweep.column("iout"), GM_SPAN)
            if worst is None or deviation > worst[0]:
                worst = (deviation, path, sweep)

        deviation, path, sweep = worst
        cell, code = SWEEP_NAME.fullmatch(path.name).groups()
        voltage = sweep.scale
        gm = np.gradient(sweep.column("iout"), voltage)
        relative = 100 * (gm / np.interp(0.0, voltage, gm) - 1)
        inside = np.abs(voltage) <= GM_SPAN + 1e-9
        axes.plot(1e3 * voltage[inside], relative[inside], **STYLE[corner],
                  label=f"{corner}, G{cell} at code {code}, {deviation:.2f}%")

    axes.set_xlabel("Differential input (mV)")
    axes.set_ylabel("Gm / Gm(0 V) - 1 (%)")
    axes.set_title("Drawn core Gm, worst cell and code per corner (extracted core)")
    axes.legend(loc="best")
    save(figure, out / "gm_core.png")


def plot_noise(filter_runs, out, corners=("tt_temp_27", "tt_temp_85")):
    low, high = NOISE_BAND
    figure, axes = plt.subplots(figsize=SIZE)

    for corner in corners:
        folder = run_folder(filter_runs, "trimmed", corner)
        noise = table(folder / "noise.txt")
        density = noise.column("onoise_spectrum")
        total = integrated_noise(noise.scale, density, low, high)
        code = selected_code(folder)
        label = f"tt, {corner.rsplit('_', 1)[-1]} C"
        label += "" if code is None else f", code {code}"
        axes.loglog(noise.scale, 1e9 * density, **STYLE[corner],
                    label=f"{label}, {1e6 * total:.1f} uVrms")

    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Output noise (nV/sqrt(Hz))")
    axes.yaxis.set_major_formatter(PLAIN)
    axes.yaxis.set_minor_formatter(PLAIN)
    axes.set_title("Trimmed filter output noise, .noise with the clock stopped (extracted core)")
    axes.legend(loc="lower left", title=f"{low / 1e3:g} kHz to {high / 1e6:g} MHz")
    save(figure, out / "noise.png")


def plot_calibration(filter_runs, out, corner="tt"):
    folder = run_folder(filter_runs, "trimmed", corner)
    record = table(folder / "calibration.txt")
    time = 1e6 * record.scale
    done = record.column("v(done)")
    strobe = record.column("v(xcal.strobe)")
    integrator = 1e3 * (record.column("v(xcal.intp)") - record.column("v(xcal.intn)"))

    # logic levels against half the supply that done settles to
    threshold = 0.5 * done.max()
    code = sum((record.column(f"v(c{bit})") > threshold) * 2 ** bit for bit in range(CODE_BITS))

    figure, (top, middle, bottom) = plt.subplots(
        3, 1, figsize=SIZE, sharex=True, gridspec_kw={"height_ratios": [2, 1.3, 1]})
    top.plot(time, integrator, color="tab:blue", linewidth=0.8)
    top.set_ylabel("Integrator\n(mV)")
    top.set_title(f"Calibration transient at {corner}, calibration path (schematic)")

    middle.step(time, code, where="post", color="tab:green")
    middle.set_ylim(0, 2 ** CODE_BITS)
    middle.set_yticks(range(0, 2 ** CODE_BITS + 1, 16))
    middle.set_ylabel("Code")
    middle.text(0.99, 0.1, f"final code {code[-1]}", transform=middle.transAxes, ha="right")

    bottom.plot(time, strobe, color="tab:red", linewidth=0.8, label="strobe")
    bottom.plot(time, done, color="black", linestyle="--", label="done")
    bottom.set_ylabel("Logic (V)")
    bottom.set_xlabel("Time (us)")
    bottom.set_xlim(time[0], time[-1])
    bottom.legend(loc="center left")
    figure.align_ylabels()
    save(figure, out / "calibration.png")


def plot_hd3(filter_runs, records, out):
    model_path = Path(records) / "hd3_amplitude.csv"
    print(f"  records: {model_path}")
    model = read_csv(model_path, ["amplitude_mvpp", "frequency_hz", "hd3_dbc"])
    folder = run_folder(filter_runs, "model", "tt")
    points = read_csv(folder / "hd3_points.csv",
                      ["amplitude_mvpp", "frequency_hz", "transistor_hd3_dbc"])

    stray = sorted(set(points[:, 1]) - set(model[:, 1]))
    if stray:
        raise PlotError(f"{folder / 'hd3_points.csv'}: no model line at {stray} Hz")

    figure, axes = plt.subplots(figsize=SIZE)
    for index, frequency in enumerate(np.unique(model[:, 1])):
        colour = f"C{index}"
        line = model[model[:, 1] == frequency]
        line = line[np.argsort(line[:, 0])]
        axes.semilogx(line[:, 0], line[:, 2], color=colour,
                      label=f"model, {frequency / 1e3:g} kHz")
        dots = points[points[:, 1] == frequency]
        if dots.size:
            axes.semilogx(dots[:, 0], dots[:, 2], "o", color=colour,
                          label=f"transistors, {frequency / 1e3:g} kHz")

    axes.xaxis.set_major_formatter(PLAIN)
    axes.xaxis.set_minor_formatter(SPARSE)
    axes.set_xlabel("Differential amplitude (mVpp)")
    axes.set_ylabel("HD3 (dBc)")
    axes.set_title("HD3 against amplitude at tt, model (line) and transistors (points)")
    axes.legend(loc="lower right")
    save(figure, out / "hd3.png")


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

PLOTS = ("response", "gm_core", "noise", "calibration", "hd3")


def draw(name, options):
    if name == "response":
        plot_response(options.filter_runs, options.out)
    elif name == "gm_core":
        plot_gm_core(options.core_runs, options.out)
    elif name == "noise":
        plot_noise(options.filter_runs, options.out)
    elif name == "calibration":
        plot_calibration(options.filter_runs, options.out)
    else:
        plot_hd3(options.filter_runs, options.records, options.out)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Write the datasheet's PNG figures.")
    parser.add_argument("plots", nargs="*", metavar="PLOT",
                        help=f"any of {', '.join(PLOTS)} (default: all)")
    parser.add_argument("--filter-runs", type=Path, default=FILTER_RUNS,
                        help="spec folder of the filter's signoff run")
    parser.add_argument("--core-runs", type=Path, default=CORE_RUNS,
                        help="spec folder of the drawn core's signoff run")
    parser.add_argument("--records", type=Path, default=RECORDS,
                        help="folder of the model's records")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    options = parser.parse_args(arguments)
    unknown = sorted(set(options.plots) - set(PLOTS))
    if unknown:
        parser.error(f"unknown plot {', '.join(unknown)}")

    # Every plot is attempted so that one run names every missing input.
    failed = []
    for name in options.plots or PLOTS:
        print(f"{name}:")
        try:
            draw(name, options)
        except (PlotError, MeasureError, OSError) as error:
            plt.close("all")
            print(f"plots: error: {name}: {error}", file=sys.stderr)
            failed.append(name)
    if failed:
        print(f"plots: not written: {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
