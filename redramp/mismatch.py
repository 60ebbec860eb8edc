"""Trim figures of every mismatch sample at typ, from signoff's trim runs, recorded in doc/mismatch.md."""

import argparse
import math
import pathlib
import re
import shlex
import statistics
import subprocess
import sys

from .parts import PARTS

ROOT = pathlib.Path(__file__).resolve().parents[1]
CORNER = "typ"
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")

# figure, column heading, format
COLUMNS = (
    ("best_code", "best code", "{:.0f}"),
    ("err_pct", "error %", "{:.2f}"),
    ("step_min_pct", "smallest step %", "{:.2f}"),
    ("step_max_pct", "largest step %", "{:.2f}"),
    ("swing_min_v", "smallest swing V", "{:.4f}"),
    ("swing_max_v", "largest swing V", "{:.4f}"),
)
SECTION = "## Trim over mismatch"
LIMITS = {"err_pct": (None, 3), "step_min_pct": (2, None), "step_max_pct": (None, 4),
          "swing_min_v": (0.60, None), "swing_max_v": (None, 0.66)}


class RecordError(RuntimeError):
    pass


def parse_figures(text, source, needed):
    """The needed figures from a bench's 'name = number' lines; each must be printed once, as a finite number."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in needed:
            continue
        name = match.group(1)
        try:
            value = float(match.group(2))
        except ValueError:
            raise RecordError(f"{source}: '{line.strip()}' is not a number") from None
        if not math.isfinite(value):
            raise RecordError(f"{source}: '{line.strip()}' is not finite")
        if name in figures:
            raise RecordError(f"{source}: {name} is printed more than once")
        figures[name] = value
    missing = [name for name in needed if name not in figures]
    if missing:
        raise RecordError(f"{source}: no {', '.join(missing)}")
    return figures


def read_run(folder, needed):
    """Figures that a bench printed in one of signoff's run folders.

    A command prints into command.log, a deck into run.log and its post script into post.log.
    """
    logs = [pathlib.Path(folder) / name for name in ("command.log", "run.log", "post.log")]
    logs = [log for log in logs if log.is_file()]
    if not logs:
        raise RecordError(f"{folder} holds no command.log, run.log or post.log: the run did not happen or finish")
    text = "\n".join(log.read_text(errors="replace") for log in logs)
    return parse_figures(text, " and ".join(str(log) for log in logs), needed)


def read_seed(folder):
    """The mismatch seed of a run, from the model header that signoff wrote for it."""
    header = pathlib.Path(folder) / "header.spice"
    if not header.is_file():
        raise RecordError(f"{header} is missing")
    text = header.read_text(errors="replace")
    if not re.search(r"(?m)^\.param MC_MM_SWITCH=1\s*$", text):
        raise RecordError(f"{header} does not switch mismatch on")
    seeds = re.findall(r"(?m)^\.option seed=(\d+)\s*$", text)
    if len(seeds) != 1:
        raise RecordError(f"{header} sets {len(seeds)} seeds, one expected")
    return int(seeds[0])


def collect(out, samples, corner=CORNER):
    """Nominal run and samples 1 to samples, read from signoff's run folders of the trim bench."""
    runs = pathlib.Path(out) / "spec" / "trim"
    needed = [name for name, _, _ in COLUMNS]
    nominal = read_run(runs / corner, needed)
    found = []
    for sample in range(1, samples + 1):
        folder = runs / f"{corner}_sample_{sample}"
        found.append(read_run(folder, needed) | {"seed": read_seed(folder)})
    if len({figures["seed"] for figures in found}) != len(found):
        raise RecordError(f"{runs}: two samples share a seed")
    extra = sorted(path.name for path in runs.glob(f"{corner}_sample_*")
                   if int(path.name.rsplit("_", 1)[1]) > samples)
    if extra:
        raise RecordError(f"{runs} holds more samples than asked for ({', '.join(extra)})")
    return nominal, found


def signoff_command(samples, out, cores, part=PARTS["2m"]):
    return ["signoff", "sim", part.config, "trim", "--corner", CORNER, "--samples", str(samples), "--out", str(out),
            "-j", str(cores)]


def run_signoff(command):
    """Runs signoff and returns its output.

    signoff exits with 1 when a row misses its limit as well as when a run fails, so a failed run is
    recognised by its summary line, which names the run's log ('...; see LOG').
    """
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    output = result.stdout + result.stderr
    sys.stdout.write(output)
    failed = [line for line in output.splitlines() if re.search(r"\bruns failed\b|; see /|^error|Traceback", line)]
    if failed or result.returncode not in (0, 1):
        raise RecordError(f"signoff sim exited with {result.returncode}: {failed[0] if failed else 'see above'}")
    return output


def recorded(log, module_command, read_only, simulate):
    """signoff's output, from simulate() or from an earlier run's log, with the module's command line.

    The log keeps the command line and the output, so --read-only can redo a record without simulating.
    """
    if read_only:
        if not log.is_file():
            raise RecordError(f"{log} is missing: no earlier run to read")
        module_command, output = log.read_text().split("\n", 1)
        return module_command.removeprefix("# "), output
    output = simulate()
    log.write_text(f"# {module_command}\n{output}")
    return module_command, output


def run_description(output):
    """signoff's own line on what was simulated (for example 'Schematic of redramp_core, ...')."""
    for line in output.splitlines():
        if line.startswith("Not a sign-off."):
            return re.sub(r";\s*runs in .*$", "", line.removeprefix("Not a sign-off.").strip())
    raise RecordError("signoff printed no 'Not a sign-off.' line naming the netlists")


