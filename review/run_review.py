#!/usr/bin/env python3
"""Design-review runs on the transistor chain, written to doc/review/.

    python3 review/run_review.py noise|dcmap|iref|servo_range|crossings|opcount|psrr|startup|ramps [--corner NAME ...]

Each run builds a plain ngspice deck from the bench fixtures, with the corner
libraries that the sign-off uses, and runs it in build/review/RUN_CORNER.
"""

import argparse
import os
import re
import subprocess
import sys
import tomllib
from collections import Counter, defaultdict
from pathlib import Path

import numpy as np

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO))

from laumag import noise_report, rawfile  # noqa: E402
from laumag.post import HBTS  # noqa: E402

if not os.environ.get("PDK_ROOT"):
    sys.exit("review: PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2")
KIT = f"{os.environ['PDK_ROOT']}/ihp-sg13g2/libs.tech/ngspice"
MODELS = f"{KIT}/models"
OSDI = ("psp103", "psp103_nqs", "r3_cmc", "mosvar")
LIMITS = REPO / "signoff" / "laumag.limits.toml"
BUILD = REPO / "build" / "review"
OUT = REPO / "doc" / "review"
NGSPICE_TIMEOUT = 1800


class ReviewError(Exception):
    pass


def corners():
    with open(LIMITS, "rb") as handle:
        return {corner["name"]: corner for corner in tomllib.load(handle)["corner"]}


def header(corner):
    process = corner["process"]
    return "\n".join([
        f"* {corner['name']}",
        f".lib {MODELS}/cornerMOSlv.lib mos_{process}",
        f".lib {MODELS}/cornerMOShv.lib mos_{process}",
        f".lib {MODELS}/cornerRES.lib res_{corner.get('res', 'typ')}",
        f".lib {MODELS}/cornerCAP.lib cap_{corner.get('cap', 'typ')}",
        f".lib {MODELS}/cornerHBT.lib hbt_{corner.get('hbt', 'typ')}",
        f".lib {MODELS}/cornerDIO.lib dio_{process}",
        ".option seed=1 method=gear reltol=1e-4 rshunt=1e14 pivtol=1e-15",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ])


CELLS = ("lm_bias", "lm_stage1", "lm_stage2", "lm_stage3", "lm_servo", "lm_inj")


def fixtures(stage1=None):
    """The chain and the bench fixtures, at trim code 8 with test low.

    stage1 names a test copy of lm_stage1 to use in place of the block.
    """
    cells = [REPO / "ip" / f"{cell}.spice" for cell in CELLS]
    if stage1 is not None:
        cells[CELLS.index("lm_stage1")] = stage1
    return "\n".join([
        ".param pin_test=0 pin_trim=8 pin_code=0",
        f".include {REPO / 'ip/laumag.spice'}",
        *(f".include {cell}" for cell in cells),
        *(f".include {REPO / 'benches' / fixture}" for fixture in (
            "chip.spice", "trim_static.spice", "code_static.spice", "loop.spice")),
    ])


CHAIN = ("Xdut vcc 0 inp inn outp outn iref test code0 code1 code2 code3 code4 code5\n"
         "+ trim0 trim1 trim2 trim3 injp injn injp injn outp outn laumag_chain")


def run(name, deck, allow_failed_points=False):
    folder = BUILD / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck)
    (folder / ".spiceinit").write_text("".join(f"osdi '{KIT}/osdi/{name}.osdi'\n" for name in OSDI))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True,
                            text=True, timeout=NGSPICE_TIMEOUT)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    failed = re.search(r"aborted|too small|singular", result.stdout)
    if result.returncode != 0 or (failed and not allow_failed_points):
        raise ReviewError(f"ngspice failed in {folder}; see run.log")
    return folder


def op_values(folder, raw="op.raw"):
    plot = rawfile.read_plot(folder / raw, "op")
    return {name: float(np.real(plot[name][0])) for name in plot.variables}


def voltage(values, node):
    if node == "0":
        return 0.0
    key = f"v({node})"
    if key not in values:
        raise ReviewError(f"node {node} missing from the operating point")
    return values[key]


