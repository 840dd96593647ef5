#!/usr/bin/env python3
# ==============================================================================
# sine_gain.py  gain of a known-frequency sine between two waveforms
# ==============================================================================
"""Gain of a sine at a known frequency, fitted over any part of a period.

Each waveform is fitted with an offset, a slope and the sine's two phases, so
a window shorter than one period still gives the amplitude. A moving average
over a whole number of periods of the clock ripple may go first. It scales the
sine by the same factor at the input and the output, so the gain is unchanged.
"""

import argparse
import math
import os
import sys

import numpy as np


# ------------------------------------------------------------------------------
# Inputs and fit
# ------------------------------------------------------------------------------
def read_waves(path, names):
    """Columns of an ngspice wrdata file: time and one value per vector."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * len(names):
        raise ValueError(f"{path}: {data.shape[1]} columns, expected {2 * len(names)}")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: values that are not finite")
    time = data[:, 0]
    if time.size < 10 or np.any(np.diff(time) <= 0):
        raise ValueError(f"{path}: time is not increasing")
    return time, {name: data[:, 2 * k + 1] for k, name in enumerate(names)}


def read_figures(path):
    """Every 'name = number' line of a run log, the last one of each name."""
    figures = {}
    with open(path) as log:
        for line in log:
            parts = line.split("=")
            if len(parts) != 2:
                continue
            name = parts[0].strip()
            try:
                figures[name] = float(parts[1])
            except ValueError:
                continue
    return figures


def fit_sine(time, value, frequency):
    """Amplitude of one sinusoid over any window, fitted with an offset and a slope."""
    phase = 2.0 * math.pi * frequency * time
    basis = np.column_stack([np.ones_like(time), time - time[0], np.sin(phase), np.cos(phase)])
    coeff, _, rank, _ = np.linalg.lstsq(basis, value, rcond=None)
    if rank < basis.shape[1]:
        raise ValueError("the sine fit is not full rank")
    return float(math.hypot(coeff[2], coeff[3]))


def moving_average(time, waves, span):
    """Centred moving average over span seconds of evenly sampled waveforms."""
    step = np.diff(time)
    if np.max(np.abs(step - step[0])) > 1e-6 * step[0]:
        raise ValueError("averaging needs evenly spaced samples")
    count = int(round(span / step[0]))
    if count < 2 or abs(count * step[0] - span) > 1e-6 * span:
        raise ValueError(f"the average of {span} s is not a whole number of samples")
    kernel = np.ones(count) / count
    averaged = {name: np.convolve(value, kernel, mode="valid") for name, value in waves.items()}
    return np.convolve(time, kernel, mode="valid"), averaged, count, step[0]


def average_gain(frequency, count, step):
    """Gain of a moving average of count samples at one frequency."""
    angle = math.pi * frequency * step
    return math.sin(count * angle) / (count * math.sin(angle))


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    run_dir = os.environ.get("SIGNOFF_DIR", ".")
    parser.add_argument("waves", nargs="?", default=os.path.join(run_dir, "sine_waves.txt"),
                        help="wrdata file: time, the input and one or more outputs")
    parser.add_argument("log", nargs="?", default=os.path.join(run_dir, "run.log"),
                        help="run log holding f_sine_hz and fit_from_ms")
    parser.add_argument("--outputs", nargs="+", required=True,
                        help="printed gain name for each output column, in order")
    parser.add_argument("--average-ms", type=float, default=0.0,
                        help="moving average over this span before the fit")
    parser.add_argument("--min-periods", type=float, default=0.4,
                        help="shortest fit window, in periods of the sine")
    args = parser.parse_args(argv)

    figures = read_figures(args.log)
    missing = [name for name in ("f_sine_hz", "fit_from_ms") if name not in figures]
    if missing:
        raise SystemExit(f"sine_gain: {args.log} lacks {', '.join(missing)}")
    if not figures["f_sine_hz"] > 0:
        raise SystemExit("sine_gain: f_sine_hz is not positive")

    time, waves = read_waves(args.waves, ["input"] + args.outputs)
    window = time >= figures["fit_from_ms"] * 1e-3
    if time[window].size < 100 or time[-1] - time[window][0] < args.min_periods / figures["f_sine_hz"]:
        raise SystemExit(f"sine_gain: the fit window is shorter than {args.min_periods} of a period")
    time = time[window]
    waves = {name: value[window] for name, value in waves.items()}
    scale = 1.0
    if args.average_ms > 0:
        time, waves, count, step = moving_average(time, waves, args.average_ms * 1e-3)
        if time.size < 100:
            raise SystemExit("sine_gain: too few samples are left after the average")
        scale = average_gain(figures["f_sine_hz"], count, step)
    amplitude_in = fit_sine(time, waves["input"], figures["f_sine_hz"]) / scale
    if not amplitude_in > 0:
        raise SystemExit("sine_gain: no input sine")
    print(f"input_mv = {amplitude_in * 1e3:.4f}")
    for name in args.outputs:
        amplitude = fit_sine(time, waves[name], figures["f_sine_hz"]) / scale
        print(f"{name} = {20 * math.log10(amplitude / amplitude_in):.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, ValueError) as error:
        print(f"sine_gain: {error}", file=sys.stderr)
        sys.exit(1)
