#!/usr/bin/env python3
# ==============================================================================
# model.py  model of errors and noise, fitted per corner
# ==============================================================================
import argparse
import json
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy import signal

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import conversion, ecg, fit, noise  # noqa: E402
from model.fit import FitError  # noqa: E402

CARRIER_HZ = 9.5e3
FULL_CODE  = 15
BODY_OHM   = 4.5e3            # electrodes and body, baseline
BAND       = (0.05, 2.0)      # respiration band, Hz
BREATH_HZ  = 0.25
RECORD_S   = 60.0
SAMPLE_HZ  = 500.0
SEED       = 1

# ------------------------------------------------------------------------------
# Block runs
# ------------------------------------------------------------------------------


def run_deck(name, params=None, replace=None):
    """Run benches/model/NAME.sp in the run folder and return its log text."""
    folder = Path(os.environ["SIGNOFF_DIR"])
    text = (ROOT / "benches" / "model" / f"{name}.sp").read_text()
    for old, new in (replace or {}).items():
        if old not in text:
            raise FitError(f"{name}.sp has no line '{old}'")
        text = text.replace(old, new)
    text = os.path.expandvars(text.replace("$ROOT", str(ROOT)))
    # later .param lines win, so the model's own values go last
    lines = [f".param {key} = {value}" for key, value in (params or {}).items()]
    text = text.replace("\n.control", "\n" + "\n".join(lines) + "\n.control", 1) if lines else text
    deck = folder / f"model_{name}.sp"
    log = folder / f"model_{name}.log"
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise FitError(f"ngspice exited with {done.returncode} on {deck.name}")
    return log.read_text()


def table(name, columns):
    return fit.read_table(Path(os.environ["SIGNOFF_DIR"]) / name, columns)


# ------------------------------------------------------------------------------
# Fit
# ------------------------------------------------------------------------------


def fit_stages(noise_runs):
    replace = {} if noise_runs else {".param noise_runs = 1": ".param noise_runs = 0"}
    log = run_deck("stages", replace=replace)
    names = ["temp_k", "cin1_pf", "cin2_pf", "ac_points"] + ["req_gohm"] * noise_runs
    values = fit.read_values(log, names, "stages")
    frequency, columns = table("model_ac.txt", 10)
    h1, h2, hecg, hbb, hel = fit.complex_columns(columns).T
    gain1, pole1 = fit.stage(frequency, h1, 1e3)
    gain2, pole2 = fit.stage(frequency, h2, 1e3)
    ecg_gain = fit.magnitude_at(frequency, hecg, 10)
    ecg_pole = fit.corner(frequency, hecg, 10)
    bb_gain = fit.magnitude_at(frequency, hbb, 1)
    bb_pole = fit.corner(frequency, hbb, 1)
    electrode = fit.magnitude_at(frequency, hel, CARRIER_HZ)
    parameters = dict(values, gain1=gain1, pole1_hz=pole1, gain2=gain2, pole2_hz=pole2,
                      ecg_gain=ecg_gain, ecg_pole_hz=ecg_pole, bb_gain=bb_gain, bb_pole_hz=bb_pole,
                      electrode_ratio=electrode)
    if noise_runs:
        f_low, low = table("model_noise_low.txt", 1)
        f_high, high = table("model_noise_high.txt", 1)
        parameters["preamp_low"] = noise.fit_density(f_low, low[:, 0], 0.01, 100)
        # input noise at the carrier harmonics, referred to RA - LA
        parameters["preamp_high"] = noise.fit_density(f_high, high[:, 0] / electrode, 1e3, 0.5 * pole2)
    return parameters


