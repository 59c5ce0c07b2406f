# ============================================================================
# blocks.py   block testbenches that give the model its parameters
# ============================================================================
"""Each deck runs under the corner's header and netlist that signoff hands a
command bench ($SIGNOFF_HEADER, $SIGNOFF_NETLIST), so the model's parameters
come from the same corner as the rows it is compared with."""

import os
import re
import shutil
import subprocess

from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CODES = 64

CONTROL = """.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9"""


class BlockError(Exception):
    """A block testbench failed or left no readable result."""


# ----------------------------------------------------------------------------
# Corner files
# ----------------------------------------------------------------------------
def corner_files():
    try:
        return Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as missing:
        raise BlockError(f"{missing.args[0]} is not set: run the model as a signoff "
                         f"command bench") from None


def header(title):
    head, netlist = corner_files()
    return f"{title}\n.include {head}\n.include {netlist}\n"


BIAS = """vsup vdd 0 {vdd}
.include %(root)s/bench/code_bits.sp
vhalf half 0 {vdd*half}
vvcm vcms 0 1.3
rvcm vcms vcm 1k
xbias vcm vcasn ib0 ns ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 ib12
+ vdd 0 bias
xdac c0 c1 c2 c3 c4 c5 half ib0 ns pg pg vcm vdd 0 trim_dac""" % {"root": ROOT}


# The cell and its CMFB as in the gm_cell testbench. The CMFB was sized for
# two cells, so a second one holds the same load.
CELL = """xcell inp inn outp outn pg ns cmc vcasn ib2 vdd 0 gm_cell
xcm outp outn cmc vcm ib6 vdd 0 cmfb
xtwin inp2 inn2 outp2 outn2 pg ns cmc vcasn ib4 vdd 0 gm_cell
vtwin inp2 0 1.3
vtwinn inn2 0 1.3
vtwop outp2 0 1.3
vtwon outn2 0 1.3
"""

# differential drive through the source resistance, outputs held at vcm
CELL_DRIVE = """vid id 0 0
bip ip 0 v=1.3+v(id)/2
bin in 0 v=1.3-v(id)/2
rip ip inp 1k
rin in inn 1k
vop outp 0 1.3
von outn 0 1.3
"""


# ----------------------------------------------------------------------------
# Cell: V_B at every code, Iout(Vin) at some
# ----------------------------------------------------------------------------
# The outputs are held at the common mode. V_B is read at every code with half low (the filter)
# and high (the master during the search), the DC sweep at the listed codes.
def _set_code(code, half):
    """Control lines that set the bit and half sources without a reset,
    which would cost a second of model setup for every code."""
    bits = "\n".join(f"let bit = (floor({code}/{2 ** k}) - 2*floor({code}/{2 ** (k + 1)}))*$supply\n"
                     f"alter vc{k} dc = $&bit" for k in range(6))
    return f"{bits}\nlet bit = {half}*$supply\nalter vhalf dc = $&bit"


def cell_deck(sweep_codes, name="cell"):
    sweeps = "\n".join(f"""{_set_code(code, 0)}
dc vid -0.2 0.2 0.005
let iout = i(vop) - i(von)
let vb = v(inp) - v(xcell.sp)
wrdata {name}.txt iout vb
destroy""" for code in sweep_codes)
    table = "" if name != "cell" else f"""let code = 0
while code < {CODES}
  {_set_code("$&code", 0)}
  op
  let vb_low = v(inp) - v(xcell.sp)
  set vb_low = "$&vb_low"
  destroy
  {_set_code("$&code", 1)}
  op
  let vb_high = v(inp) - v(xcell.sp)
  echo "vb_code $&code $vb_low $&vb_high"
  destroy
  let code = code + 1
end
"""
    start = """op
let supply = v(vdd)
set supply = "$&supply"
destroy"""
    return header(f"model: cell DC, codes {', '.join(map(str, sweep_codes))}") + f"""
.param code=0
.param half=0
{BIAS}
{CELL}
{CELL_DRIVE}
{CONTROL}
save i(vop) i(von) v(inp) v(xcell.sp) v(vdd)
set appendwrite
{start}
{sweeps}
{table}.endc
.end
"""


