# ==============================================================================
# fit.py  block parameters from ngspice results
# ==============================================================================
import math
import re

import numpy as np

ERRORS = re.compile(r"(?im)^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|"
                    r"no such vector|can't find|unable to open|undefined parameter|\bfailed!")
VALUE = re.compile(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class FitError(RuntimeError):
    pass


def read_values(log_text, names, deck):
    """The named "name = number" lines of a log, each present, finite and unique."""
    if match := ERRORS.search(log_text):
        raise FitError(f"{deck}: ngspice reported '{match.group(0).strip()}'")
    found = {}
    for name, text in VALUE.findall(log_text):
        found.setdefault(name, []).append(text)
    values = {}
    for name in names:
        if name not in found:
            raise FitError(f"{deck}: no value for {name}")
        try:
            value = float(found[name][-1])
        except ValueError:
            raise FitError(f"{deck}: {name} = {found[name][-1]} is not a number") from None
        if not math.isfinite(value):
            raise FitError(f"{deck}: {name} is {value}")
        values[name] = value
    return values


def read_table(path, columns):
    """A wrdata file: the first column and every second one after it."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise FitError(f"{path}: {error}") from None
    if data.shape[1] != 2 * columns or data.shape[0] < 4 or not np.all(np.isfinite(data)):
        raise FitError(f"{path}: expected {2 * columns} finite columns, found {data.shape[1]}")
    return data[:, 0], data[:, 1::2]


def complex_columns(values):
    return values[:, 0::2] + 1j * values[:, 1::2]


def magnitude_at(frequency, response, at_hz):
    """|H| at one frequency, interpolated in log frequency."""
    return float(np.interp(np.log(at_hz), np.log(frequency), np.abs(response)))


def corner(frequency, response, reference_hz, above=True):
    """Frequency where |H| falls 3 dB from its value at reference_hz."""
    level = magnitude_at(frequency, response, reference_hz) / math.sqrt(2)
    magnitude = np.abs(response)
    side = frequency > reference_hz if above else frequency < reference_hz
    index = np.flatnonzero(side & (magnitude < level))
    if not len(index):
        raise FitError(f"no 3 dB point {'above' if above else 'below'} {reference_hz:g} Hz")
    k = index[0] if above else index[-1]
    j = k - 1 if above else k + 1
    x = np.log([frequency[j], frequency[k]])
    y = np.log([magnitude[j], magnitude[k]])
    return float(np.exp(x[0] + (math.log(level) - y[0]) * (x[1] - x[0]) / (y[1] - y[0])))


def stage(frequency, response, midband_hz):
    """Gain and closed-loop bandwidth of one stage as a single pole."""
    gain = magnitude_at(frequency, response, midband_hz)
    return gain, corner(frequency, response, midband_hz)