def noise(selected):
    lines = []
    for name in selected:
        corner = corners()[name]
        deck = "\n".join([
            "Laumag per-device noise, loop as source",
            header(corner), fixtures(),
            "Iin inn inp dc 0 ac 1",
            CHAIN,
            ".control", "set num_threads=1",
            "noise v(outp,outn) Iin dec 10 200 30k 1",
            "setplot noise1", "write noise_all.raw all", ".endc", ".end", ""])
        folder = run(f"noise_{name}", deck)
        freq, total, referred = noise_report.contributions(folder / "noise_all.raw")
        grouped = {}
        for device, density in referred.items():
            key = noise_report.group(device)
            grouped[key] = grouped.get(key, 0.0) + density ** 2
        for target in (200.0, 1e3, 30e3):
            index = int(np.argmin(np.abs(np.log(freq / target))))
            lines.append(f"{name} {freq[index]:.0f} Hz: total {total[index] * 1e12:.2f} pA/rtHz")
            ranked = sorted(grouped.items(), key=lambda item: -item[1][index])
            for device, power in ranked[:12]:
                lines.append(f"  {np.sqrt(power[index]) * 1e12:7.3f}  {device}")
    return lines


def operating_point(corner, iref_scale=1.0):
    deck = "\n".join([
        "Laumag operating point",
        header(corner), fixtures(), CHAIN,
        ".control", "set num_threads=1",
        f"alter iref dc = {10e-6 * iref_scale:.6g}",
        "op", "write op.raw all", ".endc", ".end", ""])
    return deck


def dcmap(selected):
    lines = ["corner  device                        VCE V   VCB V   VBE V"]
    for name in selected:
        folder = run(f"dcmap_{name}", operating_point(corners()[name]))
        values = op_values(folder)
        for device, collector, base, emitter in HBTS:
            vc, vb, ve = (voltage(values, node) for node in (collector, base, emitter))
            lines.append(f"{name:10s}{device:28s}{vc - ve:7.3f} {vc - vb:7.3f} {vb - ve:7.3f}")
        lines.extend(cascode_lines(name, values))
    return lines


def cascode_lines(name, values):
    lines = []
    gate = voltage(values, "xdut.xstage1.vcg")
    for side in ("p", "n"):
        drain = voltage(values, f"xdut.c1{side}")
        source = voltage(values, f"xdut.q1c{side}")
        lines.append(f"{name:10s}cascode {side}: VDS {drain - source:.3f} V, VGS {gate - source:.3f} V")
    return lines


def iref(selected):
    lines = ["corner     iref    VE(inp) V  VE(inn) V  vbase V"]
    for name in selected:
        for scale in (0.97, 1.0, 1.03):
            folder = run(f"iref_{name}_{scale:.2f}", operating_point(corners()[name], scale))
            values = op_values(folder)
            lines.append(f"{name:10s} {scale:4.2f}  {voltage(values, 'inp'):9.4f}  "
                         f"{voltage(values, 'inn'):9.4f}  {voltage(values, 'xdut.vbase'):7.4f}")
            lines.extend("    " + line for line in cascode_lines(name, values))
    return lines


OFFSETS = [round(step * 0.25e-3, 6) for step in range(-32, 33) if step != 0]


def point_lines(offsets):
    """One fresh operating point per offset, each marked in the log.

    The plots are destroyed first, so a failed point prints nothing stale."""
    lines = []
    for offset in offsets:
        lines += [f"alter v.xdut.xstage1.voff dc = {offset:g}", "destroy all", "op",
                  f"echo point {offset:g}", "print v(inp)-v(inn) v(outp)-v(outn)"]
    return lines


def parse_points(log):
    """Offsets whose operating point printed both values."""
    points = {}
    pattern = re.compile(r"^point (\S+)\s*\n\s*v\(inp\)-v\(inn\) = (\S+)\s*\n"
                         r"\s*v\(outp\)-v\(outn\) = (\S+)", re.M)
    for match in pattern.finditer(log):
        offset, loop_voltage, output = (float(value) for value in match.groups())
        points[round(offset, 6)] = (loop_voltage / 10.0, output)
    return points


