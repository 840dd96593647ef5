#!/usr/bin/env python3
# ==============================================================================
# area_estimate.py  block areas from device footprints
# ==============================================================================
"""Estimate each block's area from its SPICE devices.

Each device gets a footprint (its drawn body plus the diffusion, contact and
spacing that every instance needs). The footprints of the drawn first stage
are summed and compared with its layout, and that ratio (wiring, matching
dummies and guard rings) scales every block not drawn.
"""

import argparse
import re
import sys
from pathlib import Path

# ------------------------------------------------------------------------------
# Footprints, um
# ------------------------------------------------------------------------------
MOS_EXTEND_W = 0.6      # diffusion end caps across the width
MOS_EXTEND_L = 1.0      # source and drain contacts along the length
MIM_EDGE     = 1.4      # bottom-plate margin and capm spacing, each side
RES_EDGE_L   = 2.0      # poly heads with their contacts, each end
RES_EDGE_W   = 0.8      # poly spacing across the width

DEVICE = re.compile(r"^x\S*\s+(.*?)\s(sky130_fd_pr__\S+)\s*(.*)$", re.IGNORECASE)
INSTANCE = re.compile(r"^x\S*\s+(.*)$", re.IGNORECASE)
PARAM = re.compile(r"(\w+)\s*=\s*([0-9.eE+-]+)")


def footprint(model, params):
    width = params.get("w", 0.0)
    length = params.get("l", 0.0)
    count = max(params.get("m", 1.0), params.get("mult", 1.0))
    if "fet" in model:
        return count * (width + MOS_EXTEND_W) * (length + MOS_EXTEND_L)
    if "cap_mim" in model:
        return count * (width + 2 * MIM_EDGE) * (length + 2 * MIM_EDGE)
    if "res_" in model:
        return count * (width + RES_EDGE_W) * (length + 2 * RES_EDGE_L)
    raise ValueError(f"no footprint for {model}")


def read_subckts(paths):
    """Subcircuit name -> (own device footprint, list of child subcircuits)."""
    subckts = {}
    for path in paths:
        name = None
        lines = Path(path).read_text().splitlines()
        joined = []
        for line in lines:
            if line.startswith("+") and joined:
                joined[-1] += " " + line[1:]
            else:
                joined.append(line)
        for line in joined:
            text = line.split("$")[0].strip()
            lower = text.lower()
            if lower.startswith(".subckt"):
                name = text.split()[1]
                subckts[name] = [0.0, []]
            elif lower.startswith(".ends"):
                name = None
            elif name and lower.startswith("x"):
                device = DEVICE.match(text)
                if device:
                    params = {key.lower(): float(value)
                              for key, value in PARAM.findall(device.group(3))}
                    subckts[name][0] += footprint(device.group(2).lower(), params)
                else:
                    fields = INSTANCE.match(text).group(1).split()
                    children = [field for field in fields if "=" not in field]
                    subckts[name][1].append(children[-1])
    return subckts


def block_area(name, subckts):
    own, children = subckts[name]
    return own + sum(block_area(child, subckts)
                     for child in children if child in subckts)


def gds_area(path, cell_name):
    import gdstk

    cells = {cell.name: cell for cell in gdstk.read_gds(path).cells}
    if cell_name not in cells:
        sys.exit(f"area_estimate: {path} has no cell {cell_name}")
    box = cells[cell_name].bounding_box()
    if box is None:
        sys.exit(f"area_estimate: cell {cell_name} is empty")
    (x0, y0), (x1, y1) = box
    return (x1 - x0) * (y1 - y0)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spice", nargs="+", help="block netlists")
    parser.add_argument("--top", required=True, help="analog core whose blocks are summed")
    parser.add_argument("--drawn", required=True, help="drawn block's name")
    area = parser.add_mutually_exclusive_group(required=True)
    area.add_argument("--drawn-area", type=float, help="drawn block's layout area, um2")
    area.add_argument("--gds", help="drawn block's GDS, whose top cell's bounding box is read")
    args = parser.parse_args()

    if args.gds:
        args.drawn_area = gds_area(args.gds, args.drawn)

    subckts = read_subckts(args.spice)
    for name in (args.top, args.drawn):
        if name not in subckts:
            sys.exit(f"area_estimate: no subcircuit {name}")

    drawn_devices = block_area(args.drawn, subckts)
    if drawn_devices <= 0:
        sys.exit(f"area_estimate: {args.drawn} has no devices")
    ratio = args.drawn_area / drawn_devices
    print(f"layout_ratio = {ratio:.3f}")

    counts = {}
    for child in subckts[args.top][1]:
        if child in subckts and block_area(child, subckts) > 0:
            counts[child] = counts.get(child, 0) + 1
    if args.drawn not in counts:
        sys.exit(f"area_estimate: {args.top} holds no {args.drawn}")

    total = 0.0
    print(f"{'block':<16} {'count':>5} {'devices_um2':>12} {'area_um2':>12}  source")
    for block, count in counts.items():
        devices = block_area(block, subckts)
        if block == args.drawn:
            area, source = args.drawn_area, "layout"
        else:
            area, source = devices * ratio, "estimate"
        total += count * area
        print(f"{block:<16} {count:5d} {devices:12.0f} {count * area:12.0f}  {source}")
    print(f"total_um2 = {total:.0f}")


if __name__ == "__main__":
    main()
