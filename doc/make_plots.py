"""Plots for the README and the datasheet: RAMP and CLK at typ, and frequency against trim code."""

import pathlib
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from redramp import raw  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
OUT = ROOT / "build" / "plots"
CORNERS = ("typ", "slow_cold", "fast_hot")


def simulate(bench, corners):
    folder = OUT / bench
    subprocess.run(["signoff", "sim", "signoff/redramp.toml", bench, "--corner", ",".join(corners),
                    "--samples", "0", "--out", str(folder)], cwd=ROOT, check=True)
    return folder


def waveform(folder):
    data = raw.read(next(folder.rglob("osc/typ/osc.raw")))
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


def trim_curves(folder):
    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    for corner in CORNERS:
        printed = {}
        for line in next(folder.rglob(f"trim/{corner}/command.log")).read_text().splitlines():
            name, _, value = line.partition(" = ")
            if name.startswith("freq_code"):
                printed[int(name[len("freq_code"):-len("_mhz")])] = float(value)
        if sorted(printed) != list(range(8)):
            raise SystemExit(f"trim at {corner}: codes {sorted(printed)} printed, 0 to 7 needed")
        axis.plot(range(8), [printed[code] for code in range(8)], "o-", label=corner)
    axis.axhspan(1.94, 2.06, color="0.85", label="2.00 MHz +-3%")
    axis.set_xlabel("TRIM code")
    axis.set_ylabel("frequency (MHz)")
    axis.grid(True)
    axis.legend()
    axis.set_title("trim bench (extracted core)")
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "trim_codes.png", dpi=80)

if __name__ == "__main__":
    # a finished signoff run (build/signoff/redramp, say) serves both plots without simulating again
    if len(sys.argv) > 1:
        finished = pathlib.Path(sys.argv[1])
        waveform(finished)
        trim_curves(finished)
    else:
        waveform(simulate("osc", ["typ"]))
        trim_curves(simulate("trim", CORNERS))