def fit_carrier():
    log = run_deck("carrier")
    names = [f"carrier_na_{code}" for code in range(16)] + ["body_v"]
    values = fit.read_values(log, names, "carrier")
    frequency, carrier = table("model_carrier_noise.txt", 1)
    f_bb, bb_out = table("model_baseband_noise.txt", 1)
    f_gain, gain_columns = table("model_baseband_gain.txt", 2)
    bb_gain = np.abs(fit.complex_columns(gain_columns)[:, 0])
    if not np.allclose(f_gain, f_bb, rtol=1e-6):
        raise FitError("baseband noise and gain sweeps differ in frequency")
    values["carrier_rel"] = noise.fit_density(frequency, carrier[:, 0] / abs(values["body_v"]), 0.01, 100)
    values["baseband"] = noise.fit_density(f_bb, bb_out[:, 0] / bb_gain, 0.01, 100)
    return values


def fit_demod(car_amp, ecg_amp):
    log = run_deck("demod", params={"car_amp": f"{car_amp:.6g}", "ecg_amp": f"{ecg_amp:.6g}"})
    return fit.read_values(log, ["out_base_v", "ecg_leak", "ecg_leak_square"], "demod")


def run_chain():
    log = run_deck("chain")
    return fit.read_values(log, ["carrier_ua", "conversion_gain_db", "iout_baseline_v", "chain_resp_gain_db"], "chain")


# ------------------------------------------------------------------------------
# Model
# ------------------------------------------------------------------------------


def first_order(sample_hz, pole_hz, high_pass=False):
    """Bilinear first-order section, prewarped at its pole."""
    warped = 2 * sample_hz * math.tan(math.pi * pole_hz / sample_hz)
    if high_pass:
        return signal.bilinear([1, 0], [1, warped], sample_hz)
    return signal.bilinear([warped], [1, warped], sample_hz)


def breathing_fit(time, trace):
    """Amplitude (peak) of the breathing sine, and what the sine leaves."""
    basis = np.column_stack([np.sin(2 * np.pi * BREATH_HZ * time), np.cos(2 * np.pi * BREATH_HZ * time), np.ones_like(time)])
    coefficients, *_ = np.linalg.lstsq(basis, trace, rcond=None)
    return math.hypot(*coefficients[:2]), trace - basis @ coefficients


