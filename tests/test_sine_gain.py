# ==============================================================================
# test_sine_gain.py  known-answer tests of the sine gain fit
# ==============================================================================
import math
import os
import subprocess
import sys

import numpy as np
import pytest

TOOL = os.path.join(os.path.dirname(__file__), "..", "tools", "sine_gain.py")


def write_run(folder, gains_db, log_text="f_sine_hz = 10\nfit_from_ms = 5\n", stop=55e-3):
    time = np.arange(0, stop, 20e-6)
    signal = 2e-3 * np.sin(2 * math.pi * 10 * (time - 3e-3))
    columns = [time, signal + 1e-5]
    for gain in gains_db:
        columns += [time, 0.9 + 0.02 * time + 10 ** (gain / 20) * signal]
    waves = folder / "sine_waves.txt"
    np.savetxt(waves, np.column_stack(columns))
    log = folder / "run.log"
    log.write_text(log_text)
    return waves, log


def run(waves, log, names):
    return subprocess.run([sys.executable, TOOL, str(waves), str(log), "--outputs"] + names,
                          capture_output=True, text=True)


def figures(output):
    return {line.split("=")[0].strip(): float(line.split("=")[1]) for line in output.splitlines()}


def test_half_period_gains_in_both_orders(tmp_path):
    waves, log = write_run(tmp_path, [40.0, 20.0])
    done = run(waves, log, ["gain_db", "preamp_gain_db"])
    assert done.returncode == 0, done.stderr
    values = figures(done.stdout)
    assert values["gain_db"] == pytest.approx(40.0, abs=0.01)
    assert values["preamp_gain_db"] == pytest.approx(20.0, abs=0.01)
    assert values["input_mv"] == pytest.approx(2.0, rel=1e-3)


def test_short_window_fails(tmp_path):
    waves, log = write_run(tmp_path, [40.0], stop=20e-3)
    assert run(waves, log, ["gain_db"]).returncode != 0


def test_missing_frequency_fails(tmp_path):
    waves, log = write_run(tmp_path, [40.0], log_text="fit_from_ms = 5\n")
    assert run(waves, log, ["gain_db"]).returncode != 0


def test_garbled_waves_fail(tmp_path):
    waves, log = write_run(tmp_path, [40.0])
    waves.write_text("0 1 0 2\n1e-5 x 1e-5 2\n")
    assert run(waves, log, ["gain_db"]).returncode != 0


def test_fit_sine_scales_with_amplitude():
    sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
    import sine_gain
    time = np.arange(20e-3, 58e-3, 20e-6)
    value = 0.9 + 0.1 * time + 2e-3 * np.sin(2 * math.pi * 20 * time - 1.1)
    assert sine_gain.fit_sine(time, value, 20.0) == pytest.approx(2e-3, rel=1e-4)
    assert sine_gain.fit_sine(time, 2 * value, 20.0) == pytest.approx(4e-3, rel=1e-4)


def test_average_removes_clock_ripple(tmp_path):
    time = np.arange(0, 27e-3, 20e-6)
    signal = 2e-3 * np.sin(2 * math.pi * 20 * (time - 8.01e-3))
    ripple = 3e-3 * np.sin(2 * math.pi * 500 * time) + 5e-3 * np.sign(np.sin(2 * math.pi * 9.5e3 * time + 0.3))
    output = 0.9 + 0.02 * time + 10 ** (39.7 / 20) * signal + ripple
    waves = tmp_path / "sine_waves.txt"
    np.savetxt(waves, np.column_stack([time, signal, time, output]))
    log = tmp_path / "run.log"
    log.write_text("f_sine_hz = 20\nfit_from_ms = 16\n")
    plain = run(waves, log, ["gain_db", "--min-periods", "0.2"])
    averaged = run(waves, log, ["gain_db", "--min-periods", "0.2", "--average-ms", "2"])
    assert plain.returncode == 0 and averaged.returncode == 0, plain.stderr + averaged.stderr
    assert abs(figures(plain.stdout)["gain_db"] - 39.7) > 0.05
    assert figures(averaged.stdout)["gain_db"] == pytest.approx(39.7, abs=0.01)
    assert figures(averaged.stdout)["input_mv"] == pytest.approx(2.0, rel=2e-3)


def test_average_needs_even_samples(tmp_path):
    waves, log = write_run(tmp_path, [40.0])
    data = np.loadtxt(waves)
    data[5::7, 0::2] += 3e-6
    np.savetxt(waves, data)
    done = run(waves, log, ["gain_db", "--average-ms", "2"])
    assert done.returncode != 0
