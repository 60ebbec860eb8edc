"""Logic bench: the trim engine's self-checking bench for each part and its reset test in Icarus Verilog."""

import glob
import os
import re
import shutil
import subprocess
import sys

sys.path.insert(0, os.getcwd())
from redramp.parts import PARTS  # noqa: E402

OSCILLATOR = "tb/oscillator.sv"
TRIM_BENCH = "tb/redramp_trim_tb.sv"
RESET_BENCH = "tb/redramp_trim_reset_tb.sv"


def run_bench(source, figure, plusargs, rtl, folder, name):
    """Compile and run one bench; return its figure, or raise RuntimeError."""
    binary = os.path.join(folder, name + ".vvp")
    log = os.path.join(folder, name + ".log")

    compile_command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", binary, OSCILLATOR, source] + rtl
    compiled = subprocess.run(compile_command, capture_output=True, text=True)
    if compiled.returncode != 0:
        raise RuntimeError(f"{name} does not compile:\n{compiled.stdout}{compiled.stderr}")

    ran = subprocess.run(["vvp", "-n", binary] + plusargs, capture_output=True, text=True)
    with open(log, "w") as handle:
        handle.write(ran.stdout + ran.stderr)

    # the bench's lines go to our log, less any with '=', which would read as figures
    for line in ran.stdout.splitlines():
        if "=" not in line:
            print(f"  {line}")
    if ran.returncode != 0:
        last = "\n".join((ran.stdout + ran.stderr).splitlines()[-3:])
        raise RuntimeError(f"{name} ended with status {ran.returncode}:\n{last}")

    found = re.findall(rf"^{figure} = (\d+)$", ran.stdout, re.MULTILINE)
    if len(found) != 1:
        raise RuntimeError(f"{name} printed {len(found)} lines '{figure} = N', expected one")
    return int(found[0])


def main():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            sys.exit(f"logic: {tool} is not on PATH")

    folder = os.environ.get("SIGNOFF_DIR", "build/logic")
    os.makedirs(folder, exist_ok=True)
    rtl = sorted(glob.glob("rtl/*.sv"))
    if "rtl/redramp_trim.sv" not in rtl:
        sys.exit("logic: rtl/redramp_trim.sv is missing")

    # one trim bench for each part, on its own target and table; the failures add up
    failures = 0
    try:
        for key, part in PARTS.items():
            if not os.path.isfile(part.table):
                sys.exit(f"logic: no oscillator table at {part.table}")
            print(f"  part {key}, target {part.fclk:.3e} Hz, table {part.table}")
            plusargs = [f"+table={part.table}", f"+target_hz={part.fclk:.6e}"]
            found = run_bench(TRIM_BENCH, "failures", plusargs, rtl, folder, f"redramp_trim_tb_{key}")
            print(f"  part {key}: {found} failures")
            failures += found
        unknowns = run_bench(RESET_BENCH, "unknowns", [], rtl, folder, "redramp_trim_reset_tb")
    except RuntimeError as error:
        sys.exit(f"logic: {error}")

    print(f"failures = {failures}")
    print(f"unknowns = {unknowns}")


if __name__ == "__main__":
    main()
