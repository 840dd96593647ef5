# ==============================================================================
# test_step_fit.py  known-answer tests of the I-output step fit
# ==============================================================================
import math
import os
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import step_fit  # noqa: E402

TOOL = os.path.join(os.path.dirname(__file__), "..", "tools", "step_fit.py")


def synthetic(step, drift=40e-6, tau_drift=30e-3, tau_lp=5.3e-3, ecg=15e-6):
    """I output from 25 to 75 ms with a step at 45 ms, on a 20 us grid."""
    time = np.arange(25e-3, 75e-3, 20e-6)
    value = (0.44 + drift * np.exp(-(time - time[0]) / tau_drift)
             + step * step_fit.ramp_response(time, 45e-3, 1e-3, tau_lp)
             + ecg * np.sin(2 * math.pi * 20 * time + 0.3))
    return time, value


# ------------------------------------------------------------------------------
# Model and fit
# ------------------------------------------------------------------------------
def test_ramp_response_limits():
    time = np.array([0.0, 1e-3, 10e-3, 1.0])
    response = step_fit.ramp_response(time, 1e-3, 1e-3, 5e-3)
    assert response[0] == 0.0 and response[1] == 0.0
    assert 0.5 < response[2] < 1.0
    assert response[3] == pytest.approx(1.0, abs=1e-9)


@pytest.mark.parametrize("step", [98e-6, -98e-6, 196e-6])
def test_step_through_drift_and_ecg(step):
    time, value = synthetic(step)
    result = step_fit.fit_step(time, value, 45e-3, 20.0)
    assert result["step"] == pytest.approx(step, rel=0.01)
    assert result["ecg"] == pytest.approx(15e-6, rel=0.05)


def test_drift_alone_is_no_step():
    time, value = synthetic(0.0)
    result = step_fit.fit_step(time, value, 45e-3, 20.0)
    assert abs(result["step"]) < 1e-6


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------
def write_run(folder, step, log_lines=None):
    time, value = synthetic(step)
    waves = folder / "i_waves.txt"
    np.savetxt(waves, np.column_stack([time, value]))
    log = folder / "run.log"
    lines = log_lines if log_lines is not None else [
        "step_in_uv = 6.914", "t_step_ms = 45", "f_ecg_hz = 20", "fit_from_ms = 25"]
    log.write_text("\n".join(lines) + "\n")
    return waves, log


def run_tool(waves, log):
    return subprocess.run([sys.executable, TOOL, str(waves), str(log)],
                          capture_output=True, text=True)


def test_command_prints_gain(tmp_path):
    waves, log = write_run(tmp_path, 6.914e-6 * 10 ** (36.0 / 20))
    done = run_tool(waves, log)
    assert done.returncode == 0, done.stderr
    gains = [line for line in done.stdout.splitlines() if line.startswith("resp_gain_db =")]
    assert float(gains[0].split("=")[1]) == pytest.approx(36.0, abs=0.05)


def test_command_fails_on_negative_step(tmp_path):
    waves, log = write_run(tmp_path, -100e-6)
    assert run_tool(waves, log).returncode != 0


def test_command_fails_on_missing_waves(tmp_path):
    _, log = write_run(tmp_path, 100e-6)
    assert run_tool(tmp_path / "absent.txt", log).returncode != 0


def test_command_fails_on_garbled_waves(tmp_path):
    waves, log = write_run(tmp_path, 100e-6)
    waves.write_text("0.025 0.44\n0.02502 not-a-number\n")
    assert run_tool(waves, log).returncode != 0


def test_command_fails_on_missing_figure(tmp_path):
    waves, log = write_run(tmp_path, 100e-6, ["t_step_ms = 45", "f_ecg_hz = 20", "fit_from_ms = 25"])
    assert run_tool(waves, log).returncode != 0


def test_command_falling_step_error(tmp_path):
    waves, log = write_run(tmp_path, -4.27e-6 * 1.1, [
        "predicted_uv = 4.27", "t_step_ms = 45", "f_ecg_hz = 20", "fit_from_ms = 25"])
    done = subprocess.run([sys.executable, TOOL, str(waves), str(log), "--falling",
                           "--error-against", "predicted_uv"], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    errors = [line for line in done.stdout.splitlines() if line.startswith("amplitude_error_pct =")]
    assert float(errors[0].split("=")[1]) == pytest.approx(10.0, abs=0.5)
    rising = subprocess.run([sys.executable, TOOL, str(waves), str(log),
                             "--error-against", "predicted_uv"], capture_output=True, text=True)
    assert rising.returncode != 0


def test_sine_over_part_of_a_period():
    time = np.arange(20e-3, 58e-3, 20e-6)
    value = 0.9 + 0.1 * time + 2e-3 * np.sin(2 * math.pi * 20 * time - 1.1)
    assert step_fit.fit_sine(time, value, 20.0) == pytest.approx(2e-3, rel=1e-4)
    assert step_fit.fit_sine(time, 2 * value, 20.0) == pytest.approx(4e-3, rel=1e-4)


def test_command_ecg_gain(tmp_path):
    time, value = synthetic(100e-6)
    ecg_in = 2e-3 * np.sin(2 * math.pi * 20 * time) + 1e-4 * np.sin(2 * math.pi * 300 * time) + 5e-5
    ecg_out = 0.2 * np.sin(2 * math.pi * 20 * time - 0.2)
    waves = tmp_path / "i_waves.txt"
    np.savetxt(waves, np.column_stack([time, value, time, ecg_in, time, ecg_out]))
    log = tmp_path / "run.log"
    log.write_text("step_in_uv = 1\nt_step_ms = 45\nf_ecg_hz = 20\nfit_from_ms = 25\n")
    done = subprocess.run([sys.executable, TOOL, str(waves), str(log), "--ecg"],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    gains = [line for line in done.stdout.splitlines() if line.startswith("ecg_gain_db =")]
    assert float(gains[0].split("=")[1]) == pytest.approx(40.0, abs=0.06)
