#!/usr/bin/env python3
# ============================================================================
# trimmed.py   calibrate, then filter and core figures at the code
# ============================================================================
"""The noise figure is an estimate from .noise on the filter path with the
clock stopped, because ngspice has no periodic noise analysis."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.figures import (  # noqa: E402
    cutoff_3db, gm_deviation, integrated_noise, worst_shift_pct)
from measure.wrdata import read_wrdata  # noqa: E402

CODE_BITS = 6
# The datasheet's power-up order: supply ramp, reference pins and vcm, clock,
# then reset release once the pins have settled (7 RC of their source).
SUPPLY_RAMP = 2e-6
REFERENCE_UP = 2.2e-6
CLOCK_START = 2.5e-6
RESET_RELEASE = 9.5e-6
CALIBRATION_END = 32.5e-6

# ends of the operating range, for the held-code runs
TEMPERATURE_ENDS = (-40.0, 85.0)
SUPPLY_ENDS = (1.7, 1.9)

TEMPERATURE_LINE = re.compile(r"^[ \t]*\.temp[ \t]+(\S+)[ \t]*$", re.MULTILINE | re.IGNORECASE)
SUPPLY_LINE = re.compile(r"^[ \t]*\.param[ \t]+vdd[ \t]*=[ \t]*(\S+)[ \t]*$",
                         re.MULTILINE | re.IGNORECASE)

# Reference pins at the weak end of their stated source, 1 kOhm with 1 nF
REFERENCE_PINS = f"""vrefp refps 0 pwl(0 0 {SUPPLY_RAMP} 0 {REFERENCE_UP} 1.35)
vrefn refns 0 pwl(0 0 {SUPPLY_RAMP} 0 {REFERENCE_UP} 1.25)
rrefp refps refp 1k
rrefn refns refn 1k
crefp refp 0 1n
crefn refn 0 1n"""

CONTROL_START = """.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7"""

# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------
def header(title, corner_header=None):
    corner_header = corner_header or os.environ["SIGNOFF_HEADER"]
    return (f"{title}\n.include {corner_header}\n"
            f".include {os.environ['SIGNOFF_NETLIST']}\n")


def coded_bias(code):
    return f""".param code={code}
vsup vdd 0 {{vdd}}
.include {ROOT}/bench/code_bits.sp
vvcm vcms 0 1.3
rvcm vcms vcm 1k
xbias vcm vcasn ib0 ns ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 ib12
+ vdd 0 bias
xdac c0 c1 c2 c3 c4 c5 0 ib0 ns pg pg vcm vdd 0 trim_dac"""


def calibration_deck():
    return header("trimmed: calibration") + f"""
.include {ROOT}/circuit/calibration.sp
.model cal_search_cosim d_cosim simulation="{ROOT}/build/cosim/cal_search.so"

* supply, clock, reset, reference and common mode through source impedances
vsup sup 0 pwl(0 0 {SUPPLY_RAMP} {{vdd}})
rsup sup vdd 1
csup vdd 0 1n
vclk clks 0 pulse(0 {{vdd}} {CLOCK_START} 1n 1n 124n 250n)
rclk clks clk 50
vrst rsts 0 pwl(0 0 {RESET_RELEASE} 0 {RESET_RELEASE + 1e-9} {{vdd}})
rrst rsts rst_n 100
{REFERENCE_PINS}
vvcm vcms 0 pwl(0 0 {SUPPLY_RAMP} 0 {REFERENCE_UP} 1.3)
rvcm vcms vcm 1k

