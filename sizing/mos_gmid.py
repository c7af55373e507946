#!/usr/bin/env python3
"""gm/ID, intrinsic gain and ft of sg13_hv_nmos and sg13_hv_pmos, and VT over corners."""

import re

import kit
from laumag import rawfile

GENERATOR = "mos_gmid.py"
WIDTH = 10.0
LENGTHS = (0.5, 1.0, 2.0, 5.0)
VDS = 0.6
VGS_START, VGS_STOP, VGS_STEP = 0.25, 1.50, 0.05
VT_VGS = 0.7
VT_CORNERS = ("tt", "ss", "ff")
VT_TEMPERATURES = (-40, 27, 85)
PARAMETERS = ("ids", "gm", "gds", "fug", "vth", "vdss")
DEVICES = {"nmos": ("sg13_hv_nmos", "xmn", 1.0), "pmos": ("sg13_hv_pmos", "xmp", -1.0)}


def devices_netlist():
    lines = [f"Vdn dn 0 {VDS}", f"Vdp dp 0 {-VDS}", f"Vgn gn 0 {VT_VGS}", f"Vgp gp 0 {-VT_VGS}"]
    for kind, (model, prefix, sign) in DEVICES.items():
        drain, gate = ("dn", "gn") if sign > 0 else ("dp", "gp")
        for index, length in enumerate(LENGTHS):
            lines.append(f"{prefix}{index} {drain} {gate} 0 0 {model} w={WIDTH}u l={length}u ng=1 "
                         f"as={WIDTH * 0.29:.3f}p ad={WIDTH * 0.29:.3f}p "
                         f"ps={2 * (WIDTH + 0.29):.2f}u pd={2 * (WIDTH + 0.29):.2f}u")
    return "\n".join(lines)


def saves(kind):
    model, prefix, _ = DEVICES[kind]
    return " ".join(f"@n.{prefix}{index}.n{model}[{parameter}]"
                    for index in range(len(LENGTHS)) for parameter in PARAMETERS)


def column(plot, kind, index, parameter):
    model, prefix, _ = DEVICES[kind]
    pattern = re.compile(rf"@n\.{prefix}{index}\.n{model}\[{parameter}\]")
    names = [name for name in plot.variables if pattern.search(name)]
    if len(names) != 1:
        raise kit.SizingError(f"{plot.name}: no single vector for {prefix}{index} {parameter}")
    return abs(plot[names[0]])


# gm/ID at tt, 27 C

def sweep_gmid(run_folder):
    points = int(round((VGS_STOP - VGS_START) / VGS_STEP))
    deck = "\n".join([
        "gm/ID sweep of the hv MOS devices",
        kit.kit_header(),
        devices_netlist(),
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        f"save {saves('nmos')}",
        f"dc vgn {VGS_START} {VGS_STOP} {VGS_STEP}",
        "write gmid_nmos.raw",
        "destroy all",
        f"save {saves('pmos')}",
        f"dc vgp {-VGS_START} {-VGS_STOP} {-VGS_STEP}",
        "write gmid_pmos.raw",
        "quit",
        ".endc",
        ".end",
    ]) + "\n"
    kit.run_ngspice(run_folder, "gmid", deck)

    tables = {}
    for kind in DEVICES:
        plot = rawfile.read_plot(run_folder / f"gmid_{kind}.raw", "dc")
        if len(plot) != points + 1:
            raise kit.SizingError(f"gm/ID sweep of {kind} has {len(plot)} points, "
                                  f"expected {points + 1}")
        rows = []
        for index, length in enumerate(LENGTHS):
            current = column(plot, kind, index, "ids")
            gm = column(plot, kind, index, "gm")
            gds = column(plot, kind, index, "gds")
            unity = column(plot, kind, index, "fug")
            saturation = column(plot, kind, index, "vdss")
            if rows:
                rows.append(None)
            for point in range(len(plot)):
                rows.append([length, abs(plot.scale[point]), current[point] / WIDTH * 1e6,
                             gm[point] / current[point], gm[point] / gds[point],
                             unity[point] / 1e6, saturation[point]])
        tables[kind] = rows
    return tables


# VT over corners

def sweep_vt(run_folder):
    rows = []
    for corner in VT_CORNERS:
        for temperature in VT_TEMPERATURES:
            name = f"vt_{corner}_{temperature:+d}".replace("+", "p").replace("-", "m")
            deck = "\n".join([
                f"VT of the hv MOS devices, mos_{corner}, {temperature} C",
                kit.kit_header(mos=corner, temp=temperature),
                devices_netlist(),
                ".control",
                "set num_threads=1",
                "set filetype=binary",
                f"save {saves('nmos')} {saves('pmos')}",
                "op",
                f"write {name}.raw",
                "quit",
                ".endc",
                ".end",
            ]) + "\n"
            kit.run_ngspice(run_folder, name, deck)
            plot = rawfile.read_plot(run_folder / f"{name}.raw", "op")
            for kind in DEVICES:
                values = [column(plot, kind, index, "vth")[0] for index in range(len(LENGTHS))]
                rows.append([kind, corner, temperature] + values)
    return rows


def main(run_folder, tables_folder):
    run_folder = kit.prepare(run_folder)
    gmid = sweep_gmid(run_folder)
    for kind, rows in gmid.items():
        kit.write_table(
            f"{tables_folder}/gmid_hv_{kind}.txt", GENERATOR,
            [f"sg13_hv_{kind}, W = {WIDTH:g} um, ng = 1, |VDS| = {VDS} V, source and body "
             f"at 0 V, mos_tt, 27 C.",
             "id/w in uA/um, gm/id in 1/V, gm/gds is the intrinsic gain, ft is the PSP "
             "unity-gain frequency (fug, overlaps included) in MHz.",
             "vdsat is PSP's vdss. Rows whose vdsat exceeds |VDS| are in triode, which is "
             "why the gain falls at high vgs.",
             "Values are magnitudes, so PMOS rows read like NMOS rows."],
            ["l_um", "vgs", "id_w", "gm_id", "gm_gds", "ft_MHz", "vdsat"], rows,
            [".1f", ".2f", ".3e", ".2f", ".1f", ".4g", ".3f"])

    rows = sweep_vt(run_folder)
    kit.write_table(
        f"{tables_folder}/vt_hv_corners.txt", GENERATOR,
        [f"PSP threshold voltage |vth| in V of the hv devices at W = {WIDTH:g} um, "
         f"|VGS| = {VT_VGS} V, |VDS| = {VDS} V, body on source.",
         "Columns give the gate length in um."],
        ["device", "corner", "temp_C"] + [f"l_{length:g}" for length in LENGTHS], rows,
        ["s", "s", "d"] + [".3f"] * len(LENGTHS))


if __name__ == "__main__":
    arguments = kit.run_folder_argument(__doc__, "mos_gmid")
    main(arguments.run_folder, arguments.tables)
