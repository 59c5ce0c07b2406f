# ============================================================================
# records.py   long model records outside CI
# ============================================================================
"""Each record reads the parameters that a model bench run wrote
(parameters.json), so its figures come from that run's block testbenches."""

import csv
import json
import re
from dataclasses import replace
from pathlib import Path

import numpy as np

from model import biquad, calibration, cell

SEED = 20261224
AMPLITUDES_MVPP = (50, 71, 100, 141, 200, 283, 400)
FREQUENCIES_HZ = (1e4, 2e4, 5e4, 1e5, 2e5, 5e5, 1e6)
DRAWS = 1000
TARGETS = 400
REPEATS = 20

OFFSET_PLANTED = 5e-3           # V, the integrator testbench's planted offset
TARGET_MHZ = 1.0
SPEC_BAND = 0.05                # the specification's cutoff accuracy
CENTRED_BAND = 0.02


class RecordError(Exception):
    pass


def load(run):
    path = Path(run) / "parameters.json"
    if not path.is_file():
        raise RecordError(f"{path} is missing: run the model bench first "
                          f"(signoff sim signoff/claritytune.toml model --corner tt)")
    try:
        values = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise RecordError(f"{path} is not JSON: {error}") from None
    return values


def build(values):
    shaped = cell.Cell(**values["shape"])
    fitted = cell.Cell(**values["cell"])
    filter_model = biquad.Biquad(**values["biquad"])
    loop = calibration.Loop(
        cell=fitted, sign=values["sign"], vb_high=np.array(values["vb_high"]),
        vb_low=np.array(values["vb_low"]), cs=values["cs"], fclk=values["fclk"],
        vref=values["vref"], dout_zero=values["dout_zero"], gain=values["gain"],
        comparator_offset=values["comparator_threshold"], noise_sigma=values["noise_sigma"])
    return shaped, filter_model, loop


# ----------------------------------------------------------------------------
# Mismatch of the capacitor arrays and the tail mirror
# ----------------------------------------------------------------------------
def column(path, name):
    if not path.is_file():
        raise RecordError(f"{path} is missing")
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows or name not in rows[0]:
        raise RecordError(f"{path} has no column {name}")
    try:
        return np.array([float(row[name]) for row in rows])
    except (TypeError, ValueError):
        raise RecordError(f"{path}: a value of {name} is not a number") from None


def normalized(path, name):
    values = column(path, name)
    return values / values.mean()


def printed(path, name):
    if not path.is_file():
        raise RecordError(f"{path} is missing")
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", path.read_text(), re.MULTILINE)
    if not found:
        raise RecordError(f"{path} has no value of {name}")
    try:
        return float(found[-1])
    except ValueError:
        raise RecordError(f"{path}: {name} = {found[-1]} is not a number") from None


def load_matching(folder):
    """Replicas of every sample run of the matching bench, pooled. Every
    sample folder must hold its results, or the record fails."""
    folder = Path(folder)
    samples = sorted(folder.glob("*_sample_*"))
    if not samples:
        raise RecordError(f"{folder} holds no sample runs: run the matching bench first "
                          f"(signoff sim bench/records.toml matching --corner tt --samples 5)")
    ratio = np.concatenate([column(sample / "capacitors.csv", "ratio") for sample in samples])
    mirror = np.concatenate([column(sample / "tails.csv", "mirror_ratio")
                             for sample in samples])
    sensitivity = np.array([printed(sample / "command.log", "gm_tail_sensitivity")
                            for sample in samples])
    arrays = {name: np.concatenate([(normalized(sample / "capacitors.csv", f"{name}p")
                                     + normalized(sample / "capacitors.csv", f"{name}n")) / 2
                                    for sample in samples])
              for name in ("c1", "c2", "cs")}
    if len(ratio) < 2 or len(mirror) < 2:
        raise RecordError(f"{folder}: too few replicas for a sigma")
    cap_sigma = float(np.std(ratio, ddof=1) / np.mean(ratio))
    mirror_sigma = float(np.std(mirror, ddof=1) / np.mean(mirror))
    return {"samples": len(samples), "capacitor_replicas": len(ratio),
            "tail_replicas": len(mirror), "cap_ratio_sigma": cap_sigma,
            "mirror_ratio": float(np.mean(mirror)), "mirror_sigma": mirror_sigma,
            "gm_tail_sensitivity": float(np.mean(sensitivity)),
            "mim_matching_um": printed(samples[0] / "command.log", "mim_matching_um"),
            **{f"{name}_sigma": float(np.std(values, ddof=1)) for name, values in arrays.items()},
            "tail_gm_sigma": float(abs(np.mean(sensitivity)) * mirror_sigma)}


