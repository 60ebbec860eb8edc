"""Block benches at the corner crossings that the sign-off corners leave out, and the supply sweep of the arrays."""

import argparse
import collections
import pathlib
import shlex
import sys

from .mismatch import ROOT, RecordError, read_run, run_description, run_signoff, split_sections
from .parts import PARTS

DOC = ROOT / "doc" / "crossings.md"
OUT = pathlib.Path("build/crossings")

Crossing = collections.namedtuple("Crossing", "name process vdd temp rc")

CROSSINGS = (
    Crossing("ss_1v62_m40_rc_low", "ss", 1.62, -40, "low"),
    Crossing("ff_1v62_105_rc_low", "ff", 1.62, 105, "low"),
    Crossing("ff_1v98_m40_rc_high", "ff", 1.98, -40, "high"),
    Crossing("ff_1v98_m40_rc_low", "ff", 1.98, -40, "low"),
    Crossing("ss_1v62_105_rc_high", "ss", 1.62, 105, "high"),
    Crossing("tt_1v8_m40", "tt", 1.8, -40, None),
    Crossing("tt_1v8_105", "tt", 1.8, 105, None),
)

# bench: (figure, label, format)
FIGURES = {
    "trim": (("err_pct", "error at the best code, %", "{:.2f}"),
             ("best_code", "best code", "{:.0f}"),
             ("step_min_pct", "smallest code step, %", "{:.2f}"),
             ("step_max_pct", "largest code step, %", "{:.2f}"),
             ("swing_min_v", "smallest RAMP swing, V", "{:.4f}"),
             ("swing_max_v", "largest RAMP swing, V", "{:.4f}")),
    "cmp_delay": (("tdh_ns", "cmp_h delay, ns", "{:.2f}"),
                  ("tdl_ns", "cmp_l delay, ns", "{:.2f}")),
    "core": (("step_top_mv", "reversal step at the top, mV", "{:+.1f}"),
             ("step_bottom_mv", "reversal step at the bottom, mV", "{:+.1f}")),
    "headroom": (("knee_low_v", "headroom, low knee, V", "{:.3f}"),
                 ("knee_high_v", "headroom, high knee, V", "{:.3f}")),
    "pd": (("idd_ua", "power-down supply current, uA", "{:.2f}"),),
}

SUPPLY_BENCH = "supply_sweep"
SUPPLY_CORNER = "slow_cold"
SUPPLY_VOLTAGES = (1.55, 1.60, 1.62, 1.65, 1.70, 1.75, 1.80, 1.85, 1.90, 1.95, 1.98)
SUPPLY_FIGURES = ("i_charge_ua", "i_discharge_ua")
SUPPLY_REFERENCE = 1.62
# Rbias and Ibias of benches/arrays.spice
FIXTURE_OHMS = 10e6
FIXTURE_BIAS = 10e-6

CROSSINGS_HEADING = "## Figures at the crossings"
SUPPLY_HEADING = "## Array currents against the supply"

INTRO = """# Corner crossings

The three sign-off corners tie the process to one supply, one temperature and one side of the passives:
slow_cold is ss at 1.62 V, -40 C with high R and C, and fast_hot is ff at 1.98 V, 105 C with low R and C.
A figure can be worst where these pairings are broken, for example the comparators' delay with slow
transistors at the hot end or the trim steps with the capacitor low and the current slow. The frequency is
highest with fast transistors and low passives at 1.98 V and -40 C, where the comparators are fastest. We run
each block's shortest bench once at seven such crossings, without mismatch, with the part's drawn leaves as
their C-only extractions and the control and the latch as schematics.

| crossing | process | VDD | temperature | R and C |
|---|---|---|---|---|
""" + "".join(f"| {one.name} | {one.process} | {one.vdd:.2f} V | {one.temp} C | {one.rc or 'typical'} |\n"
              for one in CROSSINGS)


