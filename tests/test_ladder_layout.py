import gdstk
import pytest

from layout_scripts import boxes, load

POLYRES = (66, 13)
CAPM = (89, 44)


@pytest.fixture(scope="module")
def script():
    return load("redramp_ladder")


@pytest.fixture(scope="module")
def drawn(script, tmp_path_factory):
    path = tmp_path_factory.mktemp("gds") / "redramp_ladder.gds"
    script.build(path)
    cell = gdstk.read_gds(str(path)).top_level()[0]
    return cell, script.Schematic()


def test_cell_is_named_after_the_ladder(drawn):
    cell, _ = drawn
    assert cell.name == "redramp_ladder"


def test_every_port_is_one_label_on_metal_at_the_cell_edge(drawn):
    cell, schematic = drawn
    (left, bottom), (right, top) = cell.bounding_box()
    labels = {}
    for label in cell.labels:
        labels.setdefault(label.text, []).append(label)
    assert sorted(labels) == sorted(schematic.ports)
    for port, found in labels.items():
        assert len(found) == 1, f"{port} is labelled {len(found)} times"
        label = found[0]
        shapes = [polygon for polygon in cell.polygons
                  if polygon.layer == label.layer and polygon.datatype == 20 and polygon.contain(label.origin)]
        assert shapes, f"{port} is not on metal"
        edges = [polygon.bounding_box() for polygon in shapes]
        assert any(abs(low[0] - left) < 1e-3 or abs(high[0] - right) < 1e-3
                   or abs(low[1] - bottom) < 1e-3 or abs(high[1] - top) < 1e-3 for low, high in edges), \
            f"{port} does not reach the cell's edge"


def test_segments_and_dummies_are_equal_and_side_by_side(drawn):
    cell, schematic = drawn
    bodies = sorted(boxes(cell, POLYRES), key=lambda box: box[0][0])
    assert schematic.segments == 6
    assert len(bodies) == schematic.segments + 2
    for (x1, y1), (x2, y2) in bodies:
        assert y2 - y1 == pytest.approx(schematic.length, abs=1e-6)
        assert x2 - x1 == pytest.approx(0.35, abs=1e-6)
        assert (y1, y2) == pytest.approx((bodies[0][0][1], bodies[0][1][1]), abs=1e-6)
    steps = {round(b[0][0] - a[0][0], 4) for a, b in zip(bodies, bodies[1:])}
    assert len(steps) == 1 and steps.pop() > 0.35


def test_one_plate_of_the_schematic_side_on_each_tap(drawn):
    cell, schematic = drawn
    plates = boxes(cell, CAPM)
    assert len(plates) == 2
    for (x1, y1), (x2, y2) in plates:
        assert x2 - x1 == pytest.approx(schematic.plate_side) and y2 - y1 == pytest.approx(schematic.plate_side)


def test_chain_runs_from_vref_to_vss_through_both_taps(drawn):
    _, schematic = drawn
    nodes = schematic.nodes
    assert nodes[0] == "VREF" and nodes[-1] == "VSS"
    assert nodes.index("VH") == 1 and nodes.index("VL") == 4


def test_both_straps_are_alike(drawn):
    cell, _ = drawn
    rows = {}
    for (x1, y1), (x2, y2) in boxes(cell, (70, 44)):
        rows.setdefault(round((y1 + y2) / 2, 3), []).append(round((x1 + x2) / 2, 3))
    assert len(rows) == 2
    offsets = [[x - min(xs) for x in sorted(xs)] for xs in rows.values()]
    assert offsets[0] == pytest.approx(offsets[1], abs=1e-6)
    (_, bottom), (_, top) = cell.bounding_box()
    low, high = sorted(rows)
    assert low - bottom == pytest.approx(top - high, abs=1e-6)
