# ==============================================================================
# test_plot_datasheet.py  readers of the datasheet plot script
# ==============================================================================

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import plot_datasheet  # noqa: E402

RECORD = os.path.join(os.path.dirname(__file__), "cases", "record_small.csv")


def write_wrdata(path, scale, *vectors, log="No. of Data Rows : 21\n"):
    columns = []
    for vector in vectors:
        columns += [scale, vector]
    np.savetxt(path, np.column_stack(columns))
    (path.parent / "run.log").write_text(log)
    return path


# ------------------------------------------------------------------------------
# wrdata files
# ------------------------------------------------------------------------------
def test_wrdata_columns_come_back(tmp_path):
    frequency = np.logspace(0, 4, 21)
    path = write_wrdata(tmp_path / "noise_density.txt", frequency, 2 * frequency, 3 * frequency)
    scale, (first, second) = plot_datasheet.read_wrdata(path, 2)
    assert scale == pytest.approx(frequency)
    assert second == pytest.approx(3 * frequency)


def test_wrdata_missing_file_fails(tmp_path):
    (tmp_path / "run.log").write_text("")
    with pytest.raises(OSError):
        plot_datasheet.read_wrdata(tmp_path / "absent.txt", 1)


def test_wrdata_without_run_log_fails(tmp_path):
    path = write_wrdata(tmp_path / "ecg_ac.txt", np.arange(1.0, 11.0), np.ones(10))
    (tmp_path / "run.log").unlink()
    with pytest.raises(OSError):
        plot_datasheet.read_wrdata(path, 1)


def test_wrdata_after_transient_op_fails(tmp_path):
    log = "Warning: source stepping failed\nNote: Transient op started\n"
    path = write_wrdata(tmp_path / "ecg_ac.txt", np.arange(1.0, 11.0), np.ones(10), log=log)
    with pytest.raises(ValueError):
        plot_datasheet.read_wrdata(path, 1)


@pytest.mark.parametrize("text", [
    "",
    "1 2\n3 oops\n",
    "0 1 0 2\n1 1 1 2\n2 1 2 2\n",
    "0 1\n1 nan\n2 3\n",
    "0 1\n2 1\n1 1\n",
])
def test_wrdata_garbled_file_fails(tmp_path, text):
    path = tmp_path / "ecg_ac.txt"
    path.write_text(text)
    (tmp_path / "run.log").write_text("")
    with pytest.raises(ValueError):
        plot_datasheet.read_wrdata(path, 1)


def test_wrdata_scales_that_differ_fail(tmp_path):
    path = tmp_path / "noise_density.txt"
    np.savetxt(path, np.column_stack([[1, 2, 3], [1, 1, 1], [1, 2, 4], [2, 2, 2]]))
    (tmp_path / "run.log").write_text("")
    with pytest.raises(ValueError):
        plot_datasheet.read_wrdata(path, 2)


def test_measure_windows_come_back(tmp_path):
    (tmp_path / "run.log").write_text(
        "t_close             =  2.801001e-02\n"
        "i_open              =  5.003651e-01 from=  2.401000e-02 to=  2.801000e-02\n")
    windows = plot_datasheet.read_windows(tmp_path / "testmode_waves.txt", ("i_open",))
    assert windows["i_open"] == pytest.approx((0.5003651, 0.02401, 0.02801))


def test_missing_measure_fails(tmp_path):
    (tmp_path / "run.log").write_text("i_open = 5.0e-01 from= 2.4e-02 to= 2.8e-02\n")
    with pytest.raises(ValueError):
        plot_datasheet.read_windows(tmp_path / "testmode_waves.txt", ("i_open", "i_closed"))


def test_garbled_measure_fails(tmp_path):
    (tmp_path / "run.log").write_text("i_open = failed from= 2.4e-02 to= 2.8e-02\n")
    with pytest.raises(ValueError):
        plot_datasheet.read_windows(tmp_path / "testmode_waves.txt", ("i_open",))


# ------------------------------------------------------------------------------
# Model record
# ------------------------------------------------------------------------------
def test_record_case_reads():
    record = plot_datasheet.read_record(RECORD)
    assert len(record["time_s"]) == 12
    assert record["ecg_v"].max() == pytest.approx(0.0019)


def test_record_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        plot_datasheet.read_record(tmp_path / "record.csv")


@pytest.mark.parametrize("text", [
    "",
    "iout_v,time_s,ecg_v\n0,0,0\n1,1,1\n",
    "time_s,iout_v\n0,0\n1,1\n",
    "time_s,iout_v,ecg_v\n0,0,0\n1,1\n",
    "time_s,iout_v,ecg_v\n0,0,0\n1,x,1\n",
    "time_s,iout_v,ecg_v\n0,0,0\n0,1,1\n",
    "time_s,iout_v,ecg_v\n0,0,0\n",
])
def test_record_garbled_file_fails(tmp_path, text):
    path = tmp_path / "record.csv"
    path.write_text(text)
    with pytest.raises(ValueError):
        plot_datasheet.read_record(path)


# ------------------------------------------------------------------------------
# Whole script
# ------------------------------------------------------------------------------
def test_record_plot_is_small(tmp_path):
    out = tmp_path / "record.png"
    assert plot_datasheet.main(["record", str(out), RECORD]) == 0
    assert 0 < out.stat().st_size < 60 * 1024


def test_missing_input_gives_no_plot(tmp_path):
    out = tmp_path / "noise.png"
    assert plot_datasheet.main(["noise", str(out), str(tmp_path / "absent.txt")]) != 0
    assert not out.exists()
