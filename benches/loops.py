#!/usr/bin/env python3
# ==============================================================================
# loops.py  loop gains broken at each amplifier's output devices
# ==============================================================================
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import fit  # noqa: E402
from model.fit import ERRORS, FitError, read_table  # noqa: E402
from tools import loop_gain  # noqa: E402

# ------------------------------------------------------------------------------
# Output devices of each amplifier
# ------------------------------------------------------------------------------
# A device whose drain or source is on an output and whose gate is one of these
# nets drives that output. Switches, pseudo-resistors and capacitors on the
# output stay on the load side.
OUTPUT_GATES = {
    "preamp_stage1": {"OUTP": {"vcn", "vcp"}, "OUTN": {"vcn", "vcp"}},
    "preamp_stage2": {"OUTP": {"IREF", "ya"}, "OUTN": {"IREF", "yb"}},
    "ecg_lpf":       {"OUTP": {"ainp", "aoutp", "pcas"}, "OUTN": {"ainn", "aoutn", "pcas"}},
    "baseband_lpf":  {"OUTP": {"fp", "OUTP", "ncas"}, "OUTN": {"fn", "OUTN", "ncas"}},
}
BREAK = {"OUTP": "p", "OUTN": "n"}

# ------------------------------------------------------------------------------
# Loops
# ------------------------------------------------------------------------------
# Each state is one operating point: the plain core, and stage 2 held at the
# full-code carrier swing (0.34 V a side) with the baseband low-passes'
# PRECHARGE boost on.
STATES = {
    "plain":     {},
    "full_swing": {"voff2a": "0.34", "voff2b": "-0.34", "vpre": "$SIGNOFF_VDD"},
}

# name, state, instance in the core
LOOPS = [
    ("stage1",          "plain",      "xcore.xstage1"),
    ("stage2",          "plain",      "xcore.xstage2"),
    ("ecg",             "plain",      "xcore.xecglpf"),
    ("baseband",        "plain",      "xcore.xbasei"),
    ("stage2_swing",    "full_swing", "xcore.xstage2"),
    ("baseband_settle", "full_swing", "xcore.xbasei"),
]
SWEEP = "dec 20 1 1g"


def break_outputs(netlist, gates=OUTPUT_GATES):
    """The netlist with each amplifier's output devices moved to a probed break."""
    lines = netlist.splitlines()
    cell = None
    moved = {}
    out = []
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            cell = words[1] if words[1] in gates else None
            if cell:
                moved[cell] = {"OUTP": {"n": 0, "p": 0}, "OUTN": {"n": 0, "p": 0}}
        elif words and words[0].lower() == ".ends" and cell:
            for port, side in BREAK.items():
                out.append(f"vbrk{side} brk_d{side} {port} dc 0 ac 0")
                out.append(f"ibrk{side} 0 {port} dc 0 ac 0")
            cell = None
        elif cell and len(words) >= 6 and words[0][0] in "xX" and "fet" in words[5]:
            drain, gate, source = words[1], words[2], words[3]
            for port, side in BREAK.items():
                if gate in gates[cell][port] and port in (drain, source):
                    position = 1 if drain == port else 3
                    words[position] = f"brk_d{side}"
                    moved[cell][port]["p" if "pfet" in words[5] else "n"] += 1
                    line = " ".join(words)
                    break
        out.append(line)
    for name in gates:
        if name not in moved:
            raise FitError(f"the netlist has no subcircuit {name}")
        for port, kinds in moved[name].items():
            if not (kinds["n"] and kinds["p"]):
                raise FitError(f"{name}: {port} has {kinds['n']} NMOS and {kinds['p']} PMOS output devices")
    return "\n".join(out) + "\n", moved


def state_lines(state):
    """Sources of the core, set for one state."""
    return "".join(f"alter {source} dc = {os.path.expandvars(value)}\n" for source, value in STATES[state].items())


def operating_points():
    lines = [".control", "set num_threads=1"]
    for state in STATES:
        lines += [state_lines(state).rstrip("\n"), "op", f"print all > loops_op_{state}.txt", "destroy all"]
    return "\n".join(line for line in lines if line) + "\n.endc\n.end\n"


