#!/usr/bin/env python3
"""npn13G2 Nx=10 against collector current at three temperatures, with base-current noise."""

import math

import numpy as np

import kit
from laumag import rawfile

GENERATOR = "npn_density.py"
NX = 10
VCE = 0.6
TEMPERATURES = (-40, 27, 85)

# 1 uA to 1 mA at four points a decade, plus 31.25 uA (1 mA over 32 devices) and 125 uA
TARGETS = sorted([10 ** (-6 + step / 4) for step in range(13)] + [31.25e-6, 125e-6])

VBE_START, VBE_STOP, VBE_STEP = 0.30, 1.00, 0.002
INSTANCE = "@q.xq{}.qnpn13g2"
MODEL = "@xq0:npn13g2_nx_vbic"
MODEL_PARAMETERS = ("re", "rbx", "xre", "xrbx", "tnom")
OPERATING = ("ic", "ib", "gm", "gx", "beta")

# Start the self-heating node at zero rise. Without this nodeset the first
# Newton step at 85 C hands NaN to VBIC's temperature limiter and the op
# only converges through gmin stepping.
THERMAL_NODESET = ".nodeset v(xq{}.t)=0"


def base_currents(run_folder, temperature, tag):
    """Base current and VBE for each target collector current, from a VBE sweep."""
    deck = "\n".join([
        f"npn13G2 Nx={NX} VBE sweep at {temperature} C",
        kit.kit_header(temp=temperature),
        f"Vc c 0 {VCE}",
        "Vb b 0 0.7",
        f"XQ1 c b 0 0 npn13G2 Nx={NX}",
        THERMAL_NODESET.format(1),
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        "save i(vc) i(vb)",
        f"dc vb {VBE_START} {VBE_STOP} {VBE_STEP}",
        f"write {tag}_dc.raw",
        "quit",
        ".endc",
        ".end",
    ]) + "\n"
    kit.run_ngspice(run_folder, f"{tag}_dc", deck)
    plot = rawfile.read_plot(run_folder / f"{tag}_dc.raw", "dc")

    # leave out the leakage floor at low VBE
    useful = -plot["i(vc)"] > TARGETS[0] / 1000
    collector = -plot["i(vc)"][useful]
    base = -plot["i(vb)"][useful]
    vbe = plot.scale[useful]
    if np.any(collector <= 0) or np.any(np.diff(collector) <= 0) or np.any(base <= 0):
        raise kit.SizingError(f"{tag}: collector current is not positive and rising over "
                              f"the VBE sweep")
    if not (collector[0] < TARGETS[0] and collector[-1] > TARGETS[-1]):
        raise kit.SizingError(f"{tag}: VBE sweep spans {collector[0]:.3g} A to "
                              f"{collector[-1]:.3g} A, short of the targets")

    # exponential between 2 mV points, so interpolate in log current
    vbe_at = np.interp(np.log(TARGETS), np.log(collector), vbe)
    return np.exp(np.interp(vbe_at, vbe, np.log(base))), vbe_at


