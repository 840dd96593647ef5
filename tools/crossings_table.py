#!/usr/bin/env python3
# ==============================================================================
# crossings_table.py  block figures at the crossing corners
# ==============================================================================
"""Collect the block benches' figures at the crossing corners into one table.

Usage: python3 tools/crossings_table.py RUNS [--config benches/crossings.toml]
       [--limits FILE ...] [--rst]

RUNS holds, for each bench and corner, BENCH.CORNER.txt (what signoff sim
printed, ending in exit_status), BENCH.CORNER.time (CPU seconds) and the run
folder BENCH.CORNER/. The exit status is 1 when a run failed, a figure is
missing or a binding row is missed.
"""

import argparse
import csv
import math
import os
import re
import sys
import tomllib

# block, bench, figure, unit shown, scale from the printed value
FIGURES = [
    ("carrier_source", "carrier",          "imbalance_na",          "nA",      1),
    ("carrier_source", "carrier",          "carrier_ua",            "uA",      1),
    ("carrier_source", "carrier",          "supply_ua",             "uA",      1),
    ("sc_resistor",    "sc_resistor",      "charge_per_volt_ff",    "fF",      1),
    ("sc_resistor",    "sc_resistor",      "req_gohm",              "Gohm",    1),
    ("preamp_stage1",  "stage1_gain",      "gain_db",               "dB",      1),
    ("preamp_stage1",  "stage1_gain",      "bandwidth_khz",         "kHz",     1),
    ("preamp_stage2",  "stage2_loaded",    "gain_db",               "dB",      1),
    ("preamp_stage2",  "stage2_loaded",    "stage2_supply_ua",      "uA",      1),
    ("stability",      "loops",            "signal_pm_deg",         "deg",     1),
    ("stability",      "loops",            "common_mode_pm_deg",    "deg",     1),
    ("stability",      "loops",            "stage1_bw_hz",          "kHz",     1e-3),
    ("stability",      "loops",            "stage2_bw_hz",          "kHz",     1e-3),
    ("ecg_lpf",        "filters_ecg",      "gain_10hz_db",          "dB",      1),
    ("ecg_lpf",        "filters_ecg",      "corner_hz",             "Hz",      1),
    ("ecg_lpf",        "filters_ecg",      "carrier_gain_shift_db", "dB",      1),
    ("baseband_lpf",   "filters_baseband", "baseline_mv",           "mV",      1),
    ("baseband_lpf",   "filters_baseband", "dc_gain",               "",        1),
    ("baseband_lpf",   "filters_baseband", "step_gain",             "",        1),
    ("baseband_lpf",   "filters_baseband", "step_gain_expect",      "",        1),
    ("baseband_lpf",   "filters_baseband", "drift_mv",              "mV",      1),
    ("test_network",   "testnet_check",    "r_step_ohm",            "ohm",     1),
    ("test_network",   "testnet_check",    "r_step_resistors_ohm",  "ohm",     1),
    ("preamplifier",   "noise",            "density_9k5_nv",        "nV/rtHz", 1),
    ("preamplifier",   "noise",            "ecg_band_uv",           "uVrms",   1),
]

STATUS = re.compile(r"^exit_status = (\d+)\s*$", re.MULTILINE)
CPU = re.compile(r"^cpu_s = ([0-9.]+) ([0-9.]+)\s*$", re.MULTILINE)


# ------------------------------------------------------------------------------
# Configuration
# ------------------------------------------------------------------------------
def read_corners(config_path):
    with open(config_path, "rb") as handle:
        config = tomllib.load(handle)
    corners = [corner["name"] for corner in config.get("corner", [])]
    if not corners:
        raise ValueError(f"{config_path}: no [[corner]] of its own")
    return corners