def run_ngspice(folder, name, deck):
    (folder / f"{name}.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise FitError(f"ngspice exited with {done.returncode} on {name}.sp")
    if match := ERRORS.search(log):
        raise FitError(f"{name}.sp: ngspice reported '{match.group(0).strip()}'")
    return log


def operating_point(path):
    """Every node voltage of a 'print all' listing."""
    voltages = {}
    for text in Path(path).read_text().splitlines():
        name, _, value = text.partition(" = ")
        name = name.strip()
        if not value or "#" in name or "(" in name:
            continue
        voltages[name] = float(value)
    if len(voltages) < 100:
        raise FitError(f"{path}: only {len(voltages)} node voltages")
    return voltages


def control(state):
    """The .control section of one state: for each loop and mode, a voltage and a current run."""
    lines = [".control", "set num_threads=1", "option numdgt=12", state_lines(state).rstrip("\n")]
    for name, loop_state, instance in LOOPS:
        if loop_state != state:
            continue
        for mode, sign in (("dm", 180), ("cm", 0)):
            for kind in ("v", "i"):
                source = f"@{kind}.{instance}.{kind}brk"
                lines += [f"alter {source}p[acmag] = 1", f"alter {source}n[acmag] = 1",
                          f"alter {source}n[acphase] = {sign}", f"ac {SWEEP}"]
                if kind == "v":
                    vectors = [f"v({instance}.brk_dp)", f"v({instance}.brk_dn)"]
                else:
                    vectors = [f"v.{instance}.vbrkp#branch", f"v.{instance}.vbrkn#branch"]
                columns = " ".join(f"real({v}) imag({v})" for v in vectors)
                lines += [f"wrdata loops_{name}_{mode}_{kind}.txt {columns}",
                          f"alter {source}p[acmag] = 0", f"alter {source}n[acmag] = 0", "destroy all"]
    if state == "plain":
        # closed-loop responses of both stages to the ECG source
        nodes = ["ra", "la", "xcore.s1p", "xcore.s1n", "xcore.s2p", "xcore.s2n"]
        columns = " ".join(f"real(v({node})) imag(v({node}))" for node in nodes)
        lines += ["alter vecg acmag = 1", f"ac {SWEEP}", f"wrdata loops_closed.txt {columns}",
                  "alter vecg acmag = 0"]
    lines += [".endc", ".end"]
    return "\n".join(line for line in lines if line) + "\n"


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def loop_of(folder, name, mode):
    """Return ratio of one loop, differential or common mode, from its two runs."""
    combine = loop_gain.differential if mode == "dm" else loop_gain.common_mode
    injected = 2.0
    frequency, v_run = read_table(folder / f"loops_{name}_{mode}_v.txt", 4)
    frequency_i, i_run = read_table(folder / f"loops_{name}_{mode}_i.txt", 4)
    if frequency.shape != frequency_i.shape or np.any(frequency != frequency_i):
        raise FitError(f"{name} {mode}: the two runs have different frequencies")
    v_device = combine(v_run[:, 0] + 1j * v_run[:, 1], v_run[:, 2] + 1j * v_run[:, 3])
    i_device = combine(i_run[:, 0] + 1j * i_run[:, 1], i_run[:, 2] + 1j * i_run[:, 3])
    tv = loop_gain.voltage_ratio(v_device, injected)
    ti = loop_gain.current_ratio(i_device, injected)
    return frequency, loop_gain.return_ratio(tv, ti)


def stage_bandwidths(folder):
    """-3 dB bandwidths of each stage's closed-loop gain, from 1 kHz."""
    frequency, columns = read_table(folder / "loops_closed.txt", 12)
    ra, la, s1p, s1n, s2p, s2n = fit.complex_columns(columns).T
    return fit.corner(frequency, (s1p - s1n) / (ra - la), 1e3), fit.corner(frequency, (s2p - s2n) / (s1p - s1n), 1e3)


def show(name, value):
    if not math.isfinite(value):
        raise FitError(f"{name} is {value}")
    print(f"{name} = {value:.6g}")


def main():
    for variable in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.environ.get(variable):
            raise FitError(f"${variable} is not set")
    folder = Path(os.environ["SIGNOFF_DIR"])

    netlist, moved = break_outputs(Path(os.environ["SIGNOFF_NETLIST"]).read_text())
    (folder / "loops_cells.spice").write_text(netlist)
    for cell, ports in moved.items():
        print(f"{cell}: output devices broken, " +
              ", ".join(f"{port} {k['n']} NMOS {k['p']} PMOS" for port, k in ports.items()))

    # The operating point of the plain core seeds every later one. Without it each
    # run's operating point takes about 5 s of gmin stepping.
    core = os.path.expandvars((ROOT / "benches" / "loops" / "core.sp").read_text().replace("$ROOT", str(ROOT)))
    run_ngspice(folder, "loops_op", core + operating_points())
    for state in STATES:
        voltages = operating_point(folder / f"loops_op_{state}.txt")
        nodeset = "".join(f".nodeset v({name}) = {value:.12g}\n" for name, value in voltages.items())
        for name in ("xcore.s1p", "xcore.s1n", "xcore.s2p", "xcore.s2n", "ioutp", "ioutn"):
            show(f"{state}_{name.split('.')[-1]}_v", voltages[name])
        run_ngspice(folder, f"loops_{state}", core + nodeset + control(state))

    worst = {"dm": [], "cm": []}
    for name, _, _ in LOOPS:
        for mode in ("dm", "cm"):
            frequency, loop = loop_of(folder, name, mode)
            crossing_hz, margin, least = loop_gain.margins(frequency, loop)
            show(f"{name}_{mode}_cross_hz", crossing_hz)
            show(f"{name}_{mode}_pm_deg", margin)
            show(f"{name}_{mode}_least_deg", least)
            worst[mode].append(least)
    stage1_hz, stage2_hz = stage_bandwidths(folder)
    show("stage1_bw_hz", stage1_hz)
    show("stage2_bw_hz", stage2_hz)
    show("signal_pm_deg", min(worst["dm"]))
    show("common_mode_pm_deg", min(worst["cm"]))


if __name__ == "__main__":
    try:
        main()
    except (FitError, loop_gain.LoopError, ValueError, OSError, KeyError) as error:
        print(f"loops failed: {error}", file=sys.stderr)
        sys.exit(1)
