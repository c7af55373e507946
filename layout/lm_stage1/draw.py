# Generates build/gds/lm_stage1.gds (top cell lm_stage1), and with --picture layout/lm_stage1/lm_stage1.png
import math
import os
import subprocess
import sys
from pathlib import Path

import gdstk

CELLS = Path("build/gds/lm_stage1_cells")
OUTPUT = Path("build/gds/lm_stage1.gds")
PICTURE = Path("layout/lm_stage1/lm_stage1.png")
GRID = 0.005

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0), "nBuLay": (32, 0),
    "ThickGateOx": (44, 0),
    "M1": (8, 0), "V1": (19, 0), "M2": (10, 0), "V2": (29, 0), "M3": (30, 0), "V3": (49, 0), "M4": (50, 0),
    "V4": (66, 0), "M5": (67, 0), "TV1": (125, 0), "TM1": (126, 0), "TV2": (133, 0), "TM2": (134, 0),
}
METALS = ["M1", "M2", "M3", "M4", "M5", "TM1", "TM2"]
# via above each metal: layer, size, space in arrays, enclosure below, enclosure above
VIAS = {
    "M1": ("V1", 0.19, 0.29, 0.05, 0.05), "M2": ("V2", 0.19, 0.29, 0.05, 0.05),
    "M3": ("V3", 0.19, 0.29, 0.05, 0.05), "M4": ("V4", 0.19, 0.29, 0.05, 0.05),
    "M5": ("TV1", 0.42, 0.58, 0.10, 0.42), "TM1": ("TV2", 0.90, 1.10, 0.50, 0.50),
}
CONTACT, CONTACT_SPACE = 0.16, 0.18

top = gdstk.Cell("lm_stage1")


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def rect(layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    layer_number, datatype = LAYERS[layer]
    top.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer_number, datatype=datatype))


def label(metal, text, x, y):
    top.add(gdstk.Label(text, (snap(x), snap(y)), layer=LAYERS[metal][0], texttype=25))


def array(layer, size, space, x0, y0, x1, y1, sparse=1, aligned=False):
    """Centred array of squares inside a rectangle; sparse > 1 widens the pitch.

    Aligned arrays sit on a grid of their pitch from the origin, so two that overlap put their squares in the same
    places.
    """
    x0, x1 = sorted((x0, x1))
    y0, y1 = sorted((y0, y1))
    pitch = (size + space) * sparse
    if aligned:
        left, bottom = math.ceil(x0 / pitch - 1e-6) * pitch, math.ceil(y0 / pitch - 1e-6) * pitch
        columns = int((x1 - size - left) / pitch + 1e-6) + 1
        rows = int((y1 - size - bottom) / pitch + 1e-6) + 1
    else:
        columns = int((x1 - x0 - size) / pitch + 1e-6) + 1
        rows = int((y1 - y0 - size) / pitch + 1e-6) + 1
        left = snap((x0 + x1 - (columns - 1) * pitch - size) / 2)
        bottom = snap((y0 + y1 - (rows - 1) * pitch - size) / 2)
    if columns < 1 or rows < 1 or x1 - x0 < size - 1e-6 or y1 - y0 < size - 1e-6:
        sys.exit(f"no room for {layer} in ({x0}, {y0}, {x1}, {y1})")
    for column in range(columns):
        for row in range(rows):
            x, y = left + column * pitch, bottom + row * pitch
            rect(layer, snap(x), snap(y), snap(x) + size, snap(y) + size)


def vias(lower, x0, y0, x1, y1, sparse=1, aligned=False):
    """Vias from metal `lower` to the next, in a rectangle that both metals cover."""
    layer, size, space, below, above = VIAS[lower]
    margin = max(below, above)
    x0, x1 = sorted((x0, x1))
    y0, y1 = sorted((y0, y1))
    array(layer, size, space, x0 + margin, y0 + margin, x1 - margin, y1 - margin, sparse, aligned)


def stack(lower, upper, x0, y0, x1, y1, sparse=1):
    """Metal from `lower` to `upper` over one rectangle, with vias between every pair."""
    first, last = METALS.index(lower), METALS.index(upper)
    for index in range(first, last + 1):
        rect(METALS[index], x0, y0, x1, y1)
        if index < last:
            vias(METALS[index], x0, y0, x1, y1, sparse)


def contacts(x0, y0, x1, y1):
    array("Cont", CONTACT, CONTACT_SPACE, x0, y0, x1, y1)


class Placed:
    """A kit cell placed at (x, y), optionally mirrored about its x axis; maps local boxes to the top cell."""

    library = {}

    def __init__(self, name, x, y, mirror=False):
        if name not in Placed.library:
            cells = gdstk.read_gds(str(CELLS / f"{name}.gds")).cells
            Placed.library[name] = next(cell for cell in cells if cell.name == name)
        self.x, self.y, self.mirror = x, y, mirror
        top.add(gdstk.Reference(Placed.library[name], (snap(x), snap(y)), x_reflection=mirror))

    def at(self, x, y):
        return self.x + x, self.y + (-y if self.mirror else y)

    def box(self, layer, x0, y0, x1, y1):
        (a, b), (c, d) = self.at(x0, y0), self.at(x1, y1)
        rect(layer, a, b, c, d)
        return min(a, c), min(b, d), max(a, c), max(b, d)

    def vias(self, lower, x0, y0, x1, y1, sparse=1):
        (a, b), (c, d) = self.at(x0, y0), self.at(x1, y1)
        vias(lower, a, b, c, d, sparse)


def ptap(x0, y0, x1, y1):
    """Substrate tap with its Metal1."""
    rect("Activ", x0, y0, x1, y1)
    rect("pSD", x0 - 0.18, y0 - 0.18, x1 + 0.18, y1 + 0.18)
    rect("M1", x0, y0, x1, y1)
    contacts(x0 + 0.07, y0 + 0.07, x1 - 0.07, y1 - 0.07)


