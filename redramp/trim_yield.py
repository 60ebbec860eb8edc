"""Yield after trim: model draws from block-level mismatch runs, trimmed by the production procedure."""

import argparse
import pathlib
import re
import shlex
import statistics
import sys

import numpy as np

from . import measure, model, trim
from .mismatch import (ROOT, SECTION, RecordError, headings, read_seed, recorded, run_description, run_signoff,
                       split_sections)
from .parts import PARTS as PRODUCT_PARTS

CORNERS = ("typ", "slow_cold", "fast_hot")
TARGET = model.TARGET
BENCH = "model_blocks"
CELLS = ["redramp_core", "redramp_control", "redramp_bias", "redramp_ladder", "redramp_cmp_h", "redramp_cmp_l",
         "redramp_latch"]
DOC = ROOT / "doc" / "yield.md"
PLOT = ROOT / "doc" / "yield.png"
TABLE = ROOT / PRODUCT_PARTS["2m"].table
RECORD = ROOT / "doc" / "mismatch.md"

# the engine's window: 2^14 cycles of 50 MHz
WINDOW_S = 2 ** 14 / 50e6

# deviations drawn together, in this order; currents and capacitance relative, thresholds and offsets in volts
PARTS = ("charge_minimum", "charge_branch1", "charge_branch2", "charge_branch4",
         "discharge_minimum", "discharge_branch1", "discharge_branch2", "discharge_branch4",
         "capacitance", "high", "low", "offset_high", "offset_low")
BRANCH_CODES = {"branch1": 1, "branch2": 2, "branch4": 4}

PARAMETER = re.compile(r"^param_(\w+?)(?:_code(\d))?\s*=\s*(\S+)\s*$")


# Block runs

def write_config(folder):
    lines = [f'include = "signoff/redramp.toml"', "",
             "[[bench]]", f'name = "{BENCH}"', 'command = "python3 benches/model.py --blocks"', "minutes = 30",
             "cell = [" + ", ".join(f'"{cell}"' for cell in CELLS) + "]", ""]
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "yield.toml"
    path.write_text("\n".join(lines))
    return path


def read_parameters(folder):
    """The model's parameters that a blocks run printed as 'param_NAME[_codeK] = value' lines, in SI units."""
    log = pathlib.Path(folder) / "command.log"
    if not log.is_file():
        raise RecordError(f"{log} is missing: the run did not happen or finish")
    values = {}
    for line in log.read_text(errors="replace").splitlines():
        match = PARAMETER.match(line.strip())
        if not match:
            continue
        name, code, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise RecordError(f"{log}: '{line.strip()}' is not a number") from None
        if code is None:
            values[name] = value
        else:
            values.setdefault(name, {})[int(code)] = value
    for name, value in values.items():
        if isinstance(value, dict):
            if sorted(value) != list(model.CODES):
                raise RecordError(f"{log}: {name} is printed for codes {sorted(value)}, 0 to 7 needed")
            values[name] = [value[code] for code in model.CODES]
    try:
        return model.Parameters.from_mapping(values)
    except model.ModelError as error:
        raise RecordError(f"{log}: {error}") from None


# Deviations

def parts(parameters):
    """Array parts (Imin and the three branches of each array), capacitance and thresholds."""
    found = {}
    for kind in ("charge", "discharge"):
        currents = getattr(parameters, kind)
        found[f"{kind}_minimum"] = currents[0]
        for branch, code in BRANCH_CODES.items():
            found[f"{kind}_{branch}"] = currents[code] - currents[0]
    found["capacitance"] = float(np.mean(parameters.capacitance))
    found["high"], found["low"] = parameters.high, parameters.low
    return found


def deviation(sample, nominal):
    """A sample's deviation from the nominal run, as a vector in the order of PARTS.

    A comparator's offset moves its delay by offset / slope at each code, so each offset is the mean
    over the codes of the delay's change times that code's slope.
    """
    mine, theirs = parts(sample), parts(nominal)
    vector = []
    for name in PARTS[:9]:
        vector.append(mine[name] / theirs[name] - 1)
    vector += [mine["high"] - theirs["high"], mine["low"] - theirs["low"]]
    slope_high = [current / c for current, c in zip(nominal.charge, nominal.capacitance)]
    slope_low = [current / c for current, c in zip(nominal.discharge, nominal.capacitance)]
    vector.append(float(np.mean([(a - b) * s for a, b, s in zip(sample.delay_high, nominal.delay_high, slope_high)])))
    vector.append(float(np.mean([(b - a) * s for a, b, s in zip(sample.delay_low, nominal.delay_low, slope_low)])))
    return np.array(vector)


