#!/usr/bin/env python3
# ==============================================================================
# preamp_stage1.py  first preamplifier stage layout, SKY130
# ==============================================================================
import argparse
import math
import os
import shutil
import subprocess
import sys

import gdstk

# ------------------------------------------------------------------------------
# Device sizes
# ------------------------------------------------------------------------------
# Width is that of one drawn unit, all fingers together. The drawn totals must
# equal the schematic's, which LVS checks. The fingers of a SERIES entry are
# one schematic device each, joined through their shared diffusion.
#                   model             width   length  fingers
SIZE = {
    "ref":         ("pfet_01v8_lvt",  7.5,    2,      1),
    "refcas":      ("nfet_01v8",      0.42,   8,      1),
    "cascode_p_d": ("pfet_01v8_lvt",  0.42,   8,      1),
    "cascode_n_d": ("nfet_01v8",      2.4,    16,     4),
    "switch_n":    ("nfet_01v8",      0.42,   0.15,   1),
    "switch_p":    ("pfet_01v8",      0.42,   0.15,   1),
    "sc_switch_p": ("pfet_01v8",      0.5,    0.15,   1),
    "tail":        ("pfet_01v8_lvt",  37.5,   2,      5),
    "pair":        ("pfet_01v8_lvt",  200,    0.5,    20),
    "sink":        ("nfet_01v8",      2.4,    16,     2),
    "cascode_n":   ("nfet_01v8",      16,     4,      2),
    "cascode_p":   ("pfet_01v8_lvt",  7.5,    2,      1),
    "source_p":    ("pfet_01v8_lvt",  18.75,  2,      2),
    "pseudo":      ("pfet_01v8",      0.42,   4,      1),
    "cm_tail":     ("pfet_01v8_lvt",  7.5,    2,      1),
    "cm_pair":     ("pfet_01v8_lvt",  3,      2,      1),
    "cm_extra":    ("pfet_01v8_lvt",  22.5,   2,      3),
    "cm_diode":    ("nfet_01v8",      2.4,    16,     2),
    "cm_cascode":  ("nfet_01v8",      22.4,   4,      4),
}

SERIES = {"cascode_n_d", "sink", "cm_diode"}

# units per side of the matched groups
UNITS = {
    "tail": 5,
    "pair": 4,
    "sink": 8,
}

# MIM side in um and unit counts (input and feedback units per side); Cf is
# two units because the drawn SC cells move about twice the schematic cell's
# charge per volt, and one unit left the high-pass at 1.3 Hz (design note 3.8)
CAP = {
    "unit":        22.2,
    "input_units": 20,
    "fb_units":    2,
    "load":        60.0,
    "sense":       9.8,
    "sc":          2.0,
}

# ------------------------------------------------------------------------------
# Layers and rules
# ------------------------------------------------------------------------------
NWELL, DIFF, TAP = (64, 20), (65, 20), (65, 44)
LICON, LI, MCON = (66, 44), (67, 20), (67, 44)
MET1, VIA1, MET2, VIA2 = (68, 20), (68, 44), (69, 20), (69, 44)
MET3, VIA3, MET4, VIA4, MET5 = (70, 20), (70, 44), (71, 20), (71, 44), (72, 20)
NSDM, PSDM = (93, 44), (94, 20)
MET3_LABEL = (70, 5)

GRID        = 0.005
PIN_S       = 0.6     # source bar below a device
PIN_D       = 1.4     # drain bar
PIN_G       = 2.2     # gate and body pins
PIN_STEP    = 0.9     # gate strap and drain pin beside the outer strips
DEVICE_GAP  = 0.8
WELL_GAP    = 2.6
MIM_GAP     = 1.2     # MIM to unrelated metal 3 needs 1.34 um
TRACK_PITCH = 0.9
TRACK_WIDTH = 0.44
CHANNEL_GAP = 0.9
UNIT_PITCH  = (26.5, 24.6)
STRIP_PITCH = 3.6
BUS_PITCH   = 2.6
QUIET       = ("ga", "gb")
SC_STEP     = 0.6     # pin step inside the SC block
SC_GAP      = 0.5
SC_PITCH    = 1.5     # wide track pitch, because every fF on the middle nodes moves Req
SC_BUS      = (1.3, 2.2)  # phase buses beyond the switch rows
SC_FAR_VIA  = 0.45    # NMOS switch gate via, on the side away from its pins
SC_TAP      = 2.9     # tap beyond the phase buses
MIM_MAX     = 30.0    # largest side the kit's MIM generator draws
VIA3_PITCH  = 0.4


def snap(value):
    return round(value / GRID) * GRID


# ------------------------------------------------------------------------------
# Device cells from the kit's generators
# ------------------------------------------------------------------------------
def template_keys():
    keys = set()
    for model, width, length, fingers in SIZE.values():
        keys.add(("mos", model, snap(width / fingers), length, fingers))
    for name in ("unit", "load", "sense", "sc"):
        keys.add(("mim", CAP[name]))
    return sorted(keys, key=str)


def generate(keys, folder):
    shutil.rmtree(folder, ignore_errors=True)
    os.makedirs(folder)
    lines = []
    for index, key in enumerate(keys):
        lines += [f"load tpl{index}", "box 0 0 0 0"]
        if key[0] == "mos":
            _, model, width, length, fingers = key
            lines.append(f"magic::gencell sky130::sky130_fd_pr__{model} d{index} "
                         f"w {width} l {length} nf {fingers} m 1 guard 0 topc 1 botc 0")
        else:
            side = min(key[1], MIM_MAX)
            lines.append(f"magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 d{index} "
                         f"w {side} l {side} nx 1 ny 1")
        lines += [f"save tpl{index}", f"gds write tpl{index}.gds"]
    lines.append("quit -noprompt")
    with open(os.path.join(folder, "generate.tcl"), "w") as handle:
        handle.write("\n".join(lines) + "\n")
    rcfile = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/magic/sky130A.magicrc")
    with open(os.path.join(folder, "magic.log"), "w") as log:
        subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rcfile, "generate.tcl"],
                       cwd=folder, stdout=log, stderr=subprocess.STDOUT, check=True)
    templates = {}
    for index, key in enumerate(keys):
        source = gdstk.read_gds(os.path.join(folder, f"tpl{index}.gds"))
        device = [c for c in source.cells if c.name.startswith("sky130_fd_pr")][0]
        if key[0] == "mim" and key[1] > MIM_MAX:
            device = stretch_mim(device, key[1])
        templates[key] = Template(key, device)
    return templates


