#!/usr/bin/env python3
"""Regenerate the ngspice raw files that tests/test_rawfile.py reads."""

import os
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

CASES = Path(__file__).resolve().parent

# batch runs (-r) write every analysis of rc_lowpass.cir into one file
BATCH = CASES / "rc_lowpass.cir"
BATCH_OUTPUTS = {"rc_lowpass_ascii.raw": True, "rc_lowpass_binary.raw": False}

# control-mode write, as the benches use it
CONTROL = CASES / "rc_lowpass_write.cir"
CONTROL_OUTPUTS = ("rc_lowpass_write_ascii.raw", "rc_lowpass_write_binary.raw")


def run(arguments, folder, ascii_format=False):
    environment = dict(os.environ)
    environment.pop("SPICE_ASCIIRAWFILE", None)
    if ascii_format:
        environment["SPICE_ASCIIRAWFILE"] = "1"
    result = subprocess.run(["ngspice", "-b"] + arguments, cwd=folder, env=environment,
                            capture_output=True, text=True)
    if result.returncode != 0:
        sys.exit(f"ngspice failed on {arguments[-1]}:\n{result.stdout}\n{result.stderr}")


def keep(folder, name):
    raw = Path(folder) / name
    if not raw.exists():
        sys.exit(f"ngspice did not write {name}")
    shutil.copyfile(raw, CASES / name)
    print(f"wrote {CASES / name} ({raw.stat().st_size} bytes)")


def main():
    if shutil.which("ngspice") is None:
        sys.exit("ngspice not found on PATH")

    # run away from any .spiceinit in the work tree
    with tempfile.TemporaryDirectory(prefix="lm_rawcases_") as folder:
        for name, ascii_format in BATCH_OUTPUTS.items():
            run(["-r", name, str(BATCH)], folder, ascii_format)
            keep(folder, name)
        run([str(CONTROL)], folder)
        for name in CONTROL_OUTPUTS:
            keep(folder, name)


if __name__ == "__main__":
    main()
