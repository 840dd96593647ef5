# ==============================================================================
# test_model.py  known answers of the model of errors and noise
# ==============================================================================
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import conversion, fit, noise  # noqa: E402

CASES = Path(__file__).parent / "cases"
CARRIER = 9.5e3

# ------------------------------------------------------------------------------
# Square conversion
# ------------------------------------------------------------------------------


def test_conversion_tends_to_one_for_fast_poles():
    assert conversion.square_conversion(CARRIER, (1e12, 1e12)) == pytest.approx(1.0, abs=1e-3)


def test_conversion_of_one_pole_at_the_carrier():
    # Re 1/(1 + j k) = 1/(1 + k^2), and the odd-k sum closes to 1 - (2/pi) tanh(pi/2)
    expected = 1 - 2 / math.pi * math.tanh(math.pi / 2)
    value = conversion.square_conversion(CARRIER, (CARRIER,), harmonics=200001)
    assert value == pytest.approx(expected, rel=1e-6)


def test_conversion_falls_with_a_lower_pole():
    assert conversion.square_conversion(CARRIER, (CARRIER / 2,)) < conversion.square_conversion(CARRIER, (CARRIER,)) < 1


def test_white_noise_folds_to_itself():
    weight = conversion.demodulated_noise_weight(CARRIER, (1e12,), noise.Density(1e-16), harmonics=200001)
    assert weight == pytest.approx(1e-16, rel=1e-4)


# ------------------------------------------------------------------------------
# Noise densities
# ------------------------------------------------------------------------------


def test_band_power_of_white_and_flicker():
    # 4e-16 V^2/Hz over 0.05 to 2 Hz is 7.8e-16, and 1e-15 / f adds 1e-15 ln 40
    density = noise.Density(4e-16, 1e-15)
    expected = 4e-16 * 1.95 + 1e-15 * math.log(40)
    assert density.band_power(0.05, 2) == pytest.approx(expected, rel=1e-12)
    assert density.band_rms(0.05, 2) == pytest.approx(math.sqrt(expected), rel=1e-12)


def test_fit_recovers_white_and_flicker():
    frequency = np.logspace(-2, 2, 41)
    truth = noise.Density(1e-16, 3e-15)
    fitted = noise.fit_density(frequency, np.sqrt(truth(frequency)), 0.01, 100)
    assert fitted.white == pytest.approx(1e-16, rel=1e-6)
    assert fitted.flicker == pytest.approx(3e-15, rel=1e-6)


def test_record_has_the_band_power_of_its_density():
    density = noise.Density(1e-12)
    trace = noise.record(density, 500.0, 500 * 200, seed=3)
    assert np.var(trace) == pytest.approx(density.white * 250, rel=0.03)


# ------------------------------------------------------------------------------
# Block results
# ------------------------------------------------------------------------------


def test_values_are_read():
    values = fit.read_values((CASES / "model_stages_ok.log").read_text(), ["cin1_pf", "cin2_pf"], "stages")
    assert values == {"cin1_pf": 10.2, "cin2_pf": 10.1}


def test_missing_value_fails():
    with pytest.raises(fit.FitError, match="no value for req_gohm"):
        fit.read_values((CASES / "model_stages_ok.log").read_text(), ["req_gohm"], "stages")


def test_garbled_value_fails():
    with pytest.raises(fit.FitError, match="cin2_pf"):
        fit.read_values((CASES / "model_stages_garbled.log").read_text(), ["cin2_pf"], "stages")


def test_aborted_run_fails():
    with pytest.raises(fit.FitError, match="aborted"):
        fit.read_values((CASES / "model_stages_failed.log").read_text(), ["cin1_pf"], "stages")


def test_short_table_fails():
    with pytest.raises(fit.FitError):
        fit.read_table(CASES / "model_table_short.txt", 1)


def test_single_pole_stage_fit():
    frequency = np.logspace(0, 7, 141)
    response = 10 / (1 + 1j * frequency / 40e3)
    gain, pole = fit.stage(frequency, response, 1e3)
    assert gain == pytest.approx(10, rel=1e-3)
    assert pole == pytest.approx(40e3, rel=0.01)


def test_quarter_period_delay_moves_the_carrier_to_q():
    # the Q demodulator is the I one with the delay less a quarter period
    quarter = np.pi / 2
    i_part = conversion.square_conversion(CARRIER, (1e12,), delay=quarter)
    q_part = conversion.square_conversion(CARRIER, (1e12,), delay=quarter - np.pi / 2)
    assert i_part == pytest.approx(0.0, abs=1e-3)
    assert q_part == pytest.approx(1.0, abs=1e-3)
    assert conversion.square_conversion(CARRIER, (1e12,), delay=np.pi) == pytest.approx(-1.0, abs=1e-3)


def test_small_delay_of_a_square_loses_linearly():
    # a square shifted by phi radians correlates with its own sign at 1 - 2 phi / pi
    phi = 0.1
    assert conversion.square_conversion(CARRIER, (1e12,), delay=phi, harmonics=200001) == pytest.approx(1 - 2 * phi / np.pi, abs=2e-4)