* calibration path of the top level alone, with the filter's DAC on pg and
* ns and the eight filter shifters on pgf behind the hold switch, as in the
* top level. The filter's other bias lines go to one diode.
xbias vcm vcasn ib_dac ns filter_lines filter_lines filter_lines
+ filter_lines filter_lines filter_lines ibm_g_on ibm_c_on spare1 spare2 ib_int
+ vdd 0 bias
xdac c0 c1 c2 c3 c4 c5 half ib_dac ns pg pg vcm vdd 0 trim_dac
xcal clk rst_n 0 refp refn done c0 c1 c2 c3 c4 c5
+ half hold pg ns vcasn vcm ibm_g_on ibm_c_on ib_int vdd 0 calibration
xlines filter_lines filter_lines 0 0 sky130_fd_pr__nfet_01v8 w=30 l=4
+ ad=8.7 as=8.7 pd=60.58 ps=60.58
xhold pg pgf hold vdd 0 pg_hold
xshift1 vcm shifted1 pgf ns vdd 0 level_shifter
xshift2 vcm shifted2 pgf ns vdd 0 level_shifter
xshift3 vcm shifted3 pgf ns vdd 0 level_shifter
xshift4 vcm shifted4 pgf ns vdd 0 level_shifter
xshift5 vcm shifted5 pgf ns vdd 0 level_shifter
xshift6 vcm shifted6 pgf ns vdd 0 level_shifter
xshift7 vcm shifted7 pgf ns vdd 0 level_shifter
xshift8 vcm shifted8 pgf ns vdd 0 level_shifter

* estimated wire loads of the top level
cwpg pg 0 30f
cwpf pgf 0 30f
cwns ns 0 50f

{CONTROL_START}
save v(done) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(xcal.intp) v(xcal.intn) v(xcal.strobe)
tran 5n {CALIBRATION_END} 0 10n
rusage trantime tranpoints
wrdata calibration.txt v(done) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(xcal.intp) v(xcal.intn) v(xcal.strobe)
.endc
.end
"""


def filter_deck(code, name, analysis, corner_header=None):
    return header(f"trimmed: filter {name} at code {code}", corner_header) + f"""
.include {ROOT}/circuit/biquad.sp
{coded_bias(code)}
xbq inp inn outp outn pg ns vcasn vcm ib2 ib3 ib4 ib5 ib6 ib7 vdd 0 biquad

* differential drive through the source resistance
vcm_in sig 0 1.3
vdm dm 0 dc 0 ac 1
edp sp sig dm 0 0.5
edn sn sig dm 0 -0.5
rinp sp inp 1k
rinn sn inn 1k
cadcp outp 0 0.5p
cadcn outn 0 0.5p

{CONTROL_START}
{analysis}
.endc
.end
"""


def ac_analysis(name):
    return f"""ac dec 50 1k 20meg
wrdata {name}.txt v(outp) v(outn) v(inp) v(inn)"""


NOISE_ANALYSIS = """noise v(outp,outn) vdm dec 50 1k 1meg
setplot noise1
wrdata noise.txt onoise_spectrum"""


# G1 of the drawn core is swept from the extraction in $SIGNOFF_NETLIST,
# which holds gm_core as it is placed in the filter, with n1 and n2 held at
# the common mode.
def core_deck(code):
    return header(f"trimmed: G1 of gm_core DC at code {code}") + f"""
{coded_bias(code)}
xcore inp inn n1p n1n outp outn pg ns vcasn vcm ib2 ib3 ib4 ib5 ib6 ib7 vdd 0 gm_core

* filter input through the source resistance
vdin din 0 0
bip ip 0 v=1.3+v(din)/2
bin in 0 v=1.3-v(din)/2
rip ip inp 1k
rin in inn 1k

* n1 and n2 held through 0 V sources
vheld held 0 1.3
vn1p n1p held 0
vn1n n1n held 0
vn2p outp held 0
vn2n outn held 0