def stretch_mim(cell, side):
    """A MIM over the generator's limit, drawn as one device so that LVS sees
    the schematic's single capacitor. Every edge of the largest unit moves out
    from the capm centre, and both via3 arrays are filled again at their pitch."""
    rectangles = {}
    for polygon in cell.polygons:
        (a, b), (c, d) = polygon.bounding_box()
        rectangles.setdefault((polygon.layer, polygon.datatype), []).append((a, b, c, d))
    capm = rectangles[(89, 44)][0]
    grow = (side - (capm[2] - capm[0])) / 2
    cx, cy = (capm[0] + capm[2]) / 2, (capm[1] + capm[3]) / 2
    move = lambda value, centre: value + (grow if value > centre else -grow)
    stretched = gdstk.Cell(f"{cell.name}_{side:g}")
    for layer, shapes in rectangles.items():
        if layer == VIA3:
            continue
        for a, b, c, d in shapes:
            box(stretched, layer, move(a, cx), move(b, cy), move(c, cx), move(d, cy))

    # plate vias inside capm, then the column on the bottom plate beyond it
    vias = rectangles[VIA3]
    plate = [v for v in vias if v[2] <= capm[2]]
    column = [v for v in vias if v[0] > capm[2]]
    x0, x1 = capm[0] - grow, capm[2] + grow
    y0, y1 = capm[1] - grow, capm[3] + grow
    margin_x = min(v[0] for v in plate) - capm[0]
    margin_y = min(v[1] for v in plate) - capm[1]
    size = plate[0][2] - plate[0][0]
    count_x = int((x1 - x0 - 2 * margin_x - size) / VIA3_PITCH + 1e-6) + 1
    count_y = int((y1 - y0 - 2 * margin_y - size) / VIA3_PITCH + 1e-6) + 1
    for i in range(count_x):
        for j in range(count_y):
            x, y = x0 + margin_x + i * VIA3_PITCH, y0 + margin_y + j * VIA3_PITCH
            box(stretched, VIA3, x, y, x + size, y + size)
    column_x = column[0][0] + grow
    margin_y = min(v[1] for v in column) - capm[1]
    count_y = int((y1 - y0 - 2 * margin_y - size) / VIA3_PITCH + 1e-6) + 1
    for j in range(count_y):
        y = y0 + margin_y + j * VIA3_PITCH
        box(stretched, VIA3, column_x, y, column_x + size, y + size)
    return stretched


class Template:
    def __init__(self, key, cell):
        self.key, self.cell = key, cell
        (self.x0, self.y0), (self.x1, self.y1) = cell.bounding_box()
        shapes = {}
        for polygon in cell.polygons:
            (a, b), (c, d) = polygon.bounding_box()
            shapes.setdefault((polygon.layer, polygon.datatype), []).append((a, b, c, d))
        if key[0] == "mos":
            diff = shapes[DIFF][0]
            metal = shapes[MET1]
            self.strips = sorted((m for m in metal if m[3] <= diff[3] + 0.05), key=lambda m: m[0])
            self.gates = sorted((m for m in metal if m[1] > diff[3]), key=lambda m: m[0])
        else:
            plates = sorted(shapes[MET4], key=lambda m: (m[2] - m[0]) * (m[3] - m[1]))
            self.strip, self.plate = plates[0], plates[-1]


# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------
class Frame:
    """Placement of a device: offset and optional mirror about its vertical axis."""

    def __init__(self, x, y, flip):
        self.x, self.y, self.flip = x, y, flip

    def point(self, x, y):
        return (self.x - x if self.flip else self.x + x, self.y + y)


def box(cell, layer, x0, y0, x1, y1, frame=None):
    if frame:
        x0, y0 = frame.point(x0, y0)
        x1, y1 = frame.point(x1, y1)
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                             (snap(max(x0, x1)), snap(max(y0, y1))),
                             layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, side, frame=None):
    box(cell, layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2, frame)


def via1(cell, x, y, frame=None):
    square(cell, VIA1, x, y, 0.15, frame)
    square(cell, MET1, x, y, 0.34, frame)
    square(cell, MET2, x, y, 0.44, frame)


def stack(cell, x, y):
    """met2 to met4 through via2 and via3"""
    square(cell, MET2, x, y, 0.44)
    square(cell, VIA2, x, y, 0.2)
    square(cell, MET3, x, y, 0.5)
    square(cell, VIA3, x, y, 0.2)
    square(cell, MET4, x, y, 0.5)


def reference(cell, device, frame):
    if frame.flip:
        cell.add(gdstk.Reference(device, (frame.x, frame.y), rotation=math.pi, x_reflection=True))
    else:
        cell.add(gdstk.Reference(device, (frame.x, frame.y)))


def tap_strip(cell, x0, x1, y0, kind):
    """Well or substrate tap, 0.6 um high, with metal 1 on top."""
    box(cell, TAP, x0, y0, x1, y0 + 0.6)
    box(cell, NSDM if kind == "n" else PSDM, x0 - 0.125, y0 - 0.125, x1 + 0.125, y0 + 0.725)
    box(cell, LI, x0, y0 + 0.05, x1, y0 + 0.55)
    box(cell, MET1, x0, y0, x1, y0 + 0.6)
    count = int((x1 - x0 - 0.3) / 0.5) + 1
    start = (x0 + x1) / 2 - (count - 1) * 0.25
    for index in range(count):
        square(cell, LICON, start + index * 0.5, y0 + 0.3, 0.17)
        square(cell, MCON, start + index * 0.5, y0 + 0.3, 0.17)


