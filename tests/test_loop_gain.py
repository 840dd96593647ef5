# ==============================================================================
# test_loop_gain.py  known-answer tests of the return ratio and margins
# ==============================================================================
import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from tools import loop_gain

ROOT = Path(__file__).resolve().parent.parent
FREQUENCY = np.logspace(0, 9, 181)


def two_pole(gain, first_hz, second_hz, frequency=FREQUENCY):
    s = 2j * math.pi * frequency
    return gain / ((1 + s / (2 * math.pi * first_hz)) * (1 + s / (2 * math.pi * second_hz)))


def analytic_margin(gain, first_hz, second_hz):
    """Crossover and phase margin of the two-pole loop, solved directly."""
    low, high = 1.0, 1e10
    for _ in range(200):
        middle = math.sqrt(low * high)
        magnitude = gain / math.hypot(1, middle / first_hz) / math.hypot(1, middle / second_hz)
        low, high = (middle, high) if magnitude > 1 else (low, middle)
    phase = math.degrees(math.atan(low / first_hz) + math.atan(low / second_hz))
    return low, 180 - phase


# ------------------------------------------------------------------------------
# Margins
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("second_hz", [2e6, 1.5e5])
def test_two_pole_margin(second_hz):
    loop = two_pole(1e4, 10.0, second_hz)
    crossing_hz, margin, least = loop_gain.margins(FREQUENCY, loop)
    want_hz, want_margin = analytic_margin(1e4, 10.0, second_hz)
    assert crossing_hz == pytest.approx(want_hz, rel=0.01)
    assert margin == pytest.approx(want_margin, abs=0.3)
    assert least == pytest.approx(margin, abs=1e-9)


def test_swapped_sign_reads_no_margin():
    # positive feedback: the phase starts at 180 degrees less the first pole's
    # lag at 1 Hz, atan(0.1)
    loop = -two_pole(1e4, 10.0, 2e6)
    _, margin, least = loop_gain.margins(FREQUENCY, loop)
    assert margin > 90
    assert least == pytest.approx(math.degrees(math.atan(0.1)), abs=1e-3)


def test_phase_through_180_below_crossover():
    # three poles at 1 kHz and two zeros at 100 kHz: the phase passes 180
    # degrees near 20 kHz with gain, then recovers to about 100 at crossover
    s = 2j * math.pi * FREQUENCY
    loop = 1e7 * (1 + s / (2 * math.pi * 1e5)) ** 2 / (1 + s / (2 * math.pi * 1e3)) ** 3
    crossing_hz, margin, least = loop_gain.margins(FREQUENCY, loop)
    assert margin > 60
    assert least == 0.0
    assert crossing_hz > 1e5


def test_worst_taken_from_either_place():
    # a dip to 150 degrees of lag in the band with gain, margin 60 at crossover
    phase = np.where((FREQUENCY > 1e3) & (FREQUENCY < 1e4), -150.0, -120.0)
    magnitude = 1e5 / FREQUENCY
    loop = magnitude * np.exp(1j * np.radians(phase))
    _, margin, least = loop_gain.margins(FREQUENCY, loop)
    assert margin == pytest.approx(60.0, abs=1e-6)
    assert least == pytest.approx(30.0, abs=1e-6)
    phase = np.where((FREQUENCY > 1e3) & (FREQUENCY < 1e4), -100.0, -160.0)
    loop = magnitude * np.exp(1j * np.radians(phase))
    _, margin, least = loop_gain.margins(FREQUENCY, loop)
    assert margin == pytest.approx(20.0, abs=1e-6)
    assert least == pytest.approx(20.0, abs=1e-6)


@pytest.mark.parametrize("loop, frequency", [
    (two_pole(1e4, 10.0, 2e6)[:3], FREQUENCY[:3]),
    (np.where(FREQUENCY > 1e5, np.nan, two_pole(1e4, 10.0, 2e6)), FREQUENCY),
    (two_pole(0.5, 10.0, 2e6), FREQUENCY),
    (two_pole(1e12, 1e8, 1e9), FREQUENCY),
    (two_pole(1e4, 10.0, 2e6), FREQUENCY[::-1]),
])
def test_garbled_inputs_fail(loop, frequency):
    with pytest.raises(loop_gain.LoopError):
        loop_gain.margins(frequency, loop)


