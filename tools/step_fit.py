#!/usr/bin/env python3
# ==============================================================================
# step_fit.py  resistance-step amplitude at the I output, by fit
# ==============================================================================
"""Step at the I output of a whole-chain run, fitted through slow drift.

The I output after the code is applied holds the demodulated baseline, a
slow settling term, the ECG feedthrough and, from t_step on, the response of
the baseband low-pass to the resistance step. The step is fitted as

    y(t) = a + b exp(-(t - t0) / tau_d) + c g(t; tau_lp)
           + sum over h of p_h sin(2 pi h f t) + q_h cos(2 pi h f t)

where g is a first-order low-pass's response to a ramp of length t_ramp
starting at t_step. The two time constants are found on a grid and every
other term by linear least squares.
"""

import argparse
import math
import os
import sys

import numpy as np
from scipy import optimize

HARMONICS = 2
TAU_DRIFT = np.geomspace(2e-3, 1.0, 16)
TAU_LOWPASS = np.geomspace(0.5e-3, 30e-3, 12)


# ------------------------------------------------------------------------------
# Inputs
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


# ------------------------------------------------------------------------------
# Model
# ------------------------------------------------------------------------------
def ramp_response(time, t_step, t_ramp, tau):
    """First-order low-pass response to a unit step ramped over t_ramp."""
    u = np.clip(time - t_step, 0.0, None)
    rising = (u - tau * (1.0 - np.exp(-u / tau))) / t_ramp
    late = np.clip(u - t_ramp, 0.0, None)
    settled = 1.0 - tau / t_ramp * (np.exp(-late / tau) - np.exp(-u / tau))
    return np.where(u < t_ramp, rising, settled)


def _solve(time, value, t_step, t_ramp, ecg_columns, tau_d, tau_lp):
    drift = np.exp(-(time - time[0]) / tau_d)
    step = ramp_response(time, t_step, t_ramp, tau_lp)
    basis = np.column_stack([np.ones_like(time), drift, step] + ecg_columns)
    coeff, _, rank, _ = np.linalg.lstsq(basis, value, rcond=None)
    if rank < basis.shape[1]:
        return math.inf, coeff
    return float(np.sqrt(np.mean((basis @ coeff - value) ** 2))), coeff


def fit_step(time, value, t_step, f_ecg, t_ramp=1e-3):
    """Least-squares step amplitude with drift, low-pass and ECG terms."""
    ecg_columns = []
    for h in range(1, HARMONICS + 1 if f_ecg > 0 else 1):
        phase = 2.0 * math.pi * h * f_ecg * time
        ecg_columns += [np.sin(phase), np.cos(phase)]

    def cost(log_taus):
        return _solve(time, value, t_step, t_ramp, ecg_columns, *np.exp(log_taus))[0]

    # coarse grid, then a simplex search from its best point
    grid = [(cost(np.log([tau_d, tau_lp])), tau_d, tau_lp)
            for tau_d in TAU_DRIFT for tau_lp in TAU_LOWPASS]
    best_rms, tau_d, tau_lp = min(grid)
    if not math.isfinite(best_rms):
        raise ValueError("no grid point gave a full-rank fit")
    search = optimize.minimize(cost, np.log([tau_d, tau_lp]), method="Nelder-Mead",
                               options={"xatol": 1e-4, "fatol": 0.0, "maxiter": 400})
    tau_d, tau_lp = np.exp(search.x)
    rms, coeff = _solve(time, value, t_step, t_ramp, ecg_columns, tau_d, tau_lp)
    if not math.isfinite(rms):
        raise ValueError("the refined fit is not full rank")
    return {
        "step": float(coeff[2]),
        "offset": float(coeff[0]),
        "drift": float(coeff[1]),
        "tau_drift": float(tau_d),
        "tau_lowpass": float(tau_lp),
        "ecg": float(math.hypot(coeff[3], coeff[4])) if f_ecg > 0 else 0.0,
        "rms": rms,
    }