# ------------------------------------------------------------------------------
# Row elements
# ------------------------------------------------------------------------------
class Mos:
    def __init__(self, size, drain, gate, source, body, flip=False, step=PIN_STEP, series=None,
                 far=False):
        model, width, length, fingers = SIZE[size]
        self.step, self.far = step, far
        self.series = size in SERIES if series is None else series
        self.key = ("mos", model, snap(width / fingers), length, fingers)
        self.nets = {"D": drain, "G": gate, "S": source}
        self.body, self.flip, self.pmos = body, flip, model.startswith("p")

    def measure(self, tpl):
        self.tpl = tpl
        self.gx = tpl.strips[0][0] + 0.115 - self.step
        self.dx = tpl.strips[-1][0] + 0.115 + self.step
        left, right = min(tpl.x0, self.gx - 0.4), max(tpl.x1, self.dx + 0.4)
        if self.far:
            left = tpl.x0
        return left, right

    def draw(self, cell, x, pins):
        tpl = self.tpl
        frame = Frame(x, -tpl.y0, self.flip)
        reference(cell, tpl.cell, frame)
        base = tpl.y0
        ys, yd, yg = base - PIN_S, base - PIN_D, base - PIN_G

        # gate bar and strap, or a via beyond the device for a far gate
        top = tpl.gates[0]
        if self.far:
            yf, fx = self.far_y + tpl.y0, (top[0] + top[2]) / 2
            box(cell, MET1, top[0], top[1], tpl.gates[-1][2], yf + 0.17, frame)
            via1(cell, fx, yf, frame)
            self.far_pin = (*frame.point(fx, yf), self.nets["G"])
        else:
            box(cell, MET1, self.gx - 0.15, top[1], tpl.gates[-1][2], top[3], frame)
            box(cell, MET1, self.gx - 0.15, yg - 0.17, self.gx + 0.15, top[3], frame)
            via1(cell, self.gx, yg, frame)

        # sources on metal 2, drains on metal 1; a stack's inner strips stay bare
        if self.series:
            sources, drains = tpl.strips[-1:], tpl.strips[:1]
        else:
            sources, drains = tpl.strips[0::2], tpl.strips[1::2]
        for strip in sources:
            centre = (strip[0] + strip[2]) / 2
            box(cell, MET1, strip[0], ys, strip[2], strip[1], frame)
            via1(cell, centre, ys, frame)
        first, last = sources[0], sources[-1]
        box(cell, MET2, (first[0] + first[2]) / 2 - 0.22, ys - 0.22,
            (last[0] + last[2]) / 2 + 0.22, ys + 0.22, frame)
        for strip in drains:
            box(cell, MET1, strip[0], yd - 0.17, strip[2], strip[1], frame)
        box(cell, MET1, drains[0][0], yd - 0.17, self.dx + 0.17, yd + 0.17, frame)
        via1(cell, self.dx, yd, frame)

        sx = (first[0] + first[2]) / 2
        near = [("S", sx, ys), ("D", self.dx, yd)]
        if not self.far:
            near.insert(0, ("G", self.gx, yg))
        for name, px, py in near:
            gx, gy = frame.point(px, py)
            pins.append((gx, gy, self.nets[name], MET2))


class Mim:
    def __init__(self, size, top, bottom, flip=False):
        self.key = ("mim", CAP[size])
        self.nets = (top, bottom)
        self.flip, self.body, self.pmos = flip, None, False

    def measure(self, tpl):
        self.tpl = tpl
        return tpl.x0 - MIM_GAP, tpl.x1 + MIM_GAP

    def draw(self, cell, x, pins):
        tpl = self.tpl
        frame = Frame(x, MIM_GAP - tpl.y0, self.flip)
        reference(cell, tpl.cell, frame)
        plate, strip = tpl.plate, tpl.strip
        low = tpl.y0 - MIM_GAP
        tx = plate[0] + 0.45
        bx = (strip[0] + strip[2]) / 2
        box(cell, MET4, tx - 0.25, low - PIN_D - 0.25, tx + 0.25, plate[1] + 0.5, frame)
        box(cell, MET4, strip[0], low - PIN_G - 0.25, strip[2], strip[1] + 0.5, frame)
        for net, px, py in ((self.nets[0], tx, low - PIN_D), (self.nets[1], bx, low - PIN_G)):
            gx, gy = frame.point(px, py)
            pins.append((gx, gy, net, MET4))


class Tie:
    """Body strap from a tap strip down to the pin line."""

    def __init__(self, net):
        self.net, self.key, self.flip, self.body, self.pmos = net, None, False, None, False

    def measure(self, tpl):
        return -0.4, 0.4


# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------
class Group:
    """Devices side by side, optionally in one well or over one substrate tap."""

    def __init__(self, elements, well=None):
        self.elements, self.well = elements, well

    def measure(self, templates):
        self.spans, x = [], 0.0
        for element in self.elements:
            left, right = element.measure(templates.get(element.key))
            if element.flip:
                left, right = -right, -left
            self.spans.append((x - left, element))
            x += right - left + DEVICE_GAP
        self.width = x - DEVICE_GAP
        return self.width

    def draw(self, cell, x0, flip, pins, extent):
        """Draw from x0 outwards (to the left when flip)."""
        placed = []
        for offset, element in self.spans:
            x = x0 - offset if flip else x0 + offset
            element.flip ^= flip
            if isinstance(element, Tie):
                placed.append((x, element))
            else:
                element.draw(cell, x, pins)
            element.flip ^= flip
        left, right = sorted((x0, x0 - self.width if flip else x0 + self.width))
        extent.append((left, right, self))
        for x, tie in placed:
            pins.append((x, -PIN_G, tie.net, MET2))
        self.placed = placed


