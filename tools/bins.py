#!/usr/bin/env python3
# ==============================================================================
# bins.py  model bin of every MOSFET in the cells
# ==============================================================================
"""Find the model bin of every MOSFET in spice/ and flag risky ones.

Static check: each device's W and L are placed in the kit's bins (lmin, lmax,
wmin, wmax from the model file that the sign-off header includes). A device
with no bin fails. A size within --edge below the upper edge of its bin is a
warning, because the binned parameters are extrapolated furthest there.

With --simulate, each distinct model, W and L is also run alone as a diode at
tt, ss and ff and at 0, 27 and 70 C, over 1 nA to 10 uA. A corner where the
operating point fails, or where VGS is not monotonic in the current, is
a failure, with the model checker's fatal messages.
"""

import argparse
import glob
import os
import re
import subprocess
import sys
import tempfile

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "combined")
MODELS = os.path.join(KIT, "continuous", "models_fet.spice")
SCALE = 1e-6
CORNERS = ("tt", "ss", "ff")
TEMPS = (0, 27, 70)
CURRENTS = ("1n", "10n", "100n", "1u", "10u")


# ------------------------------------------------------------------------------
# Kit model cards
# ------------------------------------------------------------------------------

def joined_lines(path):
    out = []
    for raw in open(path, errors="replace"):
        line = raw.rstrip("\n")
        if line.startswith("+") and out:
            out[-1] += " " + line[1:]
        else:
            out.append(line)
    return out


def number(text):
    try:
        return float(text)
    except ValueError:
        return None


def read_bins(path):
    """Return {subckt: [(bin name, lmin, lmax, wmin, wmax)]}."""
    subckt_model = {}
    cards = {}
    current = None
    for line in joined_lines(path):
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            current = words[1]
        elif head == ".ends":
            current = None
        elif current and head.startswith("m") and len(words) > 5:
            subckt_model.setdefault(current, words[5])
        elif head == ".model":
            values = dict(re.findall(r"(\w+)\s*=\s*([^\s]+)", line))
            limits = [number(values.get(key, "")) for key in ("lmin", "lmax", "wmin", "wmax")]
            if None not in limits:
                cards[words[1]] = limits
    bins = {}
    for subckt, model in subckt_model.items():
        for name, limits in cards.items():
            if name.rsplit(".", 1)[0] == model:
                bins.setdefault(subckt, []).append((name, *limits))
    return bins


# ------------------------------------------------------------------------------
# Project devices
# ------------------------------------------------------------------------------

def read_devices(folder):
    devices = []
    for path in sorted(glob.glob(os.path.join(folder, "*.spice"))):
        cell = None
        for line in joined_lines(path):
            words = line.split("$")[0].split()
            if not words:
                continue
            if words[0].lower() == ".subckt":
                cell = words[1]
                continue
            if not words[0].lower().startswith("x"):
                continue
            model = next((w for w in words if re.match(r"sky130_fd_pr__[np]fet", w)), None)
            if not model:
                continue
            values = dict(re.findall(r"(\w+)=([^\s]+)", line.split("$")[0]))
            devices.append({
                "file": os.path.basename(path), "cell": cell, "name": words[0], "model": model,
                "w": float(values["w"]), "l": float(values["l"]), "nf": float(values.get("nf", 1)),
            })
    return devices


def place(device, bins, edge):
    """Bin of one device by the rule min <= size < max, and notes on its edges.

    Sizes are compared with a relative slack of 1e-9, because 0.42e-6 written
    in a model card and 0.42 times the scale differ in the last bit. A size on
    a lower edge is the kit's own drawn point, which is normal. A size within
    --edge below an upper edge, or the upper edge of the last bin, is flagged.
    """
    slack = 1e-9
    w = device["w"] / device["nf"] * SCALE
    l = device["l"] * SCALE
    found = [b for b in bins.get(device["model"], [])
             if b[1] * (1 - slack) <= l < b[2] * (1 - slack) and b[3] * (1 - slack) <= w < b[4] * (1 - slack)]
    if not found:
        return None, ["no bin"]
    notes = ["%d bins" % len(found)] if len(found) > 1 else []
    name, lmin, lmax, wmin, wmax = found[0]
    for label, value, high in (("L", l, lmax), ("W", w, wmax)):
        if high - value <= edge * high:
            notes.append("%s at the upper edge of its bin (%.3g um)" % (label, high / SCALE))
    return found[0], notes


# ------------------------------------------------------------------------------
# Single-device runs
# ------------------------------------------------------------------------------

