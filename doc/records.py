#!/usr/bin/env python3
# ============================================================================
# records.py   long-run records in doc/ from their run folders
# ============================================================================
"""Each record names the commit that its runs started on. A sample or a
crossing whose run failed or left no figure is listed as failed, and the
record then exits non-zero."""

import argparse
import json
import math
import re
import subprocess
import sys
import textwrap
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "claritytune.limits.toml"
CROSSINGS = ROOT / "bench" / "crossings.toml"
TARGET_MHZ = 1.0
CENTRED_BAND = 0.02
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)\s*$", re.MULTILINE)


class RecordError(Exception):
    pass


# ----------------------------------------------------------------------------
# Reading runs and limits
# ----------------------------------------------------------------------------
def stamp(runs, finish=False):
    """The commit that a long run starts on, and whether the tree is dirty.
    With finish, the time that the runs ended is added."""
    if finish:
        with open(Path(runs) / "source.txt", "a") as handle:
            handle.write(f"finished {time.time():.0f}\n")
        return 0
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                            capture_output=True, text=True, check=True).stdout.strip()
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                             cwd=ROOT, capture_output=True, text=True, check=True).stdout
    Path(runs).mkdir(parents=True, exist_ok=True)
    (Path(runs) / "source.txt").write_text(f"commit {commit}\ndirty {int(bool(changed))}\n"
                                           f"started {time.time():.0f}\n")
    return 0


def source(runs):
    path = Path(runs) / "source.txt"
    if not path.is_file():
        raise RecordError(f"{path} is missing: the runs were not started by their make target")
    words = dict(line.split(None, 1) for line in path.read_text().splitlines() if line.strip())
    if "commit" not in words or words.get("dirty") not in ("0", "1"):
        raise RecordError(f"{path} is not a commit and a dirty flag")
    if words["dirty"] == "1":
        where = f"the working tree of commit {words['commit']} with uncommitted changes"
    else:
        where = f"commit {words['commit']} with a clean working tree"
    try:
        minutes = (float(words["finished"]) - float(words["started"])) / 60
    except (KeyError, ValueError):
        return where
    unit = "minute" if round(minutes) == 1 else "minutes"
    return f"{where}, and took {minutes:.0f} {unit} of wall time"


def figures(*paths):
    """Every 'name = number' line of the given logs; a value that is not a
    number is kept as NaN, so that it reads as missing."""
    values = {}
    for path in paths:
        if not path.is_file():
            continue
        for name, value in FIGURE.findall(path.read_text(errors="replace")):
            try:
                values[name] = float(value)
            except ValueError:
                values[name] = math.nan
    return values


def limit(name):
    rows = [row for row in tomllib.loads(LIMITS.read_text()).get("spec", [])
            if row.get("name") == name]
    if len(rows) != 1:
        raise RecordError(f"{LIMITS} holds {len(rows)} rows named {name}, expected one")
    return rows[0].get("min", -math.inf), rows[0].get("max", math.inf)


def corners(path):
    data = tomllib.loads(Path(path).read_text())
    return {corner["name"]: corner for corner in data.get("corner", [])}


def failure(log, where):
    """The line of signoff's summary that tells why a run at where failed."""
    if not log.is_file():
        return f"{log} is missing"
    for line in log.read_text(errors="replace").splitlines():
        if where in line and re.search(r"failed|error|exited", line, re.IGNORECASE):
            return line.strip()
    return "no figure printed"


def present(value):
    return value is not None and not math.isnan(value)


def within(value, low, high):
    return present(value) and low <= value <= high


# ----------------------------------------------------------------------------
# Writing
# ----------------------------------------------------------------------------
def table(header, rows):
    columns = list(zip(*([header] + rows)))
    widths = [max(len(str(cell)) for cell in column) for column in columns]
    rule = "  ".join("=" * width for width in widths)

    def line(cells):
        return "  ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip()

    return "\n".join([rule, line(header), rule, *(line(row) for row in rows), rule])


def compose(parts):
    """The record's text, its one-line paragraphs wrapped."""
    return "\n".join(textwrap.fill(part, 79, break_long_words=False, break_on_hyphens=False)
                     + "\n" if part.count("\n") == 1 and not part.startswith(("=", ".."))
                     else part for part in parts)