def apply(nominal, vector):
    """Parameters of a part whose deviation from the nominal ones is the vector (the inverse of deviation)."""
    change = dict(zip(PARTS, vector))
    base = parts(nominal)
    currents = {}
    for kind in ("charge", "discharge"):
        moved = {"minimum": base[f"{kind}_minimum"] * (1 + change[f"{kind}_minimum"])}
        for branch in BRANCH_CODES:
            moved[branch] = base[f"{kind}_{branch}"] * (1 + change[f"{kind}_{branch}"])
        values = []
        for code in model.CODES:
            total = moved["minimum"] + sum(moved[branch] for branch, weight in BRANCH_CODES.items() if code & weight)
            reference = base[f"{kind}_minimum"] + sum(base[f"{kind}_{branch}"]
                                                      for branch, weight in BRANCH_CODES.items() if code & weight)
            values.append(getattr(nominal, kind)[code] * total / reference)
        currents[kind] = values
    capacitance = [c * (1 + change["capacitance"]) for c in nominal.capacitance]
    # an offset that raises the trip point of cmp_h delays the top reversal by offset / slope
    delay_high = [d + change["offset_high"] * c / i
                  for d, c, i in zip(nominal.delay_high, capacitance, currents["charge"])]
    delay_low = [d - change["offset_low"] * c / i
                 for d, c, i in zip(nominal.delay_low, capacitance, currents["discharge"])]
    return model.Parameters(capacitance=capacitance, high=nominal.high + change["high"],
                            low=nominal.low + change["low"], charge=currents["charge"],
                            discharge=currents["discharge"], delay_high=[max(d, 0.0) for d in delay_high],
                            delay_low=[max(d, 0.0) for d in delay_low], step_top=nominal.step_top,
                            step_bottom=nominal.step_bottom)


# Trim of one part

def count(frequency):
    """CLK rising edges that the engine counts in one window."""
    return int(round(frequency * WINDOW_S))


def trim_part(frequencies, ratios):
    """The procedure on a part, measuring by the engine's count; returns the kept code."""
    code, _ = trim.trim(lambda k: count(frequencies[k]), ratios, count(TARGET))
    return code


# The whole-circuit record

RECORD_ROW = re.compile(r"^\| sample (\d+) \| (\d+) \| (.+) \|$")


def read_record(path=RECORD):
    """Best code, error and steps of each whole-circuit sample in the mismatch record's 2 MHz section."""
    if not path.is_file():
        raise RecordError(f"{path} is missing")
    section = split_sections(path.read_text(), headings())[1][SECTION]
    samples = []
    for line in section.splitlines():
        match = RECORD_ROW.match(line.strip())
        if not match:
            continue
        cells = [cell.strip().strip("*") for cell in match.group(3).split("|")]
        try:
            samples.append({"best_code": int(cells[0]), "err_pct": float(cells[1]),
                            "step_min_pct": float(cells[2]), "step_max_pct": float(cells[3])})
        except (ValueError, IndexError):
            raise RecordError(f"{path}: '{line.strip()}' cannot be read") from None
    if len(samples) < 2:
        raise RecordError(f"{path}: {len(samples)} samples found in the 2 MHz trim record, 2 or more needed")
    return samples


# The record

def summary(values):
    return statistics.fmean(values), statistics.stdev(values)


def run(arguments, module_command):
    out = arguments.out if arguments.out.is_absolute() else ROOT / arguments.out
    config = write_config(out)
    relative = config.relative_to(ROOT)
    shown = out.relative_to(ROOT) if out.is_relative_to(ROOT) else out
    spread_command = ["signoff", "sim", str(relative), BENCH, "--corner", "typ", "--samples", str(arguments.samples),
                      "--out", str(shown / "mismatch"), "-j", str(arguments.cores)]
    corner_command = ["signoff", "sim", str(relative), BENCH, "--corner", ",".join(CORNERS), "--samples", "0",
                      "--out", str(shown / "corners"), "-j", str(arguments.cores)]
    module_command, output = recorded(out / "signoff.log", module_command, arguments.read_only,
                                      lambda: run_signoff(spread_command) + run_signoff(corner_command))

    runs = out / "mismatch" / "spec" / BENCH
    nominal = {corner: read_parameters(out / "corners" / "spec" / BENCH / corner) for corner in CORNERS}
    samples, seeds = [], []
    for index in range(1, arguments.samples + 1):
        folder = runs / f"typ_sample_{index}"
        samples.append(read_parameters(folder))
        seeds.append(read_seed(folder))
    return nominal, samples, seeds, [spread_command, corner_command], run_description(output), module_command


