# ==============================================================================
# test_gmid.py  gm/ID table extraction on known device curves
# ==============================================================================

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import gmid  # noqa: E402

SLOPE = 1.3
THERMAL = 0.02585
THRESHOLD = 0.45
SPECIFIC = 2e-7


def ekv_sweep(lengths, sign=+1):
    """Columns as ngspice writes them: VG, then gm, gds, cgg, id per length."""
    vgs = np.arange(0.0, 1.8001, 0.005)
    x = (vgs - THRESHOLD) / (2 * SLOPE * THERMAL)
    soft = np.log1p(np.exp(x))
    current = SPECIFIC * soft ** 2
    gm = SPECIFIC * 2 * soft / (1 + np.exp(-x)) / (2 * SLOPE * THERMAL)
    columns = [sign * vgs]
    for length in lengths:
        columns += [gm, 0.01 * current / length, np.full_like(vgs, 1e-15 * length), sign * current]
    return np.column_stack(columns)


def ekv_vgs(gm_id):
    """Invert gm/ID = (1 - exp(-v)) / (n UT v) with v = ln(1 + e^x)."""
    low, high = 1e-6, 60.0
    for _ in range(200):
        v = 0.5 * (low + high)
        if (1 - math.exp(-v)) / (SLOPE * THERMAL * v) > gm_id:
            low = v
        else:
            high = v
    x = math.log(math.expm1(v))
    return THRESHOLD + 2 * SLOPE * THERMAL * x


def test_known_curve_gives_its_gmid_and_current():
    lengths = gmid.DEVICES["nfet_01v8"]["lengths"]
    rows = gmid.tabulate("nfet_01v8", "tt", ekv_sweep(lengths))
    picked = [row for row in rows if row[0] == lengths[0] and row[1] in (8.0, 20.0)]
    assert len(picked) == 2
    for length, target, id_w, gds_id, ft, vgs in picked:
        expected_vgs = ekv_vgs(target)
        assert vgs == pytest.approx(expected_vgs, abs=3e-3)
        v = math.log1p(math.exp((expected_vgs - THRESHOLD) / (2 * SLOPE * THERMAL)))
        assert id_w == pytest.approx(SPECIFIC * v ** 2 / gmid.WIDTH_UM, rel=0.03)
        assert gds_id == pytest.approx(0.01 / length, rel=1e-6)


def test_strong_inversion_has_the_lower_gmid():
    lengths = gmid.DEVICES["pfet_01v8"]["lengths"]
    rows = gmid.tabulate("pfet_01v8", "tt", ekv_sweep(lengths, sign=-1))
    first = [row for row in rows if row[0] == lengths[0]]
    vgs_by_gmid = {row[1]: row[5] for row in first}
    assert vgs_by_gmid[6.0] > vgs_by_gmid[12.0] > vgs_by_gmid[24.0]


def test_missing_columns_fail():
    lengths = gmid.DEVICES["nfet_01v8"]["lengths"]
    with pytest.raises(ValueError):
        gmid.tabulate("nfet_01v8", "tt", ekv_sweep(lengths)[:, :-1])


def test_garbled_values_fail():
    lengths = gmid.DEVICES["nfet_01v8"]["lengths"]
    data = ekv_sweep(lengths)
    data[10, 3] = np.nan
    with pytest.raises(ValueError):
        gmid.tabulate("nfet_01v8", "tt", data)
