# ==============================================================================
# conversion.py  square carrier through band-limited stages
# ==============================================================================
import numpy as np

HARMONICS = 2001


def pole_response(frequency, poles):
    """Product of first-order low-passes, unity at DC."""
    response = np.ones_like(np.asarray(frequency, dtype=float), dtype=complex)
    for pole in poles:
        response = response / (1 + 1j * np.asarray(frequency) / pole)
    return response


def square_conversion(carrier_hz, poles, harmonics=HARMONICS, delay=0.0):
    """DC out of a synchronous square demodulator per unit of square carrier.

    c = (8 / pi^2) * sum over odd k of Re H(j k w) / k^2, with H unity at DC.
    With the carrier delayed by a phase (radians of the fundamental) against
    the demodulator, each term turns by k times that phase. A Q demodulator
    is the same with the delay less pi/2.
    """
    k = np.arange(1, harmonics + 1, 2)
    response = pole_response(k * carrier_hz, poles) * np.exp(-1j * k * delay)
    return 8 / np.pi**2 * np.sum(response.real / k**2)


def demodulated_noise_weight(carrier_hz, poles, density, harmonics=HARMONICS):
    """Power density at baseband from noise near the odd carrier harmonics.

    Each odd harmonic k folds both sidebands down with weight 8 / (pi k)^2,
    so white noise ahead of an unlimited chain comes out unchanged.
    """
    k = np.arange(1, harmonics + 1, 2)
    frequency = k * carrier_hz
    gain = np.abs(pole_response(frequency, poles)) ** 2
    return np.sum(8 / (np.pi * k) ** 2 * gain * density(frequency))


def square_harmonics(amplitude, carrier_hz, poles, harmonics=HARMONICS):
    """Peak amplitudes of the odd harmonics of a band-limited square."""
    k = np.arange(1, harmonics + 1, 2)
    return k * carrier_hz, 4 * amplitude / (np.pi * k) * pole_response(k * carrier_hz, poles)
