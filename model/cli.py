# ============================================================================
# cli.py   model commands: bench, loop table, records
# ============================================================================
import argparse
from pathlib import Path

DEFAULT_RUN = "build/signoff/claritytune/spec/model/tt"
DEFAULT_MATCHING = "build/matching/spec/matching"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("bench", help="block testbenches, model and transistor HD3 at one corner")
    commands.add_parser("matching", help="mismatch of the capacitor arrays and the cell tail")
    table = commands.add_parser("loop-table", help="nominal loop for the search's testbench")
    table.add_argument("--out", required=True, type=Path)
    for name, about in (("hd3", "HD3 against amplitude and frequency"),
                        ("spread", "cutoff over mismatch draws of the parameters"),
                        ("search", "selected code against target with comparator noise")):
        record = commands.add_parser(name, help=about)
        record.add_argument("--run", type=Path, default=Path(DEFAULT_RUN),
                            help="model bench run folder holding parameters.json")
        record.add_argument("--out", required=True, type=Path)
        record.add_argument("--matching", type=Path, default=Path(DEFAULT_MATCHING),
                            help="matching bench folder holding its sample runs (spread)")
    args = parser.parse_args(argv)

    if args.command == "bench":
        from model import bench
        return bench.main()
    if args.command == "matching":
        from model import matching
        return matching.main()
    if args.command == "loop-table":
        from model import design
        args.out.parent.mkdir(parents=True, exist_ok=True)
        design.loop_table(args.out)
        return 0

    from model import records
    return records.main(args.command, args.run, args.out, args.matching)
