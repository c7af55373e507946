# Generates the datasheet's plots in doc/plots/ from a whole sign-off run and the drawn first stage
"""Datasheet plots.

python3 doc/plots.py [--run build/signoff/laumag/spec] [--gds build/gds/lm_stage1.gds]

Inputs, all from one `signoff run signoff/laumag.toml` (first stage extracted, other blocks
schematic) and `make layout`:
  noise/<corner>/noise.raw            input-referred noise, loop as source (.noise)
  ac/<corner>/ac.raw                  transimpedance through 10 Mohm
  model/<corner>/model_params.json    the model's parameters from that corner's block runs
  trim/<corner>_sample_<n>/trim.raw   output common mode at the 16 trim codes, 20 samples
  inj/<corner>_sample_<n>/inj.raw     injector levels at the stepped codes, 20 samples
  build/gds/lm_stage1.gds             the drawn first stage, rendered by KLayout ($PYTHON_EXE)
"""

import argparse
import json
import os
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from laumag import model, post, rawfile  # noqa: E402

CORNERS = ("tt", "slow_cold", "fast_hot", "hot_low", "cold_high")
SUPPLY = {"tt": 3.3, "slow_cold": 2.97, "fast_hot": 3.63, "hot_low": 2.97, "cold_high": 3.63}
OUT = ROOT / "doc" / "plots"


def figure(title, xlabel, ylabel):
    fig, axis = plt.subplots(figsize=(6.4, 4.0), dpi=90)
    axis.set_title(title, fontsize=10)
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    axis.grid(True, which="both", alpha=0.3)
    return fig, axis


def save(fig, name, source):
    fig.text(0.01, 0.01, source, fontsize=7, alpha=0.7)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(OUT / name)
    plt.close(fig)
    print(f"wrote doc/plots/{name}")


def samples(run, bench, corner, raw):
    """The sample folders of a sampled bench that wrote their raw file; a sample with no operating point has none."""
    folders = sorted((run / bench).glob(f"{corner}_sample_*"),
                     key=lambda path: int(path.name.rsplit("_", 1)[1]))
    written = [folder for folder in folders if (folder / raw).is_file()]
    if not written:
        raise SystemExit(f"no {bench} sample at {corner} under {run / bench} wrote {raw}")
    return written, len(folders)


def sample_levels(run, bench, corner, raw, trace, slots, slot, window):
    """Slot means of trace(plot) in every sample of a stepped transient that wrote its raw file."""
    folders, total = samples(run, bench, corner, raw)
    levels = []
    for folder in folders:
        plot = rawfile.read_plot(folder / raw, "tran")
        levels.append(post.slot_means(plot, trace(plot), slots, slot, window, bench))
    label = corner if len(folders) == total else f"{corner} ({len(folders)} of {total} ran)"
    return np.array(levels), label


def noise_plot(run):
    fig, axis = figure("Input-referred current noise, loop as source", "frequency (Hz)", "pA/rtHz")
    for corner in CORNERS:
        plot = rawfile.read_plot(run / "noise" / corner / "noise.raw", "noise")
        axis.semilogx(plot.scale.real, np.abs(plot["inoise_spectrum"]) * 1e12, label=corner)
    axis.axhline(16, color="k", linestyle="--", linewidth=0.8, label="limit")
    axis.legend(fontsize=8)
    save(fig, "noise.png", ".noise of the chain, first stage extracted (signoff run)")


