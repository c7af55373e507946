# Writes build/gds/lm_casc_test.gds: one sg13_hv NMOS with its body on the source, in an nBuLay isolation box
import sys
from pathlib import Path

KIT_PYTHON = "/opt/pdk/ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [KIT_PYTHON, KIT_PYTHON + "/pycell4klayout-api/source/python"]

import pya
import sg13g2_pycell_lib  # noqa: F401  registers the SG13_dev library

ROOT = Path(__file__).resolve().parents[2]
OUTPUT = ROOT / "build" / "gds" / "lm_casc_test.gds"

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal1.text": (8, 25),
    "pSD": (14, 0), "Via1": (19, 0), "Metal2": (10, 0),
    "NWell": (31, 0), "nBuLay": (32, 0), "ThickGateOx": (44, 0),
}

CONTACT = 0.16
CONTACT_PITCH = 0.34
VIA1 = 0.19

# device, as the PCell draws it with its active area from (0, 0) to (2.06, 5)
WIDTH, LENGTH, FINGERS = 10.0, 0.5, 2
SOURCE_STRIPES = [(0.07, 0.23), (1.83, 1.99)]
DRAIN_STRIPE = (0.95, 1.11)
GATES = [(0.34, 0.84), (1.22, 1.72)]
DEVICE_ACTIVE = pya.DBox(0.0, 0.0, 2.06, 5.0)

# box, inner edge of the NWell ring and its width
INNER = (-1.3, -2.2, 3.4, 7.0)
RING = 1.05
RING_TAP_ENCLOSURE = 0.24
NBULAY_INSET = 0.4


def box(cell, layout, layer, left, bottom, right, top):
    cell.shapes(layout.layer(*LAYERS[layer])).insert(pya.DBox(left, bottom, right, top))


def label(cell, layout, layer, text, x, y):
    cell.shapes(layout.layer(*LAYERS[layer])).insert(pya.DText(text, x, y))


def contacts(cell, layout, left, bottom, right, top):
    """Fill a rectangle with a centred array of contacts."""
    columns = max(1, int((right - left - CONTACT) / CONTACT_PITCH) + 1)
    rows = max(1, int((top - bottom - CONTACT) / CONTACT_PITCH) + 1)
    x0 = (left + right - (columns - 1) * CONTACT_PITCH - CONTACT) / 2
    y0 = (bottom + top - (rows - 1) * CONTACT_PITCH - CONTACT) / 2
    for column in range(columns):
        for row in range(rows):
            x, y = x0 + column * CONTACT_PITCH, y0 + row * CONTACT_PITCH
            box(cell, layout, "Cont", round(x, 3), round(y, 3), round(x + CONTACT, 3), round(y + CONTACT, 3))


def via1(cell, layout, x, y):
    half = VIA1 / 2
    box(cell, layout, "Via1", round(x - half, 3), round(y - half, 3), round(x + half, 3), round(y + half, 3))


def ring(cell, layout, layer, left, bottom, right, top, width):
    box(cell, layout, layer, left, bottom, right, bottom + width)
    box(cell, layout, layer, left, top - width, right, top)
    box(cell, layout, layer, left, bottom, left + width, top)
    box(cell, layout, layer, right - width, bottom, right, top)