# ----------------------------------------------------------------------------
# HD3 against amplitude and frequency
# ----------------------------------------------------------------------------
def record_hd3(values, out):
    shaped, filter_model, _ = build(values)
    gm = cell.transconductance(shaped, [0.0])[0]
    curve = biquad.curve_spline(lambda v: cell.output_current(shaped, v), gm)
    rows = [(amplitude, 1e5, biquad.hd3_dbc(filter_model, curve, amplitude / 1e3, 1e5))
            for amplitude in AMPLITUDES_MVPP]
    write(out / "hd3_amplitude.csv", ["amplitude_mvpp", "frequency_hz", "hd3_dbc"], rows)
    columns = [(200, frequency, biquad.hd3_dbc(filter_model, curve, 0.2, frequency))
               for frequency in FREQUENCIES_HZ]
    write(out / "hd3_frequency.csv", ["amplitude_mvpp", "frequency_hz", "hd3_dbc"], columns)
    worst = max(rows + columns, key=lambda row: row[2])
    return [f"hd3 worst {worst[2]:.1f} dBc at {worst[0]} mVpp, {worst[1]:g} Hz"]


# ----------------------------------------------------------------------------
# Cutoff over mismatch draws
# ----------------------------------------------------------------------------
def vb_sigma(areas):
    """V_B error of one cell: its quad's pair mismatch and its two shifters,
    from the gate areas that the model bench read from the netlist."""
    quad = calibration.device_offset(areas["quad"])
    shifter = np.hypot(calibration.device_offset(areas["follower"]),
                       calibration.device_offset(areas["diode"]))
    return float(np.hypot(quad, shifter / np.sqrt(2)))