def ntap(x0, y0, x1, y1):
    """N-well tap with its Metal1; the caller draws the well 0.24 um beyond it."""
    rect("Activ", x0, y0, x1, y1)
    rect("M1", x0, y0, x1, y1)
    contacts(x0 + 0.07, y0 + 0.07, x1 - 0.07, y1 - 0.07)


def ring(layer, x0, y0, x1, y1, width):
    rect(layer, x0, y0, x1, y0 + width)
    rect(layer, x0, y1 - width, x1, y1)
    rect(layer, x0, y0, x0 + width, y1)
    rect(layer, x1 - width, y0, x1, y1)


def mos(name, x, y, width, fingers, length, pmos=False):
    """HV MOS PCell at (x, y), with a poly strap and Metal1 over its gates above the active area.

    Returns the Metal1 stripes (left to right, sources first) and the gate strap.
    """
    Placed(name, x, y)
    pitch = length + 0.38
    stripes = [(x + 0.07 + k * pitch, y, x + 0.23 + k * pitch, y + width) for k in range(fingers + 1)]
    left, right = x + 0.34, x + 0.34 + (fingers - 1) * pitch + length
    rect("GatPoly", left, y + width + 0.18, right, y + width + 0.62)
    strap = (left, y + width + 0.25, right, y + width + 0.55)
    rect("M1", *strap)
    contacts(left + 0.07, y + width + 0.32, right - 0.07, y + width + 0.48)
    active_right = x + fingers * pitch + 0.30
    margin, bottom = (0.62, 0.62) if pmos else (0.27, 0.52)
    rect("ThickGateOx", x - margin, y - bottom, active_right + margin, y + width + 0.96)
    if pmos:
        rect("NWell", x - 0.62, y - 0.62, active_right + 0.62, y + width + 0.96)
        rect("pSD", x - 0.18, y - 0.40, active_right + 0.18, y + width + 0.80)
    return stripes, strap


def pads(stripes, y_middle, height=0.4):
    """Metal1 pads with a Via1 on 0.16 um stripes, which are too narrow for a via."""
    result = []
    for left, _, right, _ in stripes:
        middle = (left + right) / 2
        pad = (middle - 0.15, y_middle - height / 2, middle + 0.15, y_middle + height / 2)
        rect("M1", *pad)
        rect("V1", middle - 0.095, y_middle - 0.095, middle + 0.095, y_middle + 0.095)
        result.append(pad)
    return result


def isolated_nmos(name, x, y, width, fingers, length):
    """sg13_hv NMOS with its body on its source, in an NWell ring over nBuLay that is tied to its drain.

    Returns the source strap (Metal1 below the device), the drain bus (Metal2), the gate strap (Metal1 above the
    device) and the box outline.
    """
    stripes, gate = mos(name, x, y, width, fingers, length)
    sources, drains = stripes[0::2], stripes[1::2]
    active_right = stripes[-1][2] + 0.07

    # body tap below, strapped to every source
    rect("Activ", x, y - 1.20, active_right, y - 0.84)
    rect("pSD", x - 0.18, y - 1.38, active_right + 0.18, y - 0.66)
    contacts(x + 0.07, y - 1.11, active_right - 0.07, y - 0.93)
    source = (x + 0.07, y - 1.30, active_right - 0.07, y - 0.25)
    rect("M1", *source)
    for left, bottom, right, _ in sources:
        rect("M1", left, y - 0.25, right, bottom)

    # box with the margins of the isolated cascode test cell
    ring_width, tap_enclosure = 1.05, 0.24
    outer = (x - 1.3 - ring_width, y - 2.2 - ring_width, active_right + 1.34 + ring_width, y + width + 2.0 + ring_width)
    ring("NWell", *outer, ring_width)
    tap = (outer[0] + tap_enclosure, outer[1] + tap_enclosure, outer[2] - tap_enclosure, outer[3] - tap_enclosure)
    tap_width = ring_width - 2 * tap_enclosure
    ring("Activ", *tap, tap_width)
    ring("M1", *tap, tap_width)
    inset = tap_width / 2 - CONTACT / 2 - 0.02
    contacts(tap[0] + inset, tap[1] + tap_width, tap[0] + tap_width - inset, tap[3] - tap_width)
    contacts(tap[2] - tap_width + inset, tap[1] + tap_width, tap[2] - inset, tap[3] - tap_width)
    contacts(tap[0] + inset, tap[1] + inset, tap[2] - inset, tap[1] + tap_width - inset)
    contacts(tap[0] + inset, tap[3] - tap_width + inset, tap[2] - inset, tap[3] - inset)
    rect("nBuLay", outer[0] + 0.4, outer[1] + 0.4, outer[2] - 0.4, outer[3] - 0.4)

    # The ring sits at the drain, the highest node here, so the box stays reverse biased.
    y_middle = y + width / 2
    drain_pads = pads(drains, y_middle)
    drain = (drain_pads[0][0], y_middle - 0.2, drain_pads[-1][2], y_middle + 0.2)
    rect("M2", *drain)
    ring_y = tap[3] - tap_width / 2
    rect("M2", drain_pads[0][0], y_middle - 0.2, drain_pads[0][2], ring_y + 0.2)
    middle = (drain_pads[0][0] + drain_pads[0][2]) / 2
    rect("V1", middle - 0.095, ring_y - 0.095, middle + 0.095, ring_y + 0.095)
    return {"source": source, "drain": drain, "gate": gate, "outer": outer, "ring_y": ring_y,
            "drain_leg": (drain_pads[0][0], drain_pads[0][2])}


# ---------------------------------------------------------------- npn13G2

def npn_pads(device, right):
    """Collector pad grown up and base pad grown down from an npn13G2's pins, each with a row of Via1."""
    device.box("M1", -0.925, 1.02, right, 2.30)
    device.vias("M1", -0.925, 1.65, right, 2.15, sparse=2)
    device.box("M1", -0.975, -2.10, right + 0.05, -1.02)
    device.vias("M1", -0.975, -1.95, right + 0.05, -1.55, sparse=2)