def read_limits(paths):
    """Rows with a bound, by figure. signoff sim --corner judges them at that corner."""
    limits = {}
    for path in paths:
        with open(path, "rb") as handle:
            config = tomllib.load(handle)
        for spec in config.get("spec", []):
            if "at" in spec:
                continue
            low, high = spec.get("min"), spec.get("max")
            if low is None and high is None:
                continue
            limits[spec["figure"]] = {"name": spec["name"], "min": low, "max": high,
                                      "stretch": spec.get("stretch", False)}
    return limits


def bound_text(limit):
    if limit is None:
        return "none"
    low, high = limit["min"], limit["max"]
    if low is not None and high is not None:
        text = f"{low:g} to {high:g}"
    elif low is not None:
        text = f">= {low:g}"
    else:
        text = f"<= {high:g}"
    return text + (" (stretch)" if limit["stretch"] else "")


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
def run_folders(runs, bench, corner):
    """The run's own folder, or one folder for each mismatch sample."""
    spec = os.path.join(runs, f"{bench}.{corner}", "spec", bench)
    single = os.path.join(spec, corner)
    if os.path.isdir(single):
        return [single]
    if not os.path.isdir(spec):
        return []
    prefix = f"{corner}_sample_"
    return sorted(os.path.join(spec, name) for name in os.listdir(spec) if name.startswith(prefix))


def read_log_figure(folder, figure):
    """Last value printed under the figure's name in one run, or None."""
    pattern = re.compile(rf"^{re.escape(figure)}\s*=\s*(\S+)\s*$")
    found = None
    for path in (os.path.join(folder, name) for name in ("run.log", "post.log", "command.log")):
        if not os.path.isfile(path):
            continue
        with open(path, errors="replace") as handle:
            for line in handle:
                match = pattern.match(line)
                if match:
                    try:
                        found = float(match.group(1))
                    except ValueError:
                        found = None
    return found if found is not None and math.isfinite(found) else None


def read_row_values(runs, bench, corner, row):
    """What signoff's values.csv holds for a row at this corner (two ends for a 3-sigma row)."""
    path = os.path.join(runs, f"{bench}.{corner}", "spec", "values.csv")
    if not os.path.isfile(path):
        return []
    with open(path, newline="") as handle:
        return [float(record["value"]) for record in csv.DictReader(handle)
                if record["row"] == row and record["where"].split(",")[0].strip() == corner]


def read_figure(runs, bench, corner, figure, limit=None):
    """Values of one figure: the row's values where signoff judged one, else every run's log.

    A missing value in any sample gives None, so that a stopped sample is never dropped.
    """
    if limit is not None:
        values = read_row_values(runs, bench, corner, limit["name"])
        if values:
            return values
    folders = run_folders(runs, bench, corner)
    values = [read_log_figure(folder, figure) for folder in folders]
    if not values or any(value is None for value in values):
        return None
    return values


def read_status(runs, bench, corner):
    """signoff's exit status for one run, or None when the run left no record."""
    path = os.path.join(runs, f"{bench}.{corner}.txt")
    if not os.path.isfile(path):
        return None
    statuses = STATUS.findall(open(path, errors="replace").read())
    return int(statuses[-1]) if statuses else None


def read_cpu(runs, bench, corner):
    path = os.path.join(runs, f"{bench}.{corner}.time")
    if not os.path.isfile(path):
        return None
    match = CPU.search(open(path, errors="replace").read())
    return float(match.group(1)) + float(match.group(2)) if match else None


def first_stage_netlist(runs, bench, corner):
    netlists = os.path.join(runs, f"{bench}.{corner}", "netlists")
    if os.path.isfile(os.path.join(netlists, "preamp_stage1.spice")):
        return "extracted"
    if os.path.isfile(os.path.join(netlists, "preamp_stage1.schematic.spice")):
        return "schematic"
    return "absent"


def judge(values, limit):
    if limit is None:
        return None
    if values is None:
        return False
    if limit["min"] is not None and min(values) < limit["min"]:
        return False
    if limit["max"] is not None and max(values) > limit["max"]:
        return False
    return True