def bias_and_noise(run_folder, temperature, tag, base_targets, vbe_guesses):
    """One device a target current, each on its own base node, all biased in one op.

    The bases are fed by ideal current sources, so every base gets a nodeset
    from the VBE sweep to let the op converge without gmin stepping.
    """
    lines = [
        f"npn13G2 Nx={NX} base-current noise at {temperature} C",
        kit.kit_header(temp=temperature),
        f"Vc c 0 {VCE}",
    ]
    for index, (current, vbe) in enumerate(zip(base_targets, vbe_guesses)):
        lines += [
            f"Ib{index} 0 b{index} DC {current:.6e} AC 1",
            f"XQ{index} c b{index} 0 0 npn13G2 Nx={NX}",
            f".nodeset v(b{index})={vbe:.4f}",
            THERMAL_NODESET.format(index),
        ]
    lines += [".control", "set num_threads=1"]
    for parameter in MODEL_PARAMETERS:
        lines.append(f"print {MODEL}[{parameter}]")

    lines.append("op")
    for index in range(len(base_targets)):
        lines += [f"let op_{name} = {INSTANCE.format(index)}[{name}]" for name in OPERATING]
        lines += [
            f"let op_vbe = v(b{index})",
            "echo bias " + " ".join(f"$&op_{name}" for name in OPERATING + ("vbe",)),
        ]
    for index in range(len(base_targets)):
        lines += [
            f"noise v(b{index}) ib{index} lin 2 200 1000",
            f"setplot noise{2 * index + 1}",
            "let noise_low = inoise_spectrum[0]",
            "let noise_high = inoise_spectrum[1]",
            "let frequency_low = frequency[0]",
            "let frequency_high = frequency[1]",
            "echo noise $&frequency_low $&noise_low $&frequency_high $&noise_high",
        ]
    lines += ["quit", ".endc", ".end"]
    output = kit.run_ngspice(run_folder, f"{tag}_noise", "\n".join(lines) + "\n")

    model = {}
    for line in output.splitlines():
        for parameter in MODEL_PARAMETERS:
            if line.strip().startswith(f"{MODEL}[{parameter}] ="):
                model[parameter] = float(line.split("=")[1])
    missing = [parameter for parameter in MODEL_PARAMETERS if parameter not in model]
    bias = kit.rows_tagged(output, "bias", len(OPERATING) + 1)
    noise = kit.rows_tagged(output, "noise", 4)
    if missing or len(bias) != len(base_targets) or len(noise) != len(base_targets):
        raise kit.SizingError(f"{tag}: run printed {len(bias)} bias and {len(noise)} noise "
                              f"rows of {len(base_targets)}, model values missing: {missing}")
    for row in noise:
        if row[0] != 200.0 or row[2] != 1000.0:
            raise kit.SizingError(f"{tag}: noise points at {row[0]} Hz and {row[2]} Hz")
    return model, bias, noise


def table_rows(temperature, model, bias, noise):
    # VBIC temperature scaling of the ohmic parts, T in kelvin
    ratio = (temperature + 273.15) / (model["tnom"] + 273.15)
    re_model = model["re"] * ratio ** model["xre"]
    rbx = model["rbx"] * ratio ** model["xrbx"]

    rows = []
    for target, (ic, ib, gm, gx, beta, vbe), (_, noise_low, _, noise_high) in zip(
            TARGETS, bias, noise):
        if abs(ic / target - 1.0) > 0.02:
            raise kit.SizingError(f"{temperature} C: Ic = {ic:.4g} A for a target of "
                                  f"{target:.4g} A")
        shot = math.sqrt(2.0 * kit.CHARGE * ib)
        rows.append([temperature, ic * 1e6, vbe * 1e3, beta, gm * 1e3, 1.0 / gm, re_model,
                     rbx + 1.0 / gx, noise_low * 1e12, noise_high * 1e12, shot * 1e12])
    return rows


def main(run_folder, tables_folder):
    run_folder = kit.prepare(run_folder)
    rows = []
    for temperature in TEMPERATURES:
        tag = f"npn_{temperature:+d}".replace("+", "p").replace("-", "m")
        base_targets, vbe_guesses = base_currents(run_folder, temperature, tag)
        model, bias, noise = bias_and_noise(run_folder, temperature, tag, base_targets,
                                            vbe_guesses)
        if rows:
            rows.append(None)
        rows += table_rows(temperature, model, bias, noise)

    kit.write_table(
        f"{tables_folder}/npn13g2_nx{NX}_density.txt", GENERATOR,
        [f"npn13G2 Nx={NX}, VCE = {VCE} V, emitter and substrate grounded, hbt_typ, "
         "self-heating on. The base is fed by an ideal current source.",
         "vbe is the terminal voltage (mV). gm (mS) is the model's intrinsic gm and 1/gm "
         "is in ohm.",
         "re_model (ohm) is the model card's re for this Nx, scaled by (T/Tnom)^xre. "
         "It does not depend on current.",
         "rb (ohm) is the model's rbx scaled to temperature plus 1/gx, the run's "
         "small-signal internal base resistance rbi/qb.",
         "in_b200 and in_b1k are the .noise input current densities at the base "
         "(pA/rtHz, output v(b), base source as input),",
         "which hold the base shot and 1/f noise. in_shot = sqrt(2 q Ib) from the "
         "run's Ib is given for comparison."],
        ["temp_C", "ic_uA", "vbe_mV", "beta", "gm_mS", "inv_gm", "re_model", "rb",
         "in_b200", "in_b1k", "in_shot"],
        rows,
        ["d", ".4g", ".1f", ".0f", ".4g", ".1f", ".3f", ".2f", ".3g", ".3g", ".3g"])


if __name__ == "__main__":
    arguments = kit.run_folder_argument(__doc__, "npn_density")
    main(arguments.run_folder, arguments.tables)