# ----------------------------------------------------------------------------
# Core: node admittances at the code
# ----------------------------------------------------------------------------
# The drawn core with its inputs and both node pairs held at the common mode
# by sources, so the currents into n1 and n2 give the admittance matrix.
def core_deck(code):
    drives = {"in": "vdin", "n1": "vdn1", "n2": "vdn2"}
    runs = []
    for name, source in drives.items():
        others = [other for other in drives.values() if other != source]
        runs.append(f"""alter {source} ac = 1
alter {others[0]} ac = 0
alter {others[1]} ac = 0
ac dec 20 10k 10meg
let i1 = i(vn1p) - i(vn1n)
let i2 = i(vn2p) - i(vn2n)
wrdata core_{name}.txt i1 i2
destroy""")
    analyses = "\n".join(runs)
    return header(f"model: core admittances at code {code}") + f"""
.param code={code}
.param half=0
{BIAS}
xcore inp inn n1p n1n n2p n2n pg ns vcasn vcm ib2 ib3 ib4 ib5 ib6 ib7 vdd 0 gm_core

vcm_node cmn 0 1.3
vdin din 0 dc 0 ac 0
vdn1 dn1 0 dc 0 ac 0
vdn2 dn2 0 dc 0 ac 0
ein1 inp cmn din 0 0.5
ein2 inn cmn din 0 -0.5
vn1p n1p xn1p 0
vn1n n1n xn1n 0
en1p xn1p cmn dn1 0 0.5
en1n xn1n cmn dn1 0 -0.5
vn2p n2p xn2p 0
vn2n n2n xn2n 0
en2p xn2p cmn dn2 0 0.5
en2n xn2n cmn dn2 0 -0.5

{CONTROL}
{analyses}
.endc
.end
"""


# ----------------------------------------------------------------------------
# Capacitor unit
# ----------------------------------------------------------------------------
def capacitor_deck():
    return header("model: MIM unit of C1, C2 and Cs") + f"""
vdrive top 0 dc 0 ac 1
xunit top 0 sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99

{CONTROL}
ac lin 1 1meg 1meg
let c_unit = imag(-i(vdrive))/(2*pi*1e6)
print c_unit
.endc
.end
"""


# ----------------------------------------------------------------------------
# Cell noise at the code
# ----------------------------------------------------------------------------
# The outputs reach the common mode through noiseless 1 kohm resistors, so
# the input-referred density is the cell's own, its CMFB's and its bias's.
def noise_deck(code):
    return header(f"model: cell noise at code {code}") + f"""
.param code={code}
.param half=0
{BIAS}
{CELL}
vicm icm 0 1.3
vid id 0 dc 0 ac 1
eip inp icm id 0 0.5
ein inn icm id 0 -0.5
rsp outp sp 1k noisy=0
rsn outn sn 1k noisy=0
vop sp 0 1.3
von sn 0 1.3

{CONTROL}
noise v(outp,outn) vid dec 20 1k 1meg
setplot noise1
wrdata cell_noise.txt inoise_spectrum
.endc
.end
"""


# ----------------------------------------------------------------------------
# Filter HD3 on transistors
# ----------------------------------------------------------------------------
# Unclocked, as after done: the trimmed core, its bias and DAC at the code.
# Tight tolerances and a fixed step keep the solver's own error under the
# harmonic; the record ends on a whole number of periods.
HD3_STEP = 2e-9
HD3_SETTLE = 20e-6


def hd3_deck(code, amplitude_vpp, frequency, periods, name="hd3"):
    stop = HD3_SETTLE + periods / frequency
    return header(f"model: filter HD3 at code {code}, {amplitude_vpp * 1e3:g} mVpp") + f"""
.include {ROOT}/circuit/biquad.sp
.param code={code}
.param half=0
{BIAS}
xbq inp inn outp outn pg ns vcasn vcm ib2 ib3 ib4 ib5 ib6 ib7 vdd 0 biquad

vcm_in sig 0 1.3
vdm dm 0 dc 0 sin(0 {amplitude_vpp / 2} {frequency})
edp sp sig dm 0 0.5
edn sn sig dm 0 -0.5
rinp sp inp 1k
rinn sn inn 1k
cadcp outp 0 0.5p
cadcn outn 0 0.5p

{CONTROL}
option reltol=1e-7 abstol=1e-15 vntol=1e-10 chgtol=1e-18 method=trap
save v(outp) v(outn) v(inp) v(inn)
tran {HD3_STEP} {stop} 0 {HD3_STEP}
let out = v(outp) - v(outn)
let into = v(inp) - v(inn)
wrdata {name}.txt out into
.endc
.end
"""


# ----------------------------------------------------------------------------
# Integrator and Cs packet
# ----------------------------------------------------------------------------
# The integrator_cal testbench as signoff runs it: its deck is one run.sp
# beside cells.spice, because it copies both for its planted-offset case.
def integrator_deck():
    head, _ = corner_files()
    body = (ROOT / "bench" / "integrator_cal.sp").read_text().split("\n", 1)[1]
    return (f"model: integrator and Cs packet\n{head.read_text()}\n"
            f".include cells.spice\n{body}")