def response_plot(run):
    fig, axis = figure("Transimpedance", "frequency (Hz)", "mV/nA")
    missing = []
    for index, corner in enumerate(CORNERS):
        colour = f"C{index}"
        plot = rawfile.read_plot(run / "ac" / corner / "ac.raw", "ac")
        zt, _ = post.transimpedance(plot)
        axis.loglog(plot.scale.real, np.abs(zt) * 1e-6, color=colour, label=f"{corner}, 10 Mohm")
        # the model bench writes its parameters only when every block run found its operating point
        record = run / "model" / corner / "model_params.json"
        if record.is_file():
            params = json.loads(record.read_text())
            freq = np.logspace(0, 7, 400)
            loop = model.transimpedance(freq, params, source="loop")
            axis.loglog(freq, np.abs(loop) * 1e-6, color=colour, linestyle="--", linewidth=0.9)
        else:
            missing.append(corner)
    label = "loop connected (model)"
    if missing:
        label += ", none at " + " and ".join(missing)
    axis.plot([], [], color="k", linestyle="--", label=label)
    axis.set_ylim(1e-2, 5)
    axis.legend(fontsize=7)
    save(fig, "response.png", "solid: chain ac, first stage extracted; dashed: model from block runs (signoff run)")


def trim_plot(run):
    fig, axis = figure("Output common mode against trim code, 20 samples", "trim code",
                       "output common mode - vcc/2 (mV)")
    for index, corner in enumerate(CORNERS):
        levels, label = sample_levels(
            run, "trim", corner, "trim.raw",
            lambda plot: (plot["v(outp)"] + plot["v(outn)"]) / 2 - SUPPLY[corner] / 2,
            16, post.TRIM_SLOT, post.TRIM_WINDOW)
        levels = levels * 1e3
        codes = np.arange(16)
        axis.plot(codes, np.median(levels, axis=0), color=f"C{index}", label=label)
        axis.fill_between(codes, levels.min(axis=0), levels.max(axis=0), color=f"C{index}", alpha=0.15)
    axis.axhspan(-50, 50, color="k", alpha=0.06, label="after trim, limit")
    axis.legend(fontsize=8)
    save(fig, "trim.png", "trim bench, chain with first stage extracted, median and range of 20 samples (signoff run)")


def injector_plot(run):
    fig, axis = figure("Injector delivered current against code, 20 samples", "code",
                       "error against 10 nA a code (%)")
    for index, corner in enumerate(CORNERS):
        means, label = sample_levels(
            run, "inj", corner, "inj.raw", lambda plot: (plot["i(vap)"] - plot["i(van)"]) / 2 * 1e9,
            len(post.INJ_CODES), post.INJ_SLOT, post.INJ_SLOT / 4)
        delivered = (means - means[:, :1])[:, 1:]
        codes = np.array(post.INJ_CODES[1:])
        error = (delivered / (10 * codes) - 1) * 100
        median = np.median(error, axis=0)
        axis.errorbar(codes * (1 + (index - 2) * 0.04), median,
                      yerr=[median - error.min(axis=0), error.max(axis=0) - median],
                      fmt="o-", markersize=3, linewidth=0.8, capsize=2, color=f"C{index}", label=label)
    axis.set_xscale("log", base=2)
    axis.set_xticks(post.INJ_CODES[1:], [str(code) for code in post.INJ_CODES[1:]])
    axis.axhspan(-5, 5, color="k", alpha=0.06, label="limit, full scale and bits")
    axis.legend(fontsize=8)
    save(fig, "injector.png", "inj bench, into the amplifier input, first stage extracted (signoff run)")


def layout_plot(gds):
    python = os.environ.get("PYTHON_EXE")
    if not python:
        raise SystemExit("PYTHON_EXE is not set; it must name a Python with the klayout module")
    if not gds.is_file():
        raise SystemExit(f"{gds} not found; run make layout first")
    subprocess.run([python, str(ROOT / "layout" / "lm_stage1" / "make_cells.py"), "picture", str(gds),
                    str(OUT / "layout.png")], check=True)
    print("wrote doc/plots/layout.png")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--run", type=Path, default=ROOT / "build" / "signoff" / "laumag" / "spec")
    parser.add_argument("--gds", type=Path, default=ROOT / "build" / "gds" / "lm_stage1.gds")
    arguments = parser.parse_args()
    OUT.mkdir(parents=True, exist_ok=True)
    noise_plot(arguments.run)
    response_plot(arguments.run)
    trim_plot(arguments.run)
    injector_plot(arguments.run)
    layout_plot(arguments.gds)


if __name__ == "__main__":
    main()