def diode(x, y, cathode_reach, anode_reach):
    """npn13G2 Nx=1 as a base-collector diode, emitter on base; returns the Metal2 runs of cathode and anode.

    The cathode (C) runs on Metal2 at y + 1.6 .. 2.3 to x = cathode_reach, the anode (B and E) at y - 2.1 .. -1.45
    to x = anode_reach.
    """
    device = Placed("pr_npn13g2_nx1", x, y)
    npn_pads(device, 0.925)
    device.box("M2", -0.925, 1.60, 0.925, 2.30)
    device.box("M2", -0.975, -2.10, 0.975, -1.45)
    device.box("M2", -0.2, -1.50, 0.2, -0.785)
    cathode = (min(x, cathode_reach), y + 1.60, max(x, cathode_reach), y + 2.30)
    anode = (min(x, anode_reach), y - 2.10, max(x, anode_reach), y - 1.45)
    rect("M2", *cathode)
    rect("M2", *anode)
    return cathode, anode


# ---------------------------------------------------------------- floorplan

PITCH_X = 22.45                     # npn13G2 Nx=10 with shared rings
ROWS = ["dummy", "p", "n", "n", "p", "centre", "p", "n", "n", "p", "dummy"]
MIRRORED = [False, True, False, True, False, False, True, False, True, False, False]
ACTIVE_COLUMNS = range(1, 9)        # columns 0 and 9 hold dummies
CENTRE_X = 4.5 * PITCH_X + 8.325    # middle of the pair's emitters
ROW_BOTTOM = 216.0                  # origin of the lowest dummy row
SEGMENT_PITCH = 10.18               # rsil segments 10 um wide, 0.18 um apart
RPPD_PITCH = 2.3                    # rppd segments 2 um wide; their pSD, SalBlock and EXTBlock merge
RX_X, RY_X = 207.0, 220.0

# RE and RL segments from the left. The last group is mirrored, so that the two sides have the same links (four
# or two jumpers across three pitches, one across two, and as many Metal1 bridges as jumpers across three) and
# their terminals sit at mirrored places, while both keep their centroid in the middle.
RE_ORDER = "pnnp pnnp pnnp pnnp nppn"
RL_ORDER = "pnnp pnnp nppn"
LINK_TRACKS = [(0.6, 1.25), (1.5, 2.15)]   # Metal2 jumper tracks, um beyond a segment's end
GROUND_STRAP = (181.5, 184.5)              # Metal2 over the substrate tap, above RE
EMITTER = {"p": "inp", "n": "inn"}
COLLECTOR = {"p": "q1cp", "n": "q1cn"}

# Metal3 trunks at the ends of the rows
CP_TRUNK = (-9.0, -7.0)
VBASE_LEFT = (-6.2, -4.7)
VBASE_RIGHT = (223.1, 224.6)
CN_TRUNK = (225.4, 227.4)
EMITTER_TRUNK = {"p": (CENTRE_X - 58, CENTRE_X - 30), "n": (CENTRE_X + 30, CENTRE_X + 58)}   # TopMetal2
DUMMY_STRIPS = [(CENTRE_X - 97.85, CENTRE_X - 93.85), (CENTRE_X + 93.85, CENTRE_X + 97.85)]   # Metal3, end columns


def row_positions():
    """Row origins from the pSD outlines, which abut (3.33 um below the origin, 3.78 um above, or mirrored)."""
    positions, y = [], ROW_BOTTOM
    for index, mirrored in enumerate(MIRRORED):
        if index:
            y += (3.33 if MIRRORED[index - 1] else 3.78) + (3.78 if mirrored else 3.33)
        positions.append(y)
    return positions


def pair_array():
    """The input pair, its base replica and dummies; returns the row origins and the emitter strips per side."""
    rows = row_positions()
    left_emitter, right_emitter = PITCH_X * ACTIVE_COLUMNS[0] - 0.925, PITCH_X * ACTIVE_COLUMNS[-1] + 17.575
    for index, (kind, y) in enumerate(zip(ROWS, rows)):
        mirrored = MIRRORED[index]
        columns = [(column + 0.5) * PITCH_X for column in range(9)] if kind == "centre" else \
            [column * PITCH_X for column in range(10)]
        for column, x in enumerate(columns):
            device = Placed("pr_npn13g2_nx10", x, y, mirrored)
            active = (kind in EMITTER and column in ACTIVE_COLUMNS) or (kind == "centre" and column == 4)
            if not active:
                # dummy: collector, base and emitter shorted, emitter strip up to the ground mesh
                device.box("M1", 17.22, -1.26, 17.575, 1.46)
                device.box("V1", 17.30, -0.095, 17.49, 0.095)
                device.box("M3", -0.6, -0.7, 17.25, 0.7)
                device.vias("M2", 0.0, -0.7, 16.65, 0.7)
                continue
            npn_pads(device, 17.575)
            device.vias("M2", -0.925, -0.77, 17.575, 0.77)
            if kind in EMITTER and column < ACTIVE_COLUMNS[-1]:
                rect("M2", x + 17.5, y - 0.77, x + PITCH_X - 0.85, y + 0.77)

        if kind in EMITTER:
            # emitter bus over the row, Metal3 to TopMetal1
            for metal in ("M3", "M4", "M5"):
                rect(metal, left_emitter, y - 2.6, right_emitter, y + 2.6)
            rect("TM1", left_emitter, y - 2.4, right_emitter, y + 2.4)
            vias("M3", left_emitter, y - 2.6, right_emitter, y + 2.6, sparse=3)
            vias("M4", left_emitter, y - 2.6, right_emitter, y + 2.6, sparse=3)
            vias("M5", left_emitter, y - 2.4, right_emitter, y + 2.4, sparse=2)
            trunk = EMITTER_TRUNK[kind]
            vias("TM1", trunk[0], y - 2.4, trunk[1], y + 2.4)

    # base replica's emitter (ve) out on Metal4 to the right
    centre = rows[ROWS.index("centre")]
    replica = 4.5 * PITCH_X
    stack("M3", "M4", replica - 0.925, centre - 1.0, replica + 17.575, centre + 1.0, sparse=2)
    rect("M4", replica, centre - 1.0, 236.0, centre + 1.0)
    label("M4", "ve", 235.0, centre)

    channels(rows)
    dummy_ground(rows)
    return rows


