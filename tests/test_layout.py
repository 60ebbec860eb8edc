import gdstk
import pytest

from layout_scripts import load

CORES = ("redramp_core", "redramp_core_1m", "redramp_core_4m")


@pytest.fixture(scope="module")
def script():
    return load("redramp_core")


@pytest.fixture(scope="module", params=CORES)
def drawn(request, script, tmp_path_factory):
    path = tmp_path_factory.mktemp("gds") / f"{request.param}.gds"
    script.build(request.param, path)
    cell = gdstk.read_gds(str(path)).top_level()[0]
    return request.param, cell, script.Schematic(request.param)


def test_cell_is_named_after_its_part(drawn):
    name, cell, _ = drawn
    assert cell.name == name


def test_every_port_is_one_label_on_metal_at_the_cell_edge(drawn):
    _, cell, schematic = drawn
    (left, bottom), (right, top) = cell.bounding_box()
    labels = {}
    for label in cell.labels:
        labels.setdefault(label.text, []).append(label)
    assert sorted(labels) == sorted(schematic.ports)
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


def test_timing_plates_follow_the_schematic(drawn):
    _, cell, schematic = drawn
    plates = [polygon.bounding_box() for polygon in cell.polygons if (polygon.layer, polygon.datatype) == (89, 44)]
    assert len(plates) == schematic.plate_count
    for (x1, y1), (x2, y2) in plates:
        assert x2 - x1 == pytest.approx(schematic.plate_side) and y2 - y1 == pytest.approx(schematic.plate_side)