def fit_sine(time, value, frequency):
    """Amplitude of one sinusoid over any window, fitted with an offset and a slope."""
    phase = 2.0 * math.pi * frequency * time
    basis = np.column_stack([np.ones_like(time), time - time[0], np.sin(phase), np.cos(phase)])
    coeff, _, rank, _ = np.linalg.lstsq(basis, value, rcond=None)
    if rank < basis.shape[1]:
        raise ValueError("the sine fit is not full rank")
    return float(math.hypot(coeff[2], coeff[3]))


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    run_dir = os.environ.get("SIGNOFF_DIR", ".")
    parser.add_argument("waves", nargs="?", default=os.path.join(run_dir, "i_waves.txt"),
                        help="wrdata file: time and the I output")
    parser.add_argument("log", nargs="?", default=os.path.join(run_dir, "run.log"),
                        help="run log holding t_step_ms, f_ecg_hz, fit_from_ms and the reference")
    parser.add_argument("--falling", action="store_true",
                        help="the I output steps down (the resistance falls)")
    parser.add_argument("--ecg", action="store_true",
                        help="the waves also hold the ECG input and output: print ecg_gain_db")
    parser.add_argument("--error-against", metavar="FIGURE",
                        help="print amplitude_error_pct against this predicted step (uV) "
                             "instead of resp_gain_db against step_in_uv")
    args = parser.parse_args(argv)

    figures = read_figures(args.log)
    reference = args.error_against or "step_in_uv"
    needed = [reference, "t_step_ms", "f_ecg_hz", "fit_from_ms"]
    missing = [name for name in needed if name not in figures]
    if missing:
        raise SystemExit(f"step_fit: {args.log} lacks {', '.join(missing)}")
    expected = figures[reference] * 1e-6
    if not expected > 0:
        raise SystemExit(f"step_fit: {reference} = {figures[reference]} is not positive")

    columns = ["i_out", "ecg_in", "ecg_out"] if args.ecg else ["i_out"]
    time, waves = read_waves(args.waves, columns)
    value = -waves["i_out"] if args.falling else waves["i_out"]
    window = time >= figures["fit_from_ms"] * 1e-3
    if np.count_nonzero(window) < 100 or figures["t_step_ms"] * 1e-3 >= time[-1]:
        raise SystemExit("step_fit: the run does not cover the fit window and the step")
    result = fit_step(time[window], value[window], figures["t_step_ms"] * 1e-3, figures["f_ecg_hz"])
    if not result["step"] > 0:
        raise SystemExit(f"step_fit: fitted step {result['step']:.4g} V has the wrong sign")

    if args.error_against:
        print(f"amplitude_error_pct = {(result['step'] / expected - 1) * 100:.4f}")
    else:
        print(f"resp_gain_db = {20 * math.log10(result['step'] / expected):.4f}")
    if args.ecg:
        ecg_in = fit_sine(time[window], waves["ecg_in"][window], figures["f_ecg_hz"])
        ecg_out = fit_sine(time[window], waves["ecg_out"][window], figures["f_ecg_hz"])
        print(f"ecg_gain_db = {20 * math.log10(ecg_out / ecg_in):.4f}")
        print(f"ecg_in_mv = {ecg_in * 1e3:.4f}")
    print(f"step_out_uv = {result['step'] * 1e6:.3f}")
    print(f"i_drift_uv = {result['drift'] * 1e6:.3f}")
    print(f"i_drift_tau_ms = {result['tau_drift'] * 1e3:.3f}")
    print(f"i_lowpass_tau_ms = {result['tau_lowpass'] * 1e3:.3f}")
    if figures["f_ecg_hz"] > 0:
        print(f"ecg_feedthrough_uv = {result['ecg'] * 1e6:.3f}")
    print(f"fit_rms_uv = {result['rms'] * 1e6:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, ValueError) as error:
        print(f"step_fit: {error}", file=sys.stderr)
        sys.exit(1)
