#!/usr/bin/env python3
"""Run the lm_servo unit and settling testbenches at tt and the four corners, print one table."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
DECKS = (HERE / "lm_servo_unit.sp", HERE / "lm_servo_settle.sp")
PDK_ROOT = Path("/opt/pdk")
PDK = "ihp-sg13g2"
SPICEINIT = PDK_ROOT / PDK / "libs.tech" / "ngspice" / ".spiceinit"

# name: (mos, res, cap, hbt, temperature, supply, q1c level)
# The q1c levels are the stage-1 collector voltages from lm_bias and lm_stage1 at each corner.
CORNERS = {
    "tt":        ("tt", "typ", "typ", "typ", 27, 3.30, 1.76),
    "slow_cold": ("ss", "wcs", "wcs", "wcs", -40, 2.97, 1.69),
    "fast_hot":  ("ff", "bcs", "bcs", "bcs", 85, 3.63, 1.81),
    "hot_low":   ("ff", "wcs", "wcs", "wcs", 85, 2.97, 1.77),
    "cold_high": ("ss", "bcs", "bcs", "wcs", -40, 3.63, 1.65),
}

FIGURES = ("i0p_uA", "i0n_uA", "i_vcc_uA", "gms_uS", "range_min_uA", "range_max_uA",
           "range_at_vref_m0.9_uA", "range_at_vref_p0.9_uA", "gm_ota_nS", "attenuation",
           "f_unity_Hz", "f_low_closed_Hz", "pm_deg", "in_200_pA", "in_1k_pA", "ibias_to_input", "margin_tail_V", "margin_gmp_V",
           "margin_gmn_V", "v_vref", "v_tail", "t_settle_p35uA_ms", "null_p35uA_mV",
           "t_settle_m35uA_ms", "null_m35uA_mV")

# A fallback to a transient operating point counts as a failure, as does any failed measurement.
FAILURE = re.compile(r"error|aborted|timestep too small|no convergence|failed|transient op", re.IGNORECASE)


def corner_deck(text, corner, q1c=None):
    mos, res, cap, hbt, temperature, supply, level = CORNERS[corner]
    text = re.sub(r"(cornerMOS[lh]v\.lib) mos_\w+", rf"\1 mos_{mos}", text)
    text = re.sub(r"(cornerRES\.lib) res_\w+", rf"\1 res_{res}", text)
    text = re.sub(r"(cornerCAP\.lib) cap_\w+", rf"\1 cap_{cap}", text)
    text = re.sub(r"(cornerHBT\.lib) hbt_\w+", rf"\1 hbt_{hbt}", text)
    text = re.sub(r"^\.temp .*$", f".temp {temperature}", text, flags=re.MULTILINE)
    text = re.sub(r"^\.param vdd=.*$", f".param vdd={supply}", text, flags=re.MULTILINE)
    text = re.sub(r"vq1c=[0-9.]+", f"vq1c={q1c if q1c is not None else level}", text)
    return text.replace("../../ip/", str(HERE.parent.parent / "ip") + "/")


def run(corner, run_folder, q1c=None):
    name = corner if q1c is None else f"{corner}_q1c{q1c}"
    environment = dict(os.environ, PDK_ROOT=str(PDK_ROOT), PDK=PDK)
    figures = {}
    for deck in DECKS:
        deck_path = run_folder / f"{deck.stem}_{name}.sp"
        deck_path.write_text(corner_deck(deck.read_text(), corner, q1c))
        result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=run_folder, env=environment,
                                capture_output=True, text=True)
        output = result.stdout + result.stderr
        deck_path.with_suffix(".log").write_text(output)
        problems = [line for line in output.splitlines() if FAILURE.search(line)]
        if result.returncode != 0 or problems:
            shown = "\n".join(problems[:5])
            raise RuntimeError(f"{deck_path.name}: ngspice run not clean (exit {result.returncode})\n{shown}")
        for line in output.splitlines():
            match = re.match(r"^(\S+) = (\S+)$", line.strip())
            if match:
                figures[match.group(1)] = match.group(2)
    missing = [figure for figure in FIGURES if figure not in figures]
    if missing:
        raise RuntimeError(f"{name}: missing " + ", ".join(missing))
    return name, figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run-folder", default=str(HERE.parent.parent / "build" / "lm_servo"))
    parser.add_argument("--q1c", type=float, help="hold q1cp and q1cn at this level at every corner")
    parser.add_argument("corners", nargs="*", default=list(CORNERS))
    arguments = parser.parse_args()

    run_folder = Path(arguments.run_folder).resolve()
    run_folder.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(SPICEINIT, run_folder / ".spiceinit")

    results = [run(corner, run_folder, arguments.q1c) for corner in arguments.corners]
    width = max(len(figure) for figure in FIGURES)
    print(" " * width + "".join(f"{name:>12}" for name, _ in results))
    for figure in FIGURES:
        values = "".join(f"{float(figures[figure]):12.4g}" for _, figures in results)
        print(f"{figure:<{width}}{values}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
