# ============================================================================
# matching.py   mismatch benches of the capacitor arrays and the cell tail
# ============================================================================
"""Run as a signoff command bench. In a sample run every device instance
draws its own mismatch, so each deck holds many replicas of the block and
one run gives a whole distribution."""

import csv
import os
import re
from pathlib import Path

import numpy as np

from measure.wrdata import read_wrdata
from model import blocks

ROOT = Path(__file__).resolve().parent.parent

CAPACITOR_REPLICAS = 200
TAIL_REPLICAS = 40
TAIL_CODE = 32
LINE_CURRENT = 5e-6          # A, each bias line of the bias block
INJECTED = 0.02              # share of the tail current added for the Gm slope
SWEEP = 0.01                 # V, differential input either side of zero

# arrays as built: file, instance prefix of each side
ARRAYS = {"c1": ("biquad.sp", "XC1p", "XC1n"),
          "c2": ("biquad.sp", "XC2p", "XC2n"),
          "cs": ("sc_reference.sp", "XCp", "XCn")}


# ----------------------------------------------------------------------------
# Capacitor arrays
# ----------------------------------------------------------------------------
def mim_units(text, prefix):
    """(w, l) of every MIM unit whose instance is prefix and a number."""
    units = re.findall(rf"^{re.escape(prefix)}\d+\s+\S+\s+\S+\s+sky130_fd_pr__cap_mim_m3_1"
                       rf"\s+w=(\S+)\s+l=(\S+)", text, re.MULTILINE)
    if not units:
        raise blocks.BlockError(f"no {prefix} MIM units found")
    return [(float(width), float(length)) for width, length in units]


def kit_mim_matching(header):
    """The kit's MIM matching coefficient (relative, um), from the global
    model file that the corner's header includes."""
    for line in Path(header).read_text().splitlines():
        found = re.match(r"^\.include\s+(\S*models_global\.spice)", line.strip())
        if found:
            text = Path(found.group(1)).read_text()
            value = re.search(r"\bsw_mm_cmim\s*=\s*(\S+)", text)
            if value is None:
                raise blocks.BlockError(f"{found.group(1)} has no sw_mm_cmim")
            return float(value.group(1))
    raise blocks.BlockError(f"{header} includes no models_global.spice")


def array_units():
    """Units of each side of C1, C2 and Cs, read from the circuit files."""
    units = {}
    for name, (path, positive, negative) in ARRAYS.items():
        text = (ROOT / "circuit" / path).read_text()
        units[f"{name}p"] = mim_units(text, positive)
        units[f"{name}n"] = mim_units(text, negative)
    return units


def capacitor_deck(units, replicas):
    lines = []
    for replica in range(replicas):
        for array, sizes in units.items():
            node = f"t{replica}_{array}"
            lines.append(f"v{replica}_{array} {node} 0 dc 0 ac 1")
            lines += [f"x{replica}_{array}_{unit} {node} 0 sky130_fd_pr__cap_mim_m3_1 "
                      f"w={width:g} l={length:g}"
                      for unit, (width, length) in enumerate(sizes)]
    currents = " ".join(f"i(v{replica}_{array})"
                        for replica in range(replicas) for array in units)
    body = "\n".join(lines)
    return blocks.header(f"matching: C1, C2 and Cs arrays, {replicas} replicas") + f"""
{body}

{blocks.CONTROL}
ac lin 1 1meg 1meg
wrdata capacitors_ac.txt {currents}
.endc
.end
"""


def capacitances(path, units, replicas):
    table = read_wrdata(path)
    frequency = table.scale[0]
    return {array: np.array([-table.column(f"i(v{replica}_{array})")[0].imag
                             / (2 * np.pi * frequency) for replica in range(replicas)])
            for array in units}


def ratio(values):
    """Cs / sqrt(C1 C2) of each replica, each capacitor the mean of its sides,
    as the differential cutoff sees it."""
    side = {name: (values[f"{name}p"] + values[f"{name}n"]) / 2 for name in ARRAYS}
    return side["cs"] / np.sqrt(side["c1"] * side["c2"])


def relative_sigma_pct(values):
    return float(100 * np.std(values, ddof=1) / np.mean(values))


