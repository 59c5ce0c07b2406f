# ============================================================================
# bench.py   model bench: block runs, model figures, transistor HD3
# ============================================================================
"""Run as a signoff command bench at one corner. Figures marked model come
from the model with its parameters from this run's block testbenches; the
transistor HD3 is the unclocked trimmed filter at the model's code."""

import csv
import json
import os
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict
from pathlib import Path

import numpy as np

from measure.figures import integrated_noise, tone_analysis
from measure.wrdata import read_wrdata, read_wrdata_blocks
from model import biquad, blocks, calibration, cell, noise
from model.dac import Dac

ROOT = Path(__file__).resolve().parent.parent

FIT_CODES = [0, 13, 26, 39, 52, 63]
FCLK = 4e6
VREF = 0.1
CH = 2e-12
CYCLES = 8
ADC_LOAD = 0.5e-12
HD3_FREQUENCY = 1e5
HD3_AMPLITUDES = (0.2, 0.1, 0.05)
HD3_PERIODS = 4
# ngspice runs at once, fewer through MODEL_WORKERS on a shared machine
WORKERS = int(os.environ.get("MODEL_WORKERS", "4"))


# ----------------------------------------------------------------------------
# Reading the corner and the blocks
# ----------------------------------------------------------------------------
def corner_temperature():
    head, _ = blocks.corner_files()
    found = re.findall(r"^\.temp\s+(\S+)", head.read_text(), re.MULTILINE | re.IGNORECASE)
    if not found:
        raise blocks.BlockError(f"{head} sets no .temp")
    return float(found[-1])


def sweeps(path):
    """(Vin, Iout, V_B at 0 V) of each DC sweep of a cell deck."""
    result = []
    for table in read_wrdata_blocks(path):
        voltage, current = table.scale, table.real("iout")
        result.append((voltage, current, float(np.interp(0.0, voltage, table.real("vb")))))
    return result


# Devices whose matching the model uses, with the number of parallel halves
MATCHED = {"comparator": ("strongarm", "xinput_p", 1), "quad": ("gm_cell", "XM1A", 3),
           "follower": ("level_shifter", "XMCA", 2), "diode": ("level_shifter", "XMDA", 2),
           "ota": ("integrator", "XM1", 1)}


def matched_areas():
    """Gate area in um2 of each matched device, from the corner's netlist."""
    _, netlist = blocks.corner_files()
    text = netlist.read_text()
    areas = {}
    for name, (subckt, instance, halves) in MATCHED.items():
        width, length = blocks.device_size(text, subckt, instance)
        areas[name] = halves * width * length
    return areas


def core_biquad(directory, unit):
    """The biquad from the core's admittances at 10 kHz and 1 MHz, the MIM
    units of biquad.sp and the ADC's input."""
    tables = {name: read_wrdata(directory / f"core_{name}.txt") for name in ("in", "n1", "n2")}

    def at(drive, current, frequency):
        """Admittance from a drive to a node's current, and its susceptance
        as a capacitance."""
        table = tables[drive]
        index = int(np.argmin(abs(table.scale - frequency)))
        value = table.column(current)[index]
        return value, value.imag / (2 * np.pi * table.scale[index])

    low, high = 1e4, 1e6
    loss = -at("n1", "i1", low)[0].real
    gm = {"g1": at("in", "i1", low)[0].real, "g2": at("n1", "i2", low)[0].real,
          "g3a": -at("n2", "i1", low)[0].real, "g3b": -at("n2", "i2", low)[0].real - loss}
    feed = {"g1": at("in", "i1", high)[1], "g2": at("n1", "i2", high)[1],
            "g3a": -at("n2", "i1", high)[1], "g3b": 0.0}
    c1_core = -at("n1", "i1", high)[1]
    c2_core = -at("n2", "i2", high)[1]

    text = (ROOT / "circuit" / "biquad.sp").read_text()
    units1 = len(re.findall(r"^XC1p\d+ ", text, re.MULTILINE))
    units2 = len(re.findall(r"^XC2p\d+ ", text, re.MULTILINE))
    if units1 == 0 or units2 == 0:
        raise blocks.BlockError("biquad.sp lists no C1 or C2 units")
    return biquad.Biquad(gm=gm, feed=feed, c1=units1 * unit + c1_core,
                         c2=units2 * unit + c2_core + ADC_LOAD, loss1=loss, loss2=loss)


