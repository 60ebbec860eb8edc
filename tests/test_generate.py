import pathlib
import subprocess
import sys

import pytest

CELLS = pathlib.Path(__file__).resolve().parents[1] / "cells"
GENERATED = ("redramp_core.spice", "redramp_bias.spice")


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