def write_config(folder, part=PARTS["2m"], crossings=CROSSINGS):
    """A configuration that holds the part's sign-off one and adds the crossings and the supply sweep bench.

    It stays under build/ because CI runs every configuration in signoff/.
    """
    lines = [f'include = "{part.config}"', ""]
    for one in crossings:
        lines += ["[[corner]]", f'name = "{one.name}"', f'process = "{one.process}"', f"vdd = {one.vdd}",
                  f"temp = {one.temp}"]
        if one.rc:
            lines += [f'res = "{one.rc}"', f'cap = "{one.rc}"']
        lines += [f"params = {{vref = 1.2, ibias = 10e-6, fclk = {part.fclk:.1e}}}", ""]
    lines += ["[[bench]]", f'name = "{SUPPLY_BENCH}"', f'deck = "benches/{SUPPLY_BENCH}.sp"', ""]
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "crossings.toml"
    path.write_text("\n".join(lines))
    return path


def _absolute(path):
    return path if path.is_absolute() else ROOT / path


def run_crossings(out, part, benches, crossings, cores):
    config = write_config(_absolute(out), part)
    runs = out / "runs"
    command = ["signoff", "sim", str(config.relative_to(ROOT)) if config.is_relative_to(ROOT) else str(config),
               *benches, "--corner", ",".join(one.name for one in crossings), "--samples", "0",
               "--out", str(runs), "-j", str(cores)]
    output = run_signoff(command)
    figures = {}
    for bench in benches:
        needed = [name for name, _, _ in FIGURES[bench]]
        for one in crossings:
            figures[(bench, one.name)] = read_run(_absolute(runs) / "spec" / bench / one.name, needed)
    return command, output, figures


def crossings_section(figures, command, module_command, description, part=PARTS["2m"]):
    names = [one.name for one in CROSSINGS]
    slope = 1.25e-6 * part.fclk
    roles = {"trim": "the trim bench runs the whole circuit at all eight codes",
             "cmp_delay": f"cmp_delay times the comparators on a {slope:.1f} mV/ns ramp",
             "core": "core takes the step that a reversal leaves on RAMP",
             "headroom": "headroom gives the knees of the arrays",
             "pd": "pd gives the supply current in power-down"}
    said = "; ".join(roles[bench] for bench in part.benches)
    lines = [CROSSINGS_HEADING + part.label, "",
             f"A blank cell was not run in the record below. In it, {said}.", "",
             "| bench | figure | " + " | ".join(names) + " |",
             "|---|---|" + "---|" * len(names)]
    for bench, columns in FIGURES.items():
        if bench not in part.benches:
            continue
        for figure, label, form in columns:
            cells = [form.format(figures[(bench, name)][figure]) if (bench, name) in figures else ""
                     for name in names]
            lines.append(f"| {bench} | {label} | " + " | ".join(cells) + " |")
    lines += ["", f"Made by `{module_command}`, which runs `{shlex.join(command)}`. {description}, and every other "
              "leaf of the part is simulated from the C-only extraction of its layout.", ""]
    return "\n".join(lines)


def run_supply(out, cores):
    config = write_config(_absolute(out))
    runs = out / "supply"
    voltages = ",".join(f"{value:g}" for value in SUPPLY_VOLTAGES)
    command = ["signoff", "sim", str(config.relative_to(ROOT)) if config.is_relative_to(ROOT) else str(config),
               SUPPLY_BENCH, "--corner", SUPPLY_CORNER, "--at", f"vdd={voltages}", "--samples", "0",
               "--out", str(runs), "-j", str(cores)]
    output = run_signoff(command)
    found = {}
    for value in SUPPLY_VOLTAGES:
        folder = _absolute(runs) / "spec" / SUPPLY_BENCH / f"{SUPPLY_CORNER}_vdd_{value:g}"
        found[value] = read_run(folder, SUPPLY_FIGURES)
    return command, output, found