def analyse(nominal, samples, draws, seed):
    deviations = np.array([deviation(sample, nominal["typ"]) for sample in samples])
    covariance = np.cov(deviations, rowvar=False)

    # how well one deviation vector stands for a sample: the model on the sample's own parameters
    # against the model on the nominal ones moved by the vector
    rebuilt = max(abs(a / b - 1) * 100
                  for sample, vector in zip(samples, deviations)
                  for a, b in zip(model.frequencies(apply(nominal["typ"], vector)), model.frequencies(sample)))

    ratios = [value / model.STEP_DENOMINATOR for value in model.step_table(model.frequencies(nominal["typ"]))]
    generator = np.random.default_rng(seed)
    drawn = {corner: generator.multivariate_normal(np.zeros(len(PARTS)), covariance, size=draws)
             for corner in CORNERS}

    results = {}
    for corner in CORNERS:
        kept, ideal, codes, errors, parts_drawn = 0, 0, [], [], []
        for vector in drawn[corner]:
            frequencies = model.frequencies(apply(nominal[corner], vector))
            code = trim_part(frequencies, ratios)
            codes.append(code)
            errors.append(100 * (frequencies[code] / TARGET - 1))
            parts_drawn.append(frequencies)
            kept += trim.within(frequencies[code], TARGET)
            ideal += trim.within(frequencies[model.best_code(frequencies)], TARGET)
        results[corner] = {"yield": kept / draws, "ideal": ideal / draws, "codes": codes, "errors": errors,
                           "frequencies": parts_drawn}
    model_samples = [measure.trim_figures(model.frequencies(sample), TARGET) for sample in samples]
    typ_draws = [measure.trim_figures(frequencies, TARGET) for frequencies in results["typ"]["frequencies"]]
    sigma = dict(zip(PARTS, np.sqrt(np.diag(covariance))))
    return results, model_samples, typ_draws, sigma, rebuilt, ratios


def write_table(path, nominal, results, count_draws=4):
    """The trim engine bench's oscillator table: the three corners and the first typ draws."""
    lines = ["# generated by python3 -m redramp.trim_yield from the model on its block runs; do not edit",
             "# case code frequency_hz"]
    for corner in CORNERS:
        lines += [f"{corner} {code} {value:.6e}" for code, value in enumerate(model.frequencies(nominal[corner]))]
    for index, frequencies in enumerate(results["typ"]["frequencies"][:count_draws], start=1):
        lines += [f"draw{index} {code} {value:.6e}" for code, value in enumerate(frequencies)]
    path.write_text("\n".join(lines) + "\n")