def banner(name, about):
    rule = ".. " + "=" * 75
    return f"{rule}\n.. {name}   {about}\n{rule}\n"


def title(text):
    return f"{'=' * len(text)}\n{text}\n{'=' * len(text)}\n"


def heading(text):
    return f"{text}\n{'=' * len(text)}\n"


def number(value, digits):
    return f"{value:.{digits}f}" if present(value) else "none"


def mhz_range(low, high):
    return f"{low:g} to {high:g} MHz"


# ----------------------------------------------------------------------------
# Trimmed cutoff over mismatch samples
# ----------------------------------------------------------------------------
def mismatch(runs, samples, corner_names, out):
    runs = Path(runs)
    low, high = limit("cutoff_mismatch")
    centre_low, centre_high = TARGET_MHZ * (1 - CENTRED_BAND), TARGET_MHZ * (1 + CENTRED_BAND)
    rows, summary, failed = [], [], 0
    for corner in corner_names:
        folder = runs / corner / "spec" / "trimmed"
        nominal = figures(folder / corner / "command.log")
        rows.append([corner, "nominal", number(nominal.get("code"), 0),
                     number(nominal.get("f3db_mhz"), 4),
                     judge(nominal.get("f3db_mhz"), low, high, runs / f"{corner}.log",
                           corner)])
        cutoffs = []
        for sample in range(1, samples + 1):
            where = f"{corner} sample {sample}"
            values = figures(folder / f"{corner}_sample_{sample}" / "command.log")
            cutoff = values.get("f3db_mhz")
            verdict = judge(cutoff, low, high, runs / f"{corner}.log", where)
            failed += verdict != "met"
            if present(cutoff):
                cutoffs.append(cutoff)
            rows.append([corner, str(sample), number(values.get("code"), 0),
                         number(cutoff, 4), verdict])
        centred = sum(centre_low <= value <= centre_high for value in cutoffs)
        summary.append((corner, len(cutoffs), centred,
                        min(cutoffs, default=math.nan), max(cutoffs, default=math.nan)))

    text = [banner(Path(out).name, "generated by doc/records.py, do not edit"),
            title("Claritytune Mismatch Record"),
            heading("1. Runs"),
            f"``make mismatch-records`` calibrates the trimmed filter (bench ``trimmed``) at "
            f"{' and '.join(corner_names)} for {samples} fixed-seed mismatch samples each, "
            f"beside the nominal run of each corner. The runs were made on "
            f"{source(runs)}. The four filter transconductors ran from the extracted core "
            f"(capacitance only) and every other block from its schematic.\n",
            heading("2. Samples"),
            f"Each sample's selected code and trimmed cutoff are listed in the following "
            f"table. A sample is judged against the locked cutoff_mismatch row, "
            f"{mhz_range(low, high)}, and a sample that gave no cutoff is listed as "
            f"failed.\n",
            table(["Corner", "Sample", "Code", "f3dB (MHz)", "Result"], rows) + "\n",
            f"The share of samples within {100 * CENTRED_BAND:g}% of {TARGET_MHZ:g} MHz "
            f"({mhz_range(centre_low, centre_high)}) is listed in the following table.\n",
            table(["Corner", "Samples with a cutoff", f"Within {100 * CENTRED_BAND:g}%",
                   "Share", "Least (MHz)", "Greatest (MHz)"],
                  [[corner, str(count), str(centred),
                    f"{100 * centred / samples:.0f}%" if samples else "none",
                    number(least, 4), number(greatest, 4)]
                   for corner, count, centred, least, greatest in summary]) + "\n",
            f"The share is taken over all {samples} samples of a corner, so a failed "
            f"sample counts as outside.\n"]
    Path(out).write_text(compose(text))
    print(f"mismatch record: {failed} failing samples, written to {out}")
    return 1 if failed else 0


def judge(value, low, high, log, where):
    if not present(value):
        return f"failed ({failure(log, where)})"
    return "met" if within(value, low, high) else "missed"


# ----------------------------------------------------------------------------
# Whole circuit at the crossings
# ----------------------------------------------------------------------------
FUNCTION_FIGURES = ("gain_db", "code_b", "code", "cal_time_us", "hd3_dbc")