def model(p):
    """Respiration gain, crosstalk, noise budget and the 60 s record."""
    figures = {}
    poles = (p["pole1_hz"], p["pole2_hz"])
    preamp = p["gain1"] * p["gain2"]
    factor = conversion.square_conversion(CARRIER_HZ, poles)
    resp_gain = preamp * factor * p["bb_gain"]
    i_full = p[f"carrier_na_{FULL_CODE}"] * 1e-9
    body = BODY_OHM

    # high-pass of each stage: Cf = Cin / gain, corner 1 / (2 pi Req Cf)
    req = p["req_gohm"] * 1e9
    hp1 = p["gain1"] / (2 * np.pi * req * p["cin1_pf"] * 1e-12)
    hp2 = p["gain2"] / (2 * np.pi * req * p["cin2_pf"] * 1e-12)

    # ------------------------------------------------------------------------
    # Carrier residue at the ECG output
    # ------------------------------------------------------------------------
    # Crosstalk is the rms of the full-code carrier that the ECG low-pass
    # leaves, over the rms of a 1 mV peak 10 Hz sine ECG at the ECG output.
    stage2_carrier = i_full * body * preamp
    frequency, harmonics = conversion.square_harmonics(stage2_carrier, CARRIER_HZ, poles)
    ecg_filter = p["ecg_gain"] / (1 + 1j * frequency / p["ecg_pole_hz"])
    residue_rms = math.sqrt(np.sum(np.abs(harmonics * ecg_filter) ** 2) / 2)
    ecg_rms = 1e-3 * preamp * p["ecg_gain"] / math.sqrt(2)
    crosstalk_db = 20 * math.log10(residue_rms / ecg_rms)

    # ------------------------------------------------------------------------
    # Noise referred to RA - LA in the respiration band
    # ------------------------------------------------------------------------
    # Amplitude noise of the carrier reads as a resistance change of the body.
    # Preamplifier noise reaches baseband from the odd carrier harmonics, and
    # the baseband noise is referred back through the preamplifier and the
    # square conversion.
    carrier_density = p["carrier_rel"].scaled(i_full * body)
    folded = conversion.demodulated_noise_weight(CARRIER_HZ, poles, p["preamp_high"]) / factor**2
    preamp_density = noise.Density(folded)
    baseband_density = p["baseband"].scaled(1 / (preamp * factor))
    ohm_per_volt = 1 / i_full
    terms = {
        "carrier_source": carrier_density.band_rms(*BAND) * ohm_per_volt,
        "preamplifier":   preamp_density.band_rms(*BAND) * ohm_per_volt,
        "baseband_lpf":   baseband_density.band_rms(*BAND) * ohm_per_volt,
    }

    # ------------------------------------------------------------------------
    # 60 s record
    # ------------------------------------------------------------------------
    samples = int(RECORD_S * SAMPLE_HZ)
    time = np.arange(samples) / SAMPLE_HZ
    ecg_filters = [first_order(SAMPLE_HZ, hp1, True), first_order(SAMPLE_HZ, hp2, True)]
    bb_filter = first_order(SAMPLE_HZ, p["bb_pole_hz"])
    lp_ecg = first_order(SAMPLE_HZ, p["ecg_pole_hz"])
    draws = {name: noise.record(density, SAMPLE_HZ, samples, SEED + n)
             for n, (name, density) in enumerate((("carrier", carrier_density), ("preamp", preamp_density),
                                                   ("baseband", baseband_density), ("ecg_band", p["preamp_low"])))}

    def play(change_ohm, ecg_peak_v):
        breathing = change_ohm / 2 * np.sin(2 * np.pi * BREATH_HZ * time)
        heart = ecg.waveform(time, ecg_peak_v, SEED)
        at_stage2 = heart + draws["ecg_band"]
        for section in ecg_filters:
            at_stage2 = signal.lfilter(*section, at_stage2)
        at_stage2 = preamp * at_stage2
        ecg_out = p["ecg_gain"] * signal.lfilter(*lp_ecg, at_stage2)
        leak = (p["ecg_leak"] * at_stage2 + p["ecg_leak_square"] * at_stage2**2) / (preamp * factor * p["bb_gain"])
        at_input = (i_full * (body + breathing) + draws["carrier"] + draws["preamp"] + draws["baseband"] + leak)
        iout = signal.lfilter(*bb_filter, resp_gain * at_input)
        return breathing, iout, ecg_out, resp_gain * signal.lfilter(*bb_filter, leak)

    breathing, iout, ecg_out, _ = play(0.1, 0.5e-3)
    _, iout_big, ecg_big, leak_big = play(1.0, 4e-3)

    # Resolution is the breathing change whose I-output size equals the rms
    # of everything else in 0.05 to 2 Hz (SNR 1), with the 4 mV ECG present.
    # The volts per ohm come from the 1 ohm record's fitted 0.25 Hz sine.
    # The first 5 s hold the filters' start and are dropped. Each trace is
    # detrended before the FFT band limit, so that its ends meet and no edge
    # rings into the band.
    settle = time > 5.0
    in_band = lambda trace: noise.band_limit(signal.detrend(trace[settle]), SAMPLE_HZ, *BAND)
    amplitude, rest = breathing_fit(time[settle], in_band(iout_big))
    volts_per_ohm = 2 * amplitude / 1.0
    resolution = np.sqrt(np.mean(rest**2)) / volts_per_ohm
    ecg_term = np.std(in_band(leak_big)) / volts_per_ohm
    terms["ecg_4mv"] = ecg_term

    header = "time_s,resistance_change_ohm,iout_v,ecg_v,iout_1ohm_4mv_v,ecg_4mv_v"
    columns = np.column_stack([time, breathing, iout, ecg_out, iout_big, ecg_big])
    np.savetxt(Path(os.environ["SIGNOFF_DIR"]) / "record.csv", columns, delimiter=",", header=header,
               comments="", fmt="%.9g")

    total = math.sqrt(sum(value**2 for value in terms.values()))
    largest = max(terms, key=terms.get)
    figures.update({
        "resp_gain_model_db":   20 * math.log10(resp_gain),
        "conversion_factor":    factor,
        "conversion_db":        20 * math.log10(factor),
        "carrier_full_ua":      i_full * 1e6,
        "highpass1_hz":         hp1,
        "highpass2_hz":         hp2,
        "crosstalk_db":         crosstalk_db,
        "ecg_to_resp_uv":       abs(p["ecg_leak"] * preamp * 2e-3 + p["ecg_leak_square"] * (preamp * 2e-3) ** 2) * 1e6,
        "resolution_ohm":       resolution,
        "budget_total_ohm":     total,
        "carrier_noise_ppm":    p["carrier_rel"].band_rms(*BAND) * 1e6,
        "preamp_noise_nv_rthz": math.sqrt(folded) * 1e9,
        "baseband_noise_uv":    p["baseband"].band_rms(*BAND) * 1e6,
        "largest_share_pct":    100 * terms[largest] ** 2 / total**2,
    })
    figures.update({f"term_{name}_ohm": value for name, value in terms.items()})
    return figures, largest