# ----------------------------------------------------------------------------
# Comparator
# ----------------------------------------------------------------------------
# The StrongARM clocked at 4 MHz while its input ramps from -3 to +3 mV over
# 48 cycles. Its systematic offset is taken half a step before the clock
# edge whose decision first turns positive, to within 0.0625 mV.
COMPARATOR_RAMP = (-3e-3, 3e-3)
COMPARATOR_CYCLES = 48


def comparator_deck():
    low, high = COMPARATOR_RAMP
    period = 250e-9
    first = 125e-9
    stop = first + (COMPARATOR_CYCLES + 1) * period
    return header("model: comparator threshold") + f"""
vsupply vdd 0 {{vdd}}
vground vss 0 0
vclock clk_source 0 pulse(0 {{vdd}} {first} 1n 1n 124n 250n)
rclock clk_source clk 100
vdiff diff 0 pwl(0 {low} {first} {low} {first + COMPARATOR_CYCLES * period} {high})
binp inp_source 0 v = 1.3 + v(diff) / 2
binn inn_source 0 v = 1.3 - v(diff) / 2
rinp inp_source inp 1k
rinn inn_source inn 1k
xcompare inp inn clk outp outn vdd vss strongarm
cloadp outp 0 5f
cloadn outn 0 5f

{CONTROL}
save v(vdd) v(clk) v(outp) v(diff)
tran 0.1n {stop}
let half_supply = v(vdd)[0] / 2
meas tran turned when v(outp)=$&half_supply rise=1 td={first + period}
let edge = {first} + {period}*floor((turned - {first})/{period})
let before = edge - {period / 2}
meas tran threshold find v(diff) at=$&before
echo "comparator_threshold_v = $&threshold"
.endc
.end
"""


# ----------------------------------------------------------------------------
# Running
# ----------------------------------------------------------------------------
def run(directory, name, deck, own_folder=False):
    """Run one deck in directory (or its own subfolder) and return its folder
    and log. Any ngspice error fails the block."""
    directory = Path(directory)
    if own_folder:
        directory = directory / name
        directory.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(corner_files()[1], directory / "cells.spice")
        deck_name = "run.sp"
    else:
        deck_name = f"{name}.sp"
    # the cell deck appends its sweeps, so a result left from before must go
    (directory / f"{name}.txt").unlink(missing_ok=True)
    (directory / deck_name).write_text(deck)
    result = subprocess.run(["ngspice", "-b", deck_name], cwd=directory,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (directory / f"{name}.log").write_text(log)
    if result.returncode != 0 or re.search(r"^\s*Error", log, re.MULTILINE) \
            or "simulation(s) aborted" in log or "doAnalyses" in log:
        raise BlockError(f"ngspice failed on {name}, see {directory}/{name}.log")
    return directory, log


def device_size(netlist, subckt, instance):
    """W and L in um of one device of a subcircuit in the netlist text."""
    body = re.search(rf"^\.subckt\s+{re.escape(subckt)}\b(.*?)^\.ends", netlist,
                     re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if body is None:
        raise BlockError(f"the netlist has no {subckt}")
    device = re.search(rf"^{re.escape(instance)}\b.*?\bw=(\S+)\s+l=(\S+)", body.group(1),
                       re.MULTILINE | re.IGNORECASE)
    if device is None:
        raise BlockError(f"{subckt} has no {instance} with w and l")
    try:
        return float(device.group(1)), float(device.group(2))
    except ValueError:
        raise BlockError(f"{subckt} {instance}: w or l is not a number") from None


def printed(log, name):
    """A value that the deck printed as 'name = value'."""
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", log, re.MULTILINE)
    if not found:
        raise BlockError(f"the block log has no value of {name}")
    try:
        return float(found[-1])
    except ValueError:
        raise BlockError(f"{name} = {found[-1]} is not a number") from None


# ----------------------------------------------------------------------------
# Reading results
# ----------------------------------------------------------------------------
def read_vb_table(log):
    """V_B with half low and high at every code, from the cell deck's log."""
    rows = re.findall(r"^vb_code\s+(\S+)\s+(\S+)\s+(\S+)", log, re.MULTILINE)
    try:
        table = {int(float(code)): (float(low), float(high)) for code, low, high in rows}
    except ValueError:
        raise BlockError("a V_B line of the cell deck is not numbers") from None
    if sorted(table) != list(range(CODES)):
        raise BlockError(f"the cell deck gave V_B at {len(table)} codes, expected {CODES}")
    low = np.array([table[code][0] for code in range(CODES)])
    high = np.array([table[code][1] for code in range(CODES)])
    return low, high