def build_row(name, center, sides, templates, pins):
    """A row: a centre group and pairs of groups placed outwards, mirrored."""
    cell = gdstk.Cell(name)
    extent = []
    center.measure(templates)
    center.draw(cell, -center.width / 2, False, pins, extent)
    inner = center.width / 2 + WELL_GAP
    for right, left in sides:
        width = max(right.measure(templates), left.measure(templates))
        right.draw(cell, inner, False, pins, extent)
        left.draw(cell, -inner, True, pins, extent)
        inner += width + WELL_GAP
    return cell, extent, inner - WELL_GAP


def finish_top_row(cell, extent, templates):
    """Wells and their taps for the PMOS row."""
    for left, right, group in extent:
        if group.well is None:
            continue
        height = max(templates[e.key].y1 - templates[e.key].y0
                     for e in group.elements if e.key)
        tap_y = height + 0.8
        box(cell, NWELL, left - 0.6, 0.0, right + 0.6, tap_y + 0.9)
        tap_strip(cell, left - 0.2, right + 0.2, tap_y, "n")
        for x, _ in group.placed:
            box(cell, MET1, x - 0.15, -PIN_G - 0.17, x + 0.15, tap_y + 0.3)
            via1(cell, x, -PIN_G)


def finish_bottom_row(cell, extent, templates):
    """Substrate taps along the NMOS groups, none under the MIMs."""
    height = max(templates[e.key].y1 - templates[e.key].y0
                 for _, _, g in extent for e in g.elements if isinstance(e, Mos))
    tap_y = height + 0.8
    for left, right, group in extent:
        if any(isinstance(e, Mim) for e in group.elements):
            continue
        tap_strip(cell, left - 0.2, right + 0.2, tap_y, "p")
        for x, _ in group.placed:
            box(cell, MET1, x - 0.15, -PIN_G - 0.17, x + 0.15, tap_y + 0.3)
            via1(cell, x, -PIN_G)


