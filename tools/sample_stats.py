#!/usr/bin/env python3
# ==============================================================================
# sample_stats.py  least, mean and sigma of mismatch samples
# ==============================================================================
"""Least, greatest, mean and sigma of figures over a bench's mismatch samples.

Reads the run.log, post.log and command.log of every CORNER_sample_N folder under one
bench folder of a signoff sim run, and exits non-zero if any sample lacks a figure or the count
differs from --samples.
"""

import argparse
import re
import statistics
import sys
from pathlib import Path

FIGURE = re.compile(r"^(\w+) = (\S+)$")


def read_sample(log_path):
    figures = {}
    for line in log_path.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("bench_dir", type=Path, help="e.g. build/signoff/x/spec/BENCH")
    parser.add_argument("figures", nargs="+")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--samples", type=int, required=True)
    args = parser.parse_args(argv)

    folders = sorted(args.bench_dir.glob(f"{args.corner}_sample_*"),
                     key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if len(folders) != args.samples:
        print(f"error: {len(folders)} samples in {args.bench_dir}, expected {args.samples}")
        return 1

    values = {name: [] for name in args.figures}
    missing = []
    for folder in folders:
        figures = {}
        for log in (folder / "run.log", folder / "post.log", folder / "command.log"):
            if log.exists():
                figures.update(read_sample(log))
        for name in args.figures:
            if name in figures:
                values[name].append((figures[name], folder.name))
            else:
                missing.append(f"{folder.name}: {name}")
    if missing:
        print("error: figures missing\n  " + "\n  ".join(missing))
        return 1

    print(f"{'figure':24s} {'least':>10s} {'greatest':>10s} {'mean':>10s} {'sigma':>10s}  least at")
    for name, pairs in values.items():
        numbers = [value for value, _ in pairs]
        least, where = min(pairs)
        print(f"{name:24s} {least:10.4g} {max(numbers):10.4g} {statistics.mean(numbers):10.4g} "
              f"{statistics.stdev(numbers):10.3g}  {where}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
