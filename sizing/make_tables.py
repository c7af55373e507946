#!/usr/bin/env python3
"""Regenerate every table in sizing/tables from fresh ngspice runs."""

import argparse
import time
from pathlib import Path

import kit
import mos_gmid
import npn_density
import res_noise

SWEEPS = (
    ("mos_gmid", mos_gmid.main),
    ("npn_density", npn_density.main),
    ("res_noise", res_noise.main),
)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run-folder", default=str(kit.DEFAULT_RUN_FOLDER),
                        help="scratch folder; each sweep runs in its own subfolder")
    parser.add_argument("--tables", default=str(kit.TABLES),
                        help="folder for the finished tables")
    arguments = parser.parse_args()

    for name, sweep in SWEEPS:
        start = time.monotonic()
        sweep(Path(arguments.run_folder) / name, arguments.tables)
        print(f"{name}: done in {time.monotonic() - start:.1f} s")
    for table in sorted(Path(arguments.tables).glob("*.txt")):
        print(f"  {table}")


if __name__ == "__main__":
    main()
