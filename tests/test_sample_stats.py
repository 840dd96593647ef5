# ==============================================================================
# test_sample_stats.py  known-answer tests of the sample statistics
# ==============================================================================
import os
import subprocess
import sys

TOOL = os.path.join(os.path.dirname(__file__), "..", "tools", "sample_stats.py")


def write_samples(folder, values):
    for number, value in enumerate(values, start=1):
        sample = folder / f"tt_sample_{number}"
        sample.mkdir()
        text = f"pm_deg = {value}\n" if value is not None else "other = 1\n"
        (sample / "run.log").write_text(text)


def run(folder, count):
    return subprocess.run([sys.executable, TOOL, str(folder), "pm_deg", "--samples", str(count)],
                          capture_output=True, text=True)


def test_least_mean_and_sigma(tmp_path):
    write_samples(tmp_path, [60.0, 62.0, 58.0])
    done = run(tmp_path, 3)
    assert done.returncode == 0, done.stdout
    fields = done.stdout.splitlines()[1].split()
    assert fields[0] == "pm_deg"
    assert [float(field) for field in fields[1:5]] == [58.0, 62.0, 60.0, 2.0]
    assert fields[5] == "tt_sample_3"


def test_missing_figure_fails(tmp_path):
    write_samples(tmp_path, [60.0, None])
    assert run(tmp_path, 2).returncode != 0


def test_wrong_count_fails(tmp_path):
    write_samples(tmp_path, [60.0, 61.0])
    assert run(tmp_path, 3).returncode != 0


def test_command_bench_logs(tmp_path):
    for number, value in enumerate([70.0, 66.0], start=1):
        sample = tmp_path / f"tt_sample_{number}"
        sample.mkdir()
        (sample / "command.log").write_text(f"pm_deg = {value}\n")
    done = run(tmp_path, 2)
    assert done.returncode == 0, done.stdout
    fields = done.stdout.splitlines()[1].split()
    assert [float(field) for field in fields[1:4]] == [66.0, 70.0, 68.0]
    assert fields[5] == "tt_sample_2"