def dummy_ground(rows):
    """Metal3 mesh over the dummies, tied to the ground line on the right edge by one Metal4 run.

    A dummy left on its own shorted net floats on its collector-substrate junction, and such nodes drift in the
    cold and upset the solver, so every dummy goes to gnd. The mesh keeps to the dummy rows, the centre row and
    the two end columns, clear of the Metal3 emitter buses and of the trunks at the row ends.
    """
    for index in (0, len(ROWS) - 1):
        rect("M3", -0.6, rows[index] - 0.7, 9 * PITCH_X + 17.25, rows[index] + 0.7)
    centre = rows[ROWS.index("centre")]
    rect("M3", 0.5 * PITCH_X - 0.6, centre - 0.7, 3.5 * PITCH_X + 17.25, centre + 0.7)
    rect("M3", 5.5 * PITCH_X - 0.6, centre - 0.7, 8.5 * PITCH_X + 17.25, centre + 0.7)
    for left, right in DUMMY_STRIPS:
        rect("M3", left, rows[0] - 0.7, right, rows[-1] + 0.7)

    # feed from the lowest dummy row
    y = rows[0]
    rect("M4", 9 * PITCH_X + 12.0, y - 0.7, 259.0, y + 0.7)
    vias("M3", 9 * PITCH_X + 12.0, y - 0.7, 9 * PITCH_X + 17.25, y + 0.7)
    vias("M3", 257.0, y - 0.7, 259.0, y + 0.7)


def side_net(index, upward):
    """Net on one side of a row: the collector side of a pair row, the base side, or None for dummies."""
    kind = ROWS[index]
    if kind == "dummy":
        return None
    collector_up = not MIRRORED[index]
    if kind == "centre":
        return "vbase"
    return COLLECTOR[kind] if collector_up == upward else "vbase"


def channels(rows):
    """Metal2 buses between facing rows, run out to the Metal3 trunks at the row ends."""
    spans = {"q1cp": (CP_TRUNK[0], PITCH_X * 8 + 17.575), "q1cn": (PITCH_X - 0.925, CN_TRUNK[1]),
             "vbase": (VBASE_LEFT[0], VBASE_RIGHT[1])}
    trunks = {"q1cp": [CP_TRUNK], "q1cn": [CN_TRUNK], "vbase": [VBASE_LEFT, VBASE_RIGHT]}
    for lower in range(len(rows) - 1):
        upper = lower + 1
        below, above = side_net(lower, True), side_net(upper, False)
        low, high = rows[lower] + 1.45, rows[upper] - 1.45
        if below is not None and above is not None and below != above:
            middle = (low + high) / 2
            buses = [(below, low, middle - 0.25), (above, middle + 0.25, high)]
        elif below is not None and below == above:
            buses = [(below, low, high)]
        elif below is not None:
            buses = [(below, low, low + 2.4)]
        elif above is not None:
            buses = [(above, high - 2.4, high)]
        else:
            buses = []
        for net, bottom, top in buses:
            rect("M2", spans[net][0], bottom, spans[net][1], top)
            for trunk in trunks[net]:
                vias("M2", trunk[0], bottom, trunk[1], top, aligned=True)


def interleaved(name, x0, y0, length, order, terminals):
    """Segments of two resistors in the order given (p and n, left to right), each side joined in series by hand.

    A side's first link lies at the end away from `terminals`, and its links then alternate between the ends.
    Neighbouring segments of one side are bridged on Metal1 beside their heads, the others are joined by Metal2
    jumpers. Returns each side's segment indices, whose first and last hold its terminals, and the inner track of
    each end.
    """
    order = order.replace(" ", "")
    sides = {side: [i for i, kind in enumerate(order) if kind == side] for side in "pn"}
    ends = {"top": (y0 + length, 1), "bottom": (y0, -1)}
    pads = {end: sorted((edge + 0.07 * sign, edge + 2.15 * sign)) for end, (edge, sign) in ends.items()}
    tracks = {end: [tuple(sorted((edge + low * sign, edge + high * sign))) for low, high in LINK_TRACKS]
              for end, (edge, sign) in ends.items()}
    for index in range(len(order)):
        x = segment_x(x0, index)
        Placed(name, x, y0)
        for low, high in pads.values():
            rect("M1", x + 0.02, low, x + 9.98, high)

    # A jumper takes the inner track of its end unless another jumper already spans one of its heads there. Every
    # head has the same pad over both tracks, so a jumper's resistance depends only on the pitches it spans.
    far = "bottom" if terminals == "top" else "top"
    heads = {side: (segments[0], segments[-1]) for side, segments in sides.items()}
    taken = {end: [[] for _ in LINK_TRACKS] for end in ends}
    for segments in sides.values():
        for link, (first, second) in enumerate(zip(segments, segments[1:])):
            end = far if link % 2 == 0 else terminals
            left, right = segment_x(x0, first), segment_x(x0, second)
            if second == first + 1:
                rect("M1", left + 9.9, pads[end][0], right + 0.1, pads[end][1])
                continue
            if end == terminals and any(first < head < second for pair in heads.values() for head in pair):
                sys.exit(f"{name}: the jumper from segment {first} to {second} crosses a terminal")
            free = [track for track, spans in enumerate(taken[end])
                    if all(second < start or first > stop for start, stop in spans)]
            if not free:
                sys.exit(f"{name}: no free track for the jumper from segment {first} to {second}")
            taken[end][free[0]].append((first, second))
            low, high = tracks[end][free[0]]
            rect("M2", left + 0.5, low, right + 9.5, high)
            vias("M1", left + 0.5, low, left + 9.5, high, sparse=2)
            vias("M1", right + 0.5, low, right + 9.5, high, sparse=2)

    # the two sides must have the same links, counted by the pitches they span
    spans = {side: sorted(b - a for a, b in zip(segments, segments[1:])) for side, segments in sides.items()}
    if spans["p"] != spans["n"]:
        sys.exit(f"{name}: the sides' links differ, p spans {spans['p']} and n spans {spans['n']} pitches")
    return sides, {end: options[0] for end, options in tracks.items()}


