#!/usr/bin/env python3
# ==============================================================================
# plot_chain.py  ECG and I outputs of a chain run
# ==============================================================================
"""Plot the ECG and I outputs that benches/chain.sp writes with wrdata.

Usage: python3 tools/plot_chain.py WAVES.txt OUT.png [--title TEXT]
"""

import argparse
import sys

import numpy as np


def read_waves(path):
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 4 or len(data) < 10:
        raise ValueError(f"{path}: expected time, ECG, time, I columns, got shape {data.shape}")
    if not np.allclose(data[:, 0], data[:, 2]):
        raise ValueError(f"{path}: the two time columns differ")
    return data[:, 0], data[:, 1], data[:, 3]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("waves")
    parser.add_argument("out")
    parser.add_argument("--title", default="Whole chain, tt, chain bench, extracted first stage")
    args = parser.parse_args(argv)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    time, ecg, resp = read_waves(args.waves)
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 4.5), dpi=100)
    top.plot(time * 1e3, ecg * 1e3, linewidth=0.8)
    top.set_ylabel("ECG output (mV)")
    bottom.plot(time * 1e3, resp * 1e3, linewidth=0.8, color="tab:red")
    bottom.set_ylabel("I output (mV)")
    bottom.set_xlabel("time (ms)")
    top.set_title(args.title, fontsize=10)
    for axis in (top, bottom):
        axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