def servo_range(selected):
    """Sweep an offset in series with the p-side bases of a test copy of lm_stage1."""
    stage1 = (REPO / "ip" / "lm_stage1.spice").read_text()
    copy = re.sub(r"^(XQp\d+\s+q1cp\s+)vbase(\s)", r"\1vbasep\2", stage1, flags=re.M)
    if copy.count("vbasep") != 32:
        raise ReviewError("the test copy did not move all 32 p-side bases")
    copy = copy.replace(".ends lm_stage1", "Voff vbasep vbase dc 0\n.ends lm_stage1")
    BUILD.mkdir(parents=True, exist_ok=True)
    (BUILD / "lm_stage1_offset.spice").write_text(copy)
    lines = ["corner     side  offset mV  loop current uA  vout diff mV"]
    for name in selected:
        corner = corners()[name]
        deck = "\n".join([
            "Laumag servo range, offset in the p-side bases (test copy)",
            header(corner),
            fixtures(stage1=BUILD / "lm_stage1_offset.spice"),
            CHAIN,
            ".control", "set num_threads=1",
            *point_lines(OFFSETS), ".endc", ".end", ""])
        folder = run(f"servo_range_{name}", deck, allow_failed_points=True)
        points = parse_points((folder / "run.log").read_text())
        failed = [offset for offset in OFFSETS if offset not in points]
        for side, sign in (("+", 1), ("-", -1)):
            held = None
            for offset in sorted((o for o in OFFSETS if o * sign > 0), key=abs):
                if offset not in points:
                    continue
                current, output = points[offset]
                if abs(output) > 0.05:
                    break
                held = (offset, current, output)
            if held is None:
                lines.append(f"{name:10s} {side:4s}  no held point")
                continue
            offset, current, output = held
            lines.append(f"{name:10s} {side:4s}  {abs(offset) * 1e3:9.2f}  {current * 1e6:15.1f}"
                         f"  {output * 1e3:12.1f}")
        if failed:
            lines.append(f"{name:10s} no operating point at offsets (mV): "
                         + " ".join(f"{offset * 1e3:g}" for offset in failed))
    return lines


# how ngspice reached each operating point, from the notes it prints, strongest last
OP_STAGES = (("direct", None), ("dynamic gmin", "Starting dynamic gmin stepping"),
             ("true gmin", "Starting true gmin stepping"), ("source stepping", "Starting source stepping"),
             ("transient op", "Transient op started"))


def op_stage(log):
    """The last fallback an operating point needed; a transient op, or worse, is a failure."""
    reached = "direct"
    for stage, note in OP_STAGES[1:]:
        if note in log:
            reached = stage
    if "operating point could not be simulated" in log:
        reached = "no operating point"
    return reached


def count_table(logs, label):
    """Rows of how the operating points in these run logs were reached, by bench and corner."""
    counts = defaultdict(Counter)
    for bench, corner, log in logs:
        counts[(bench, corner)][op_stage(log.read_text(errors="replace"))] += 1
    lines = [f"{label:22s}{'corner':11s} runs  direct  dynamic gmin  true gmin  source stepping  transient op  none"]
    totals = Counter()
    for (bench, corner), stages in sorted(counts.items()):
        totals.update(stages)
        cells = [stages.get(stage, 0) for stage, _ in OP_STAGES] + [stages.get("no operating point", 0)]
        lines.append(f"{bench:22s}{corner:11s}{sum(cells):5d} {cells[0]:7d} {cells[1]:13d} {cells[2]:10d} "
                     f"{cells[3]:16d} {cells[4]:13d} {cells[5]:5d}")
    failed = totals.get("transient op", 0) + totals.get("no operating point", 0)
    lines.append(f"failed operating points (transient op or none): {failed} of {sum(totals.values())}")
    return lines


def spec_logs(folder):
    """(bench, corner, run.log) of every ngspice run under a sign-off's spec folder.

    A bench's own deck logs at BENCH/CORNER[_sample_N]/run.log; a command bench's
    block decks log one level deeper, at BENCH/CORNER/BENCH/BLOCK/run.log."""
    logs = []
    for log in sorted(folder.glob("**/run.log")):
        parts = log.relative_to(folder).parts
        corner = re.sub(r"_sample_\d+$", "", parts[1])
        bench = parts[0] if len(parts) == 3 else f"{parts[0]} {parts[-2]}"
        logs.append((bench, corner, log))
    return logs


OPCOUNT_SAMPLES = 100