def header(corner, temp, vdd):
    files = ["parameters_fet_%s.spice" % corner, "parameters_res_nom.spice", "parameters_cap_nom.spice",
             "models_global.spice", "models_fet.spice"]
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    lines += [".include %s" % os.path.join(KIT, "continuous", name) for name in files]
    lines += [".include %s" % os.path.join(KIT, "corners", "%s.spice" % corner), ".temp %g" % temp]
    return "\n".join(lines)


def simulate(model, w, l, corner):
    """Diode-connected device at each temperature and current.

    Returns {temperature: VGS list or None} and the model checker's fatal lines.
    """
    nmos = "nfet" in model
    area = 0.29 * w
    perimeter = 2 * (w + 0.29)
    geometry = "w=%g l=%g ad=%g as=%g pd=%g ps=%g" % (w, l, area, area, perimeter, perimeter)
    body = ["* single device", header(corner, 27, 1.8), "vdd vdd 0 1.8"]
    if nmos:
        body += ["isrc vdd d 1n", "xm d d 0 0 %s %s" % (model, geometry)]
    else:
        body += ["isrc d 0 1n", "xm d d vdd vdd %s %s" % (model, geometry)]
    body += [".control", "set num_threads=1"]
    for temp in TEMPS:
        body += ["option temp = %g" % temp]
        for index, current in enumerate(CURRENTS):
            body += ["alter isrc dc = %s" % current, "op",
                     "let vgs = %s" % ("v(d)" if nmos else "1.8 - v(d)"),
                     'echo "point %d %d = $&vgs"' % (temp, index)]
    body += [".endc", ".end"]
    with tempfile.TemporaryDirectory() as scratch:
        deck = os.path.join(scratch, "device.sp")
        open(deck, "w").write("\n".join(body) + "\n")
        run = subprocess.run(["ngspice", "-b", deck], capture_output=True, text=True, cwd=scratch, timeout=300)
        check = os.path.join(scratch, "bsim4v5.out")
        fatal = sorted(set(line.strip() for line in open(check) if line.startswith("Fatal"))) if os.path.exists(check) else []
    text = run.stdout + run.stderr
    points = {}
    for temp, index, value in re.findall(r"point (\d+) (\d+) = (\S+)", text):
        points.setdefault(int(temp), {})[int(index)] = float(value)
    result = {}
    for temp in TEMPS:
        values = points.get(temp, {})
        good = len(values) == len(CURRENTS) and not fatal
        result[temp] = [values[i] for i in range(len(CURRENTS))] if good else None
    return result, fatal


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--spice", default="spice", help="folder of the project's cells")
    parser.add_argument("--models", default=MODELS, help="kit model file with the bins")
    parser.add_argument("--edge", type=float, default=0.02, help="relative distance below an upper edge that is flagged")
    parser.add_argument("--simulate", action="store_true", help="run each distinct device at tt, ss and ff")
    args = parser.parse_args()

    bins = read_bins(args.models)
    devices = read_devices(args.spice)
    if not devices:
        sys.exit("no MOSFETs found in %s" % args.spice)

    warnings = 0
    failures = 0
    print("%-18s %-10s %-28s %8s %8s  %-16s %s" % ("cell", "device", "model", "W", "L", "bin", "notes"))
    for device in devices:
        found, notes = place(device, bins, args.edge)
        device["bin"] = found[0] if found else "-"
        if not found:
            failures += 1
        elif notes:
            warnings += 1
        print("%-18s %-10s %-28s %8g %8g  %-16s %s" % (device["cell"], device["name"], device["model"],
                                                      device["w"], device["l"], device["bin"], "; ".join(notes)))

    if args.simulate:
        print()
        print("%-28s %8s %8s  %-16s %s" % ("model", "W", "L", "bin", "corners that fail or fold back"))
        seen = {}
        for device in devices:
            key = (device["model"], device["w"] / device["nf"], device["l"])
            seen.setdefault(key, device["bin"])
        for (model, w, l), name in sorted(seen.items()):
            bad = []
            for corner in CORNERS:
                result, fatal = simulate(model, w, l, corner)
                if fatal:
                    bad.append("%s: %s" % (corner, ", ".join(fatal)))
                    continue
                for temp, vgs in result.items():
                    if vgs is None:
                        bad.append("%s %d C no operating point" % (corner, temp))
                    elif any(b <= a for a, b in zip(vgs, vgs[1:])):
                        bad.append("%s %d C VGS not monotonic" % (corner, temp))
            failures += bool(bad)
            print("%-28s %8g %8g  %-16s %s" % (model, w, l, name, "; ".join(bad) or "ok"))

    print()
    print("edge_warnings = %d" % warnings)
    print("bin_failures = %d" % failures)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
