# ==============================================================================
# ecg.py  synthetic single-lead ECG with P, QRS and T
# ==============================================================================
import numpy as np

# wave     time from R (s)   width (s)   height relative to R
WAVES = (
    ("P",    -0.20,            0.025,      0.12),
    ("Q",    -0.035,           0.010,     -0.10),
    ("R",     0.0,             0.012,      1.00),
    ("S",     0.035,           0.012,     -0.22),
    ("T",     0.28,            0.060,      0.30),
)


def beat_times(duration_s, seed, bpm_low=60.0, bpm_high=72.0):
    """R-peak times with a rate that wanders between bpm_low and bpm_high."""
    generator = np.random.default_rng(seed)
    times, time = [], 0.5
    phase = generator.uniform(0, 2 * np.pi)
    while time < duration_s + 1:
        times.append(time)
        bpm = (bpm_low + bpm_high) / 2 + (bpm_high - bpm_low) / 2 * np.sin(2 * np.pi * 0.1 * time + phase)
        time += 60 / bpm * (1 + 0.01 * generator.standard_normal())
    return np.array(times)


def waveform(time, r_peak_v, seed):
    """ECG of r_peak_v at the R peak, a sum of Gaussian waves per beat."""
    signal = np.zeros_like(time)
    for beat in beat_times(time[-1], seed):
        for _, offset, width, height in WAVES:
            signal += height * np.exp(-0.5 * ((time - beat - offset) / width) ** 2)
    return r_peak_v * signal
