#!/usr/bin/env python3
# ==============================================================================
# plot_datasheet.py  datasheet curves from recorded bench runs
# ==============================================================================
"""Draw one datasheet curve from the files that a bench run wrote.

Usage:
    python3 tools/plot_datasheet.py ecg_gain OUT.png ECG_AC.txt [ECG_AC.txt ...]
    python3 tools/plot_datasheet.py noise    OUT.png NOISE_DENSITY.txt
    python3 tools/plot_datasheet.py carrier  OUT.png PHASE_LOW.txt PHASE_HIGH.txt
    python3 tools/plot_datasheet.py testmode OUT.png TESTMODE_WAVES.txt
    python3 tools/plot_datasheet.py record   OUT.png RECORD.csv

A run's corner is the name of the folder that holds its file, as signoff sim
lays out its runs (spec/BENCH/CORNER/).
"""

import argparse
import io
import math
import os
import re
import sys

import numpy as np

SCRIPT = "tools/plot_datasheet.py"


# ------------------------------------------------------------------------------
# Readers
# ------------------------------------------------------------------------------
# ngspice takes a transient run as the operating point when gmin and source
# stepping fail, and carries on without an error, so its log is read too.
FAILED_RUN = ("Transient op started", "simulation(s) aborted", "Error:")


def check_run_log(path):
    """The run.log beside a run's file must show an operating point found by the solver."""
    log = os.path.join(os.path.dirname(os.path.abspath(path)), "run.log")
    with open(log, errors="replace") as handle:
        text = handle.read()
    for marker in FAILED_RUN:
        if marker in text:
            raise ValueError(f"{log}: holds '{marker}', so the run's curve is not used")


def read_wrdata(path, vectors, minimum_rows=2):
    """Scale and vectors of an ngspice wrdata file, one scale column per vector."""
    check_run_log(path)
    with open(path) as handle:
        text = handle.read()
    if not text.strip():
        raise ValueError(f"{path}: empty")
    try:
        data = np.loadtxt(io.StringIO(text), ndmin=2)
    except ValueError as error:
        raise ValueError(f"{path}: not a table of numbers ({error})") from None
    if data.shape[1] != 2 * vectors:
        raise ValueError(f"{path}: expected {2 * vectors} columns, got {data.shape[1]}")
    if len(data) < minimum_rows:
        raise ValueError(f"{path}: expected at least {minimum_rows} rows, got {len(data)}")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: holds a value that is not finite")
    scale = data[:, 0]
    for column in range(2, 2 * vectors, 2):
        if not np.allclose(data[:, column], scale, rtol=1e-9, atol=0):
            raise ValueError(f"{path}: the scale columns differ")
    if np.any(np.diff(scale) <= 0):
        raise ValueError(f"{path}: the scale does not rise")
    return scale, [data[:, column] for column in range(1, 2 * vectors, 2)]


def read_windows(path, names):
    """Value and window of each averaging measure in the run.log beside a run's file."""
    log = os.path.join(os.path.dirname(os.path.abspath(path)), "run.log")
    pattern = re.compile(r"^(\w+)\s*=\s*(\S+)\s+from=\s*(\S+)\s+to=\s*(\S+)\s*$")
    windows = {}
    with open(log, errors="replace") as handle:
        for line in handle:
            match = pattern.match(line.strip())
            if match and match.group(1) in names:
                try:
                    windows[match.group(1)] = tuple(float(field) for field in match.group(2, 3, 4))
                except ValueError:
                    raise ValueError(f"{log}: {line.strip()!r} is not a measure") from None
    for name in names:
        if name not in windows:
            raise ValueError(f"{log}: no measure {name}")
    return windows