def function(runs, crossing_names, out):
    runs = Path(runs)
    known = corners(CROSSINGS)
    gain = limit("function")
    hd3 = limit("hd3")
    calibration = limit("calibration_time")
    conditions, rows, failed = [], [], 0
    for crossing in crossing_names:
        if crossing not in known:
            raise RecordError(f"{CROSSINGS} has no corner {crossing}")
        corner = known[crossing]
        conditions.append([crossing, corner["process"], f"{corner['vdd']:g} V",
                           f"{corner['temp']:g} C", corner.get("res", "nominal"),
                           corner.get("cap", "nominal")])
        folder = runs / "spec" / "whole" / crossing
        values = figures(folder / "run.log", folder / "post.log")
        missing = [name for name in FUNCTION_FIGURES if not present(values.get(name))]
        if missing:
            reason = failure(runs.parent / "whole.log", crossing)
            verdict = f"failed, no {', '.join(missing)} ({reason})"
        else:
            misses = [name for name, value, bounds in
                      (("gain", values["gain_db"], gain), ("HD3", values["hd3_dbc"], hd3),
                       ("calibration time", values["cal_time_us"], calibration))
                      if not within(value, *bounds)]
            verdict = "met" if not misses else f"missed ({', '.join(misses)})"
        failed += verdict != "met"
        rows.append([crossing, number(values.get("gain_db"), 3),
                     number(values.get("code_b"), 0), number(values.get("code"), 0),
                     number(values.get("cal_time_us"), 2), number(values.get("hd3_dbc"), 1),
                     verdict])

    text = [banner(Path(out).name, "generated by doc/records.py, do not edit"),
            title("Claritytune Function Record"),
            heading("1. Runs"),
            f"``make crossings-function`` runs the whole circuit (bench ``whole``) at the "
            f"crossings of ``bench/crossings.toml``. It ramps the supply, calibrates with the "
            f"clock 5% fast (code B), returns the clock to 4 MHz, retunes (code C) and "
            f"passes a 100 kHz tone of 200 mVpp throughout. The runs were made on "
            f"{source(runs.parent)}. The four filter transconductors ran from the extracted "
            f"core (capacitance only) and every other block from its schematic.\n",
            "The crossings are listed in the following table.\n",
            table(["Crossing", "Process", "Supply", "Temp.", "R", "C"], conditions) + "\n",
            heading("2. Figures"),
            f"The figures are listed in the following table. The gain after the retune is "
            f"judged against the function row, {gain[0]:g} to {gain[1]:g} dB, HD3 against "
            f"at most {hd3[1]:g} dBc and the calibration time against at most "
            f"{calibration[1]:g} us. A crossing that gave no figure is listed as failed.\n",
            table(["Crossing", "Gain (dB)", "Code B", "Code C", "Cal. (us)", "HD3 (dBc)",
                   "Result"], rows) + "\n"]
    Path(out).write_text(compose(text))
    print(f"function record: {failed} failing crossings, written to {out}")
    return 1 if failed else 0


