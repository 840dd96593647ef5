# ==============================================================================
# test_crossings_table.py  crossing-corner table from run logs
# ==============================================================================

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import crossings_table  # noqa: E402

CORNERS = ["cold", "hot"]
LIMITS = {"stage1_gain.gain_db": {"name": "stage1_gain", "min": 19.5, "max": 20.5, "stretch": False}}


def write_run(runs, bench, corner, log, status=0, cpu="12.5 0.5", log_name="run.log"):
    folder = runs / f"{bench}.{corner}" / "spec" / bench / corner
    folder.mkdir(parents=True)
    (folder / log_name).write_text(log)
    (runs / f"{bench}.{corner}.txt").write_text(f"{bench} {corner}: ...\nexit_status = {status}\n")
    (runs / f"{bench}.{corner}.time").write_text(f"cpu_s = {cpu}\n")


def row_of(rows, bench, figure):
    return next(row for row in rows if row[1] == bench and row[2] == figure)


def test_values_land_in_their_corners(tmp_path):
    write_run(tmp_path, "stage1_gain", "cold", "gain_db = 19.9627\nbandwidth_khz = 83.68\n")
    write_run(tmp_path, "stage1_gain", "hot", "gain_db = 19.81\nbandwidth_khz = 91.2\n")
    rows, _ = crossings_table.collect(str(tmp_path), CORNERS, LIMITS)
    assert row_of(rows, "stage1_gain", "gain_db")[4:] == ["19.96", "19.81", "19.5 to 20.5", "pass"]
    assert row_of(rows, "stage1_gain", "bandwidth_khz")[4:6] == ["83.68", "91.2"]
    assert crossings_table.read_cpu(str(tmp_path), "stage1_gain", "cold") == 13.0


def test_command_bench_log(tmp_path):
    write_run(tmp_path, "loops", "cold", "signal_pm_deg = 70.56\n", log_name="command.log")
    write_run(tmp_path, "loops", "hot", "other = 1\n", log_name="command.log")
    rows, problems = crossings_table.collect(str(tmp_path), CORNERS, {})
    assert row_of(rows, "loops", "signal_pm_deg")[4:6] == ["70.56", "no value"]
    assert "loops hot: no signal_pm_deg (exit 0)" in problems


def test_miss_is_named_in_either_order(tmp_path):
    for first, second in ((19.2, 20.0), (20.0, 20.7)):
        runs = tmp_path / f"{first}_{second}"
        write_run(runs, "stage1_gain", "cold", f"gain_db = {first}\n")
        write_run(runs, "stage1_gain", "hot", f"gain_db = {second}\n")
        rows, problems = crossings_table.collect(str(runs), CORNERS, LIMITS)
        missed = "cold" if first == 19.2 else "hot"
        assert row_of(rows, "stage1_gain", "gain_db")[-1] == f"miss {missed}"
        assert f"stage1_gain.gain_db: miss {missed}" in problems


def test_stopped_and_missing_runs_fail(tmp_path):
    write_run(tmp_path, "stage1_gain", "cold", "Error: measure bandwidth_hz failed\ngain_db = nan\n",
              status=1)
    rows, problems = crossings_table.collect(str(tmp_path), CORNERS, LIMITS)
    assert row_of(rows, "stage1_gain", "gain_db")[4:6] == ["no value", "not run"]
    assert row_of(rows, "stage1_gain", "gain_db")[-1] == "miss all"
    assert "stage1_gain cold: no gain_db (exit 1)" in problems
    assert "stage1_gain hot: not run" in problems


def test_mismatch_samples_and_row_values(tmp_path):
    limits = {"carrier.imbalance_na": {"name": "carrier_imbalance", "min": -50.0, "max": 50.0,
                                       "stretch": False}}
    for corner, ends in (("cold", (-30.6, 32.4)), ("hot", (-52.1, 20.0))):
        for sample, current in ((1, 1.47), (2, 1.55)):
            folder = tmp_path / f"carrier.{corner}" / "spec" / "carrier" / f"{corner}_sample_{sample}"
            folder.mkdir(parents=True)
            (folder / "run.log").write_text(f"imbalance_na = 3.0\ncarrier_ua = {current}\n")
        (tmp_path / f"carrier.{corner}" / "spec" / "values.csv").write_text(
            "row,where,value,unit,netlist\n"
            + "".join(f'carrier_imbalance,"{corner}, 3sigma of 30 samples",{end},nA,schematic\n'
                      for end in ends))
        (tmp_path / f"carrier.{corner}.txt").write_text("exit_status = 0\n")
    rows, problems = crossings_table.collect(str(tmp_path), CORNERS, limits)
    assert row_of(rows, "carrier", "imbalance_na")[4:] == ["-30.6 to 32.4", "-52.1 to 20", "-50 to 50", "miss hot"]
    assert row_of(rows, "carrier", "carrier_ua")[4:6] == ["1.47 to 1.55", "1.47 to 1.55"]
    assert "carrier.imbalance_na: miss hot" in problems
