import gdstk
import pytest

from layout_scripts import boxes, load


@pytest.fixture(scope="module")
def script():
    return load("redramp_bias")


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


def rows(layout):
    """Each band's units as (stack prefix or None, x of the source gate), west to east."""
    found = {}
    for frame, prefix, x in layout.units:
        found.setdefault(frame.sy, []).append((prefix, x))
    return {sense: sorted(units, key=lambda unit: unit[1]) for sense, units in found.items()}


def test_each_row_has_a_dummy_at_each_end_and_none_between(drawn):
    layout, _ = drawn
    found = rows(layout)
    assert len(found) == 2
    for units in found.values():
        prefixes = [prefix for prefix, _ in units]
        assert prefixes[0] is None and prefixes[-1] is None
        assert None not in prefixes[1:-1]


def test_each_row_holds_its_reference_and_every_copy_of_it(drawn):
    layout, _ = drawn
    schematic = layout.schematic
    for sense, units in rows(layout).items():
        nmos = sense > 0
        drawn_prefixes = {prefix for prefix, _ in units if prefix is not None}
        assert drawn_prefixes == {stack.prefix for stack in schematic.stacks if stack.nmos == nmos}
        assert schematic.row(nmos)[0].prefix in drawn_prefixes


def test_each_row_is_mirrored_about_its_centre(drawn):
    layout, _ = drawn
    for units in rows(layout).values():
        prefixes = [prefix for prefix, _ in units[1:-1]]
        counts = {prefix: prefixes.count(prefix) for prefix in set(prefixes)}
        half = (len(prefixes) - sum(count % 2 for count in counts.values())) // 2
        assert prefixes[:half] == prefixes[::-1][:half]


def test_every_group_of_four_or_more_reaches_each_quarter_of_its_row(drawn):
    layout, _ = drawn
    for units in rows(layout).values():
        prefixes = [prefix for prefix, _ in units[1:-1]]
        quarter = len(prefixes) / 4
        for prefix in set(prefixes):
            places = [index for index, name in enumerate(prefixes) if name == prefix]
            if len(places) >= 4:
                quarters = {int(index // quarter) for index in places}
                assert quarters == {0, 1, 2, 3}, f"{prefix} is bunched in quarters {sorted(quarters)}"


def test_each_interleaved_group_is_centred_on_its_row(drawn, script):
    layout, _ = drawn
    pitch = script.unit_pitch()
    for units in rows(layout).values():
        places = [x for _, x in units]
        centre = (min(places) + max(places)) / 2
        groups = {}
        for prefix, x in units:
            if prefix is not None:
                groups.setdefault(prefix, []).append(x)
        for prefix, xs in groups.items():
            centroid = sum(xs) / len(xs)
            assert abs(centroid - centre) <= pitch / 2 + 1e-6, \
                f"{prefix} is centred {centroid - centre:+.2f} um off its row"


@pytest.mark.parametrize("counts", [[29, 28, 1, 14], [29, 14, 1], [6, 4, 2], [7, 2], [8, 3, 1]])
def test_interleave_keeps_the_counts_and_the_mirror(script, counts):
    order = script.interleave(counts)
    assert [order.count(group) for group in range(len(counts))] == counts
    odd = sum(count % 2 for count in counts)
    half = (len(order) - odd) // 2
    assert order[:half] == order[::-1][:half]
    assert sorted(order[half:half + odd]) == [group for group, count in enumerate(counts) if count % 2]


def test_interleave_refuses_three_odd_groups(script):
    with pytest.raises(SystemExit):
        script.interleave([5, 3, 1])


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
    assert x2 - x1 == pytest.approx(layout.schematic.plate_width)
    assert y2 - y1 == pytest.approx(layout.schematic.plate_length)


def test_resistor_bodies_follow_the_schematic(drawn):
    layout, cell = drawn
    bodies = sorted(round(high[1] - low[1], 3) for low, high in boxes(cell, (66, 13)))
    assert bodies == pytest.approx(sorted(length for _, _, length in layout.schematic.resistors.values()))


def test_resistor_heads_land_on_the_drains_tracks_and_off_the_gate_lines(drawn, script):
    layout, cell = drawn
    vias = boxes(cell, (68, 44))
    for index, (name, (first, second, _)) in enumerate(sorted(layout.schematic.resistors.items())):
        x = script.X0 + index * script.RESISTOR_STEP + script.RESISTOR_WIDTH / 2
        ys = [(low[1] + high[1]) / 2 for low, high in vias if abs((low[0] + high[0]) / 2 - x) < 1e-3]
        assert len(ys) == 2, f"{name} has {len(ys)} head vias"
        for net in (first, second):
            if net in layout.track_y:
                assert any(abs(y - layout.track_y[net]) < 1e-3 for y in ys), f"{name} misses {net}'s bank track"
                if net in layout.biases or net in layout.lines:
                    assert all(abs(y - layout.net_y(net)) > 1e-3 for y in ys), f"{name} lands on {net}'s gate line"
