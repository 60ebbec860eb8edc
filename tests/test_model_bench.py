"""The model bench's block runs put in each part's own leaves, read from the part's top level."""

import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]


def load_bench():
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


def test_each_part_names_its_own_leaves(monkeypatch):
    monkeypatch.chdir(ROOT)
    bench = load_bench()
    assert bench.part_cells("2m") == {}
    assert bench.part_cells("1m") == {"redramp_core": "redramp_core_1m", "redramp_cmp_h": "redramp_cmp_h_1m",
                                      "redramp_cmp_l": "redramp_cmp_l_1m"}
    assert bench.part_cells("4m") == {"redramp_core": "redramp_core_4m", "redramp_cmp_h": "redramp_cmp_h_4m",
                                      "redramp_cmp_l": "redramp_cmp_l_4m", "redramp_latch": "redramp_latch_4m"}


def test_a_top_level_with_other_instances_fails(monkeypatch, tmp_path):
    cells = tmp_path / "cells"
    cells.mkdir()
    (cells / "redramp.spice").write_text("xcore a b redramp_core\nxlatch a b redramp_latch\n")
    (cells / "redramp_1m.spice").write_text("xcore a b redramp_core_1m\n")
    monkeypatch.chdir(tmp_path)
    bench = load_bench()
    with pytest.raises(SystemExit, match="not the 2 MHz part's"):
        bench.part_cells("1m")
