#!/usr/bin/env python3
# ==============================================================================
# gmid.py  gm/ID sizing tables from ngspice sweeps
# ==============================================================================
"""Sweep the kit's core devices in ngspice and tabulate gm/ID, ID/W, gds/ID and fT.

Usage: python3 tools/gmid.py [--out doc/sizing] [--corners tt slow fast]
"""

import argparse
import os
import subprocess
import sys
import tempfile

import numpy as np

# ------------------------------------------------------------------------------
# Devices and corners
# ------------------------------------------------------------------------------

DEVICES = {
    "nfet_01v8":     {"polarity": +1, "lengths": [0.15, 0.5, 1, 2, 4, 8, 16]},
    "pfet_01v8":     {"polarity": -1, "lengths": [0.15, 0.5, 1, 2, 4, 8, 16]},
    "pfet_01v8_lvt": {"polarity": -1, "lengths": [0.35, 0.5, 1, 2, 4, 8]},
}

CORNERS = {
    "tt":   {"section": "tt", "temp": 27},
    "slow": {"section": "ss", "temp": 0},
    "fast": {"section": "ff", "temp": 70},
}

WIDTH_UM = 5.0
VDS      = 0.9
GMID_GRID = np.arange(4.0, 27.0, 1.0)


def model_library():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    pdk = os.environ.get("PDK", "sky130A")
    path = os.path.join(root, pdk, "libs.tech", "combined", "sky130.lib.spice")
    if not os.path.isfile(path):
        raise FileNotFoundError(f"kit model library not found: {path}")
    return path


# ------------------------------------------------------------------------------
# One sweep deck per device and corner
# ------------------------------------------------------------------------------

def sweep_deck(device, corner, out_file):
    spec = DEVICES[device]
    sign = spec["polarity"]
    lines = [f"* gm/ID sweep {device} {corner}",
             f".lib {model_library()} {CORNERS[corner]['section']}",
             f".temp {CORNERS[corner]['temp']}",
             "vg g 0 0"]
    for index, length in enumerate(spec["lengths"]):
        w = WIDTH_UM
        area = w * 0.29
        perimeter = 2 * (w + 0.29)
        lines.append(f"vd{index} d{index} 0 {sign * VDS}")
        lines.append(f"xm{index} d{index} g 0 0 sky130_fd_pr__{device} w={w} l={length} "
                     f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}")
    model = f"msky130_fd_pr__{device}"
    saves, columns = [], []
    for index in range(len(spec["lengths"])):
        for quantity in ("gm", "gds", "cgg"):
            saves.append(f"@m.xm{index}.{model}[{quantity}]")
            columns.append(f"@m.xm{index}.{model}[{quantity}]")
        saves.append(f"i(vd{index})")
        columns.append(f"i(vd{index})")
    lines += [".control",
              "set num_threads=1",
              "set wr_singlescale",
              "set wr_vecnames",
              "option numdgt=7",
              "save " + " ".join(saves),
              f"dc vg 0 {sign * 1.8} {sign * 0.005}",
              f"wrdata {out_file} " + " ".join(columns),
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def run_sweep(device, corner):
    with tempfile.TemporaryDirectory() as work:
        data = os.path.join(work, "sweep.txt")
        deck = os.path.join(work, "sweep.sp")
        with open(deck, "w") as handle:
            handle.write(sweep_deck(device, corner, data))
        result = subprocess.run(["ngspice", "-b", deck], capture_output=True, text=True)
        if result.returncode != 0 or not os.path.isfile(data):
            raise RuntimeError(f"ngspice failed for {device} {corner}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
        return np.loadtxt(data, skiprows=1)


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def tabulate(device, corner, data):
    """Rows of (L, gm/ID, ID/W, gds/ID, fT, VGS) on the gm/ID grid."""
    lengths = DEVICES[device]["lengths"]
    data = np.asarray(data, dtype=float)
    if data.ndim != 2 or data.shape[1] != 1 + 4 * len(lengths) or len(data) < 3:
        raise ValueError(f"sweep of {device} {corner} has shape {data.shape}, "
                         f"expected rows of {1 + 4 * len(lengths)} columns")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"sweep of {device} {corner} holds non-finite values")
    vgs = np.abs(data[:, 0])
    rows = []
    for index, length in enumerate(lengths):
        base = 1 + 4 * index
        gm, gds, cgg, current = (np.abs(data[:, base + k]) for k in range(4))
        valid = current > 1e-13
        gmid = gm[valid] / current[valid]
        # strong inversion side of the gm/ID peak is monotonic in VGS
        peak = int(np.argmax(gmid))
        order = slice(peak, None)
        gmid_branch = gmid[order][::-1]
        for target in GMID_GRID:
            if target > gmid_branch.max() or target < gmid_branch.min():
                continue
            pick = lambda values: float(np.interp(target, gmid_branch, values[valid][order][::-1]))
            id_w = pick(current) / WIDTH_UM
            gds_id = pick(gds) / pick(current)
            ft = pick(gm) / (2 * np.pi * pick(cgg))
            rows.append((length, target, id_w, gds_id, ft, pick(vgs)))
    return rows


def write_table(path, device, corner, rows):
    with open(path, "w") as handle:
        handle.write(f"# generated by tools/gmid.py: {device} at {corner}, |VDS| = {VDS} V, W = {WIDTH_UM} um\n")
        handle.write("l_um,gm_id,id_w_a_per_um,gds_id,ft_hz,vgs_v\n")
        for row in rows:
            handle.write("{:g},{:g},{:.4e},{:.4e},{:.4e},{:.4f}\n".format(*row))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default="doc/sizing")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    args = parser.parse_args(argv)
    os.makedirs(args.out, exist_ok=True)
    for corner in args.corners:
        for device in DEVICES:
            rows = tabulate(device, corner, run_sweep(device, corner))
            if not rows:
                raise RuntimeError(f"empty table for {device} {corner}")
            write_table(os.path.join(args.out, f"{device}_{corner}.csv"), device, corner, rows)
            print(f"{device} {corner}: {len(rows)} rows")
    return 0


if __name__ == "__main__":
    sys.exit(main())
