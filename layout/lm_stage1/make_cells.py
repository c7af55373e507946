# KLayout step of draw.py: the kit's devices as static cells, one GDS each, and the picture of the layout
import os
import sys
from pathlib import Path

if not os.environ.get("PDK_ROOT"):
    sys.exit("PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2")
KIT_PYTHON = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "python"
if not KIT_PYTHON.is_dir():
    sys.exit(f"no IHP SG13G2 KLayout library under {KIT_PYTHON}")
sys.path[:0] = [str(KIT_PYTHON), str(KIT_PYTHON / "pycell4klayout-api" / "source" / "python")]

import pya
import sg13g2_pycell_lib  # noqa: F401  registers the SG13_dev library

# cell name: PCell and its parameters
DEVICES = {
    "pr_npn13g2_nx10": ("npn13G2", {"Nx": 10}),
    "pr_npn13g2_nx1": ("npn13G2", {"Nx": 1}),
    "pr_rsil_re": ("rsil", {"w": "10u", "l": "178.6u", "ps": "0.18u"}),
    "pr_rsil_rl": ("rsil", {"w": "10u", "l": "178.5u", "ps": "0.18u"}),
    "pr_nmoshv_cascode": ("nmosHV", {"w": "200u", "l": "0.5u", "ng": 20, "ws": "10u"}),
    "pr_nmoshv_replica": ("nmosHV", {"w": "2u", "l": "0.5u", "ng": 1, "ws": "2u"}),
    "pr_nmoshv_follower": ("nmosHV", {"w": "1u", "l": "1u", "ng": 1, "ws": "1u"}),
    "pr_pmoshv_source": ("pmosHV", {"w": "40u", "l": "4u", "ng": 4, "ws": "10u"}),
    "pr_pmoshv_switch": ("pmosHV", {"w": "2u", "l": "1u", "ng": 1, "ws": "2u"}),
    "pr_rppd_y": ("rppd", {"w": "2u", "l": "74u", "b": 0, "ps": "0.18u", "NumberOfSegments": 10,
                           "SegmentConnection": "Serial", "SegmentSpacing": "2.3u"}),
    "pr_rppd_x": ("rppd", {"w": "2u", "l": "100u", "b": 0, "ps": "0.18u", "NumberOfSegments": 4,
                           "SegmentConnection": "Serial", "SegmentSpacing": "2.3u"}),
    "pr_cmim_40": ("cmim", {"w": "40u", "l": "40u"}),
}


def write_device(folder, name, pcell, parameters):
    layout = pya.Layout()
    layout.dbu = 0.001
    variant = layout.create_cell(pcell, "SG13_dev", parameters)
    if variant is None:
        sys.exit(f"the kit library has no PCell {pcell}")
    static = layout.convert_cell_to_static(variant.cell_index())
    layout.delete_cell(variant.cell_index())
    layout.rename_cell(static, name)
    options = pya.SaveLayoutOptions()
    options.write_context_info = False
    layout.write(str(folder / f"{name}.gds"), options)


def picture(gds, png):
    view = pya.LayoutView()
    view.load_layout(str(gds))
    view.load_layer_props(str(KIT_PYTHON.parent / "tech" / "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), 900, 1100)


def main():
    if len(sys.argv) == 3 and sys.argv[1] == "cells":
        folder = Path(sys.argv[2])
        folder.mkdir(parents=True, exist_ok=True)
        for name, (pcell, parameters) in DEVICES.items():
            write_device(folder, name, pcell, parameters)
        print(f"wrote {len(DEVICES)} device cells to {folder}")
    elif len(sys.argv) == 4 and sys.argv[1] == "picture":
        picture(Path(sys.argv[2]), Path(sys.argv[3]))
    else:
        sys.exit("usage: make_cells.py cells FOLDER | picture GDS PNG")


if __name__ == "__main__":
    main()
