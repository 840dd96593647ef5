# ==============================================================================
# noise.py  noise densities, band integrals and seeded records
# ==============================================================================
import numpy as np


class Density:
    """One-sided power density S(f) = white + flicker / f + drift / f^2."""

    def __init__(self, white, flicker=0.0, drift=0.0):
        self.white, self.flicker, self.drift = float(white), float(flicker), float(drift)

    def __call__(self, frequency):
        frequency = np.asarray(frequency, dtype=float)
        return self.white + self.flicker / frequency + self.drift / frequency**2

    def band_power(self, f_low, f_high):
        """Integral of S(f) from f_low to f_high."""
        return (self.white * (f_high - f_low) + self.flicker * np.log(f_high / f_low)
                + self.drift * (1 / f_low - 1 / f_high))

    def band_rms(self, f_low, f_high):
        return np.sqrt(self.band_power(f_low, f_high))

    def corner_hz(self):
        return self.flicker / self.white if self.white > 0 else float("inf")

    def scaled(self, factor):
        """The density of the same noise multiplied by factor (an amplitude)."""
        return Density(self.white * factor**2, self.flicker * factor**2, self.drift * factor**2)


def fit_density(frequency, amplitude_density, f_low, f_high):
    """Fit white + flicker / f to an amplitude density (V/rtHz) over a band.

    The fit weights each point by its own size, so every decade counts alike.
    """
    frequency = np.asarray(frequency, dtype=float)
    power = np.asarray(amplitude_density, dtype=float) ** 2
    keep = (frequency >= f_low) & (frequency <= f_high) & np.isfinite(power) & (power > 0)
    if keep.sum() < 4:
        raise ValueError(f"too few noise points between {f_low:g} and {f_high:g} Hz")
    basis = np.column_stack([np.ones(keep.sum()), 1 / frequency[keep]]) / power[keep, None]
    (white, flicker), *_ = np.linalg.lstsq(basis, np.ones(keep.sum()), rcond=None)
    if white < 0 or flicker < 0:
        white, flicker = max(white, 0.0), max(flicker, 0.0)
    return Density(white, flicker)


def record(density, sample_hz, samples, seed):
    """A seeded noise record whose spectrum follows the density.

    Unit-variance white noise is shaped bin by bin by sqrt(S(f) fs / 2), and
    the DC bin is left empty.
    """
    generator = np.random.default_rng(seed)
    spectrum = np.fft.rfft(generator.standard_normal(samples))
    frequency = np.fft.rfftfreq(samples, 1 / sample_hz)
    shape = np.zeros_like(frequency)
    shape[1:] = np.sqrt(density(frequency[1:]) * sample_hz / 2)
    return np.fft.irfft(spectrum * shape, samples)


def band_limit(signal, sample_hz, f_low, f_high):
    """Ideal band-pass by FFT mask."""
    spectrum = np.fft.rfft(signal)
    frequency = np.fft.rfftfreq(len(signal), 1 / sample_hz)
    spectrum[(frequency < f_low) | (frequency > f_high)] = 0
    return np.fft.irfft(spectrum, len(signal))
