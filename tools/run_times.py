#!/usr/bin/env python3
# ==============================================================================
# run_times.py  wall time of each simulation run of a sign-off
# ==============================================================================
"""Wall time of each run folder that signoff leaves under BUILD/spec.

A run starts when its deck is written (run.sp) and ends with the last file
it writes. Each ngspice run is one thread, so on a machine with a free core
per run its wall time is its CPU time.
"""
import argparse
import os
import sys


def run_folders(spec_dir):
    """Every BENCH/RUN folder holding a deck, sorted by bench and run."""
    folders = []
    for bench in sorted(os.listdir(spec_dir)):
        bench_dir = os.path.join(spec_dir, bench)
        if not os.path.isdir(bench_dir):
            continue
        for run in sorted(os.listdir(bench_dir)):
            run_dir = os.path.join(bench_dir, run)
            if os.path.isfile(os.path.join(run_dir, "run.sp")):
                folders.append((bench, run, run_dir))
    return folders


def wall_seconds(run_dir):
    """Seconds from the deck to the last file written in the folder."""
    start = os.path.getmtime(os.path.join(run_dir, "run.sp"))
    end = max(os.path.getmtime(os.path.join(run_dir, name))
              for name in os.listdir(run_dir)
              if os.path.isfile(os.path.join(run_dir, name)))
    return end - start


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("spec_dir", help="signoff's spec folder, e.g. build/signoff/devla/spec")
    parser.add_argument("--min-seconds", type=float, default=60.0,
                        help="list only runs at least this long")
    args = parser.parse_args(argv)

    folders = run_folders(args.spec_dir)
    if not folders:
        raise SystemExit(f"run_times: no run folders under {args.spec_dir}")

    total = 0.0
    print(f"{'bench':<16} {'run':<24} {'minutes':>8}")
    for bench, run, run_dir in folders:
        seconds = wall_seconds(run_dir)
        total += seconds
        if seconds >= args.min_seconds:
            print(f"{bench:<16} {run:<24} {seconds / 60:8.1f}")
    print(f"{len(folders)} runs, {total / 60:.1f} run-minutes in all")
    return 0


if __name__ == "__main__":
    sys.exit(main())
