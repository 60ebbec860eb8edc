"""Plots for the README and the datasheet: RAMP and CLK, frequency against code and temperature, the wake-up."""

import argparse
import pathlib
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from redramp import raw  # noqa: E402
from redramp.parts import PARTS  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
OUT = ROOT / "build" / "plots"
CORNERS = ("typ", "slow_cold", "fast_hot")


def simulate(bench, corners, part="2m"):
    folder = OUT / part / bench
    subprocess.run(["signoff", "sim", PARTS[part].config, bench, "--corner", ",".join(corners),
                    "--samples", "0", "--out", str(folder)], cwd=ROOT, check=True)
    return folder


def run_file(folder, bench, corner, name):
    """A file of one bench run in a finished signoff folder, never one of a planted fault's runs."""
    found = [path for path in folder.rglob(f"{bench}/{corner}/{name}")
             if not any("fault" in part for part in path.relative_to(folder).parts)]
    if len(found) != 1:
        raise SystemExit(f"{folder}: {len(found)} runs of {bench} at {corner} hold {name}, one expected")
    return found[0]


def printed(folder, bench, corner):
    """The 'name = number' lines that a command bench printed."""
    figures = {}
    for line in run_file(folder, bench, corner, "command.log").read_text().splitlines():
        name, _, value = line.partition(" = ")
        if value:
            figures[name.strip()] = value.strip()
    return figures


def waveform(folder):
    data = raw.read(run_file(folder, "osc", "typ", "osc.raw"))
    t = data["time"] * 1e6
    window = (t >= 2.2) & (t <= 3.3)
    figure, axes = plt.subplots(2, 1, figsize=(6.4, 3.6), sharex=True)
    axes[0].plot(t[window], data["v(ramp)"][window])
    axes[0].set_ylabel("RAMP (V)")
    axes[1].plot(t[window], data["v(clk)"][window])
    axes[1].set_ylabel("CLK (V)")
    axes[1].set_xlabel("time (us)")
    for axis in axes:
        axis.grid(True)
    figure.suptitle("osc bench, typ, code 4 (extracted core)")
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "osc_typ.png", dpi=80)


def frequency_plot(curves, label, title, name, fclk=2.0e6):
    """One frequency curve for each corner against the window of 3% about the part's frequency."""
    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    for corner, (x, y) in curves.items():
        axis.plot(x, y, "o-", label=corner)
    target = fclk / 1e6
    axis.axhspan(0.97 * target, 1.03 * target, color="0.85", label=f"{target:.2f} MHz +-3%")
    axis.set_xlabel(label)
    axis.set_ylabel("frequency (MHz)")
    axis.grid(True)
    axis.legend()
    axis.set_title(title)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / name, dpi=80)


def trim_curves(folder, part="2m"):
    curves = {}
    for corner in CORNERS:
        found = {int(name[len("freq_code"):-len("_mhz")]): float(value)
                 for name, value in printed(folder, "trim", corner).items() if name.startswith("freq_code")}
        if sorted(found) != list(range(8)):
            raise SystemExit(f"trim at {corner}: codes {sorted(found)} printed, 0 to 7 needed")
        curves[corner] = (range(8), [found[code] for code in range(8)])
    name = "trim_codes.png" if part == "2m" else f"trim_codes_{part}.png"
    title = "trim bench (extracted core)" + PARTS[part].label
    frequency_plot(curves, "TRIM code", title, name, PARTS[part].fclk)


def wake(folder):
    data = raw.read(run_file(folder, "wake", "typ", "wake1.raw"))
    t = data["time"] * 1e6
    window = t <= 2.5
    figure, axes = plt.subplots(3, 1, figsize=(6.4, 4.4), sharex=True)
    axes[0].plot(t[window], data["v(ramp)"][window], label="RAMP")
    axes[0].plot(t[window], data["v(xdut.vl)"][window], "--", label="VL tap")
    axes[0].set_ylabel("V")
    axes[0].legend(loc="upper right", fontsize="small")
    axes[1].plot(t[window], data["v(xdut.ready)"][window], label="READY")
    axes[1].plot(t[window], data["v(xdut.hold)"][window], label="HOLD")
    axes[1].set_ylabel("V")
    axes[1].legend(loc="upper right", fontsize="small")
    axes[2].plot(t[window], data["v(clk)"][window])
    axes[2].set_ylabel("CLK (V)")
    axes[2].set_xlabel("time (us); PD falls at 0.2 us")
    for axis in axes:
        axis.grid(True)
    figure.suptitle("wake bench, typ, code 4 (extracted core)")
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "wake_typ.png", dpi=80)


def tempco(folder):
    curves = {}
    for corner in CORNERS:
        found = {}
        for name, value in printed(folder, "model", corner).items():
            if name.startswith("freq_trimmed_") and name.endswith("c_mhz"):
                label = name[len("freq_trimmed_"):-len("c_mhz")]
                found[-int(label[1:]) if label.startswith("m") else int(label)] = float(value)
        if len(found) < 3:
            raise SystemExit(f"model at {corner}: {len(found)} temperatures printed, 3 needed")
        temperatures = sorted(found)
        curves[corner] = (temperatures, [found[temperature] for temperature in temperatures])
    frequency_plot(curves, "temperature (C)", "after one trim at 27 C (model)", "tempco.png")


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--part", choices=PARTS, default="2m",
                        help="the part; the 1 and 4 MHz parts get their frequency against code only")
    parser.add_argument("finished", nargs="?", type=pathlib.Path,
                        help="a finished signoff run (build/signoff/redramp, say), which serves every plot "
                             "without simulating again")
    arguments = parser.parse_args()
    finished = arguments.finished
    if arguments.part != "2m":
        trim_curves(finished or simulate("trim", CORNERS, arguments.part), arguments.part)
    elif finished:
        waveform(finished)
        trim_curves(finished)
        wake(finished)
        tempco(finished)
    else:
        waveform(simulate("osc", ["typ"]))
        trim_curves(simulate("trim", CORNERS))
        wake(simulate("wake", ["typ"]))
        tempco(simulate("model", CORNERS))