# ------------------------------------------------------------------------------
# Double injection
# ------------------------------------------------------------------------------
def test_double_injection_recovers_the_loop():
    # a loop amplifier -A behind Zs drives a load ZL, both complex
    s = 2j * math.pi * FREQUENCY
    gain = 300 / (1 + s / (2 * math.pi * 1e4))
    source = 5e3 + 1 / (s * 1e-13)
    load = 1 / (s * 2e-12) + 1e3
    injected = 2.0

    # voltage run: v_device - v_load = injected, and the device side drives
    # (-A v_load - v_device) / Zs into the load
    v_load = -injected / (1 + gain + source / load)
    v_device = v_load + injected
    # current run: one node, i_injected into it
    node = injected / (1 / load + (1 + gain) / source)
    i_device = -(1 + gain) * node / source

    tv = loop_gain.voltage_ratio(v_device, injected)
    ti = loop_gain.current_ratio(i_device, injected)
    want = gain * load / (source + load)
    assert np.allclose(loop_gain.return_ratio(tv, ti), want, rtol=1e-9)
    assert np.allclose(tv, gain + source / load, rtol=1e-9)
    assert np.allclose(ti, (1 + gain) * load / source, rtol=1e-9)


def test_modes_combine_the_sides():
    p_side, n_side = np.array([3.0 + 1j]), np.array([-1.0 - 1j])
    assert loop_gain.differential(p_side, n_side)[0] == 4.0 + 2j
    assert loop_gain.common_mode(p_side, n_side)[0] == 2.0


# ------------------------------------------------------------------------------
# Break of the output devices
# ------------------------------------------------------------------------------
def loops_bench():
    spec = importlib.util.spec_from_file_location("loops_bench", ROOT / "benches" / "loops.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


AMPLIFIER = """.subckt amp INP INN OUTP OUTN BIAS VDD VSS
xpa  OUTP BIAS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1
xna  OUTP ya VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1
xpb  VDD BIAS OUTN VDD sky130_fd_pr__pfet_01v8 w=1 l=1
xnb  OUTN yb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1
xsw  OUTP SET OUTN VSS sky130_fd_pr__nfet_01v8 w=1 l=1
xcc  OUTP ya sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends amp
"""
GATES = {"amp": {"OUTP": {"BIAS", "ya"}, "OUTN": {"BIAS", "yb"}}}


def test_break_moves_only_the_output_devices():
    bench = loops_bench()
    netlist, moved = bench.break_outputs(AMPLIFIER, GATES)
    lines = netlist.splitlines()
    assert "xpa brk_dp BIAS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1" in lines
    assert "xpb VDD BIAS brk_dn VDD sky130_fd_pr__pfet_01v8 w=1 l=1" in lines
    assert "xsw  OUTP SET OUTN VSS sky130_fd_pr__nfet_01v8 w=1 l=1" in lines
    assert "xcc  OUTP ya sky130_fd_pr__cap_mim_m3_1 w=10 l=10" in lines
    assert "vbrkp brk_dp OUTP dc 0 ac 0" in lines
    assert lines.index("vbrkn brk_dn OUTN dc 0 ac 0") < lines.index(".ends amp")
    assert moved == {"amp": {"OUTP": {"n": 1, "p": 1}, "OUTN": {"n": 1, "p": 1}}}


def test_break_fails_without_a_device_or_a_cell():
    bench = loops_bench()
    with pytest.raises(bench.FitError):
        bench.break_outputs(AMPLIFIER.replace("xnb  OUTN yb", "xnb  OUTN yc"), GATES)
    with pytest.raises(bench.FitError):
        bench.break_outputs(AMPLIFIER.replace(".subckt amp", ".subckt other"), GATES)