{CONTROL_START}
dc vdin -0.2 0.2 0.0025
let iout = i(vn1p) - i(vn1n)
wrdata core_dc.txt iout
.endc
.end
"""


# ----------------------------------------------------------------------------
# Held-code corners
# ----------------------------------------------------------------------------
def only_line(pattern, text, what):
    found = list(pattern.finditer(text))
    if len(found) != 1:
        raise RuntimeError(f"{what} line found {len(found)} times in "
                           f"{os.environ['SIGNOFF_HEADER']}, expected exactly once")
    return found[0]


def run_conditions(text):
    temperature = only_line(TEMPERATURE_LINE, text, ".temp")
    supply = only_line(SUPPLY_LINE, text, ".param vdd")
    return float(temperature.group(1)), float(supply.group(1))


def held_header(text, temperature, supply):
    only_line(TEMPERATURE_LINE, text, ".temp")
    only_line(SUPPLY_LINE, text, ".param vdd")
    text = TEMPERATURE_LINE.sub(f".temp {temperature:g}", text)
    return SUPPLY_LINE.sub(f".param vdd={supply:g}", text)


def temperature_label(temperature):
    return f"m{-temperature:g}" if temperature < 0 else f"{temperature:g}"


def supply_label(supply):
    return f"{supply:g}".replace(".", "v")


# ----------------------------------------------------------------------------
# Running
# ----------------------------------------------------------------------------
def run(directory, name, deck):
    path = directory / f"{name}.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=directory,
                            capture_output=True, text=True)
    (directory / f"{name}.log").write_text(result.stdout + result.stderr)
    failed = result.returncode != 0 or "Error" in result.stdout
    if failed:
        raise RuntimeError(f"ngspice failed on {name}, see {directory}/{name}.log")


def selected_code(table, at_time):
    time = table.scale
    if table.column("v(done)")[-1] < 0.9:
        raise RuntimeError("calibration did not finish: done never rose")
    index = int(abs(time - at_time).argmin())
    code = 0
    for bit in range(CODE_BITS):
        if table.column(f"v(c{bit})")[index] > 0.9:
            code += 2 ** bit
    return code


def cutoff(directory, name, code, corner_header=None):
    run(directory, name, filter_deck(code, name, ac_analysis(name), corner_header))
    ac = read_wrdata(directory / f"{name}.txt")
    response = ((ac.column("v(outp)") - ac.column("v(outn)"))
                / (ac.column("v(inp)") - ac.column("v(inn)")))
    return cutoff_3db(ac.scale, response)


def held_cutoff(directory, code, corner_text, name, temperature, supply):
    path = directory / f"header_{name}.spice"
    path.write_text(held_header(corner_text, temperature, supply))
    value = cutoff(directory, f"ac_{name}", code, path)
    print(f"f3db_{name}_mhz = {value / 1e6:.5g}")
    return value


def main():
    directory = Path(os.environ["SIGNOFF_DIR"])
    corner_text = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    temperature, supply = run_conditions(corner_text)

    run(directory, "calibration", calibration_deck())
    table = read_wrdata(directory / "calibration.txt")
    code = selected_code(table, CALIBRATION_END - 0.2e-6)
    print(f"code = {code}")

    calibrated = cutoff(directory, "ac", code)
    print(f"f3db_mhz = {calibrated / 1e6:.5g}")

    # one code up (down from the top code), to tell rounding from offset
    last = 2 ** CODE_BITS - 1
    print(f"code_margin = {min(code, last - code)}")
    if code < last:
        step = cutoff(directory, "ac_next", code + 1) / calibrated
    else:
        step = calibrated / cutoff(directory, "ac_next", code - 1)
    print(f"code_step_pct = {100 * (step - 1):.4g}")

    # code held at the other temperature ends
    ends = [end for end in TEMPERATURE_ENDS if abs(end - temperature) > 1e-9]
    cutoffs = [held_cutoff(directory, code, corner_text, f"held_{temperature_label(end)}",
                           end, supply) for end in ends]
    steps = [end - temperature for end in ends]
    print(f"held_drift_pct_per_c = {worst_shift_pct(calibrated, cutoffs, steps):.4g}")

    # code held at the other supply ends
    ends = [end for end in SUPPLY_ENDS if abs(end - supply) > 1e-9]
    cutoffs = [held_cutoff(directory, code, corner_text, f"held_{supply_label(end)}",
                           temperature, end) for end in ends]
    print(f"held_supply_shift_pct = {worst_shift_pct(calibrated, cutoffs):.4g}")

    print(f"gm_deviation: G1 of gm_core from {os.environ['SIGNOFF_NETLIST']}")
    run(directory, "core", core_deck(code))
    core = read_wrdata(directory / "core_dc.txt")
    deviation, _ = gm_deviation(core.scale, core.column("iout"), 0.15)
    print(f"gm_dev_pct = {deviation:.4g}")

    run(directory, "noise", filter_deck(code, "noise", NOISE_ANALYSIS))
    noise = read_wrdata(directory / "noise.txt")
    density = noise.column("onoise_spectrum")
    print(f"noise_uvrms = {integrated_noise(noise.scale, density, 1e3, 1e6) * 1e6:.5g}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:  # every failure must stop the bench
        print(f"trimmed: error: {error}", file=sys.stderr)
        sys.exit(1)