def _statistics(values):
    return statistics.fmean(values), statistics.stdev(values), min(values), max(values)


def _outside(name, value):
    low, high = LIMITS.get(name, (None, None))
    return (low is not None and value < low) or (high is not None and value > high)


def format_doc(nominal, samples, module_command, command, description, part=PARTS["2m"]):
    lines = [
        SECTION + part.label,
        "",
        f"The trim bench runs the whole circuit at the eight trim codes and picks the code nearest {part.fclk / 1e6:.2f} MHz. "
        "Here it is run once without mismatch and then for each mismatch sample at typ, with signoff's fixed "
        "seeds, so the spread of the best code's error, the code steps and the RAMP swing can be read per "
        "sample. A step is f(k+1)/f(k) - 1 between adjacent codes, and the swing is RAMP's peak-to-peak per "
        "period over all eight codes.",
        "",
        f"The record was made by `{module_command}`, which runs `{shlex.join(command)}` and reads each run's "
        f"printed figures from `spec/trim/{CORNER}_sample_N/command.log` under the output folder, and its seed "
        f"from the model header beside it. {description}, and {part.core} is simulated from the C-only extraction of its layout.",
        "",
        "| run | seed | " + " | ".join(heading for _, heading, _ in COLUMNS) + " |",
        "|---" * (len(COLUMNS) + 2) + "|",
    ]

    def row(label, figures):
        cells = [str(figures["seed"]) if "seed" in figures else ""]
        for name, _, form in COLUMNS:
            text = form.format(figures[name])
            cells.append(f"**{text}**" if _outside(name, figures[name]) else text)
        return f"| {label} | " + " | ".join(cells) + " |"

    lines.append(row("no mismatch", nominal))
    lines += [row(f"sample {index}", figures) for index, figures in enumerate(samples, start=1)]
    lines += [
        "",
        "Bold figures are outside the specification's limits (error 3% at most, steps 2 to 4%, swing 0.60 to "
        "0.66 V).",
        "",
        f"Over the {len(samples)} samples:",
        "",
        "| figure | mean | sigma | least | greatest |",
        "|---|---|---|---|---|",
    ]
    for name, heading, form in COLUMNS:
        values = [figures[name] for figures in samples]
        mean, sigma, least, greatest = _statistics(values)
        spread = "{:.2f}" if name == "best_code" else form
        lines.append(f"| {heading} | {spread.format(mean)} | {spread.format(sigma)} | "
                     f"{form.format(least)} | {form.format(greatest)} |")
    codes = sorted({int(figures["best_code"]) for figures in samples})
    misses = [index for index, figures in enumerate(samples, start=1)
              if any(_outside(name, figures[name]) for name, _, _ in COLUMNS)]
    verdict = (f"Every one of the {len(samples)} samples meets those limits." if not misses else
               f"Samples {', '.join(str(index) for index in misses)} miss a limit.")
    lines += ["", f"Best codes taken by the samples: {', '.join(str(code) for code in codes)}. {verdict}", ""]
    return "\n".join(lines)


def headings():
    """The trim sections of the document, one a part, in the parts' order."""
    return [SECTION + part.label for part in PARTS.values()]


def split_sections(text, names):
    """The text before the first of the headings in names, and each heading's section, in the order of names;
    a section that is absent is empty."""
    starts = sorted((text.index(one + "\n"), one) for one in names if one + "\n" in text)
    found = {one: "" for one in names}
    for (start, one), following in zip(starts, starts[1:] + [(len(text), None)]):
        found[one] = text[start:following[0]].rstrip("\n")
    return (text[:starts[0][0]] if starts else text), found


def write_section(path, heading, section):
    """Writes the part's trim section and keeps what comes before the first one and the other parts' sections."""
    old = path.read_text() if path.is_file() else "# Mismatch\n"
    intro, kept = split_sections(old, headings())
    kept[heading] = section.rstrip("\n")
    path.write_text("\n\n".join([intro.rstrip("\n")] + [text for text in kept.values() if text]) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--part", choices=PARTS, default="2m", help="the part whose trim bench runs")
    parser.add_argument("--samples", type=int, default=30, help="mismatch samples (2 or more)")
    parser.add_argument("--out", type=pathlib.Path, help="signoff's output folder (default build/mismatch/PART)")
    parser.add_argument("--cores", type=int, default=2, help="runs at a time")
    parser.add_argument("--doc", type=pathlib.Path, default=ROOT / "doc" / "mismatch.md")
    parser.add_argument("--read-only", action="store_true",
                        help="read an earlier run in --out instead of running signoff")
    arguments = parser.parse_args(argv)
    if arguments.samples < 2:
        parser.error("--samples takes 2 or more")

    part = PARTS[arguments.part]
    arguments.out = arguments.out or pathlib.Path("build/mismatch") / arguments.part
    command = signoff_command(arguments.samples, arguments.out, arguments.cores, part)
    module_command = shlex.join(["python3", "-m", "redramp.mismatch", *(sys.argv[1:] if argv is None else argv)])
    out = arguments.out if arguments.out.is_absolute() else ROOT / arguments.out
    try:
        module_command, output = recorded(out / "signoff.log", module_command, arguments.read_only,
                                          lambda: run_signoff(command))
        nominal, samples = collect(out, arguments.samples)
        text = format_doc(nominal, samples, module_command, command, run_description(output), part)
    except RecordError as error:
        print(f"mismatch: {error}", file=sys.stderr)
        return 1
    write_section(arguments.doc, SECTION + part.label, text)
    print(f"mismatch: {len(samples)} samples written to {arguments.doc}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
