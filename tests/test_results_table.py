# ==============================================================================
# test_results_table.py  README results table from sign-off values
# ==============================================================================

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import results_table  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
LIMITS = os.path.join(CASES, "limits_small.toml")


def test_known_values_land_in_their_corners():
    rows = results_table.read_rows(LIMITS)
    values = results_table.read_values(os.path.join(CASES, "values_small.csv"))
    table = results_table.render(rows, values)
    gain = next(line for line in table.splitlines() if line.startswith("| ecg_gain "))
    cells = [cell.strip() for cell in gain.split("|")[1:-1]]
    assert cells[2] == "39 to 41"
    assert cells[4:7] == ["39.71", "39.69", "40.2"]
    assert cells[7] == "schematic"
    spread = next(line for line in table.splitlines() if line.startswith("| carrier_imbalance "))
    assert "-29.85 to -4.734 (3sigma of 30 samples)" in spread
    assert "| not run | not run |" in spread


def test_missing_column_fails(tmp_path):
    garbled = tmp_path / "values.csv"
    garbled.write_text("row,value\necg_gain,39.7\n")
    with pytest.raises(ValueError):
        results_table.read_values(str(garbled))


def test_garbled_number_fails(tmp_path):
    garbled = tmp_path / "values.csv"
    garbled.write_text("row,where,value,unit,netlist\necg_gain,tt,forty,dB,schematic\n")
    with pytest.raises(ValueError):
        results_table.read_values(str(garbled))


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        results_table.read_values(str(tmp_path / "absent.csv"))


def test_logs_fill_a_row_with_a_stopped_corner(tmp_path):
    rows = results_table.read_rows(LIMITS)
    rows["ecg_gain"]["figure"] = "chain.resp_gain_db"
    for corner, text in (("tt", "resp_gain_db = 39.04\n"), ("slow", "Timestep too small\n"),
                         ("fast", "resp_gain_db = 38.18\n")):
        folder = tmp_path / "chain" / corner
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(text)
    values = results_table.read_logs(str(tmp_path), rows, {})
    table = results_table.render(rows, values)
    line = next(line for line in table.splitlines() if line.startswith("| ecg_gain "))
    assert "| 39.04 | no value | 38.18 |" in line


def test_datasheet_table_gives_least_and_greatest(tmp_path):
    rows = results_table.read_rows(LIMITS)
    values = results_table.read_values(os.path.join(CASES, "values_small.csv"))
    table = results_table.render_rst(rows, values)
    lines = table.splitlines()
    start = lines.index("   * - ecg_gain")
    entries = [line.split("- ", 1)[1] for line in lines[start + 1:start + 9]]
    assert entries[:3] == ["39 to 41", "dB", "39.69"]
    assert entries[3:5] == ["39.71", "40.2"]
    assert entries[5:7] == ["39.69", "40.2"]
    sheet = tmp_path / "sheet.rst"
    sheet.write_text(f"Head\n\n{results_table.RST_BEGIN}\n\nold\n\n{results_table.RST_END}\n\nTail\n")
    results_table.splice(str(sheet), table, results_table.RST_BEGIN, results_table.RST_END)
    text = sheet.read_text()
    assert "old" not in text and "   * - ecg_gain" in text and text.endswith("Tail\n")


def test_datasheet_without_markers_fails(tmp_path):
    sheet = tmp_path / "sheet.rst"
    sheet.write_text("no markers here\n")
    with pytest.raises(ValueError):
        results_table.splice(str(sheet), "table", results_table.RST_BEGIN, results_table.RST_END)
