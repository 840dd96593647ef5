# ==============================================================================
# loop_gain.py  return ratio and phase margins from double injection
# ==============================================================================
"""Middlebrook's double injection at a break between a loop's driving devices
and its load.

A voltage source in series with the break and a current source into its load
side are driven in turn. With v_device the voltage on the device side in the
voltage run, i_device the current from the device side into the load in the
current run and the injected values known, the two ratios combine into the
return ratio T, which counts every loop that closes through the break.
"""

import math

import numpy as np


class LoopError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Return ratio
# ------------------------------------------------------------------------------
def voltage_ratio(v_device, v_injected):
    """T_v = -v_device / v_load, with v_load = v_device - v_injected."""
    return -v_device / (v_device - v_injected)


def current_ratio(i_device, i_injected):
    """T_i = -i_device / i_load, with i_load = i_device + i_injected."""
    return -i_device / (i_device + i_injected)


def return_ratio(tv, ti):
    return (tv * ti - 1.0) / (tv + ti + 2.0)


def differential(p_side, n_side):
    return p_side - n_side


def common_mode(p_side, n_side):
    return p_side + n_side


# ------------------------------------------------------------------------------
# Margins
# ------------------------------------------------------------------------------
def wrapped_deg(phase):
    """Phase in degrees, wrapped into (-180, 180]."""
    return 180.0 - np.mod(180.0 - np.asarray(phase, dtype=float), 360.0)


def margins(frequency, loop):
    """Crossover, phase margin there, and the least margin wherever |T| is above one.

    A margin is the distance of T's phase from 180 degrees, taken modulo a whole
    turn. The least margin covers the whole band with gain, so a loop whose
    phase nears 180 degrees below its crossover reads low even when its margin
    at crossover is large.
    """
    frequency = np.asarray(frequency, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if frequency.ndim != 1 or frequency.size != loop.size or frequency.size < 4:
        raise LoopError("frequency and loop must be vectors of one length, at least 4 points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(loop))):
        raise LoopError("values that are not finite")
    if np.any(np.diff(frequency) <= 0):
        raise LoopError("frequency is not increasing")
    magnitude = np.abs(loop)
    phase = np.degrees(np.unwrap(np.angle(loop)))
    if magnitude[0] <= 1.0:
        raise LoopError(f"|T| is {magnitude[0]:.3g} at {frequency[0]:g} Hz, no gain to cross over from")
    below = np.flatnonzero((magnitude[:-1] >= 1.0) & (magnitude[1:] < 1.0))
    if not below.size:
        raise LoopError(f"|T| stays above one up to {frequency[-1]:g} Hz")
    if magnitude[-1] >= 1.0:
        raise LoopError(f"|T| is above one again at {frequency[-1]:g} Hz")

    # last crossing, interpolated in log frequency and log magnitude
    k = below[-1]
    x = np.log(frequency[k:k + 2])
    y = np.log(magnitude[k:k + 2])
    share = -y[0] / (y[1] - y[0])
    crossing_hz = float(math.exp(x[0] + share * (x[1] - x[0])))
    crossing_phase = phase[k] + share * (phase[k + 1] - phase[k])
    margin = float(180.0 - abs(wrapped_deg(crossing_phase)))

    # a phase that passes 180 degrees between two points with gain has no margin
    gain_band = magnitude >= 1.0
    least = min(margin, float(np.min(180.0 - np.abs(wrapped_deg(phase[gain_band])))))
    turns = np.floor((phase + 180.0) / 360.0)
    passes = gain_band[:-1] & gain_band[1:] & (turns[:-1] != turns[1:])
    if np.any(passes):
        least = min(least, 0.0)
    return crossing_hz, margin, least
