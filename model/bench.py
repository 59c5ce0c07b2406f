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
WORKERS = 4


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
    result = []
    for names, data in blocks.read_blocks(path):
        if names[1:] != ["iout", "vb"]:
            raise blocks.BlockError(f"{path}: a block holds {names}, expected iout and vb")
        voltage, current = data[:, 0], data[:, 1]
        result.append((voltage, current, float(np.interp(0.0, voltage, data[:, 2]))))
    return result


def comparator_pair():
    """W and L of the StrongARM's input devices, from the netlist."""
    _, netlist = blocks.corner_files()
    text = netlist.read_text()
    body = re.search(r"^\.subckt\s+strongarm\b(.*?)^\.ends", text, re.MULTILINE | re.DOTALL)
    if body is None:
        raise blocks.BlockError("the netlist has no strongarm")
    device = re.search(r"^xinput_p\b.*?\bw=(\S+)\s+l=(\S+)", body.group(1),
                       re.MULTILINE | re.IGNORECASE)
    if device is None:
        raise blocks.BlockError("the strongarm has no xinput_p with w and l")
    return float(device.group(1)), float(device.group(2))


def core_biquad(directory, unit):
    """The biquad from the core's admittances at 10 kHz and 1 MHz, the MIM
    units of biquad.sp and the ADC's input."""
    tables = {name: blocks.read_table(directory / f"core_{name}.txt") for name in ("in", "n1", "n2")}

    def at(name, column, frequency):
        table = tables[name]
        index = int(np.argmin(abs(table["scale"] - frequency)))
        return table[column][index], 2 * np.pi * table["scale"][index]

    low, high = 1e4, 1e6
    y1in, _ = at("in", "i1", low)
    y21, _ = at("n1", "i2", low)
    y11, _ = at("n1", "i1", low)
    y12, _ = at("n2", "i1", low)
    y22, _ = at("n2", "i2", low)
    loss = -y11.real
    gm = {"g1": y1in.real, "g2": y21.real, "g3a": -y12.real, "g3b": -y22.real - loss}
    feed = {}
    for name, (drive, column, sign) in {"g1": ("in", "i1", 1), "g2": ("n1", "i2", 1),
                                        "g3a": ("n2", "i1", -1)}.items():
        value, omega = at(drive, column, high)
        feed[name] = sign * value.imag / omega
    feed["g3b"] = 0.0
    c1_core = -at("n1", "i1", high)[0].imag / at("n1", "i1", high)[1]
    c2_core = -at("n2", "i2", high)[0].imag / at("n2", "i2", high)[1]

    text = (ROOT / "circuit" / "biquad.sp").read_text()
    units1 = len(re.findall(r"^XC1p\d+ ", text, re.MULTILINE))
    units2 = len(re.findall(r"^XC2p\d+ ", text, re.MULTILINE))
    if units1 == 0 or units2 == 0:
        raise blocks.BlockError("biquad.sp lists no C1 or C2 units")
    return biquad.Biquad(gm=gm, feed=feed, c1=units1 * unit + c1_core,
                         c2=units2 * unit + c2_core + ADC_LOAD, loss1=loss, loss2=loss)


def transistor_hd3(folder):
    table = blocks.read_table(folder / "hd3.txt")
    start = blocks.HD3_SETTLE
    return tone_analysis(table["scale"], table["out"], HD3_FREQUENCY, start=start)["hd3_dbc"]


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
                                "packet_error_pct", "threshold_pct", "offset_shift_pct",
                                "standin_cs_pf")}
        cs = printed["cs_pf"] * 1e-12
        _, comparator_log = first["comparator"].result()
        threshold = blocks.printed(comparator_log, "comparator_threshold_v")
        width, length = comparator_pair()
        comparator_sigma = calibration.pair_offset(width, length)
        noise_sigma = float(np.hypot(calibration.integrator_noise(cs, CH, CYCLES, temp),
                                     calibration.pair_noise(width, length, temp)))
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
                                                       HD3_PERIODS), True)

        second["cell_code"].result()
        ((voltage, current, vb),) = sweeps(directory / "cell_code.txt")
        shaped, shaped_sign, shape_rms = cell.fit([(voltage, current, vb)], temp, start=fitted)
        results = {name: future.result() for name, future in second.items()}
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

    noise_table = blocks.read_table(directory / "cell_noise.txt")
    density = noise.output_density(filter_model, noise_table["scale"],
                                   noise_table["inoise_spectrum"])
    noise_uvrms = integrated_noise(noise_table["scale"], density) * 1e6

    transistors = {amplitude: transistor_hd3(results[f"hd3_{amplitude * 1e3:.0f}mvpp"][0])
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