def plot(results, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    bins = np.linspace(-4, 4, 81)
    for corner in CORNERS:
        axis.hist(results[corner]["errors"], bins=bins, histtype="step", label=corner)
    axis.axvspan(-3, 3, color="0.9")
    axis.set_xlabel("frequency error after trim (%)")
    axis.set_ylabel("model draws")
    axis.legend()
    axis.grid(True)
    axis.set_title("yield after trim, model draws")
    figure.tight_layout()
    figure.savefig(path, dpi=80)


def format_doc(results, model_samples, typ_draws, whole, sigma, rebuilt, ratios, arguments, commands,
               description, module_command, seeds):
    draws = arguments.draws
    lines = [
        "# Yield after trim",
        "",
        "We trim each part with the production procedure: measure code 4, predict the best code from the typical "
        "step table, measure that code and its neighbour toward 2.00 MHz, and keep the nearest. The frequencies "
        "are counted as the trim engine counts them (CLK rising edges in 2^14 cycles of 50 MHz, 655 for "
        "2.00 MHz). A part passes when the kept code is within 3% of 2.00 MHz.",
        "",
        "The parts are model draws. The model's parameters come from block runs at each corner, and their "
        f"spread from the same block runs over {len(seeds)} mismatch samples at typ (seeds {min(seeds)} to "
        f"{max(seeds)}). Each sample's deviation is reduced to the two arrays' Imin and branch currents, the "
        "capacitance, the two thresholds and the two comparators' offsets (from the change of each delay times "
        "the slope), and the draws come from a normal distribution with the samples' covariance. The spread "
        "at slow_cold and fast_hot is taken to be the one at typ.",
        "",
        "| corner | draws | yield, procedure | yield, best code | worst error after trim | kept codes |",
        "|---|---|---|---|---|---|",
    ]
    for corner in CORNERS:
        result = results[corner]
        worst = max(result["errors"], key=abs)
        codes = sorted(set(result["codes"]))
        lines.append(f"| {corner} | {draws} | {100 * result['yield']:.2f}% | {100 * result['ideal']:.2f}% | "
                     f"{worst:+.2f}% | {', '.join(str(code) for code in codes)} |")
    lines += [
        "",
        "The step table that the procedure used is f(k)/f(4) of the model at typ, in 1/1024 for codes 0 to 7: "
        + ", ".join(f"{round(ratio * model.STEP_DENOMINATOR)}" for ratio in ratios)
        + ". The trim engine holds the same table (STEP_RATIO in rtl/redramp_trim.sv).",
        "",
        "## Check against the whole circuit",
        "",
        f"The mismatch record holds the trim bench's {len(whole)} whole-circuit samples at typ. The same figures "
        "from the model on each block-run sample's own parameters, and from the typ draws, are set beside them. "
        "Mismatch seeds are the same numbers in both runs, but the two netlists draw their devices in a different "
        "order, so only the spreads can be compared, not sample by sample.",
        "",
        "| figure | whole circuit, mean | sigma | model on block samples, mean | sigma | model draws, mean | sigma |",
        "|---|---|---|---|---|---|---|",
    ]
    for name, label in (("err_pct", "error at the best code, %"), ("step_min_pct", "smallest step, %"),
                        ("step_max_pct", "largest step, %"), ("best_code", "best code")):
        cells = []
        for group in (whole, model_samples, typ_draws):
            mean, spread = summary([figures[name] for figures in group])
            cells += [f"{mean:.3f}", f"{spread:.3f}"]
        lines.append(f"| {label} | " + " | ".join(cells) + " |")
    lines += [
        "",
        f"One deviation vector stands for each block sample to within {rebuilt:.3f}% in frequency at every code.",
        "",
        "| deviation | sigma |",
        "|---|---|",
    ]
    for name in PARTS:
        value = sigma[name]
        text = f"{100 * value:.3f}%" if name in PARTS[:9] else f"{1e3 * value:.3f} mV"
        lines.append(f"| {name.replace('_', ' ')} | {text} |")
    lines += [
        "",
        f"Made by `{module_command}`, which runs `{shlex.join(commands[0])}` and `{shlex.join(commands[1])}` "
        f"(the model bench's block runs alone) and draws {draws} parts at each corner with NumPy's generator "
        f"seeded {arguments.seed}. {description}, and redramp_core is simulated from the C-only extraction of its "
        "layout. The histogram is in `doc/yield.png`.",
        "",
    ]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--samples", type=int, default=30, help="block-run mismatch samples at typ")
    parser.add_argument("--draws", type=int, default=10000, help="model draws at each corner")
    parser.add_argument("--seed", type=int, default=1, help="seed of the draws")
    parser.add_argument("--cores", type=int, default=4, help="runs at a time")
    parser.add_argument("--out", type=pathlib.Path, default=pathlib.Path("build/yield"))
    parser.add_argument("--doc", type=pathlib.Path, default=DOC)
    parser.add_argument("--table", type=pathlib.Path, default=TABLE)
    parser.add_argument("--read-only", action="store_true", help="read an earlier run in --out")
    arguments = parser.parse_args(argv)
    if arguments.samples < 14:
        parser.error("--samples takes 14 or more, one more than the deviations drawn together")
    module_command = shlex.join(["python3", "-m", "redramp.trim_yield", *(sys.argv[1:] if argv is None else argv)])

    try:
        nominal, samples, seeds, commands, description, module_command = run(arguments, module_command)
        whole = read_record()
        results, model_samples, typ_draws, sigma, rebuilt, ratios = analyse(
            nominal, samples, arguments.draws, arguments.seed)
    except (RecordError, model.ModelError, trim.TrimError) as error:
        print(f"yield: {error}", file=sys.stderr)
        return 1
    arguments.doc.write_text(format_doc(results, model_samples, typ_draws, whole, sigma, rebuilt, ratios, arguments,
                                        commands, description, module_command, seeds))
    write_table(arguments.table, nominal, results)
    plot(results, PLOT)
    for corner in CORNERS:
        print(f"yield {corner}: {100 * results[corner]['yield']:.2f}% with the procedure, "
              f"{100 * results[corner]['ideal']:.2f}% at the best code")
    print("typ step table in 1/1024: " + " ".join(str(round(ratio * model.STEP_DENOMINATOR)) for ratio in ratios))
    print(f"yield: written to {arguments.doc}, {arguments.table} and {PLOT}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