def segment_x(x0, index):
    return x0 + index * SEGMENT_PITCH


def emitter_resistors():
    """RE, 10 segments of 178.6 um a side; both terminals of each side at the top, next to the inputs."""
    x0 = CENTRE_X - (19 * SEGMENT_PITCH + 10) / 2
    sides, bands = interleaved("pr_rsil_re", x0, 0.0, 178.6, RE_ORDER, terminals="top")
    band = bands["top"]
    p_input, p_ground = sides["p"][0], sides["p"][-1]
    n_ground, n_input = sides["n"][0], sides["n"][-1]

    # ground strap over a substrate tap; the two ground ends mirror each other about the gnd label
    low, high = GROUND_STRAP
    left, right = x0, segment_x(x0, len(RE_ORDER.replace(" ", "")) - 1) + 10
    rect("M2", left, low, 259.0, high)
    ptap(left + 0.5, low + 0.15, right - 0.5, low + 0.85)
    vias("M1", left + 0.5, low + 0.15, right - 0.5, low + 0.85, sparse=4)
    for index in (n_ground, p_ground):
        x = segment_x(x0, index)
        rect("M2", x + 3, band[0], x + 7, high)
        vias("M1", x + 3, band[0], x + 7, band[1])
    label("M2", "gnd", CENTRE_X, (low + high) / 2)

    # input ends up to the TopMetal1 plates
    for index in (p_input, n_input):
        x = segment_x(x0, index)
        rect("M2", x + 0.5, band[0], x + 9.5, band[1])
        vias("M1", x + 0.5, band[0], x + 9.5, band[1], sparse=2)
        rect("M3", x + 2, band[0], x + 8, 189.0)
        vias("M2", x + 2, band[0], x + 8, band[1])
        stack("M3", "TM1", x + 2, 185.6, x + 8, 189.0)
    return x0


def load_resistors(y0, c1_line):
    """RL, 6 segments of 178.5 um a side; terminals at the bottom: vcc on a Metal3 line, c1 down to its line."""
    x0 = CENTRE_X - (11 * SEGMENT_PITCH + 10) / 2
    sides, bands = interleaved("pr_rsil_rl", x0, y0, 178.5, RL_ORDER, terminals="bottom")
    band = bands["bottom"]
    # the two vcc ends mirror each other about the vcc label
    rect("M3", -45.0, y0 - 5.2, 215.0, y0 - 2.2)
    label("M3", "vcc", CENTRE_X, y0 - 3.7)
    for index in (sides["p"][-1], sides["n"][0]):
        x = segment_x(x0, index)
        rect("M2", x + 3, y0 - 5.2, x + 7, band[1])
        vias("M1", x + 3, band[0], x + 7, band[1])
        vias("M2", x + 3, y0 - 5.2, x + 7, y0 - 2.2)
    for index in (sides["p"][0], sides["n"][-1]):
        x = segment_x(x0, index)
        rect("M2", x + 3, c1_line[0], x + 7, band[1])
        vias("M1", x + 3, band[0], x + 7, band[1])
    return x0


def cascode(x, y, trunk, c1_line, vcg_line, net):
    """Cascode in its box; the source runs sideways on Metal2 to the collector trunk."""
    box = isolated_nmos("pr_nmoshv_cascode", x, y, 10.0, 20, 0.5)
    source = box["source"]
    rect("M2", min(source[0], trunk[0]), source[1], max(source[2], trunk[1]), source[3])
    vias("M1", source[0], source[1], source[2], source[3], sparse=3)
    vias("M2", trunk[0], source[1], trunk[1], source[3], aligned=True)

    # drain up to the c1 line
    leg_left, leg_right = box["drain_leg"]
    rect("M2", leg_left - 0.35, box["ring_y"] - 0.2, leg_right + 0.35, c1_line[1])

    # gate up to the vcg line on Metal4
    gate = box["gate"]
    rect("M2", gate[2] - 0.9, gate[1] - 0.05, gate[2] - 0.06, gate[3] + 0.05)
    vias("M1", gate[2] - 0.9, gate[1] - 0.05, gate[2] - 0.06, gate[3] + 0.05)
    vias("M2", gate[2] - 0.9, gate[1] - 0.05, gate[2] - 0.06, gate[3] + 0.05)
    rect("M3", gate[2] - 0.9, gate[1] - 0.05, gate[2] - 0.06, vcg_line[1])
    vias("M3", gate[2] - 0.9, vcg_line[0], gate[2] - 0.06, vcg_line[1])
    label("M2", net, (source[0] + source[2]) / 2, (source[1] + source[3]) / 2)
    return box


def spot(x0, y0, x1, y1):
    """Metal2 to TopMetal1 over a small square, landing a Metal2 run on an input plate."""
    stack("M2", "TM1", x0, y0, x1, y1)


