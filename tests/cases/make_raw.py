#!/usr/bin/env python3
"""Generates the raw files of the raw reader tests from rc_step.cir, good ones and broken copies."""

import pathlib
import subprocess
import sys

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
GOOD = ("rc_binary.raw", "rc_ascii.raw", "rc_two_plots.raw")


def main():
    for name in GOOD:
        (HERE / name).unlink(missing_ok=True)

    result = subprocess.run(["ngspice", "-b", "rc_step.cir"], cwd=HERE,
                            capture_output=True, text=True)
    missing = [name for name in GOOD if not (HERE / name).is_file()]
    if result.returncode != 0 or missing:
        sys.stderr.write(result.stdout + result.stderr)
        sys.exit(f"ngspice failed (exit {result.returncode}, missing {missing})")

    binary = (HERE / "rc_binary.raw").read_bytes()
    ascii_text = (HERE / "rc_ascii.raw").read_text()
    start = binary.index(b"Binary:\n") + len(b"Binary:\n")

    # binary cut in the middle of its last row
    (HERE / "rc_truncated.raw").write_bytes(binary[:-12])

    # ASCII without the last value of its last row
    lines = ascii_text.rstrip("\n").split("\n")
    (HERE / "rc_ascii_cut.raw").write_text("\n".join(lines[:-1]) + "\n")

    # header with a mangled key
    garbled = binary.replace(b"No. Variables: 3", b"No. Vari#bles: 3", 1)
    if garbled == binary:
        sys.exit("rc_binary.raw has no 'No. Variables: 3' line to garble")
    (HERE / "rc_garbled.raw").write_bytes(garbled)

    # time stored with a sign flag on every point after the first
    table = np.frombuffer(binary, dtype="<f8", offset=start).reshape(-1, 3).copy()
    table[1:, 0] = -table[1:, 0]
    (HERE / "rc_signed_time.raw").write_bytes(binary[:start] + table.tobytes())

    print(f"wrote raw files in {HERE}")


if __name__ == "__main__":
    main()
