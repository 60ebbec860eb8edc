import importlib.util
import pathlib

import pytest

gdstk = pytest.importorskip("gdstk")

ROOT = pathlib.Path(__file__).resolve().parents[1]


def boxes(cell, layer):
    return [polygon.bounding_box() for polygon in cell.polygons if (polygon.layer, polygon.datatype) == layer]


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def script():
    return load("redramp_bias_layout", ROOT / "layout" / "redramp_bias.py")


@pytest.fixture(scope="module")
def drawn(script, tmp_path_factory):
    path = tmp_path_factory.mktemp("gds") / "redramp_bias.gds"
    layout = script.build(path)
    cell = gdstk.read_gds(str(path)).top_level()[0]
    return layout, cell


def test_cell_is_named_redramp_bias(drawn):
    _, cell = drawn
    assert cell.name == "redramp_bias"


def test_every_port_is_one_label_on_metal_at_the_cell_edge(drawn):
    layout, cell = drawn
    (left, _), (right, _) = cell.bounding_box()
    labels = {}
    for label in cell.labels:
        labels.setdefault(label.text, []).append(label)
    assert sorted(labels) == sorted(layout.schematic.ports)
    for port, found in labels.items():
        assert len(found) == 1, f"{port} is labelled {len(found)} times"
        label = found[0]
        x, y = label.origin
        shapes = [polygon for polygon in cell.polygons
                  if polygon.layer == label.layer and polygon.datatype == 20 and polygon.contain(label.origin)]
        assert shapes, f"{port} is not on metal"
        edges = [polygon.bounding_box() for polygon in shapes]
        assert any(abs(low[0] - left) < 1e-3 or abs(high[0] - right) < 1e-3 for low, high in edges), \
            f"{port} at ({x:.2f}, {y:.2f}) does not reach the left or right edge"


def test_units_are_drawn_where_the_script_placed_them(drawn, script):
    layout, cell = drawn
    length = script.generate.SOURCE[1]
    gates = sorted(round((low[0] + high[0]) / 2, 3) for low, high in boxes(cell, (66, 20))
                   if abs(high[0] - low[0] - length) < 1e-3)
    placed = sorted(round(x, 3) for _, _, x in layout.units)
    assert gates == pytest.approx(placed, abs=0.01)


def test_each_interleaved_group_is_centred_on_its_row(drawn, script):
    layout, _ = drawn
    pitch = script.unit_pitch()
    rows = {}
    for frame, prefix, x in layout.units:
        rows.setdefault(frame.sy, []).append((prefix, x))
    assert len(rows) == 2
    for units in rows.values():
        places = [x for _, x in units]
        centre = (min(places) + max(places)) / 2
        assert units[0][0] is None and units[-1][0] is None, "a dummy at each row end"
        groups = {}
        for prefix, x in units:
            if prefix is not None:
                groups.setdefault(prefix, []).append(x)
        assert len(groups) >= 3
        for prefix, xs in groups.items():
            centroid = sum(xs) / len(xs)
            assert abs(centroid - centre) <= pitch, f"{prefix} is centred {centroid - centre:+.2f} um off its row"


def test_every_unit_of_the_netlist_is_drawn_once(drawn):
    layout, _ = drawn
    counts = {}
    for _, prefix, _ in layout.units:
        if prefix is not None:
            counts[prefix] = counts.get(prefix, 0) + 1
    assert counts == {stack.prefix: stack.count for stack in layout.schematic.stacks}


def test_ready_plate_follows_the_schematic(drawn):
    layout, cell = drawn
    plates = boxes(cell, (89, 44))
    assert len(plates) == 1
    (x1, y1), (x2, y2) = plates[0]
    side = layout.schematic.plate_side
    assert x2 - x1 == pytest.approx(side) and y2 - y1 == pytest.approx(side)


def test_resistor_bodies_follow_the_schematic(drawn):
    layout, cell = drawn
    bodies = sorted(round(high[1] - low[1], 3) for low, high in boxes(cell, (66, 13)))
    assert bodies == pytest.approx(sorted(length for _, _, length in layout.schematic.resistors.values()))