# ------------------------------------------------------------------------------
# Netlist of the stage, arranged as rows
# ------------------------------------------------------------------------------
class ScBlock:
    """One SC resistor: switch columns of a PMOS over an NMOS, local tracks
    between them, the four MIM units above and the phase inverters at the outer
    end. Only A, B, the phases and the supplies leave the block, so the middle
    nodes never reach the channel.

    Each switch takes its gate on the far side of its device, from a phase bus
    beyond the row, so no switched node crosses or runs beside a clock. The
    caps' metal-4 drops cross the PMOS buses (metal 2) over a VDD plate on
    metal 3. Between the rows the clocks run only over the inverters."""

    EXTERNAL = ("VDD", "PH1", "PH2", "VSS")

    def __init__(self, side, flip=False):
        self.side, self.flip, self.key, self.body, self.pmos = side, flip, None, None, False

    def columns(self):
        a, b = ("ga", "OUTN") if self.side == "a" else ("gb", "OUTP")
        n = lambda name: f"{self.side}_{name}"
        p_switch = lambda d, g, s: Mos("sc_switch_p", d, g, s, "VDD", step=SC_STEP, far=True)
        n_switch = lambda d, g, s: Mos("switch_n", d, g, s, "VSS", step=SC_STEP, far=True)
        p_dummy = lambda: Mos("sc_switch_p", "VDD", "VDD", "VDD", "VDD", step=SC_STEP)
        n_dummy = lambda: Mos("switch_n", "VSS", "VSS", "VSS", "VSS", step=SC_STEP)
        gate = {"PH1": n("ph1b"), "PH2": n("ph2b")}
        columns = [(Tie("VDD"), Tie("VSS")), (p_dummy(), n_dummy())]
        for drain, phase, source in ((a, "PH2", n("n1")), (n("n1"), "PH1", n("p")),
                                     (n("p"), "PH2", n("q3")), (n("q3"), "PH1", n("q4")),
                                     (n("p"), "PH2", n("q4")), (n("n4"), "PH1", n("q3")),
                                     (b, "PH2", n("n4"))):
            columns.append((p_switch(drain, gate[phase], source), n_switch(drain, phase, source)))
        columns.append((p_dummy(), n_dummy()))
        for phase in ("PH1", "PH2"):
            columns.append((Mos("switch_p", gate[phase], phase, "VDD", "VDD", step=SC_STEP),
                            Mos("switch_n", gate[phase], phase, "VSS", "VSS", step=SC_STEP)))
        caps = [Mim("sc", n("n1"), n("mid")), Mim("sc", n("mid"), n("n4")),
                Mim("sc", n("p"), n("q3")), Mim("sc", n("p"), n("q4"))]

        # Over the inverters the clock tracks take rows whose own tracks end
        # several columns earlier.
        rows = ["VDD", n("n1"), n("n4"), n("p"), n("q3"), n("q4"), a, b, "VSS"]
        shared = {n("ph1b"): n("n1"), n("ph2b"): n("p"), "PH1": n("q4"), "PH2": a}
        buses = {"upper": (n("ph1b"), n("ph2b")), "lower": ("PH1", "PH2")}
        return columns, caps, rows, shared, buses, (a, b)

    def build(self, templates):
        side = self.side
        columns, caps, rows, shared, buses, ends = self.columns()
        local = f"{side}_mid"
        upper, lower, top = (gdstk.Cell(f"sc_{side}_{part}") for part in ("pmos", "nmos", "caps"))
        self.cells = [upper, lower, top]
        block = gdstk.Cell(f"sc_resistor_{side}")
        self.cells.append(block)
        heights = {}
        for part, devices in (("upper", [c[0] for c in columns]), ("lower", [c[1] for c in columns])):
            heights[part] = max(templates[d.key].y1 - templates[d.key].y0 for d in devices if d.key)

        # gate vias on the PMOS buses and just beyond the NMOS
        for p_device, n_device in columns:
            if isinstance(p_device, Mos) and p_device.far:
                bus = buses["upper"].index(p_device.nets["G"])
                p_device.far_y = heights["upper"] + SC_BUS[bus]
            if isinstance(n_device, Mos) and n_device.far:
                n_device.far_y = heights["lower"] + SC_FAR_VIA

        # switch columns
        p_pins, n_pins, ties, x, centres = [], [], [], 0.0, []
        for p_device, n_device in columns:
            spans = []
            for device in (p_device, n_device):
                left, right = device.measure(templates.get(device.key))
                spans.append((left, right))
            left = min(l for l, _ in spans)
            right = max(r for _, r in spans)
            x -= left
            centres.append(x)
            for device, cell, pins in ((p_device, upper, p_pins), (n_device, lower, n_pins)):
                if isinstance(device, Tie):
                    pins.append((x, -PIN_G, device.net, MET2))
                    ties.append((cell, x))
                else:
                    device.draw(cell, x, pins)
            x += right + SC_GAP
        width = x - SC_GAP

        # wells and taps, beyond the phase buses
        p_tap = heights["upper"] + SC_TAP
        box(upper, NWELL, -0.6, 0.0, width + 0.6, p_tap + 0.9)
        tap_strip(upper, -0.2, width + 0.2, p_tap, "n")
        n_tap = heights["lower"] + SC_TAP
        tap_strip(lower, -0.2, width + 0.2, n_tap, "p")
        for cell, tie_x in ties:
            tap_y = p_tap if cell is upper else n_tap
            box(cell, MET1, tie_x - 0.15, -PIN_G - 0.17, tie_x + 0.15, tap_y + 0.3)
            via1(cell, tie_x, -PIN_G)

        # rows round the tracks
        track_y = {net: PIN_G + CHANNEL_GAP + (len(rows) - 0.5 - k) * SC_PITCH
                   for k, net in enumerate(rows)}
        for net, row in shared.items():
            track_y[net] = track_y[row]
        y_upper = PIN_G + 2 * CHANNEL_GAP + len(rows) * SC_PITCH + PIN_G
        block.add(gdstk.Reference(upper, (0, y_upper)))
        block.add(gdstk.Reference(lower, (0, 0), x_reflection=True))
        bottom = -(n_tap + 0.6 + 1.0)

        # caps above the well, their plates brought down to the tracks on
        # metal 4; the caps end over the last switch, so that no drop lands
        # among the inverters' clock tracks
        cap_pins, x = [], 0.0
        for cap in caps:
            left, right = cap.measure(templates[cap.key])
            cap.draw(top, x - left, cap_pins)
            x += right - left
        x_caps = centres[-4] - max(px for px, _, _, _ in cap_pins)
        y_caps = y_upper + p_tap + 0.9 + 1.5 + PIN_G
        block.add(gdstk.Reference(top, (x_caps, y_caps)))
        cap_pins = [(px + x_caps, py, net, layer) for px, py, net, layer in cap_pins]
        span = {}
        for px, py, net, _ in cap_pins:
            py += y_caps
            if net == local:
                continue
            box(block, MET4, px - 0.2, track_y[net], px + 0.2, py)
            square(block, MET4, px, track_y[net], 0.44)
            square(block, VIA3, px, track_y[net], 0.2)
            span.setdefault(net, []).append(px)

        # C1 meets C2 on metal 4 beside the caps, because a track for it would
        # add its wiring to the series pair and move Req
        joint = [(px, py + y_caps) for px, py, net, _ in cap_pins if net == local]
        low = min(py for _, py in joint)
        for px, py in joint:
            box(block, MET4, px - 0.2, low - 0.2, px + 0.2, py)
        box(block, MET4, min(px for px, _ in joint) - 0.2, low - 0.2,
            max(px for px, _ in joint) + 0.2, low + 0.2)

        # switch pins to the tracks
        for pins, shift, sign in ((p_pins, y_upper, 1), (n_pins, 0.0, -1)):
            for px, py, net, _ in pins:
                py = shift + sign * py
                box(block, MET2, px - 0.15, track_y[net], px + 0.15, py)
                square(block, MET2, px, track_y[net], 0.44)
                square(block, VIA2, px, track_y[net], 0.2)
                span.setdefault(net, []).append(px)

        # phase buses: metal 2 above the PMOS, metal 3 below the NMOS
        bus_y, bus_x = {}, {}
        for net, offset in zip(buses["upper"], SC_BUS):
            bus_y[net] = y_upper + heights["upper"] + offset
        for net, offset in zip(buses["lower"], SC_BUS):
            bus_y[net] = -(heights["lower"] + offset)
        for p_device, n_device in columns:
            if isinstance(p_device, Mos) and p_device.far:
                px, _, net = p_device.far_pin
                bus_x.setdefault(net, []).append(px)
            if isinstance(n_device, Mos) and n_device.far:
                px, py, net = n_device.far_pin
                box(block, MET2, px - 0.15, bus_y[net], px + 0.15, -py)
                square(block, MET2, px, bus_y[net], 0.44)
                square(block, VIA2, px, bus_y[net], 0.2)
                bus_x.setdefault(net, []).append(px)

        # risers from the inverters up to the PMOS buses, then exits down the
        # outer side; PH1 and PH2 meet their buses on the way
        self.exits = []
        for k, net in enumerate(list(buses["upper"]) + list(self.EXTERNAL)):
            ex = width + 1.2 + k * 1.0
            end = bus_y[net] if net in buses["upper"] else bottom - PIN_G
            box(block, MET2, ex - 0.15, min(end, track_y[net]), ex + 0.15, max(end, track_y[net]))
            square(block, MET2, ex, track_y[net], 0.44)
            square(block, VIA2, ex, track_y[net], 0.2)
            span.setdefault(net, []).append(ex)
            if net in buses["upper"]:
                square(block, MET2, ex, bus_y[net], 0.44)
                bus_x[net].append(ex)
            elif net in buses["lower"]:
                square(block, MET2, ex, bus_y[net], 0.44)
                square(block, VIA2, ex, bus_y[net], 0.2)
                bus_x[net].append(ex)
            if net in self.EXTERNAL:
                self.exits.append((ex, bottom - PIN_G, net))

        # A and B leave on the inner side, beyond the caps
        inner = min(-1.2, min(px for px, _, _, _ in cap_pins) - 1.0)
        for k, net in enumerate(ends):
            ex = inner - 1.0 + k * 1.0
            box(block, MET2, ex - 0.15, bottom - PIN_G, ex + 0.15, track_y[net])
            square(block, MET2, ex, track_y[net], 0.44)
            square(block, VIA2, ex, track_y[net], 0.2)
            self.exits.append((ex, bottom - PIN_G, net))
            span.setdefault(net, []).append(ex)

        # each track and bus runs only between its own pins
        for net, xs in span.items():
            box(block, MET3, min(xs) - 0.4, track_y[net] - TRACK_WIDTH / 2, max(xs) + 0.4,
                track_y[net] + TRACK_WIDTH / 2)
        for net, xs in bus_x.items():
            layer = MET2 if net in buses["upper"] else MET3
            box(block, layer, min(xs) - 0.4, bus_y[net] - TRACK_WIDTH / 2, max(xs) + 0.4,
                bus_y[net] + TRACK_WIDTH / 2)

        # VDD plate over the PMOS row and its buses, and a VSS strip over the
        # NMOS tap that hides the lower buses from the stage's channel below
        reach = [x for xs in bus_x.values() for x in xs]
        x0 = min(reach) - 1.0
        vss_x = max(ex for ex, _, net in self.exits if net == "VSS")
        for y0, y1, x1, tap_y in ((y_upper, y_upper + p_tap + 0.6, width + 0.2, y_upper + p_tap + 0.3),
                                  (-n_tap - 0.6, -n_tap, vss_x + 0.3, -n_tap - 0.3)):
            box(block, MET3, x0, y0, x1, y1)
            count = int((width - x0 - 0.8) / 4.0) + 1
            for index in range(count + 1):
                tx = x0 + 0.5 + index * (width - x0 - 0.8) / count
                via1(block, tx, tap_y)
                square(block, VIA2, tx, tap_y, 0.2)
        square(block, VIA2, vss_x, -n_tap - 0.3, 0.2)
        self.block, self.bottom = block, bottom
        (self.x0, _), (self.x1, _) = block.bounding_box()

    def measure(self, tpl):
        return self.x0 - 0.6, self.x1 + 0.6

    def draw(self, cell, x, pins):
        frame = Frame(x, -self.bottom, self.flip)
        reference(cell, self.block, frame)
        for ex, ey, net in self.exits:
            pins.append((*frame.point(ex, ey), net, MET2))


