# ==============================================================================
# test_area_estimate.py  block areas from device footprints
# ==============================================================================

import os
import subprocess
import sys

import pytest

TOOLS = os.path.join(os.path.dirname(__file__), "..", "tools")
sys.path.insert(0, TOOLS)
import area_estimate  # noqa: E402

CASE = os.path.join(os.path.dirname(__file__), "cases", "area_small.spice")


def test_footprints_by_kind():
    mos = area_estimate.footprint("sky130_fd_pr__nfet_01v8", {"w": 2, "l": 20, "m": 4, "mult": 4})
    assert mos == pytest.approx(4 * 2.6 * 21.0)
    cap = area_estimate.footprint("sky130_fd_pr__cap_mim_m3_1", {"w": 10, "l": 10})
    assert cap == pytest.approx(12.8 * 12.8)
    res = area_estimate.footprint("sky130_fd_pr__res_high_po", {"w": 0.35, "l": 100})
    assert res == pytest.approx(1.15 * 104.0)


def test_unknown_device_fails():
    with pytest.raises(ValueError):
        area_estimate.footprint("sky130_fd_pr__nokit_device", {"w": 1, "l": 1})


def test_drawn_ratio_scales_the_others():
    subckts = area_estimate.read_subckts([CASE])
    drawn = area_estimate.block_area("drawn", subckts)
    assert drawn == pytest.approx(12.8 * 12.8 + 4 * 2.6 * 21.0)
    result = subprocess.run([sys.executable, os.path.join(TOOLS, "area_estimate.py"), CASE,
                             "--top", "top", "--drawn", "drawn", "--drawn-area", str(2 * drawn)],
                            capture_output=True, text=True, check=True)
    total = [line for line in result.stdout.splitlines() if line.startswith("total_um2")]
    assert float(total[0].split("=")[1]) == pytest.approx(2 * drawn + 2 * 2 * 1.15 * 104.0, abs=1)


def test_missing_top_fails():
    result = subprocess.run([sys.executable, os.path.join(TOOLS, "area_estimate.py"), CASE,
                             "--top", "absent", "--drawn", "drawn", "--drawn-area", "100"],
                            capture_output=True, text=True)
    assert result.returncode != 0