def main():
    layout = pya.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("lm_casc_test")

    # transistor
    variant = layout.create_cell("nmosHV", "SG13_dev", {
        "w": f"{WIDTH:g}u", "l": f"{LENGTH:g}u", "ng": FINGERS, "ws": f"{WIDTH / FINGERS:g}u"})
    static = layout.convert_cell_to_static(variant.cell_index())
    top.insert(pya.CellInstArray(static, pya.Trans()))
    layout.cleanup()
    drawn = layout.cell(static).dbbox_per_layer(layout.layer(*LAYERS["Activ"]))
    if drawn != DEVICE_ACTIVE:
        sys.exit(f"the nmosHV PCell drew its active area at {drawn}, not {DEVICE_ACTIVE}; move the wiring to match")

    # gate strap above the fingers, inside the thick oxide
    box(top, layout, "GatPoly", GATES[0][0], 5.18, GATES[-1][1], 5.62)
    box(top, layout, "Metal1", 0.60, 5.25, 1.46, 5.57)
    contacts(top, layout, 0.71, 5.33, 1.35, 5.49)
    box(top, layout, "ThickGateOx", -0.27, -0.52, 2.33, 5.96)

    # body tap below the fingers, strapped to both sources
    box(top, layout, "Activ", 0.0, -1.20, 2.06, -0.84)
    box(top, layout, "pSD", -0.18, -1.38, 2.24, -0.66)
    contacts(top, layout, 0.07, -1.11, 1.99, -0.93)
    box(top, layout, "Metal1", SOURCE_STRIPES[0][0], -1.30, SOURCE_STRIPES[-1][1], -0.25)
    for left, right in SOURCE_STRIPES:
        box(top, layout, "Metal1", left, -0.25, right, 0.0)

    # isolation box: NWell ring with an N+ tap all round, nBuLay under it all
    # The box is drawn by hand. The kit's isolbox PCell adds Recog.diode and an "isolbox" text, which make the kit's
    # LVS deck extract an isolbox diode that Magic does not see.
    left, bottom, right, upper = INNER
    outer = (left - RING, bottom - RING, right + RING, upper + RING)
    ring(top, layout, "NWell", *outer, RING)
    tap = (outer[0] + RING_TAP_ENCLOSURE, outer[1] + RING_TAP_ENCLOSURE,
           outer[2] - RING_TAP_ENCLOSURE, outer[3] - RING_TAP_ENCLOSURE)
    tap_width = RING - 2 * RING_TAP_ENCLOSURE
    ring(top, layout, "Activ", *tap, tap_width)
    ring(top, layout, "Metal1", *tap, tap_width)
    inset = tap_width / 2 - CONTACT / 2 - 0.02
    contacts(top, layout, tap[0] + inset, tap[1] + tap_width, tap[0] + tap_width - inset, tap[3] - tap_width)
    contacts(top, layout, tap[2] - tap_width + inset, tap[1] + tap_width, tap[2] - inset, tap[3] - tap_width)
    contacts(top, layout, tap[0] + inset, tap[1] + inset, tap[2] - inset, tap[1] + tap_width - inset)
    contacts(top, layout, tap[0] + inset, tap[3] - tap_width + inset, tap[2] - inset, tap[3] - inset)
    box(top, layout, "nBuLay", outer[0] + NBULAY_INSET, outer[1] + NBULAY_INSET,
        outer[2] - NBULAY_INSET, outer[3] - NBULAY_INSET)

    # The ring sits at the drain, the highest node of this cell, to keep the box reverse biased.
    # The drain stripe is too narrow for a via, so it gets a short Metal1 pad first.
    drain_x = sum(DRAIN_STRIPE) / 2
    box(top, layout, "Metal1", drain_x - 0.15, 2.30, drain_x + 0.15, 2.70)
    via1(top, layout, drain_x, 2.50)
    ring_y = tap[3] - tap_width / 2
    via1(top, layout, drain_x, ring_y)
    box(top, layout, "Metal2", drain_x - 0.15, 2.30, drain_x + 0.15, tap[3])

    # substrate tap outside the box
    sub = (outer[0] - 1.25, 0.0, outer[0] - 0.65, 4.0)
    box(top, layout, "Activ", *sub)
    box(top, layout, "pSD", sub[0] - 0.18, sub[1] - 0.18, sub[2] + 0.18, sub[3] + 0.18)
    box(top, layout, "Metal1", *sub)
    contacts(top, layout, sub[0] + 0.07, sub[1] + 0.07, sub[2] - 0.07, sub[3] - 0.07)

    # port labels
    label(top, layout, "Metal1.text", "d", drain_x, 1.0)
    label(top, layout, "Metal1.text", "g", 1.03, 5.41)
    label(top, layout, "Metal1.text", "s", 1.03, -0.6)
    label(top, layout, "Metal1.text", "sub", (sub[0] + sub[2]) / 2, 2.0)

    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    options = pya.SaveLayoutOptions()
    options.write_context_info = False
    layout.write(str(OUTPUT), options)
    print(f"wrote {OUTPUT.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