def input_side(rows):
    """Input plates and what sits on them: clamps, injector switches and the TopMetal2 trunks."""
    plates = {"p": (-2.0, 185.5, CENTRE_X - 10, 214.0), "n": (CENTRE_X + 10, 185.5, 220.7, 214.0)}
    for side, plate in plates.items():
        rect("TM1", *plate)
        rect("TM2", *plate)
        vias("TM1", *plate, sparse=3)
        trunk = EMITTER_TRUNK[side]
        rect("TM2", trunk[0], plate[1], trunk[1], rows[max(i for i, kind in enumerate(ROWS) if kind == side)] + 2.4)
        label("TM2", EMITTER[side], (trunk[0] + trunk[1]) / 2, 195.0)
    left, right = CENTRE_X - 13.6, CENTRE_X + 13.6

    # anti-parallel input clamps, each cathode to one plate and anode to the other
    diode(CENTRE_X, 190.0, right, left)                 # XDi1: cathode inn
    spot(right - 2.6, 190.65, right, 193.25)
    spot(left, 186.9, left + 2.6, 189.5)
    diode(CENTRE_X, 198.5, left, right)                 # XDi2: cathode inp
    spot(left, 199.15, left + 2.6, 201.75)
    spot(right - 2.6, 195.4, right, 198.0)

    # collector-to-emitter clamps at the row ends, anode on the collector trunk
    for x, trunk, reach in ((-8.0, CP_TRUNK, 3.0), (226.4, CN_TRUNK, 215.7)):
        _, anode = diode(x, 190.0, reach, x)
        vias("M2", trunk[0], anode[1], trunk[1], anode[3])
    spot(0.4, 190.65, 3.0, 193.25)
    spot(215.7, 190.65, 218.3, 193.25)

    # injector switches in one well, gates joined as isolate
    y = 205.0
    for name, x in (("XMip", CENTRE_X - 4.0), ("XMin", CENTRE_X + 2.32)):
        stripes, _ = mos("pr_pmoshv_switch", x, y, 2.0, 1, 1.0, pmos=True)
        drain, source = (stripes[0], stripes[1]) if name == "XMip" else (stripes[1], stripes[0])
        pads([drain, source], y + 1.0)
        middle = (drain[0] + drain[2]) / 2
        reach = left if name == "XMip" else right
        rect("M2", min(middle - 0.2, reach), y + 0.8, max(middle + 0.2, reach), y + 1.2)
        spot(reach, y - 0.3, reach + (2.6 if name == "XMip" else -2.6), y + 2.3)
        middle = (source[0] + source[2]) / 2
        rect("M2", middle - 0.2, y + 0.8, middle + 0.2, y + 1.2)
        rect("M3", middle - 0.2, -6.0, middle + 0.2, y + 1.2)
        rect("V2", middle - 0.095, y + 0.905, middle + 0.095, y + 1.095)
        label("M3", "injp" if name == "XMip" else "injn", middle, -5.5)
    rect("M1", CENTRE_X - 3.66, y + 2.25, CENTRE_X + 3.66, y + 2.55)
    rect("V1", CENTRE_X - 0.095, y + 2.305, CENTRE_X + 0.095, y + 2.495)
    rect("M2", CENTRE_X - 0.2, y + 2.2, CENTRE_X + 0.2, y + 2.6)
    rect("V2", CENTRE_X - 0.095, y + 2.305, CENTRE_X + 0.095, y + 2.495)
    rect("M3", CENTRE_X - 0.2, -6.0, CENTRE_X + 0.2, y + 2.6)
    label("M3", "isolate", CENTRE_X, -5.5)
    rect("NWell", CENTRE_X - 4.62, y - 1.84, CENTRE_X + 4.62, y + 2.96)
    rect("ThickGateOx", CENTRE_X - 4.62, y - 0.62, CENTRE_X + 4.62, y + 2.96)
    ntap(CENTRE_X - 4.0, y - 1.6, CENTRE_X + 4.0, y - 1.0)

    # well to vcc: Metal2 out of the gap, Metal4 to the left edge and up
    rect("M2", CENTRE_X - 10.5, y - 1.6, CENTRE_X - 3.0, y - 1.0)
    vias("M1", CENTRE_X - 4.0, y - 1.6, CENTRE_X - 3.0, y - 1.0)
    stack("M2", "M4", CENTRE_X - 10.5, y - 1.8, CENTRE_X - 8.5, y - 0.8)
    rect("M4", -45.0, y - 1.6, CENTRE_X - 8.5, y - 1.0)
    return y - 1.6


def load_side(rows):
    """Above the pair: cascodes, load clamps, RL, and the cascode-gate bias with its capacitor."""
    array_top = rows[-1] + 3.78
    vcg_line = (array_top + 0.8, array_top + 1.6)
    c1_line = (array_top + 2.0, array_top + 2.8)
    load_bottom = array_top + 24.0

    # cascodes beside the pair
    y = rows[ROWS.index("centre")] - 5.0
    left_box = cascode(CP_TRUNK[0] - 2.0 - 20.29, y, CP_TRUNK, c1_line, vcg_line, "q1cp")
    right_box = cascode(CN_TRUNK[1] + 2.0 + 2.35, y, CN_TRUNK, c1_line, vcg_line, "q1cn")
    rect("M4", left_box["gate"][2] - 0.9, vcg_line[0], right_box["gate"][2] - 0.06, vcg_line[1])
    label("M4", "vcg", CENTRE_X, (vcg_line[0] + vcg_line[1]) / 2)

    # c1 lines from the cascode drains to the load clamps
    c1p_x, c1n_x = CENTRE_X - 10.5, CENTRE_X + 10.5
    rect("M2", left_box["drain_leg"][0] - 0.35, c1_line[0], c1p_x + 0.8, c1_line[1])
    rect("M2", c1n_x - 0.8, c1_line[0], right_box["drain_leg"][1] + 0.35, c1_line[1])
    label("M2", "c1p", c1p_x - 20, (c1_line[0] + c1_line[1]) / 2)
    label("M2", "c1n", c1n_x + 20, (c1_line[0] + c1_line[1]) / 2)
    diode(CENTRE_X, array_top + 7.5, c1n_x, c1p_x)           # XDc1: cathode c1n
    diode(CENTRE_X, array_top + 15.5, c1p_x, c1n_x)          # XDc2: cathode c1p
    rect("M2", c1p_x, c1_line[0], c1p_x + 0.8, array_top + 17.8)
    rect("M2", c1n_x - 0.8, c1_line[0], c1n_x, array_top + 14.05)

    load_resistors(load_bottom, c1_line)
    bias(array_top, load_bottom, vcg_line)
    return load_bottom