def pair_units():
    units = UNITS["pair"]
    order = "".join("AB" if k % 2 == 0 else "BA" for k in range(units))
    nets = {"A": ("fa", "ga"), "B": ("fb", "gb")}
    devices = [Mos("pair", "tail", "tail", "tail", "tail")]
    devices += [Mos("pair", nets[c][0], nets[c][1], "tail", "tail", flip=k < units)
                for k, c in enumerate(order)]
    devices.append(Mos("pair", "tail", "tail", "tail", "tail", flip=True))
    return devices


def sink_units():
    units = UNITS["sink"]
    left = ["fa" if k % 2 == 0 else "fb" for k in range(units)]
    right = ["fb" if k % 2 == 0 else "fa" for k in range(units)]
    order = ["VSS", "cmx"] + left[::-1] + right + ["dumpx", "VSS"]
    gates = {"VSS": "VSS", "cmx": "vcmfb", "fa": "vcmfb", "fb": "vcmfb", "dumpx": "cmdump"}
    size = {"cmx": "cm_diode", "dumpx": "cm_diode"}
    half = len(order) // 2

    # dummies have their fingers in parallel, so that every terminal is VSS and LVS drops them
    devices = [Tie("VSS")]
    devices += [Mos(size.get(d, "sink"), d, gates[d], "VSS", "VSS", flip=k < half,
                    series=d != "VSS")
                for k, d in enumerate(order)]
    devices.append(Tie("VSS"))
    return devices


def tails():
    return [Mos("tail", "tail", "IREF", "VDD", "VDD") for _ in range(UNITS["tail"])]


SC_BLOCKS = {}


