import collections
import itertools
import pathlib
import subprocess

import gdstk
import pytest

from layout_scripts import load

ROOT = pathlib.Path(__file__).resolve().parents[1]
CELLS = ("redramp_cmp_h", "redramp_cmp_l", "redramp_cmp_h_4m", "redramp_cmp_l_4m", "redramp_cmp_h_1m",
         "redramp_cmp_l_1m")
FEWER = ROOT / "tests" / "cases" / "cmp_fewer_units.spice"


@pytest.fixture(scope="module")
def script():
    return load("redramp_cmp")


@pytest.fixture(scope="module", params=CELLS + ("cmp_fewer_units",))
def drawn(request, script, tmp_path_factory):
    name = request.param
    netlist = FEWER if name == "cmp_fewer_units" else None
    path = tmp_path_factory.mktemp("gds") / f"{name}.gds"
    layout = script.build(name, path, netlist)
    cell = gdstk.read_gds(str(path)).top_level()[0]
    return name, cell, layout


def sides(layout, row, groups):
    """Each finger of a row as 0 or 1 for the side its device belongs to, None for a dummy."""
    owner = {device.name: side for side, group in enumerate(groups) for device in group}
    return [None if name is None else owner[name] for _, _, name in layout.fingers[row]]


def test_pair_is_one_common_centroid_row_with_a_dummy_at_each_end(drawn):
    _, _, layout = drawn
    order = sides(layout, "pair", layout.schematic.pair)
    assert order[0] is None and order[-1] is None
    inner = order[1:-1]
    assert None not in inner
    assert inner == inner[::-1], f"pair fingers {inner} are not mirror-symmetric"
    assert inner[0] == 0 and inner[len(inner) // 2] == 1, f"pair fingers {inner} are not ABBA"
    positions = [x for x, _, name in layout.fingers["pair"] if name is not None]
    for side in (0, 1):
        xs = [x for x, owner in zip(positions, inner) if owner == side]
        assert len(xs) == len(inner) // 2
        assert sum(xs) / len(xs) == pytest.approx(sum(positions) / len(positions), abs=1e-3)
    # one diffusion: every pair device and both dummies in the same row and band
    devices = [names for names, _, _ in layout.rows["pair"]]
    assert devices[0] is None and devices[-1] is None
    assert len(devices) == 3, "the pair's devices are not in one diffusion"


def test_mirror_units_are_interdigitated(drawn):
    _, _, layout = drawn
    order = sides(layout, "mirror", layout.schematic.mirror)
    assert order[0] is None and order[-1] is None
    inner = order[1:-1]
    runs = [len(list(group)) for _, group in itertools.groupby(inner)]
    assert max(runs) <= 2, f"mirror units {inner} run more than two of a side together"
    centre = (len(inner) - 1) / 2
    for side in (0, 1):
        xs = [index for index, owner in enumerate(inner) if owner == side]
        assert abs(sum(xs) / len(xs) - centre) <= 0.5


def test_dummies_match_the_devices_beside_them(drawn, script):
    _, cell, layout = drawn
    pair = layout.schematic.pair[0][0]
    dummies = [x for x, _, name in layout.fingers["pair"] if name is None]
    band = script.RAILS[pair.band]
    assert [net for _, net, name in layout.fingers["pair"] if name is None] == [band, band]
    poly = [polygon.bounding_box() for polygon in cell.polygons if (polygon.layer, polygon.datatype) == (66, 20)]
    for x in dummies:
        widths = [high[0] - low[0] for low, high in poly if low[0] - 1e-3 <= x <= high[0] + 1e-3
                  and high[1] - low[1] > pair.width / pair.fingers]
        assert pytest.approx(pair.length, abs=1e-3) in widths, f"dummy gate at {x:.2f} is not L={pair.length}"


def test_every_port_is_one_label_on_metal_at_the_cell_edge(drawn):
    _, cell, layout = drawn
    (left, _), (right, _) = cell.bounding_box()
    labels = collections.defaultdict(list)
    for label in cell.labels:
        labels[label.text].append(label)
    assert sorted(labels) == sorted(layout.schematic.ports)
    for port, found in labels.items():
        assert len(found) == 1, f"{port} is labelled {len(found)} times"
        label = found[0]
        shapes = [polygon.bounding_box() for polygon in cell.polygons
                  if polygon.layer == label.layer and polygon.datatype == 20 and polygon.contain(label.origin)]
        assert shapes, f"{port} is not on metal"
        assert any(abs(low[0] - left) < 1e-3 or abs(high[0] - right) < 1e-3 for low, high in shapes), \
            f"{port} does not reach the left or right edge"


def test_inputs_are_drawn_alike(drawn):
    _, _, layout = drawn
    schematic = layout.schematic
    assert layout.spans_[schematic.ramp] == layout.spans_[schematic.threshold]
    stubs = collections.Counter((net, band) for _, net, band in layout.stubs)
    assert stubs[schematic.ramp, schematic.pair_band] == stubs[schematic.threshold, schematic.pair_band]


def wire_capacitance(cell):
    """Total extracted wire capacitance on each net of a listed cell, in fF."""
    config = ROOT / "signoff" / f"{cell}.toml"
    gds = ROOT / "build" / "gds" / f"{cell}.gds"
    subprocess.run(["python3", str(ROOT / "layout" / "redramp_cmp.py"), cell, str(gds)], check=True, cwd=ROOT)
    subprocess.run(["signoff", "extract", str(config.relative_to(ROOT)), cell], check=True, cwd=ROOT,
                   capture_output=True, text=True, timeout=300)
    totals = collections.Counter()
    for line in (ROOT / "build" / "extracted" / f"{cell}.spice").read_text().splitlines():
        words = line.split()
        if words and words[0][0] in "Cc" and len(words) >= 4:
            totals[words[1]] += float(words[3]) * 1e15
            totals[words[2]] += float(words[3]) * 1e15
    return totals


@pytest.fixture(scope="module", params=CELLS)
def extracted(request, script):
    return script.Schematic(request.param), wire_capacitance(request.param)


def test_both_input_gates_see_the_same_wire_capacitance(extracted):
    schematic, totals = extracted
    ramp, threshold = totals[schematic.ramp], totals[schematic.threshold]
    assert ramp > 0 and threshold > 0
    assert abs(ramp - threshold) < 0.5, f"{schematic.ramp} {ramp:.2f} fF, {schematic.threshold} {threshold:.2f} fF"


def test_output_wire_capacitance_is_under_5_ff(extracted):
    schematic, totals = extracted
    assert 0 < totals[schematic.output] < 5.0