# ----------------------------------------------------------------------------
# Model yield with the matching benches' terms
# ----------------------------------------------------------------------------
def model_yield(records, run, out):
    records = Path(records)
    path = records / "spread.json"
    if not path.is_file():
        raise RecordError(f"{path} is missing: the spread record failed or did not run")
    spread = json.loads(path.read_text())
    stamped = Path(run).parents[2]
    if (stamped / "source.txt").is_file():
        model_source = f"The model bench ran on {source(stamped)}."
    else:
        model_source = "The model bench run carries no stamp of its commit."
    terms = [
        ["V_B of each cell (quad pair and two shifters)", f"{spread['vb_sigma_mv']:.2f} mV",
         "kit's Vt matching over the gate areas"],
        ["comparator offset", f"{spread['comparator_sigma_mv']:.2f} mV",
         "kit's Vt matching over the input pair"],
        ["integrator OTA offset", f"{spread['ota_sigma_mv']:.2f} mV",
         "kit's Vt matching, through the integrator_cal sensitivity"],
        ["Cs / sqrt(C1 C2)", f"{100 * spread['cap_ratio_sigma']:.4f}%",
         f"matching bench, {spread['capacitor_replicas']} replicas of the arrays"],
        ["Gm of each cell from its tail mirror", f"{100 * spread['tail_gm_sigma']:.3f}%",
         f"matching bench, {spread['tail_replicas']} replicas of the cell"],
    ]
    text = [banner(Path(out).name, "generated by doc/records.py, do not edit"),
            title("Claritytune Yield Record"),
            heading("1. Runs"),
            f"``make model-records`` draws the model's mismatch {spread['draws']:,} times "
            f"(seed {spread['seed']}) around the parameters of the model bench run in "
            f"``{run}`` at tt, whose search selects code {spread['model_code']}. "
            f"{model_source} The records were made on {source(records)}. "
            f"The capacitor and tail terms come from "
            f"{spread['samples']} fixed-seed sample runs of the bench ``matching`` at tt "
            f"(``bench/records.toml``), each holding replicas of the block as built.\n",
            heading("2. Mismatch terms"),
            "The terms that each draw adds are listed in the following table, as one "
            "sigma.\n",
            table(["Term", "Sigma", "Source"], terms) + "\n",
            f"The kit's cap_mim_m3_1 carries its own mismatch model, a relative sigma of "
            f"sw_mm_cmim = {spread['mim_matching_um']:g} um (in the kit's "
            f"libs.tech/combined/continuous/models_global.spice) over the square root of the "
            f"unit's area, which the sample runs draw for every unit. C1, C2 and Cs, each "
            f"the mean of its two sides as the differential path sees it, came out at a "
            f"sigma of {100 * spread['c1_sigma']:.4f}%, {100 * spread['c2_sigma']:.4f}% and "
            f"{100 * spread['cs_sigma']:.4f}%, and each draw takes the three apart. The tail "
            f"of each cell mirrors its diode at {spread['mirror_ratio']:.3f} with a sigma of "
            f"{100 * spread['mirror_sigma']:.2f}%, and a cell's Gm moves "
            f"{spread['gm_tail_sensitivity']:.3f}% for 1% of tail current at code 32. The "
            f"master and each filter cell draw their tail terms independently.\n",
            heading("3. Cutoff after trim"),
            "The trimmed cutoff over the draws is listed in the following table.\n",
            table(["Figure", "Value"], [
                ["mean", f"{spread['mean_mhz']:.4f} MHz"],
                ["sigma", f"{spread['sigma_pct']:.2f}%"],
                ["least, greatest", f"{spread['least_mhz']:.4f}, "
                                    f"{spread['greatest_mhz']:.4f} MHz"],
                ["codes selected", f"{spread['least_code']} to {spread['greatest_code']}"],
                ["within 5% (yield)", f"{spread['inside_spec_pct']:.1f}%"],
                ["within 2%", f"{spread['inside_centred_pct']:.1f}%"]]) + "\n"]
    Path(out).write_text(compose(text))
    print(f"yield record written to {out}")
    return 0


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(prog="doc/records.py")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("stamp")
    command.add_argument("--runs", required=True, type=Path)
    command.add_argument("--finish", action="store_true")
    command = commands.add_parser("mismatch")
    command.add_argument("--runs", required=True, type=Path)
    command.add_argument("--samples", required=True, type=int)
    command.add_argument("--corners", required=True)
    command.add_argument("--out", required=True, type=Path)
    command = commands.add_parser("function")
    command.add_argument("--runs", required=True, type=Path)
    command.add_argument("--crossings", required=True)
    command.add_argument("--out", required=True, type=Path)
    command = commands.add_parser("yield")
    command.add_argument("--records", required=True, type=Path)
    command.add_argument("--run", required=True)
    command.add_argument("--out", required=True, type=Path)
    args = parser.parse_args(argv)

    try:
        if args.command == "stamp":
            return stamp(args.runs, args.finish)
        if args.command == "mismatch":
            return mismatch(args.runs, args.samples, args.corners.split(), args.out)
        if args.command == "function":
            return function(args.runs, args.crossings.split(), args.out)
        return model_yield(args.records, args.run, args.out)
    except RecordError as error:
        print(f"records {args.command}: {error}")
        return 1


if __name__ == "__main__":
    sys.exit(main())