# ------------------------------------------------------------------------------
# Long records: codes, ECG amplitude and body phase
# ------------------------------------------------------------------------------


def stage2_curve():
    """Stage 2's differential transfer on the falling ramp of the swing run."""
    run_deck("swing")
    time, columns = table("model_swing.txt", 3)
    falling = (time > 2.2e-3) & (time < 6.2e-3)
    vin, outp, outn = columns[falling].T
    order = np.argsort(vin)
    return vin[order], (outp - outn)[order], outp[order]


def sweeps(p):
    """Respiration gain against code, ECG amplitude and body phase."""
    vin, vout, _ = stage2_curve()

    # The curve is averaged in 2 mV bins of input before its slope is taken,
    # because the transient's time steps leave a ripple of a few tenths of a
    # percent in the raw slope.
    edges = np.arange(vin[0], vin[-1], 2e-3)
    index = np.digitize(vin, edges)
    centres = np.array([vin[index == n].mean() for n in np.unique(index)])
    levels = np.array([vout[index == n].mean() for n in np.unique(index)])
    slope = np.gradient(levels, centres)
    small = np.interp(0.0, centres, slope)
    slope_at = lambda x: np.interp(x, centres, slope, left=0.0, right=0.0) / small

    # A square carrier of a at stage 2's input, shifted by an ECG of e, is
    # demodulated as (f(e + a) - f(e - a)) / 2, so its small-signal gain
    # moves by (f'(e + a) + f'(e - a)) / 2 f'(0).
    rows = []
    for code in range(1, 16):
        carrier = p[f"carrier_na_{code}"] * 1e-9 * BODY_OHM * p["gain1"]
        for ecg_mv in (0.5, 1.0, 2.0, 4.0):
            shift = ecg_mv * 1e-3 * p["gain1"]
            change = (slope_at(shift + carrier) + slope_at(shift - carrier)) / 2
            change_db = 20 * math.log10(change) if change > 0 else -100.0
            rows.append((code, ecg_mv, p[f"carrier_na_{code}"], change_db))
    linear = np.abs(levels[slope >= 0.9 * small])
    # The body's phase is taken as a delay of the whole square at RA and LA,
    # so harmonic k turns by k times the fundamental's phase.
    poles = (p["pole1_hz"], p["pole2_hz"])
    base = conversion.square_conversion(CARRIER_HZ, poles)
    phases = []
    for degrees in range(0, 91, 10):
        delay = math.radians(degrees)
        phases.append((degrees, conversion.square_conversion(CARRIER_HZ, poles, delay=delay) / base,
                       conversion.square_conversion(CARRIER_HZ, poles, delay=delay - math.pi / 2) / base))
    folder = Path(os.environ["SIGNOFF_DIR"])
    np.savetxt(folder / "sweep_codes.csv", np.array(rows), delimiter=",", fmt="%.6g",
               header="code,ecg_mv,carrier_na,resp_gain_change_db", comments="")
    np.savetxt(folder / "sweep_phase.csv", np.array(phases), delimiter=",", fmt="%.6g",
               header="body_phase_deg,i_relative,q_relative", comments="")
    return rows, phases, linear.max() if len(linear) else 0.0


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------


