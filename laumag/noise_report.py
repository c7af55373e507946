"""Per-device input-referred noise from an ngspice noise1 plot saved with `write FILE all`.

python3 -m laumag.noise_report FILE.raw [--top N]
"""

import argparse
import re
from collections import defaultdict

import numpy as np

from laumag import rawfile

# a device's own entry is onoise_<path>; its parts add a _<source> suffix
PART = re.compile(r"^onoise_(.+?)(_[a-z]+)?$")


def contributions(path):
    plot = rawfile.read_plot(path, "noise", repeated_names=True)
    freq = plot.scale
    total_in = plot["inoise_spectrum"]
    total_out = plot["onoise_spectrum"]
    gain = total_out / total_in
    devices = defaultdict(lambda: np.zeros(len(freq)))
    for name in plot.variables:
        if not name.startswith("onoise_") or name == "onoise_spectrum":
            continue
        device = name[len("onoise_"):]
        parent = next((other for other in plot.variables
                       if other != name and name.startswith(other + "_")), None)
        if parent is not None:
            continue
        devices[device] += plot[name] ** 2
    referred = {device: np.sqrt(power) / gain for device, power in devices.items()}
    return freq, total_in, referred


def group(device):
    """Collapse repeated instances (xqp1..xqp32) into one line; blocks stay apart."""
    return re.sub(r"(^|\.)(x(?!stage)[a-z]+?)\d+(?=\.|$)", r"\1\2*", device)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("raw")
    parser.add_argument("--top", type=int, default=20)
    args = parser.parse_args()
    freq, total_in, referred = contributions(args.raw)
    grouped = defaultdict(lambda: np.zeros(len(freq)))
    for device, density in referred.items():
        grouped[group(device)] += density ** 2
    for index, f in enumerate(freq):
        print(f"{f:.0f} Hz: total {total_in[index] * 1e12:.2f} pA/rtHz")
        ranked = sorted(grouped.items(), key=lambda item: -item[1][index])
        for device, power in ranked[:args.top]:
            print(f"  {np.sqrt(power[index]) * 1e12:8.3f}  {device}")


if __name__ == "__main__":
    main()