def read_record(path, minimum_rows=2):
    """Columns of the model's record, a CSV file whose header names them."""
    with open(path, newline="") as handle:
        lines = [line.strip() for line in handle if line.strip()]
    if not lines:
        raise ValueError(f"{path}: empty")
    names = [name.strip() for name in lines[0].split(",")]
    if names[0] != "time_s":
        raise ValueError(f"{path}: the first column must be time_s, got {names[0]!r}")
    for needed in ("iout_v", "ecg_v"):
        if needed not in names:
            raise ValueError(f"{path}: no {needed} column")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split(",")
        if len(fields) != len(names):
            raise ValueError(f"{path}, line {number}: {len(fields)} fields, "
                             f"the header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ValueError(f"{path}, line {number}: not a number") from None
    if len(rows) < minimum_rows:
        raise ValueError(f"{path}: expected at least {minimum_rows} rows, got {len(rows)}")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: holds a value that is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise ValueError(f"{path}: time_s does not rise")
    return {name: data[:, index] for index, name in enumerate(names)}


def netlist_of(path):
    """Which cells of a run were extracted, from the cells.spice beside its file."""
    cells = os.path.join(os.path.dirname(os.path.abspath(path)), "cells.spice")
    with open(cells, errors="replace") as handle:
        extracted = [line[2:].split(",")[0].strip() for line in handle
                     if line.startswith("* ") and ", extracted by" in line]
    if extracted:
        return " and ".join(extracted) + " extracted, other cells schematic"
    return "schematic"


def corner_of(path):
    return os.path.basename(os.path.dirname(os.path.abspath(path)))


def source_of(path):
    """A run's file as the footer names it, relative to the project where it can be."""
    relative = os.path.relpath(os.path.abspath(path))
    if relative.startswith(".."):
        relative = os.path.join(*os.path.abspath(path).split(os.sep)[-5:])
    return relative


# ------------------------------------------------------------------------------
# Curves
# ------------------------------------------------------------------------------
def plot_ecg_gain(axes_list, paths):
    axes = axes_list[0]
    for path in paths:
        frequency, (gain_db,) = read_wrdata(path, 1, minimum_rows=10)
        axes.semilogx(frequency, gain_db, linewidth=1, label=corner_of(path))
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("ECG gain (dB)")
    axes.legend(fontsize=8)
    title = ("ECG gain, preamplifier input to ECG output\n"
             "ecg_ac bench, .ac with the phases held, so no SC high-pass")
    return title, netlist_of(paths[0])


def plot_noise(axes_list, paths):
    axes = axes_list[0]
    frequency, (total_nv, amplifier_nv) = read_wrdata(paths[0], 2, minimum_rows=10)
    axes.loglog(frequency, total_nv, linewidth=1, label="with SC resistor estimate")
    axes.loglog(frequency, amplifier_nv, linewidth=1, linestyle="--", label="amplifier alone")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input noise (nV/rtHz)")
    axes.legend(fontsize=8)
    title = f"Input noise density, noise bench (.noise estimate), {corner_of(paths[0])}"
    return title, netlist_of(paths[0])


def plot_carrier(axes_list, paths):
    top, bottom = axes_list
    curves = {}
    for label, path in zip(("PHC low", "PHC high"), paths):
        code, (ra_na, ref_na) = read_wrdata(path, 2, minimum_rows=16)
        if not np.allclose(code, np.arange(len(code))):
            raise ValueError(f"{path}: the codes are not 0, 1, 2 ...")
        curves[label] = (code, ra_na, ref_na)
    for (label, (code, ra_na, ref_na)), marker in zip(curves.items(), ("o", "x")):
        top.plot(code, np.abs(ra_na) / 1e3, marker=marker, markersize=4, linewidth=0.8, label=label)
        bottom.plot(code, ref_na, marker=marker, markersize=4, linewidth=0.8, label=label)
    top.set_ylabel("|current into RA| (uA)")
    top.legend(fontsize=8)
    bottom.set_ylabel("I+ - I- (nA)")
    bottom.set_xlabel("code")
    bottom.set_xticks(range(0, 16))
    title = (f"Carrier current at each code, static phase, no mismatch, "
             f"carrier_codes bench, {corner_of(paths[0])}")
    return title, netlist_of(paths[0])


def plot_testmode(axes_list, paths):
    whole, step = axes_list
    time, (i_out,) = read_wrdata(paths[0], 1, minimum_rows=100)
    windows = read_windows(paths[0], ("i_open", "i_closed"))
    whole.plot(time * 1e3, i_out * 1e3, linewidth=0.8, color="tab:red")
    whole.set_ylabel("I output (mV)")
    whole.set_xlabel("time (ms)")

    start = windows["i_open"][1] - (windows["i_open"][2] - windows["i_open"][1]) / 2
    shown = time >= start
    step.plot(time[shown] * 1e3, i_out[shown] * 1e3, linewidth=0.8, color="tab:red")
    for name, (value, begin, end) in windows.items():
        step.hlines(value * 1e3, begin * 1e3, end * 1e3, color="black", linewidth=1.5)
        step.annotate(f"{name} {value * 1e3:.2f} mV", (begin * 1e3, value * 1e3),
                      textcoords="offset points", xytext=(0, 5), fontsize=7)
    step.set_ylabel("I output (mV)")
    step.set_xlabel("time (ms)")
    title = f"I output in test mode, shunt step, testmode bench, {corner_of(paths[0])}"
    return title, netlist_of(paths[0])


def plot_record(axes_list, paths):
    top, bottom = axes_list
    record = read_record(paths[0])
    top.plot(record["time_s"], record["ecg_v"] * 1e3, linewidth=0.5)
    top.set_ylabel("ECG output (mV)")
    bottom.plot(record["time_s"], record["iout_v"] * 1e3, linewidth=0.5, color="tab:red")
    bottom.set_ylabel("I output (mV)")
    bottom.set_xlabel("time (s)")
    return "Model record, ECG and I outputs", "model"


# drawing, panels, input files (None for any number), shared time or code axis
CURVES = {
    "ecg_gain": (plot_ecg_gain, 1, None, True),
    "noise":    (plot_noise,    1, 1,    True),
    "carrier":  (plot_carrier,  2, 2,    True),
    "testmode": (plot_testmode, 2, 1,    False),
    "record":   (plot_record,   2, 1,    True),
}


# ------------------------------------------------------------------------------
# Figure
# ------------------------------------------------------------------------------
def save_small(figure, out):
    """Save as a PNG of few colours, which keeps a line plot small."""
    from PIL import Image

    buffer = io.BytesIO()
    figure.savefig(buffer, format="png")
    buffer.seek(0)
    image = Image.open(buffer).convert("RGB").quantize(colors=64, method=Image.Quantize.MEDIANCUT)
    image.save(out, optimize=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("curve", choices=sorted(CURVES))
    parser.add_argument("out")
    parser.add_argument("inputs", nargs="+")
    args = parser.parse_args(argv)

    draw, panels, count, shared = CURVES[args.curve]
    if count is not None and len(args.inputs) != count:
        parser.error(f"{args.curve} takes {count} input file(s), got {len(args.inputs)}")

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    height = 2.6 + 1.6 * (panels - 1)
    figure, axes = plt.subplots(panels, 1, sharex=shared, figsize=(6.4, height), dpi=100,
                                squeeze=False)
    axes_list = list(axes[:, 0])
    try:
        title, netlist = draw(axes_list, args.inputs)
    except (OSError, ValueError) as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        return 1

    for axis in axes_list:
        axis.grid(True, which="both", linewidth=0.3)
    axes_list[0].set_title(title, fontsize=9)
    sources = ", ".join(source_of(path) for path in args.inputs)
    figure.text(0.01, 0.005, f"{SCRIPT} from {sources} ({netlist})", fontsize=5.5, color="0.35",
                ha="left", va="bottom", wrap=True)
    figure.tight_layout(rect=(0, 0.03 + 0.02 * math.ceil(len(sources) / 160), 1, 1))
    save_small(figure, args.out)
    plt.close(figure)
    print(f"{args.out}: {os.path.getsize(args.out) // 1024} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