def supply_section(found, command, module_command, description):
    reference = found[SUPPLY_REFERENCE]
    lines = [SUPPLY_HEADING, "",
             f"The arrays at code 4 with RAMP held at 0.7 V, at {SUPPLY_CORNER} (ss, -40 C, high R and C), for VDD "
             f"from 1.55 V, below the specified range, to 1.98 V. Each change is taken against "
             f"{SUPPLY_REFERENCE:.2f} V.", "",
             "Note that the array fixture's 10 MOhm from VDD to the IBIAS pin adds (VDD - V(IBIAS)) / 10 MOhm to "
             "the 10 uA bias, so part of each change is the fixture's own. That part is given beside the "
             "currents, with V(IBIAS) taken as fixed.", "",
             "| VDD | charge, uA | change | discharge, uA | change | fixture's bias change |",
             "|---|---|---|---|---|---|"]
    for value, figures in found.items():
        charge, discharge = figures["i_charge_ua"], figures["i_discharge_ua"]
        fixture = 100 * (value - SUPPLY_REFERENCE) / FIXTURE_OHMS / FIXTURE_BIAS
        lines.append(f"| {value:.2f} V | {charge:.4f} | {100 * (charge / reference['i_charge_ua'] - 1):+.2f}% | "
                     f"{discharge:.4f} | {100 * (discharge / reference['i_discharge_ua'] - 1):+.2f}% | "
                     f"{fixture:+.2f}% |")
    lines += ["", f"Made by `{module_command}`, which runs `{shlex.join(command)}`. {description}, and redramp_core is simulated from the C-only extraction of its layout.", ""]
    return "\n".join(lines)


def headings():
    """Every section heading of the document, in its order."""
    return [CROSSINGS_HEADING + part.label for part in PARTS.values()] + [SUPPLY_HEADING]


def sections(text):
    """Each section of an existing document by its heading; a section that is absent is empty."""
    return split_sections(text, headings())[1]


def write_doc(path, heading, section):
    """Writes the document with the section under heading and keeps the other ones as they stand."""
    kept = sections(path.read_text() if path.is_file() else "")
    kept[heading] = section
    parts = [INTRO.rstrip("\n")] + [text.rstrip("\n") for text in kept.values() if text]
    path.write_text("\n\n".join(parts) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--supply", action="store_true", help=f"run the supply sweep at {SUPPLY_CORNER} instead")
    parser.add_argument("--part", choices=PARTS, default="2m", help="the part whose benches run at the crossings")
    parser.add_argument("--benches", help="benches, with commas between them (default: all of the part's)")
    parser.add_argument("--crossings", default=",".join(one.name for one in CROSSINGS),
                        help="crossings, with commas between them")
    parser.add_argument("--out", type=pathlib.Path, default=OUT, help="folder for the configuration and the runs")
    parser.add_argument("--cores", type=int, default=2, help="runs at a time")
    parser.add_argument("--doc", type=pathlib.Path, default=DOC)
    arguments = parser.parse_args(argv)
    module_command = shlex.join(["python3", "-m", "redramp.crossings", *(sys.argv[1:] if argv is None else argv)])

    part = PARTS[arguments.part]
    benches = arguments.benches.split(",") if arguments.benches else list(part.benches)
    known = {one.name: one for one in CROSSINGS}
    unknown = [name for name in benches if name not in part.benches]
    unknown += [name for name in arguments.crossings.split(",") if name not in known]
    if unknown:
        parser.error(f"unknown bench or crossing: {', '.join(unknown)}")
    crossings = [known[name] for name in arguments.crossings.split(",")]

    try:
        if arguments.supply:
            command, output, found = run_supply(arguments.out, arguments.cores)
            write_doc(arguments.doc, SUPPLY_HEADING,
                      supply_section(found, command, module_command, run_description(output)))
        else:
            out = arguments.out / arguments.part
            command, output, figures = run_crossings(out, part, benches, crossings, arguments.cores)
            write_doc(arguments.doc, CROSSINGS_HEADING + part.label,
                      crossings_section(figures, command, module_command, run_description(output), part))
    except RecordError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    print(f"crossings: written to {arguments.doc}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