def opcount(selected, folder=REPO / "build" / "signoff" / "laumag" / "spec"):
    """Operating points of every run of the last whole sign-off, then of the psrr bench over 100 samples.

    The psrr bench is the shortest chain bench that takes a fresh operating point, so a run of
    100 fixed-seed samples at the two cold corners shows how often the operating point is lost."""
    logs = [entry for entry in spec_logs(folder) if entry[1] in selected]
    if not logs:
        raise ReviewError(f"no run logs of a whole sign-off under {folder}")
    lines = [f"# whole sign-off: every run.log under {folder.relative_to(REPO)}",
             *count_table(logs, "bench"), ""]
    for name in ("slow_cold", "cold_high"):
        target = BUILD / f"opcount_psrr_{name}"
        status, output = signoff_sim("signoff/laumag.toml", "psrr", name, OPCOUNT_SAMPLES, target)
        runs = [entry for entry in spec_logs(target / "spec")
                if entry[0] == "psrr" and "_sample_" in entry[2].parent.name]
        if len(runs) != OPCOUNT_SAMPLES:
            raise ReviewError(f"psrr at {name}: {len(runs)} run logs for {OPCOUNT_SAMPLES} samples "
                              f"(signoff sim exited {status})")
        lines += [f"# psrr bench, {OPCOUNT_SAMPLES} fixed-seed samples at {name} (signoff sim, exit {status})",
                  *count_table(runs, "bench"),
                  *(line for line in output if line.startswith("row ")), ""]
    return lines


def signoff_sim(config, bench, corners, samples, folder, at=None):
    """One signoff sim run of a bench in its own folder; its printed lines, less the closing remark."""
    command = ["signoff", "sim", config, bench, "--corner", corners, "--samples", str(samples),
               "-j", os.environ.get("REVIEW_JOBS", "4"), "--out", str(folder.relative_to(REPO))]
    if at is not None:
        command += ["--at", at]
    result = subprocess.run(command, cwd=REPO, capture_output=True, text=True, timeout=NGSPICE_TIMEOUT * 4)
    lines = [line for line in (result.stdout + result.stderr).splitlines()
             if line.strip() and not line.startswith("Not a sign-off")]
    return result.returncode, lines


PSRR_FIGURES = ("psrr_100", "psrr_1k", "psrr_10k", "loop_current_ua", "stage2_ripple_1k")


def psrr(selected, samples=20):
    """Supply rejection over fixed-seed mismatch samples, with the stage-2 output ripple of each."""
    lines = []
    for name in selected:
        folder = BUILD / f"psrr_{name}"
        status, output = signoff_sim("signoff/laumag.toml", "psrr", name, samples, folder)
        if status != 0:
            raise ReviewError(f"signoff sim psrr failed at {name}:\n" + "\n".join(output))
        rows = []
        for sample in range(1, samples + 1):
            log = folder / "spec" / "psrr" / f"{name}_sample_{sample}" / "run.log"
            values = {key.lower(): value for key, value in
                      re.findall(r"^(\w+)\s+=\s+(\S+)", log.read_text(errors="replace"), re.M)}
            missing = [figure for figure in PSRR_FIGURES if figure not in values]
            if missing:
                raise ReviewError(f"{log}: no {', '.join(missing)}")
            rows.append((sample, *(float(values[figure]) for figure in PSRR_FIGURES)))
        rows.sort(key=lambda row: -row[2])
        lines.append(f"{name}, {samples} samples, largest first")
        lines.append("sample  psrr_100  psrr_1k  psrr_10k (mV/V)  loop current uA  stage-2 ripple uV/V  out/stage 2")
        for sample, at_100, at_1k, at_10k, current, stage2 in rows:
            lines.append(f"{sample:6d} {at_100:9.3f} {at_1k:8.3f} {at_10k:9.3f} {current:22.2f} {stage2:20.1f}"
                         f" {at_1k * 1e3 / stage2:12.1f}")
        spread = [row[2] for row in rows]
        lines.append(f"psrr_1k from {min(spread):.3f} to {max(spread):.3f} mV/V, median {np.median(spread):.3f}")
    return lines


