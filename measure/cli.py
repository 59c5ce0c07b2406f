# ============================================================================
# cli.py   command line for the measurement library
# ============================================================================

import argparse
import sys

import numpy as np

from measure import figures
from measure.wrdata import MeasureError, read_wrdata

DESCRIPTION = """\
Print figures from an ngspice wrdata table as lines 'name = number'.
A signal is one column (--out NAME) or the difference of two (--out NAME
--outn NAME). Column names are the header names that wrdata writes, for
example v(outp). Exit status is 1 on any error.
"""

KINDS = """\
kinds and figures:
  f3db    AC response, -3 dB point against the lowest frequency  f3db_mhz, gain_db
  tone    transient tone, coherent FFT                            amp_mv, hd2_dbc, hd3_dbc, gain_db
  gm      DC sweep of Iout against Vin                            gm_dev_pct, gm0_us
  noise   onoise spectrum in V/sqrt(Hz)                          noise_uvrms
  pm      complex loop gain T, positive real at low frequency     pm_deg, ugf_mhz
  settle  transient step                                          settle_us
  glitch  tone against itself one period earlier, after an edge   glitch_mv
  retune  V_B move from a retune request to done, tone cancelled  vb_move_mv, vb_step_mv, vb_move_steps
"""


# ----------------------------------------------------------------------------
# Arguments
# ----------------------------------------------------------------------------

def build_parser():
    parser = argparse.ArgumentParser(
        prog="python3 -m measure", description=DESCRIPTION, epilog=KINDS,
        formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("kind", choices=["f3db", "tone", "gm", "noise", "pm", "settle", "glitch",
                                         "retune"])
    parser.add_argument("file", help="wrdata table (wr_singlescale, wr_vecnames)")

    signals = parser.add_argument_group("columns")
    signals.add_argument("--out", help="output column (default: first vector; onoise_spectrum for noise)")
    signals.add_argument("--outn", help="column subtracted from --out")
    signals.add_argument("--in", dest="inp", help="input column; f3db and tone divide by it")
    signals.add_argument("--inn", help="column subtracted from --in")
    signals.add_argument("--vin", help="gm: input voltage column (default: the scale)")
    signals.add_argument("--edge", help="glitch: logic column whose rising edge starts the window; "
                         "retune: done, whose rising edge ends it")
    signals.add_argument("--bits", help="retune: comma-separated code bit columns, LSB first")

    values = parser.add_argument_group("values")
    values.add_argument("--freq", type=float, help="tone, glitch: tone frequency in Hz")
    values.add_argument("--start", type=float,
                        help="tone: skip before this time; settle: step time; retune: request time (s)")
    values.add_argument("--stop", type=float, help="tone: end of the analysed periods (default: record end)")
    values.add_argument("--rise", type=int, default=1, help="glitch: which rising edge (default 1)")
    values.add_argument("--window", type=float, help="glitch: window after the edge (s)")
    values.add_argument("--span", type=float, default=0.15, help="gm: half span in V (default 0.15)")
    values.add_argument("--fmin", type=float, default=1e3, help="noise: band start in Hz (default 1e3)")
    values.add_argument("--fmax", type=float, default=1e6, help="noise: band end in Hz (default 1e6)")
    values.add_argument("--tol", type=float, default=0.01,
                        help="settle: band as a fraction of the final value (default 0.01)")
    values.add_argument("--final", type=float, help="settle: final value (default: last sample)")
    parser.add_argument("--prefix", default="", help="put before every printed name")
    return parser


def _output(table, args, default=None):
    name = args.out or default or next(iter(table.vectors), None)
    if name is None:
        raise MeasureError(f"{table.path}: no vector besides the scale")
    return table.difference(name, args.outn)


def _input(table, args):
    if args.inp is None:
        return None
    return table.difference(args.inp, args.inn)


def _require(value, option):
    if value is None:
        raise MeasureError(f"{option} is needed for this kind")
    return value


# ----------------------------------------------------------------------------
# Kinds
# ----------------------------------------------------------------------------

def run_f3db(table, args):
    response = _output(table, args)
    stimulus = _input(table, args)
    if stimulus is not None:
        response = response / stimulus
    gain = abs(response[0])
    return {"f3db_mhz": figures.cutoff_3db(table.scale, response) / 1e6,
            "gain_db": 20.0 * np.log10(gain)}


def _real(values, what):
    if np.iscomplexobj(values):
        raise MeasureError(f"{what} column is complex, a real one is needed")
    return values


def run_tone(table, args):
    frequency = _require(args.freq, "--freq")
    output = _real(_output(table, args), "output")
    result = figures.tone_analysis(table.scale, output, frequency, args.start, args.stop)
    found = {"amp_mv": result["amplitude"] * 1e3,
             "hd2_dbc": result["hd2_dbc"],
             "hd3_dbc": result["hd3_dbc"]}
    stimulus = _input(table, args)
    if stimulus is not None:
        found["gain_db"] = figures.tone_gain_db(table.scale, output, _real(stimulus, "input"),
                                                frequency, args.start, args.stop)
    return found


def run_gm(table, args):
    voltage = table.scale if args.vin is None else table.real(args.vin)
    current = _real(_output(table, args), "current")
    deviation, gm_zero = figures.gm_deviation(voltage, current, args.span)
    return {"gm_dev_pct": deviation, "gm0_us": gm_zero * 1e6}


def run_noise(table, args):
    density = _real(_output(table, args, "onoise_spectrum"), "noise")
    return {"noise_uvrms": figures.integrated_noise(table.scale, density, args.fmin, args.fmax) * 1e6}


def run_pm(table, args):
    loop_gain = _output(table, args)
    margin, unity = figures.phase_margin(table.scale, loop_gain)
    return {"pm_deg": margin, "ugf_mhz": unity / 1e6}


def run_settle(table, args):
    start = _require(args.start, "--start")
    signal = _real(_output(table, args), "output")
    return {"settle_us": figures.settling_time(table.scale, signal, start, args.tol, args.final) * 1e6}


def run_glitch(table, args):
    frequency = _require(args.freq, "--freq")
    window = _require(args.window, "--window")
    edge = figures.rising_edge(table.scale, table.real(_require(args.edge, "--edge")), args.rise)
    signal = _real(_output(table, args), "output")
    return {"glitch_mv": figures.period_change(table.scale, signal, frequency, edge, window) * 1e3}


def run_retune(table, args):
    frequency = _require(args.freq, "--freq")
    start = _require(args.start, "--start")
    done = table.real(_require(args.edge, "--edge"))
    bits = [table.real(name) for name in _require(args.bits, "--bits").split(",")]
    codes = sum((bit > 0.5 * np.max(bit)).astype(int) << index for index, bit in enumerate(bits))
    signal = _real(_output(table, args), "output")
    move, step = figures.retune_move(table.scale, signal, done, codes, frequency, start, args.rise)
    return {"vb_move_mv": move * 1e3, "vb_step_mv": step * 1e3, "vb_move_steps": move / step}


RUNNERS = {"f3db": run_f3db, "tone": run_tone, "gm": run_gm,
           "noise": run_noise, "pm": run_pm, "settle": run_settle, "glitch": run_glitch,
           "retune": run_retune}


def main(argv=None):
    args = build_parser().parse_args(argv)
    try:
        found = RUNNERS[args.kind](read_wrdata(args.file), args)
    except MeasureError as error:
        print(f"measure: error: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{args.prefix}{name} = {value:.6g}")
    return 0
