import importlib.util
import pathlib
import re
import subprocess
import sys

import pytest

CELLS = pathlib.Path(__file__).resolve().parents[1] / "cells"
CORES = ("redramp_core", "redramp_core_1m", "redramp_core_4m")
GENERATED = tuple(f"{name}.spice" for name in CORES) + ("redramp_bias.spice",)


def load_generator():
    spec = importlib.util.spec_from_file_location("generate", CELLS / "generate.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def generated(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cells")
    subprocess.run([sys.executable, str(CELLS / "generate.py"), str(folder)], check=True)
    return folder


@pytest.mark.parametrize("name", GENERATED)
def test_committed_cell_equals_the_generated_one(generated, name):
    made = (generated / name).read_text()
    committed = (CELLS / name).read_text()
    if made != committed:
        for number, (new, old) in enumerate(zip(made.splitlines(), committed.splitlines()), start=1):
            assert new == old, f"cells/{name} line {number} differs from cells/generate.py's output"
    assert made == committed, f"cells/{name} and cells/generate.py's output differ in length"


def test_generator_writes_only_its_cells(generated):
    assert sorted(path.name for path in generated.iterdir()) == sorted(GENERATED)


def plates(text):
    return [line for line in text.splitlines() if line.startswith("XCT")]


def without_part(text, name):
    """The netlist with its name and timing capacitor taken out."""
    lines = [line for line in text.splitlines() if not line.startswith(("XCT", "* timing capacitor"))]
    return "\n".join(lines).replace(name, "CORE")


@pytest.mark.parametrize("name", CORES[1:])
def test_cores_differ_only_in_name_and_timing_capacitor(generated, name):
    reference = (generated / "redramp_core.spice").read_text()
    variant = (generated / f"{name}.spice").read_text()
    assert without_part(variant, name) == without_part(reference, "redramp_core")


@pytest.mark.parametrize("name", CORES)
def test_timing_capacitor_follows_the_table(generated, name):
    count, side = load_generator().TIMING[name]
    lines = plates((generated / f"{name}.spice").read_text())
    assert len(lines) == count
    for line in lines:
        assert line.split()[1:4] == ["RAMP", "VSS", "sky130_fd_pr__cap_mim_m3_1"], "top plate on RAMP"
        sizes = dict(re.findall(r"\b([WL])=([\d.]+)", line))
        assert float(sizes["W"]) == float(sizes["L"]) == side
        assert side <= 30, "within the kit's MIM generator"


def test_variants_scale_the_timing_capacitor():
    timing = load_generator().TIMING
    area = {name: count * side ** 2 for name, (count, side) in timing.items()}
    assert area["redramp_core_1m"] > 1.5 * area["redramp_core"]
    assert area["redramp_core_4m"] < 0.7 * area["redramp_core"]