def show(name, value):
    if not math.isfinite(value):
        raise FitError(f"{name} is {value}")
    print(f"{name} = {value:.6g}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--fit-only", action="store_true", help="stage .ac runs and the fitted gain only")
    parser.add_argument("--sweeps", action="store_true", help="codes, ECG amplitude and body phase")
    arguments = parser.parse_args()
    for variable in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.environ.get(variable):
            raise FitError(f"${variable} is not set")

    if arguments.sweeps:
        p = fit_stages(noise_runs=False)
        p.update(fit_carrier())
        rows, phases, linear_v = sweeps(p)
        show("stage2_linear_swing_v", linear_v)
        for code, ecg_mv, carrier_na, change_db in rows:
            print(f"code{code:.0f}_ecg{ecg_mv * 1e3:.0f}uv_gain_change_db = {change_db:.4g}")
        for degrees, i_relative, q_relative in phases:
            print(f"phase{degrees}_i_relative = {i_relative:.5g}")
            print(f"phase{degrees}_q_relative = {q_relative:.5g}")
        return

    p = fit_stages(noise_runs=not arguments.fit_only)
    show("preamp_gain_db", 20 * math.log10(p["gain1"] * p["gain2"]))
    show("stage1_gain_db", 20 * math.log10(p["gain1"]))
    show("stage2_gain_db", 20 * math.log10(p["gain2"]))
    show("stage1_bw_khz", p["pole1_hz"] / 1e3)
    show("stage2_bw_khz", p["pole2_hz"] / 1e3)
    if arguments.fit_only:
        return

    p.update(fit_carrier())
    preamp = p["gain1"] * p["gain2"]
    side = p[f"carrier_na_{FULL_CODE}"] * 1e-9 * BODY_OHM * preamp / 2
    p.update(fit_demod(side, preamp * 2e-3 / 2))
    chain = run_chain()
    figures, largest = model(p)

    show("ecg_lpf_corner_hz", p["ecg_pole_hz"])
    show("baseband_corner_hz", p["bb_pole_hz"])
    show("baseband_gain", p["bb_gain"])
    show("req_gohm", p["req_gohm"])
    show("ecg_leak", p["ecg_leak"])
    show("ecg_leak_square_per_v", p["ecg_leak_square"])
    for code in range(1, 16):
        show(f"carrier_code{code}_na", p[f"carrier_na_{code}"])
    show("carrier_flicker_corner_hz", p["carrier_rel"].corner_hz())
    show("baseband_flicker_corner_hz", p["baseband"].corner_hz())
    show("preamp_white_nv_rthz", math.sqrt(p["preamp_high"].white) * 1e9)
    show("preamp_ecg_band_uv", p["preamp_low"].band_rms(0.5, 150) * 1e6)
    for name, value in figures.items():
        show(name, value)
    show("chain_resp_gain_db", chain["chain_resp_gain_db"])
    show("chain_conversion_db", chain["conversion_gain_db"])
    show("resp_gain_error_db", figures["resp_gain_model_db"] - chain["chain_resp_gain_db"])
    print(f"largest noise term: {largest}")

    parameters = {key: (value.__dict__ if isinstance(value, noise.Density) else value) for key, value in p.items()}
    (Path(os.environ["SIGNOFF_DIR"]) / "model_fit.json").write_text(json.dumps(parameters, indent=1) + "\n")


if __name__ == "__main__":
    try:
        main()
    except (FitError, ValueError, OSError) as error:
        print(f"model failed: {error}", file=sys.stderr)
        sys.exit(1)
