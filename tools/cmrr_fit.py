#!/usr/bin/env python3
# ==============================================================================
# cmrr_fit.py  DM gain and CMRR from one transient
# ==============================================================================
"""DM gain and CMRR from a differential and a common-mode sine run together.

Every waveform is fitted at once with both sines and a quadratic, because the
output offset stored at SETTLE release decays through the high-pass for
seconds and its slope leaks into a plain Fourier sum at the mains frequency.
"""

import argparse
import math
import os
import sys

import numpy as np

from sine_gain import read_figures, read_waves

NAMES = ("dm_in", "cm_in", "out")
REQUIRED = ("f_dm_hz", "f_cm_hz", "fit_from_ms")


# ------------------------------------------------------------------------------
# Inputs and fit
# ------------------------------------------------------------------------------
def fit_two_sines(time, value, frequencies):
    """Amplitude of each sine, fitted jointly with an offset, a slope and a curvature."""
    span = (time - time[0]) / (time[-1] - time[0])
    columns = [np.ones_like(time), span, span**2]
    for frequency in frequencies:
        phase = 2.0 * math.pi * frequency * time
        columns += [np.sin(phase), np.cos(phase)]
    basis = np.column_stack(columns)
    coeff, _, rank, _ = np.linalg.lstsq(basis, value, rcond=None)
    if rank < basis.shape[1]:
        raise ValueError("the sine fit is not full rank")
    residual = value - basis @ coeff
    amplitudes = [math.hypot(coeff[3 + 2 * k], coeff[4 + 2 * k]) for k in range(len(frequencies))]
    return amplitudes, float(np.sqrt(np.mean(residual**2)))


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    run_dir = os.environ.get("SIGNOFF_DIR", ".")
    parser.add_argument("waves", nargs="?", default=os.path.join(run_dir, "cmrr_waves.txt"),
                        help="wrdata file: time, DM input, CM input, DM output")
    parser.add_argument("log", nargs="?", default=os.path.join(run_dir, "run.log"),
                        help="run log holding f_dm_hz, f_cm_hz and fit_from_ms")
    args = parser.parse_args(argv)

    figures = read_figures(args.log)
    missing = [name for name in REQUIRED if name not in figures]
    if missing:
        raise SystemExit(f"cmrr_fit: {args.log} lacks {', '.join(missing)}")
    frequencies = (figures["f_dm_hz"], figures["f_cm_hz"])
    if not min(frequencies) > 0 or frequencies[0] == frequencies[1]:
        raise SystemExit("cmrr_fit: the two frequencies must be positive and differ")

    time, waves = read_waves(args.waves, NAMES)
    window = time >= figures["fit_from_ms"] * 1e-3
    if time[window].size < 100 or time[-1] - time[window][0] < 1.0 / min(frequencies) * 0.999:
        raise SystemExit("cmrr_fit: the fit window is shorter than one period of the lower sine")
    time = time[window]

    (dm_in, _), _ = fit_two_sines(time, waves["dm_in"][window], frequencies)
    (_, cm_in), _ = fit_two_sines(time, waves["cm_in"][window], frequencies)
    (dm_out, cm_out), residual = fit_two_sines(time, waves["out"][window], frequencies)
    if not (dm_in > 0 and cm_in > 0 and dm_out > 0 and cm_out > 0):
        raise SystemExit("cmrr_fit: a sine is missing from the waveforms")

    gain_dm = dm_out / dm_in
    gain_cm = cm_out / cm_in
    print(f"gain_dm_db = {20 * math.log10(gain_dm):.4f}")
    print(f"cmrr_50hz_db = {20 * math.log10(gain_dm / gain_cm):.4f}")
    print(f"fit_residual_uv = {residual * 1e6:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, ValueError) as error:
        print(f"cmrr_fit: {error}", file=sys.stderr)
        sys.exit(1)
