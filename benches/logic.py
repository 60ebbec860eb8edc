"""Logic bench: the trim engine's self-checking bench and its reset test in Icarus Verilog."""

import glob
import os
import re
import shutil
import subprocess
import sys

TABLE = "tests/cases/oscillator_codes.txt"
OSCILLATOR = "tb/oscillator.sv"

# bench, its figure, and whether it reads the oscillator table
BENCHES = [
    ("tb/redramp_trim_tb.sv", "failures", True),
    ("tb/redramp_trim_reset_tb.sv", "unknowns", False),
]


def run_bench(source, figure, table, rtl, folder):
    """Compile and run one bench; return its figure, or raise RuntimeError."""
    name = os.path.splitext(os.path.basename(source))[0]
    binary = os.path.join(folder, name + ".vvp")
    log = os.path.join(folder, name + ".log")

    compile_command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", binary, OSCILLATOR, source] + rtl
    compiled = subprocess.run(compile_command, capture_output=True, text=True)
    if compiled.returncode != 0:
        raise RuntimeError(f"{name} does not compile:\n{compiled.stdout}{compiled.stderr}")

    run_command = ["vvp", "-n", binary] + ([f"+table={table}"] if table else [])
    ran = subprocess.run(run_command, capture_output=True, text=True)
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

    # REDRAMP_OSCILLATOR_TABLE may name another table while working on the engine
    table = os.environ.get("REDRAMP_OSCILLATOR_TABLE", TABLE)
    if not os.path.isfile(table):
        sys.exit(f"logic: no oscillator table at {table}")
    rtl = sorted(glob.glob("rtl/*.sv"))
    if "rtl/redramp_trim.sv" not in rtl:
        sys.exit("logic: rtl/redramp_trim.sv is missing")

    print(f"  table {table}")
    figures = {}
    for source, figure, takes_table in BENCHES:
        try:
            figures[figure] = run_bench(source, figure, table if takes_table else None, rtl, folder)
        except RuntimeError as error:
            sys.exit(f"logic: {error}")

    for figure, value in figures.items():
        print(f"{figure} = {value}")


if __name__ == "__main__":
    main()