# ----------------------------------------------------------------------------
# Tail mirror
# ----------------------------------------------------------------------------
def mirror_devices(netlist):
    """Instances of the gm_cell tail (drain vs, gate ibias) and of its diode."""
    body = re.search(r"^\.subckt\s+gm_cell\b(.*?)^\.ends", netlist,
                     re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if body is None:
        raise blocks.BlockError("the netlist has no gm_cell")
    tail = re.findall(r"^(X\w+)\s+vs\s+ibias\s+vss\s+vss\s+sky130_fd_pr__nfet_01v8\b",
                      body.group(1), re.MULTILINE | re.IGNORECASE)
    diode = re.findall(r"^(X\w+)\s+ibias\s+ibias\s+vss\s+vss\s+sky130_fd_pr__nfet_01v8\b",
                       body.group(1), re.MULTILINE | re.IGNORECASE)
    if not tail or not diode:
        raise blocks.BlockError("gm_cell has no tail or no diode on ibias")
    return tail, diode


def drain_sum(cell, devices):
    return " + ".join(f"@m.{cell}.{device.lower()}.msky130_fd_pr__nfet_01v8[id]"
                      for device in devices)


# The cell of the model's testbench, with its CMFB and bias, gives the Gm
# slope against its tail current. A bench source draws extra current out of
# its tail node, which adds to the tail exactly as a mirror error does. The
# replicas share its DAC, cascode and CMFB lines, and each takes a bias
# line's current from a source of its own, so the spread of their tails is
# that of their own mirrors.
def tail_deck(tail, replicas):
    cells = ["xcell"] + [f"xrep{replica}" for replica in range(replicas)]
    instances = "\n".join(
        f"xrep{replica} inp inn op{replica} on{replica} pg ns cmc vcasn ibr{replica} vdd 0 "
        f"gm_cell\nirep{replica} vdd ibr{replica} {LINE_CURRENT:g}\n"
        f"vop{replica} op{replica} 0 1.3\nvon{replica} on{replica} 0 1.3"
        for replica in range(replicas))
    tails = "\n".join(f"let tail_{cell} = {drain_sum(cell, tail)}" for cell in cells)
    names = " ".join(f"tail_{cell}" for cell in cells)
    lets = "\n".join(["let out_xcell = i(vop) - i(von)"] + [
        f"let out_xrep{replica} = i(vop{replica}) - i(von{replica})"
        for replica in range(replicas)])
    out_names = " ".join(f"out_{cell}" for cell in cells)
    return blocks.header(f"matching: gm_cell tail mirror, {replicas} replicas, "
                         f"code {TAIL_CODE}") + f"""
.param code={TAIL_CODE}
.param half=0
{blocks.BIAS}
{blocks.CELL}
{blocks.CELL_DRIVE}iinject xcell.vs 0 dc 0
{instances}

{blocks.CONTROL}
op
{tails}
wrdata tails_op.txt {names}
let injected = {INJECTED}*tail_xcell
echo "injected_a = $&injected"
set injected = "$&injected"
destroy all
dc vid -{SWEEP} {SWEEP} {SWEEP}
{lets}
wrdata tails_dc.txt {out_names}
destroy all
alter iinject dc = $injected
dc vid -{SWEEP} {SWEEP} {SWEEP}
let out_injected = i(vop) - i(von)
wrdata tails_injected.txt out_injected
.endc
.end
"""


def slope(path, name):
    table = read_wrdata(path)
    current = table.real(name)
    return float((current[-1] - current[0]) / (table.scale[-1] - table.scale[0]))


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------
def write_csv(path, header, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)


def main():
    directory = Path(os.environ["SIGNOFF_DIR"])
    head, netlist = blocks.corner_files()
    print(f"mim_matching_um = {kit_mim_matching(head):.5g}")

    units = array_units()
    for array, sizes in units.items():
        print(f"{array}: {len(sizes)} units")
    blocks.run(directory, "capacitors", capacitor_deck(units, CAPACITOR_REPLICAS))
    values = capacitances(directory / "capacitors_ac.txt", units, CAPACITOR_REPLICAS)
    ratios = ratio(values)
    write_csv(directory / "capacitors.csv", ["replica", *units, "ratio"],
              [[replica, *(f"{values[array][replica]:.9e}" for array in units),
                f"{ratios[replica]:.9f}"] for replica in range(CAPACITOR_REPLICAS)])
    for array in units:
        print(f"{array}_sigma_pct = {relative_sigma_pct(values[array]):.5g}")
    ratio_sigma = relative_sigma_pct(ratios)
    print(f"cap_ratio_sigma_pct = {ratio_sigma:.5g}")
    print(f"cap_ratio_3sigma_pct = {3 * ratio_sigma:.5g}")

    tail, diode = mirror_devices(netlist.read_text())
    print(f"tail: {len(tail)} units against a diode of {len(diode)}")
    _, log = blocks.run(directory, "tails", tail_deck(tail, TAIL_REPLICAS))
    injected = blocks.printed(log, "injected_a")
    operating = read_wrdata(directory / "tails_op.txt")
    master_tail = float(operating.real("tail_xcell")[0])
    mirror = np.array([operating.real(f"tail_xrep{replica}")[0]
                       for replica in range(TAIL_REPLICAS)]) / LINE_CURRENT
    gm = np.array([slope(directory / "tails_dc.txt", f"out_xrep{replica}")
                   for replica in range(TAIL_REPLICAS)])
    plain = slope(directory / "tails_dc.txt", "out_xcell")
    raised = slope(directory / "tails_injected.txt", "out_injected")
    sensitivity = (raised / plain - 1) / (injected / master_tail)
    write_csv(directory / "tails.csv", ["replica", "mirror_ratio", "gm_us"],
              [[replica, f"{mirror[replica]:.9f}", f"{1e6 * abs(gm[replica]):.6f}"]
               for replica in range(TAIL_REPLICAS)])

    mirror_sigma = relative_sigma_pct(mirror)
    gm_sigma = abs(sensitivity) * mirror_sigma
    print(f"tail_ua = {1e6 * master_tail:.5g}")
    print(f"mirror_ratio = {float(np.mean(mirror)):.5g}")
    print(f"mirror_sigma_pct = {mirror_sigma:.5g}")
    print(f"gm_tail_sensitivity = {sensitivity:.5g}")
    print(f"tail_gm_sigma_pct = {gm_sigma:.5g}")
    print(f"tail_gm_3sigma_pct = {3 * np.sqrt(2) * gm_sigma:.5g}")
    print(f"cell_gm_sigma_pct = {relative_sigma_pct(abs(gm)):.5g}")
    return 0