def bias(array_top, load_bottom, vcg_line):
    """Cascode-gate bias: XMpm sources 10 uA from pve into the replica XMcr, XRx and XRy; XQy and XMyd."""
    # XMpm, sources on the well tap
    x, y = 176.0, load_bottom + 2.0
    stripes, gate = mos("pr_pmoshv_source", x, y, 10.0, 4, 4.0, pmos=True)
    rect("NWell", x - 0.62, y - 1.84, x + 18.44, y - 0.62)
    ntap(x, y - 1.6, x + 17.82, y - 1.0)
    for left, bottom, right, _ in stripes[0::2]:
        rect("M1", left, y - 1.0, right, bottom)
    stack("M1", "M3", x + 1.0, y - 1.6, x + 3.0, y - 1.0)
    rect("M3", x + 1.0, load_bottom - 3.2, x + 3.0, y - 1.0)
    drain_pads = pads(stripes[1::2], y + 5.0)
    label("M1", "pve", (gate[0] + gate[2]) / 2, (gate[1] + gate[3]) / 2)

    # XMcr, gate on drain, in its own box; vcg joins XMpm's drains, the box and the capacitor
    replica = isolated_nmos("pr_nmoshv_replica", 200.0, load_bottom + 4.0, 2.0, 1, 0.5)
    gate = replica["gate"]
    leg_left, leg_right = replica["drain_leg"]
    rect("M1", gate[0], gate[1], leg_right, gate[3])
    middle = (leg_left + leg_right) / 2
    rect("V1", middle - 0.095, gate[1] + 0.055, middle + 0.095, gate[1] + 0.245)
    rect("M2", drain_pads[0][0], y + 4.8, leg_right, y + 5.2)
    stack("M2", "TM1", 194.6, y + 3.9, 197.0, y + 6.1)
    rect("M4", 194.6, vcg_line[0], 197.0, y + 6.1)
    rect("TM1", 194.6, y + 3.9, 197.0, load_bottom + 112.0)

    # XCcg over the resistors, top plate on TopMetal1 (vcg), bottom plate on Metal5 (gnd)
    Placed("pr_cmim_40", 207.0, load_bottom + 106.0)
    rect("TM1", 194.6, load_bottom + 108.0, 208.0, load_bottom + 112.0)
    rect("M5", 247.0, load_bottom + 110.0, 259.0, load_bottom + 130.0)
    stack("M3", "M5", 257.0, load_bottom + 110.0, 259.0, load_bottom + 130.0)

    # XRx from the replica's source (yx) to ey, XRy from ey to gnd
    source = replica["source"]
    Placed("pr_rppd_x", RX_X, load_bottom + 2.0)
    Placed("pr_rppd_y", RY_X, load_bottom + 2.0)
    head = (load_bottom + 1.57, load_bottom + 1.87)
    rect("M2", source[0], source[1], RX_X + 1.9, source[3])
    vias("M1", source[0], source[1], source[2], source[3])
    rect("M2", RX_X + 0.1, head[0], RX_X + 1.9, source[3])
    vias("M1", RX_X + 0.1, head[0] - 0.05, RX_X + 1.9, head[1] + 0.05)
    ey_line = (load_bottom + 0.2, load_bottom + 0.9)
    ey_left = RX_X + 3 * RPPD_PITCH + 0.1
    rect("M2", ey_left, ey_line[0], 224.5, ey_line[1])
    for left in (ey_left, RY_X + 0.1):
        rect("M2", left, ey_line[0], left + 1.8, head[1])
        vias("M1", left, head[0] - 0.05, left + 1.8, head[1] + 0.05)
    ground_left = RY_X + 9 * RPPD_PITCH + 0.1
    rect("M2", ground_left, ey_line[0], 259.0, ey_line[1])
    rect("M2", ground_left, ey_line[0], ground_left + 1.8, head[1])
    vias("M1", ground_left, head[0] - 0.05, ground_left + 1.8, head[1] + 0.05)
    vias("M2", 257.0, ey_line[0], 259.0, ey_line[1])

    # XQy on the right base trunk, emitter up to ey on Metal3
    qy = 223.85
    y = array_top + 10.0
    device = Placed("pr_npn13g2_nx1", qy, y)
    npn_pads(device, 0.925)
    device.box("M2", -0.975, -2.10, 0.975, -1.45)
    rect("M3", VBASE_RIGHT[0], array_top - 1.0, VBASE_RIGHT[1], y - 1.45)
    vias("M2", VBASE_RIGHT[0], y - 2.10, VBASE_RIGHT[1], y - 1.45)
    rect("M3", qy - 0.65, y - 0.75, qy + 0.65, ey_line[1])
    vias("M2", qy - 0.65, y - 0.75, qy + 0.65, y + 0.75)
    vias("M2", qy - 0.65, ey_line[0], qy + 0.65, ey_line[1])

    # XMyd, gate and drain on vcc, source on XQy's collector (yd)
    x = 231.0
    stripes, gate = mos("pr_nmoshv_follower", x, y, 1.0, 1, 1.0)
    rect("M1", gate[0], gate[1], stripes[1][2], gate[3])
    rect("M1", stripes[1][0], y + 1.0, stripes[1][2], gate[1])
    device.box("M2", -0.925, 1.60, 0.925, 2.30)
    rect("M2", qy, y + 1.6, x + 0.3, y + 2.3)
    pads([stripes[0]], y + 0.5)
    rect("M2", x - 0.05, y + 0.3, x + 0.35, y + 2.3)
    rect("M2", x + 0.6, gate[1] - 0.05, x + 1.3, gate[3] + 0.05)
    vias("M1", x + 0.6, gate[1] - 0.05, x + 1.3, gate[3] + 0.05)
    vias("M2", x + 0.6, gate[1] - 0.05, x + 1.3, gate[3] + 0.05)
    rect("M3", x + 0.6, gate[1] - 0.05, x + 1.3, load_bottom - 2.2)
    vias("M3", x + 0.6, load_bottom - 3.2, x + 1.3, load_bottom - 2.2)
    rect("M4", 213.0, load_bottom - 3.2, x + 1.3, load_bottom - 2.2)
    vias("M3", 213.0, load_bottom - 3.2, 215.0, load_bottom - 2.2)

    # its body tap, and ground on the right edge
    ptap(x, y - 1.6, x + 1.7, y - 1.0)
    gnd_line = (array_top + 4.5, array_top + 5.3)
    rect("M2", x + 0.2, gnd_line[0], x + 1.5, y - 1.0)
    vias("M1", x + 0.2, y - 1.6, x + 1.5, y - 1.0)
    rect("M2", x + 0.2, gnd_line[0], 259.0, gnd_line[1])
    vias("M2", 257.0, gnd_line[0], 259.0, gnd_line[1])
    rect("M3", 257.0, GROUND_STRAP[0], 259.0, load_bottom + 130.0)
    vias("M2", 257.0, GROUND_STRAP[0], 259.0, GROUND_STRAP[1])


