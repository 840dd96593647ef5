# ==============================================================================
# test_cmrr_fit.py  known-answer tests of the CMRR fit
# ==============================================================================
import math
import os
import subprocess
import sys

import numpy as np
import pytest

TOOL = os.path.join(os.path.dirname(__file__), "..", "tools", "cmrr_fit.py")
LOG = "f_dm_hz = 25\nf_cm_hz = 50\nfit_from_ms = 18\n"


def write_run(folder, gain_db=40.0, cmrr_db=80.0, drift=0.08, log_text=LOG, stop=58e-3):
    time = np.arange(0, stop, 20e-6)
    release = 8e-3
    dm = 1e-3 * np.sin(2 * math.pi * 25 * (time - release))
    cm = 0.9 + 50e-3 * np.sin(2 * math.pi * 50 * (time - release))
    gain = 10 ** (gain_db / 20)
    out = (gain * 1e-3 * np.sin(2 * math.pi * 25 * (time - release) + 0.2)
           + gain / 10 ** (cmrr_db / 20) * 50e-3 * np.sin(2 * math.pi * 50 * (time - release) - 1.1)
           - drift * np.exp(-np.maximum(time - release, 0) / 0.26))
    waves = folder / "cmrr_waves.txt"
    np.savetxt(waves, np.column_stack([time, dm, time, cm, time, out]))
    log = folder / "run.log"
    log.write_text(log_text)
    return waves, log


def run(waves, log):
    return subprocess.run([sys.executable, TOOL, str(waves), str(log)],
                          capture_output=True, text=True)


def figures(output):
    return {line.split("=")[0].strip(): float(line.split("=")[1]) for line in output.splitlines()}


def test_gain_and_cmrr_under_a_decaying_offset(tmp_path):
    done = run(*write_run(tmp_path))
    assert done.returncode == 0, done.stderr
    values = figures(done.stdout)
    assert values["gain_dm_db"] == pytest.approx(40.0, abs=0.01)
    assert values["cmrr_50hz_db"] == pytest.approx(80.0, abs=0.3)


def test_short_window_fails(tmp_path):
    assert run(*write_run(tmp_path, stop=50e-3)).returncode != 0


def test_missing_window_start_fails(tmp_path):
    assert run(*write_run(tmp_path, log_text="f_dm_hz = 25\nf_cm_hz = 50\n")).returncode != 0


def test_garbled_waves_fail(tmp_path):
    waves, log = write_run(tmp_path)
    waves.write_text("0 1 0 2 0 3\n1e-5 x 1e-5 2 1e-5 3\n")
    assert run(waves, log).returncode != 0