def record_spread(values, out, matching):
    _, filter_model, loop = build(values)
    terms = load_matching(matching)
    random = np.random.default_rng(SEED)
    code = values["code"]
    slope = (loop.slave_gm(min(code + 1, 63)) - loop.slave_gm(max(code - 1, 0))) / (
        loop.vb_low[min(code + 1, 63)] - loop.vb_low[max(code - 1, 0)])
    sigma_vb = vb_sigma(values["matched_areas"])
    comparator = values["comparator_sigma"]
    ota = calibration.pair_offset(values["matched_areas"]["ota"])
    tail = terms["tail_gm_sigma"]
    table = loop.tabulated()
    master_slope = np.gradient(table.master_table, loop.vb_high)
    slave = np.array([loop.slave_gm(code) for code in range(64)])
    rows = []
    for draw in range(DRAWS):
        master_shift = random.normal(0.0, sigma_vb)
        master_tail = 1 + random.normal(0.0, tail)
        cs_scale = 1 + random.normal(0.0, terms["cs_sigma"])
        offset_pct = values["offset_shift_pct"] * random.normal(0.0, ota) / OFFSET_PLANTED
        drawn = replace(table, master_table=(table.master_table + master_slope * master_shift)
                        * master_tail,
                        cs=loop.cs * cs_scale,
                        dout_zero=loop.dout_zero - loop.gain * offset_pct)
        selected = drawn.search(offset=values["comparator_threshold"]
                                + random.normal(0.0, comparator), random=random)
        scale = {name: (slave[selected] + slope * random.normal(0.0, sigma_vb)) / slave[code]
                 * (1 + random.normal(0.0, tail))
                 for name in biquad.CELLS}
        trimmed = replace(filter_model,
                          gm={name: filter_model.gm[name] * scale[name] for name in biquad.CELLS},
                          c1=filter_model.c1 * (1 + random.normal(0.0, terms["c1_sigma"])),
                          c2=filter_model.c2 * (1 + random.normal(0.0, terms["c2_sigma"])))
        rows.append((draw, selected, trimmed.cutoff() / 1e6))
    write(out / "cutoff_spread.csv", ["draw", "code", "f3db_mhz"], rows)
    cutoff = np.array([row[2] for row in rows])
    codes = np.array([row[1] for row in rows])
    error = abs(cutoff / TARGET_MHZ - 1)
    inside = float(np.mean(error <= SPEC_BAND))
    centred = float(np.mean(error <= CENTRED_BAND))
    summary = {"draws": DRAWS, "seed": SEED, "mean_mhz": float(cutoff.mean()),
               "sigma_pct": float(100 * cutoff.std(ddof=1) / cutoff.mean()),
               "least_mhz": float(cutoff.min()), "greatest_mhz": float(cutoff.max()),
               "least_code": int(codes.min()), "greatest_code": int(codes.max()),
               "inside_spec_pct": 100 * inside, "inside_centred_pct": 100 * centred,
               "vb_sigma_mv": 1e3 * sigma_vb, "comparator_sigma_mv": 1e3 * comparator,
               "ota_sigma_mv": 1e3 * ota, "model_code": code, **terms}
    (out / "spread.json").write_text(json.dumps(summary, indent=1))
    return [f"spread draws {DRAWS}, mean {cutoff.mean():.4f} MHz, sigma "
            f"{summary['sigma_pct']:.2f}%, inside 5% {100 * inside:.1f}%, "
            f"inside 2% {100 * centred:.1f}%",
            f"spread V_B sigma {1e3 * sigma_vb:.2f} mV per cell, comparator "
            f"{1e3 * comparator:.2f} mV, OTA {1e3 * ota:.2f} mV",
            f"spread Cs / sqrt(C1 C2) sigma {100 * terms['cap_ratio_sigma']:.4f}%, tail Gm "
            f"sigma {100 * tail:.3f}% per cell ({terms['samples']} sample runs)"]


# ----------------------------------------------------------------------------
# Code against target with comparator noise
# ----------------------------------------------------------------------------
def record_search(values, out):
    _, _, loop = build(values)
    loop = loop.tabulated()
    random = np.random.default_rng(SEED)
    low = loop.master_gm(0) / loop.fclk
    high = loop.master_gm(63) / loop.fclk
    rows = []
    misses = 0
    for target in np.linspace(low, high, TARGETS):
        drawn = replace(loop, cs=float(target), dout_zero=0.0)
        ideal = int(np.clip(np.floor(drawn.balance_code()), 0, 63))
        for repeat in range(REPEATS):
            selected = drawn.search(random=random)
            error = selected - ideal
            misses += abs(error) > 1
            rows.append((target * 1e12, repeat, ideal, selected, error))
    write(out / "search_codes.csv", ["cs_pf", "repeat", "noiseless_code", "selected_code",
                                     "error_codes"], rows)
    errors = np.array([row[4] for row in rows])
    return [f"search {len(rows)} searches, off by one {100 * np.mean(abs(errors) == 1):.2f}%, "
            f"off by more {misses}"]


# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------
def write(path, header, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        for row in rows:
            writer.writerow([f"{value:.6g}" if isinstance(value, float) else value
                             for value in row])


RECORDS = {"hd3": record_hd3, "search": record_search}


def main(name, run, out, matching=None):
    out.mkdir(parents=True, exist_ok=True)
    try:
        values = load(run)
        if name == "spread":
            lines = record_spread(values, out, matching)
        else:
            lines = RECORDS[name](values, out)
    except RecordError as error:
        print(f"model {name}: {error}")
        return 1
    for line in lines:
        print(line)
    with open(out / "summary.txt", "a") as handle:
        handle.write("\n".join(lines) + "\n")
    return 0