def transistor_hd3(path):
    table = read_wrdata(path)
    return tone_analysis(table.scale, table.real("out"), HD3_FREQUENCY,
                         start=blocks.HD3_SETTLE)["hd3_dbc"]


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------
def main():
    directory = Path(os.environ["SIGNOFF_DIR"])
    temp = corner_temperature()

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        # blocks that need no code
        first = {
            "cell": pool.submit(blocks.run, directory, "cell", blocks.cell_deck(FIT_CODES)),
            "integrator": pool.submit(blocks.run, directory, "integrator",
                                      blocks.integrator_deck(), True),
            "capacitor": pool.submit(blocks.run, directory, "capacitor", blocks.capacitor_deck()),
            "comparator": pool.submit(blocks.run, directory, "comparator",
                                      blocks.comparator_deck()),
        }
        _, cell_log = first["cell"].result()
        dac = Dac(*blocks.read_vb_table(cell_log))
        fitted, sign, fit_rms = cell.fit(sweeps(directory / "cell.txt"), temp)

        _, integrator_log = first["integrator"].result()
        printed = {name: blocks.printed(integrator_log, name)
                   for name in ("dout_zero_mv", "dout_pos_mv", "dout_neg_mv", "cs_pf",
                                "packet_error_pct", "offset_shift_pct",
                                "standin_cs_pf")}
        cs = printed["cs_pf"] * 1e-12
        _, comparator_log = first["comparator"].result()
        threshold = blocks.printed(comparator_log, "comparator_threshold_v")
        areas = matched_areas()
        comparator_sigma = calibration.pair_offset(areas["comparator"])
        noise_sigma = float(np.hypot(calibration.integrator_noise(cs, CH, CYCLES, temp),
                                     calibration.pair_noise(areas["comparator"], temp)))
        loop = calibration.Loop(
            cell=fitted, sign=sign, vb_high=dac.high, vb_low=dac.low,
            cs=printed["standin_cs_pf"] * 1e-12, fclk=FCLK,
            vref=VREF, dout_zero=printed["dout_zero_mv"] * 1e-3,
            gain=(printed["dout_pos_mv"] - printed["dout_neg_mv"]) * 1e-3 / 1.6,
            comparator_offset=threshold, noise_sigma=noise_sigma)
        code = loop.search()

        # blocks at the code
        second = {"cell_code": pool.submit(blocks.run, directory, "cell_code",
                                           blocks.cell_deck([code], "cell_code")),
                  "core": pool.submit(blocks.run, directory, "core", blocks.core_deck(code)),
                  "noise": pool.submit(blocks.run, directory, "noise", blocks.noise_deck(code))}
        for amplitude in HD3_AMPLITUDES:
            name = f"hd3_{amplitude * 1e3:.0f}mvpp"
            second[name] = pool.submit(blocks.run, directory, name,
                                       blocks.hd3_deck(code, amplitude, HD3_FREQUENCY,
                                                       HD3_PERIODS, name))

        second["cell_code"].result()
        ((voltage, current, vb),) = sweeps(directory / "cell_code.txt")
        shaped, _, shape_rms = cell.fit([(voltage, current, vb)], temp, start=fitted)
        for future in second.values():
            future.result()
        _, capacitor_log = first["capacitor"].result()

    # model figures
    unit = blocks.printed(capacitor_log, "c_unit")
    filter_model = core_biquad(directory, unit)
    gm_cell = cell.transconductance(shaped, [0.0])[0]
    curve = biquad.curve_spline(lambda v: cell.output_current(shaped, v), gm_cell)
    model_hd3 = {amplitude: biquad.hd3_dbc(filter_model, curve, amplitude, HD3_FREQUENCY)
                 for amplitude in HD3_AMPLITUDES}
    sweep = np.linspace(-0.15, 0.15, 121)
    gm_dev = cell.deviation_pct(sweep, cell.output_current(shaped, sweep))

    noise_table = read_wrdata(directory / "cell_noise.txt")
    density = noise.output_density(filter_model, noise_table.scale,
                                   noise_table.real("inoise_spectrum"))
    noise_uvrms = integrated_noise(noise_table.scale, density) * 1e6

    transistors = {amplitude: transistor_hd3(directory / f"hd3_{amplitude * 1e3:.0f}mvpp.txt")
                   for amplitude in HD3_AMPLITUDES}
    main_amplitude = HD3_AMPLITUDES[0]

    figures = {
        "code": code,
        "balance_code": loop.balance_code(),
        "f3db_mhz": filter_model.cutoff() / 1e6,
        "gm_dev_pct": gm_dev,
        "noise_uvrms": noise_uvrms,
        "hd3_dbc": model_hd3[main_amplitude],
        "transistor_hd3_dbc": transistors[main_amplitude],
        "hd3_error_db": abs(model_hd3[main_amplitude] - transistors[main_amplitude]),
        "transistor_hd3_100mvpp_dbc": transistors[0.1],
        "transistor_hd3_50mvpp_dbc": transistors[0.05],
        "hd3_halving_db": transistors[0.1] - transistors[0.05],
        "model_hd3_halving_db": model_hd3[0.1] - model_hd3[0.05],
        "dac_step_mv": dac.step * 1e3,
        "dac_inl_steps": float(np.max(np.abs(dac.inl_steps))),
        "cell_fit_rms_ppm": fit_rms * 1e6,
        "shape_fit_rms_ppm": shape_rms * 1e6,
        "comparator_threshold_mv": threshold * 1e3,
        "comparator_sigma_mv": comparator_sigma * 1e3,
        "decision_noise_mv": noise_sigma * 1e3,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")

    # parameters for the records
    parameters = {
        "temp": temp, "code": code, "fclk": FCLK, "vref": VREF, "ch": CH, "cycles": CYCLES,
        "cs": loop.cs, "cs_built": cs, "dout_zero": loop.dout_zero, "gain": loop.gain,
        "comparator_threshold": threshold, "comparator_sigma": comparator_sigma,
        "matched_areas": areas,
        "noise_sigma": noise_sigma,
        "packet_error_pct": printed["packet_error_pct"],
        "offset_shift_pct": printed["offset_shift_pct"],
        "vb_low": dac.low.tolist(), "vb_high": dac.high.tolist(),
        "cell": asdict(fitted), "sign": sign, "shape": asdict(shaped),
        "biquad": asdict(filter_model),
    }
    (directory / "parameters.json").write_text(json.dumps(parameters, indent=1, default=float))
    with open(directory / "hd3_points.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["amplitude_mvpp", "frequency_hz", "transistor_hd3_dbc", "model_hd3_dbc"])
        for amplitude in HD3_AMPLITUDES:
            writer.writerow([amplitude * 1e3, HD3_FREQUENCY, f"{transistors[amplitude]:.3f}",
                             f"{model_hd3[amplitude]:.3f}"])
    return 0