def trunks(rows):
    bottom, array_top = rows[0] - 3.33, rows[-1] + 3.78
    for trunk in (CP_TRUNK, CN_TRUNK):
        rect("M3", trunk[0], 187.5, trunk[1], array_top)
    for trunk in (VBASE_LEFT, VBASE_RIGHT):
        rect("M3", trunk[0], bottom, trunk[1], array_top)
    label("M3", "vbase", sum(VBASE_LEFT) / 2, rows[ROWS.index("centre")])


# ---------------------------------------------------------------- input wiring resistance

SHEET = {"typical": {"M3": 0.088, "M4": 0.088, "M5": 0.088, "TM1": 0.018, "TM2": 0.011, "V": 9.0, "TV1": 2.2,
                     "TV2": 1.1},
         "high": {"M3": 0.103, "M4": 0.103, "M5": 0.103, "TM1": 0.021, "TM2": 0.015, "V": 20.0, "TV1": 4.0,
                  "TV2": 2.2}}
HOT = 1 + 0.0035 * (85 - 27)      # aluminium, about +0.35 %/K


def count(size, space, low, high, margin, sparse=1):
    pitch = (size + space) * sparse
    return int((high - low - 2 * margin - size) / pitch + 1e-6) + 1


def input_resistance(rows, side, values):
    """Power-equivalent resistance from the plate label to the side's 32 emitters, for equal emitter currents.

    The trunk and each row bus carry the current of the emitters beyond each point; a stack of vias per device
    (Via2 on its emitter strip up to TopVia1) joins it to its row bus.
    """
    left, right = PITCH_X * ACTIVE_COLUMNS[0] - 0.925, PITCH_X * ACTIVE_COLUMNS[-1] + 17.575
    trunk = EMITTER_TRUNK[side]
    feed = sum(trunk) / 2
    bus_conductance = 3 * 5.2 / values["M3"] + 4.8 / values["TM1"]        # per um of row

    # row bus: emitters at their centres, each drawing 1/8 of the row's current
    emitters = [column * PITCH_X + 8.325 for column in ACTIVE_COLUMNS]
    bus = 0.0
    for direction in (-1, 1):
        beyond = sorted((x for x in emitters if (x - feed) * direction > 0), key=lambda x: abs(x - feed))
        position = feed
        for index, x in enumerate(beyond):
            share = (len(beyond) - index) / len(emitters)
            bus += share ** 2 * abs(x - position) / bus_conductance
            position = x
    tv2 = count(0.9, 1.1, -2.4, 2.4, 0.5) * count(0.9, 1.1, trunk[0], trunk[1], 0.5)
    via2 = count(0.19, 0.29, -0.77, 0.77, 0.05) * count(0.19, 0.29, -0.925, 17.575, 0.05)
    via34 = count(0.19, 0.29, -2.6, 2.6, 0.05, 3) * PITCH_X / (0.48 * 3)
    topvia1 = count(0.42, 0.58, -2.4, 2.4, 0.42, 2) * PITCH_X / (1.0 * 2)
    stack_per_device = values["V"] / via2 + 2 * values["V"] / via34 + values["TV1"] / topvia1
    row = values["TV2"] / tv2 + bus + stack_per_device / len(emitters)

    # trunk from the plate label up through the rows of this side
    side_rows = sorted(y for kind, y in zip(ROWS, rows) if kind == side)
    trunk_resistance, position = 0.0, 195.0
    for index, y in enumerate(side_rows):
        share = (len(side_rows) - index) / len(side_rows)
        trunk_resistance += share ** 2 * (y - position) / (trunk[1] - trunk[0]) * values["TM2"]
        position = y
    return trunk_resistance + row / len(side_rows)


def report_input_resistance(rows):
    lines = []
    for side in ("p", "n"):
        typical = input_resistance(rows, side, SHEET["typical"])
        hot = input_resistance(rows, side, SHEET["high"]) * HOT
        lines.append(f"{EMITTER[side]}: {typical * 1e3:.0f} mohm typical, {hot * 1e3:.0f} mohm high sheet at 85 C")
    print("input wiring, pin label to the pair's emitters: " + "; ".join(lines))


# ---------------------------------------------------------------- build

def main():
    if not Path("ip/lm_stage1.spice").is_file():
        sys.exit("run from the project root")
    python = os.environ.get("PYTHON_EXE")
    if not python:
        sys.exit("PYTHON_EXE must name a Python with the klayout module")
    kit_step = Path(__file__).with_name("make_cells.py")
    subprocess.run([python, str(kit_step), "cells", str(CELLS)], check=True)

    rows = pair_array()
    trunks(rows)
    emitter_resistors()
    switch_supply = input_side(rows)
    load_bottom = load_side(rows)
    rect("M4", -45.0, switch_supply, -43.0, load_bottom - 2.2)
    vias("M3", -45.0, load_bottom - 3.2, -43.0, load_bottom - 2.2)

    library = gdstk.Library("lm_stage1", unit=1e-6, precision=1e-9)
    library.add(top, *top.dependencies(True))
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(OUTPUT))
    print(f"wrote {OUTPUT}")
    report_input_resistance(rows)
    if "--picture" in sys.argv:
        subprocess.run([python, str(kit_step), "picture", str(OUTPUT), str(PICTURE)], check=True)


if __name__ == "__main__":
    main()
