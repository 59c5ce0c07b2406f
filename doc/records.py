#!/usr/bin/env python3
# ============================================================================
# records.py   long-run records in doc/ from their run folders
# ============================================================================
import argparse
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def stamp(runs):
    """The commit that a long run starts on, and whether the tree is dirty."""
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                            capture_output=True, text=True, check=True).stdout.strip()
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                             cwd=ROOT, capture_output=True, text=True, check=True).stdout
    (Path(runs) / "source.txt").write_text(f"commit {commit}\ndirty {int(bool(changed))}\n")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="doc/records.py")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("stamp")
    command.add_argument("--runs", required=True, type=Path)
    args = parser.parse_args(argv)
    if args.command == "stamp":
        return stamp(args.runs)
    return 1


if __name__ == "__main__":
    sys.exit(main())