def value_text(values):
    if len(values) == 1:
        return f"{values[0]:.4g}"
    return f"{min(values):.4g} to {max(values):.4g}"


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------
def collect(runs, corners, limits):
    rows, problems = [], []
    for block, bench, figure, unit, scale in FIGURES:
        limit = limits.get(f"{bench}.{figure}")
        cells, verdicts = [], []
        for corner in corners:
            status = read_status(runs, bench, corner)
            values = read_figure(runs, bench, corner, figure, limit) if status is not None else None
            if status is None:
                cells.append("not run")
                problems.append(f"{bench} {corner}: not run")
            elif values is None:
                cells.append("no value")
                problems.append(f"{bench} {corner}: no {figure} (exit {status})")
            else:
                shown = [value * scale for value in values]
                cells.append(value_text(shown))
            if status:
                problems.append(f"{bench} {corner}: signoff exit {status}")
            verdicts.append(judge(values, limit))
        if limit is None:
            verdict = ""
        elif all(verdicts):
            verdict = "pass"
        else:
            missed = [corner for corner, ok in zip(corners, verdicts) if not ok]
            verdict = "miss " + ("all" if len(missed) == len(corners) else ", ".join(missed))
            if not limit["stretch"]:
                problems.append(f"{bench}.{figure}: {verdict}")
        rows.append([block, bench, figure, unit] + cells + [bound_text(limit), verdict])
    return rows, problems


def render(rows, corners, rst):
    header = ["Block", "Bench", "Figure", "Unit"] + corners + ["Limit", "Status"]
    table = [header] + rows
    widths = [max(len(str(row[column])) or 1 for row in table) for column in range(len(header))]
    if not rst:
        lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
        lines += ["| " + " | ".join(row) + " |" for row in rows]
        return "\n".join(lines) + "\n"
    rule = "  ".join("=" * width for width in widths)
    line = lambda row: "  ".join(str(cell or "").ljust(width) for cell, width in zip(row, widths)).rstrip()
    return "\n".join([rule, line(header), rule] + [line(row) for row in rows] + [rule]) + "\n"


def render_runs(runs, corners, rst):
    benches = list(dict.fromkeys(bench for _, bench, _, _, _ in FIGURES))
    rows, totals = [], [0.0] * len(corners)
    for bench in benches:
        cells = []
        for index, corner in enumerate(corners):
            cpu = read_cpu(runs, bench, corner)
            totals[index] += cpu or 0.0
            cells.append("not run" if cpu is None else f"{cpu:.0f}")
        stages = sorted({first_stage_netlist(runs, bench, corner) for corner in corners})
        rows.append([bench] + cells + ["/".join(stages)])
    rows.append(["total"] + [f"{total:.0f}" for total in totals] + [""])
    header = ["CPU (s)"] + corners + ["First stage"]
    table = [header] + rows
    widths = [max(len(row[column]) for row in table) for column in range(len(header))]
    line = lambda row: "  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip()
    if rst:
        rule = "  ".join("=" * width for width in widths)
        lines = [rule, line(header), rule] + [line(row) for row in rows] + [rule]
    else:
        lines = [line(row) for row in table]
    total = sum(totals)
    return "\n".join(lines) + f"\n\nCPU of all runs: {total:.0f} s ({total / 60:.1f} min)\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("runs")
    parser.add_argument("--config", default="benches/crossings.toml")
    parser.add_argument("--limits", nargs="+",
                        default=["signoff/devla.limits.toml", "signoff/devla.toml",
                                 "signoff/preamp_stage1.toml"])
    parser.add_argument("--rst", action="store_true", help="reStructuredText simple table")
    args = parser.parse_args(argv)

    corners = read_corners(args.config)
    limits = read_limits(args.limits)
    rows, problems = collect(args.runs, corners, limits)
    sys.stdout.write(render(rows, corners, args.rst))
    sys.stdout.write("\n" + render_runs(args.runs, corners, args.rst))
    problems = list(dict.fromkeys(problems))
    for problem in problems:
        print(f"FAIL {problem}")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