def top_row():
    center = Group(pair_units(), well="tail")
    center.elements.insert(0, Tie("tail"))
    center.elements.append(Tie("tail"))
    sides = [
        (Group([Tie("VDD")] + tails(), "VDD"), Group([Tie("VDD")] + tails(), "VDD")),
        (Group([Tie("VDD"),
                Mos("cascode_p", "OUTP", "vcp", "tb", "VDD"),
                Mos("source_p", "tb", "IREF", "VDD", "VDD"),
                Mos("switch_p", "cms", "settleb", "OUTP", "VDD"),
                Mos("switch_p", "gb", "settleb", "OUTP", "VDD")], "VDD"),
         Group([Tie("VDD"),
                Mos("cascode_p", "OUTN", "vcp", "ta", "VDD"),
                Mos("source_p", "ta", "IREF", "VDD", "VDD"),
                Mos("switch_p", "cms", "settleb", "OUTN", "VDD"),
                Mos("switch_p", "ga", "settleb", "OUTN", "VDD")], "VDD")),
        (Group([Tie("mcp"),
                Mos("pseudo", "OUTP", "mcp", "mcp", "mcp"),
                Mos("pseudo", "cms", "mcp", "mcp", "mcp")], "mcp"),
         Group([Tie("mcn"),
                Mos("pseudo", "OUTN", "mcn", "mcn", "mcn"),
                Mos("pseudo", "cms", "mcn", "mcn", "mcn")], "mcn")),
        (Group([Tie("cmt"),
                Mos("cm_pair", "cmdump", "cms", "cmt", "cmt"),
                Mos("cm_pair", "vcmfb", "VCM", "cmt", "cmt")], "cmt"),
         Group([Tie("VDD"),
                Mos("ref", "IREF", "IREF", "VDD", "VDD"),
                Mos("ref", "nref1", "IREF", "VDD", "VDD"),
                Mos("ref", "nref", "IREF", "nref1", "VDD"),
                Mos("ref", "vcn", "IREF", "VDD", "VDD")], "VDD")),
        (Group([Tie("VDD"),
                Mos("cm_tail", "cmt", "IREF", "VDD", "VDD"),
                Mos("cm_extra", "vcmfb", "IREF", "VDD", "VDD")], "VDD"),
         Group([Tie("VDD"),
                Mos("cascode_p_d", "vcp", "vcp", "VDD", "VDD"),
                Mos("switch_p", "settleb", "SETTLE", "VDD", "VDD")], "VDD")),
        (Group([SC_BLOCKS["b"]]), Group([SC_BLOCKS["a"]])),
    ]
    return center, sides


def bottom_row():
    center = Group(sink_units())
    sides = [
        (Group([Mos("cm_cascode", "cmdump", "vcn", "dumpx", "VSS"), Tie("VSS")]),
         Group([Mos("cm_cascode", "vcmfb", "vcn", "cmx", "VSS"), Tie("VSS")])),
        (Group([Mos("cascode_n", "OUTP", "vcn", "fb", "VSS"),
                Mos("switch_n", "cms", "SETTLE", "OUTP", "VSS"),
                Mos("switch_n", "gb", "SETTLE", "OUTP", "VSS"), Tie("VSS")]),
         Group([Mos("cascode_n", "OUTN", "vcn", "fa", "VSS"),
                Mos("switch_n", "cms", "SETTLE", "OUTN", "VSS"),
                Mos("switch_n", "ga", "SETTLE", "OUTN", "VSS"), Tie("VSS")])),
        (Group([Mos("cascode_n_d", "vcn", "vcn", "VSS", "VSS"),
                Mos("switch_n", "settleb", "SETTLE", "VSS", "VSS"), Tie("VSS")]),
         Group([Mos("refcas", "nref", "nref", "VSS", "VSS"),
                Mos("refcas", "vcp", "nref", "VSS", "VSS"), Tie("VSS")])),
        (Group([Mim("sense", "OUTP", "cms"), Mim("load", "OUTP", "VSS")]),
         Group([Mim("sense", "OUTN", "cms"), Mim("load", "OUTN", "VSS")])),
    ]
    return center, sides


# ------------------------------------------------------------------------------
# Cin and Cf arrays
# ------------------------------------------------------------------------------
def array_slots(side):
    """Feedback units at the centre, input units round them, a ring of dummies."""
    top_in, gate, out = ("INP", "ga", "OUTN") if side == "a" else ("INN", "gb", "OUTP")
    used = CAP["input_units"] + CAP["fb_units"]
    cols = math.ceil(math.sqrt(used))
    rows = math.ceil(used / cols)
    centre = ((cols - 1) / 2, (rows - 1) / 2)
    core = sorted(((r, c) for r in range(rows) for c in range(cols)),
                  key=lambda rc: ((rc[1] - centre[0]) ** 2 + (rc[0] - centre[1]) ** 2, rc))
    kinds = {}
    for index, (r, c) in enumerate(core):
        if index < CAP["fb_units"]:
            kinds[(r + 1, c + 1)] = (gate, out)
        elif index < used:
            kinds[(r + 1, c + 1)] = (top_in, gate)
    slots = {}
    for r in range(rows + 2):
        for c in range(cols + 2):
            slots[(r, c)] = kinds.get((r, c), ("VSS", "VSS"))
    return slots, rows + 2, cols + 2, [top_in, gate, "VSS", out]


def draw_array(cell, side, templates, x_inner, y_mid, flip):
    """Returns the bus x of each net and the strips' y."""
    slots, rows, cols, nets = array_slots(side)
    tpl = templates[("mim", CAP["unit"])]
    px, py = UNIT_PITCH
    sign = -1 if flip else 1
    offset = {net: (k - (len(nets) - 1) / 2) * STRIP_PITCH for k, net in enumerate(nets)}
    bus_x = {net: x_inner + (1.5 + k) * BUS_PITCH * sign for k, net in enumerate(nets)}
    start = x_inner + (len(nets) + 1) * BUS_PITCH * sign
    strips = {net: [] for net in nets}
    for r in range(rows):
        y = y_mid + (r - (rows - 1) / 2) * py
        reach = {}
        for c in range(cols):
            x = start + (c + 0.5) * px * sign
            frame = Frame(x, y, flip)
            reference(cell, tpl.cell, frame)
            top, bottom = slots[(r, c)]
            square(cell, VIA4, -3.0, offset[top], 0.8, frame)
            strip = tpl.strip
            box(cell, MET4, strip[0], offset[bottom] - 0.75, strip[2] + 1.2, offset[bottom] + 0.75, frame)
            square(cell, VIA4, strip[2] + 0.5, offset[bottom], 0.8, frame)
            reach[top] = reach[bottom] = start + (c + 1) * px * sign

        # each strip runs only as far as its last unit in the row
        for net, end in reach.items():
            ys = y + offset[net]
            box(cell, MET5, bus_x[net] - sign, ys - 1.0, end, ys + 1.0)
            square(cell, VIA4, bus_x[net], ys, 0.8)
            strips[net].append(ys)
    return bus_x, strips


