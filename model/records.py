# ============================================================================
# records.py   long model records outside CI
# ============================================================================
"""Each record reads the parameters that a model bench run wrote
(parameters.json), so its figures come from that run's block testbenches."""

import csv
import json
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
CAP_SIGMA = 0.001               # relative, per capacitor of many MIM units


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


def record_spread(values, out):
    _, filter_model, loop = build(values)
    random = np.random.default_rng(SEED)
    code = values["code"]
    slope = (loop.slave_gm(min(code + 1, 63)) - loop.slave_gm(max(code - 1, 0))) / (
        loop.vb_low[min(code + 1, 63)] - loop.vb_low[max(code - 1, 0)])
    sigma_vb = vb_sigma(values["matched_areas"])
    comparator = values["comparator_sigma"]
    ota = calibration.pair_offset(values["matched_areas"]["ota"])
    table = loop.tabulated()
    master_slope = np.gradient(table.master_table, loop.vb_high)
    slave = np.array([loop.slave_gm(code) for code in range(64)])
    rows = []
    for draw in range(DRAWS):
        master_shift = random.normal(0.0, sigma_vb)
        cs_scale = 1 + random.normal(0.0, CAP_SIGMA)
        offset_pct = values["offset_shift_pct"] * random.normal(0.0, ota) / OFFSET_PLANTED
        drawn = replace(table, master_table=table.master_table + master_slope * master_shift,
                        cs=loop.cs * cs_scale,
                        dout_zero=loop.dout_zero - loop.gain * offset_pct)
        selected = drawn.search(offset=values["comparator_threshold"]
                                + random.normal(0.0, comparator), random=random)
        scale = {name: (slave[selected] + slope * random.normal(0.0, sigma_vb)) / slave[code]
                 for name in biquad.CELLS}
        trimmed = replace(filter_model,
                          gm={name: filter_model.gm[name] * scale[name] for name in biquad.CELLS},
                          c1=filter_model.c1 * (1 + random.normal(0.0, CAP_SIGMA)),
                          c2=filter_model.c2 * (1 + random.normal(0.0, CAP_SIGMA)))
        rows.append((draw, selected, trimmed.cutoff() / 1e6))
    write(out / "cutoff_spread.csv", ["draw", "code", "f3db_mhz"], rows)
    cutoff = np.array([row[2] for row in rows])
    inside = np.mean((cutoff >= 0.95) & (cutoff <= 1.05))
    return [f"spread draws {DRAWS}, mean {cutoff.mean():.4f} MHz, sigma "
            f"{100 * cutoff.std(ddof=1) / cutoff.mean():.2f}%, inside 5% {100 * inside:.1f}%",
            f"spread V_B sigma {1e3 * sigma_vb:.2f} mV per cell, comparator "
            f"{1e3 * comparator:.2f} mV, OTA {1e3 * ota:.2f} mV"]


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


RECORDS = {"hd3": record_hd3, "spread": record_spread, "search": record_search}


def main(name, run, out):
    out.mkdir(parents=True, exist_ok=True)
    try:
        lines = RECORDS[name](load(run), out)
    except RecordError as error:
        print(f"model {name}: {error}")
        return 1
    for line in lines:
        print(line)
    with open(out / "summary.txt", "a") as handle:
        handle.write("\n".join(lines) + "\n")
    return 0