def startup(selected, samples=20):
    """Power-up over fixed-seed mismatch samples: reached flag and time, as signoff sim sums them up."""
    lines = []
    for name in selected:
        folder = BUILD / f"startup_{name}"
        lines += signoff_sim("signoff/laumag.toml", "startup", name, samples, folder)[1]
        for sample in range(1, samples + 1):
            log = folder / "spec" / "startup" / f"{name}_sample_{sample}" / "post.log"
            text = log.read_text(errors="replace") if log.exists() else "no post log (the run stopped)\n"
            lines.append(f"  sample {sample:2d}: " + "; ".join(line for line in text.splitlines() if line))
    return lines


# supply ramps from zero to full, the startup bench's ramp parameter
RAMPS = "8u,9u,10u,20u,100u,1m"


def ramps(selected):
    """Power-up with the supply, the reference and the pins ramping in each of RAMPS, nominal devices."""
    status, output = signoff_sim("signoff/laumag.toml", "startup", ",".join(selected), 0,
                                 BUILD / "ramps", at=f"ramp={RAMPS}")
    if status != 0 and not output:
        raise ReviewError(f"signoff sim of the ramps exited {status} with no output")
    lines = list(output)
    for log in sorted((BUILD / "ramps" / "spec" / "startup").glob("*/post.log")):
        largest = [line for line in log.read_text(errors="replace").splitlines() if line.startswith("largest")]
        lines.append(f"  {log.parent.name}: " + (largest[0] if largest else "no figures (the run stopped)"))
    return lines


CROSSINGS = REPO / "review" / "blocks.toml"
CROSSING_CORNERS = ("smos_cold_low", "smos_cold_high", "smos_hot_low", "smos_hot_high",
                    "fmos_cold_low", "fmos_cold_high", "fmos_hot_low", "fmos_hot_high")
# the shortest bench of each block: its own block bench where it has one, else the chain's
CROSSING_BENCHES = ("stage1_rin", "inj_unit", "servo_unit", "ac", "noise", "power", "psrr", "servo", "trim",
                    "inj", "vce", "startup")


def crossings(selected):
    """Each block's shortest bench at the crossings beyond the sign-off corners, nominal (no mismatch)."""
    lines = []
    for bench in CROSSING_BENCHES:
        status, output = signoff_sim(str(CROSSINGS.relative_to(REPO)), bench, ",".join(selected), 0,
                                     BUILD / f"crossings_{bench}")
        lines.append(f"## {bench}")
        lines += output
        if status != 0 and not output:
            lines.append(f"signoff sim exited {status} with no output")
    return lines


RUNS = {"noise": (noise, ["tt", "hot_low"]),
        "crossings": (crossings, list(CROSSING_CORNERS)),
        "psrr": (psrr, ["tt"]),
        "startup": (startup, ["tt", "cold_high"]),
        "ramps": (ramps, None),
        "opcount": (opcount, None),
        "servo_range": (servo_range, ["cold_high"]),
        "dcmap": (dcmap, None),
        "iref": (iref, None)}


SOURCES = {"crossings": "first stage extracted, other blocks schematic",
           "psrr": "signoff sim of the psrr bench, first stage extracted, other blocks schematic",
           "startup": "signoff sim of the startup bench with mismatch, first stage extracted, other blocks schematic",
           "ramps": "signoff sim of the startup bench at each supply ramp, nominal devices, first stage extracted, "
                    "other blocks schematic",
           "opcount": "run logs of the last whole sign-off and signoff sim of the psrr bench with 100 samples "
                      "(first stage extracted)"}


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run", choices=sorted(RUNS))
    parser.add_argument("--corner", action="append")
    arguments = parser.parse_args()
    function, default = RUNS[arguments.run]
    selected = arguments.corner or default or list(corners())
    lines = function(selected)
    OUT.mkdir(parents=True, exist_ok=True)
    source = SOURCES.get(arguments.run, "schematic")
    text = "\n".join([f"# generated by review/run_review.py {arguments.run}; {source}, "
                      f"corners {' '.join(selected)}", *lines, ""])
    (OUT / f"{arguments.run}.txt").write_text(text)
    print(text)


if __name__ == "__main__":
    try:
        main()
    except (ReviewError, rawfile.RawFileError, subprocess.TimeoutExpired) as error:
        sys.exit(f"review: {error}")