# ------------------------------------------------------------------------------
# Channel between the rows
# ------------------------------------------------------------------------------
def assign_tracks(spans):
    """Left-edge packing of net intervals onto horizontal tracks."""
    tracks, ends = {}, []
    for net, (low, high) in sorted(spans.items(), key=lambda item: item[1][0]):
        for index, end in enumerate(ends):
            if end + 1.2 < low:
                ends[index] = high
                tracks[net] = index
                break
        else:
            tracks[net] = len(ends)
            ends.append(high)
    return tracks, len(ends)


def channel_tracks(spans):
    """Gate nodes get a track of their own with an empty track either side."""
    quiet = {net: span for net, span in spans.items() if net in QUIET}
    tracks, count = assign_tracks({n: v for n, v in spans.items() if n not in QUIET})
    shielded, extra = assign_tracks(quiet)
    for net, index in shielded.items():
        tracks[net] = count + 1 + 2 * index
    return tracks, count + 2 * extra + 1


def build(folder):
    templates = generate(template_keys(), os.path.join(folder, "devices"))
    library = gdstk.Library("preamp_stage1")
    for tpl in templates.values():
        for dependency in [tpl.cell] + tpl.cell.dependencies(True):
            if dependency not in library.cells:
                library.add(dependency)
    top = gdstk.Cell("preamp_stage1")

    # SC resistor blocks
    for side in ("a", "b"):
        SC_BLOCKS[side] = ScBlock(side)
        SC_BLOCKS[side].build(templates)
        library.add(*SC_BLOCKS[side].cells)

    # rows
    upper_pins, lower_pins = [], []
    center, sides = top_row()
    upper, upper_extent, upper_span = build_row("stage1_pmos", center, sides, templates, upper_pins)
    finish_top_row(upper, upper_extent, templates)
    center, sides = bottom_row()
    lower, lower_extent, lower_span = build_row("stage1_nmos", center, sides, templates, lower_pins)
    finish_bottom_row(lower, lower_extent, templates)
    library.add(upper, lower)
    span = max(upper_span, lower_span) + 2.0

    # arrays and their buses, placed before the channel is known
    bus_points = []
    arrays = {}
    for side, flip in (("a", True), ("b", False)):
        x_inner = -span if flip else span
        arrays[side] = (x_inner, flip)
        slots, rows, cols, nets = array_slots(side)
        for k, net in enumerate(nets):
            bus_points.append((x_inner + (1.5 + k) * BUS_PITCH * (-1 if flip else 1), net))

    # tracks
    spans = {}
    for x, _, net, _ in upper_pins + lower_pins:
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x), max(high, x))
    for x, net in bus_points:
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x), max(high, x))
    spans = {net: (low - 1.0, high + 1.0) for net, (low, high) in spans.items()}
    tracks, count = channel_tracks(spans)
    channel = count * TRACK_PITCH + 2 * CHANNEL_GAP
    track_y = {net: channel / 2 - CHANNEL_GAP - (index + 0.5) * TRACK_PITCH
               for net, index in tracks.items()}
    y_upper = channel / 2 + PIN_G + 0.9
    y_lower = -channel / 2 - PIN_G - 0.9
    top.add(gdstk.Reference(upper, (0, y_upper)))
    top.add(gdstk.Reference(lower, (0, y_lower), x_reflection=True))
    for net, (low, high) in spans.items():
        y = track_y[net]
        box(top, MET3, low, y - TRACK_WIDTH / 2, high, y + TRACK_WIDTH / 2)

    # stubs: metal 2 down from the PMOS row, metal 4 up from the NMOS row
    for x, y, net, layer in upper_pins:
        y += y_upper
        if layer != MET2:
            stack(top, x, y)
        box(top, MET2, x - 0.15, track_y[net], x + 0.15, y)
        square(top, MET2, x, track_y[net], 0.44)
        square(top, VIA2, x, track_y[net], 0.2)
    for x, y, net, layer in lower_pins:
        y = y_lower - y
        if layer != MET4:
            stack(top, x, y)
        box(top, MET4, x - 0.2, y, x + 0.2, track_y[net])
        square(top, MET4, x, track_y[net], 0.44)
        square(top, VIA3, x, track_y[net], 0.2)

    # arrays
    array_cells = {}
    for side, (x_inner, flip) in arrays.items():
        cell = gdstk.Cell(f"stage1_caps_{side}")
        bus_x, strips = draw_array(cell, side, templates, x_inner, 0.0, flip)
        for net, x in bus_x.items():
            ys = strips[net] + [track_y[net]]
            box(cell, MET4, x - 0.6, min(ys) - 0.8, x + 0.6, max(ys) + 0.8)
            square(cell, VIA3, x, track_y[net], 0.2)
        library.add(cell)
        top.add(gdstk.Reference(cell))

    # ports
    for port in ("INP", "INN", "OUTP", "OUTN", "VCM", "PH1", "PH2", "SETTLE", "IREF", "VDD", "VSS"):
        low, high = spans[port]
        top.add(gdstk.Label(port, ((low + high) / 2, track_y[port]), layer=MET3_LABEL[0],
                            texttype=MET3_LABEL[1]))

    library.add(top)
    return library, top


def main():
    parser = argparse.ArgumentParser(description="Draw preamp_stage1 to a GDS file.")
    parser.add_argument("--out", default="build/layout/preamp_stage1.gds")
    arguments = parser.parse_args()
    folder = os.path.dirname(os.path.abspath(arguments.out))
    library, top = build(folder)
    library.write_gds(arguments.out)
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"preamp_stage1: {x1 - x0:.1f} x {y1 - y0:.1f} um, {arguments.out}")


if __name__ == "__main__":
    sys.exit(main())
