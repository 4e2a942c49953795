import klayout.db as db
import pytest

from tersize.floorplan import (Channel, FloorplanError, Instance, Pin, cell_pins, instance, route)


def block(name, pins, side):
    return Instance(name, name, 0.0, 100.0, 10.0, [Pin(net, x, side) for net, x in pins])


def channel(upper, lower, external=()):
    return Channel([block("up", upper, "bottom")], [block("down", lower, "top")], set(external))


def track_of(result, net):
    return next(index for index, nets in enumerate(result.tracks) if net in nets)


# track packing

def test_nets_apart_share_a_track():
    result = channel([("a", 10.0), ("a", 20.0)], [("a", 15.0), ("b", 40.0), ("b", 50.0)])
    route(result)
    assert len(result.tracks) == 1


def test_overlapping_nets_take_two_tracks():
    result = channel([("a", 10.0), ("b", 15.0)], [("a", 30.0), ("b", 35.0)])
    route(result)
    assert track_of(result, "a") != track_of(result, "b")


# an upper pin's line must end above a lower pin's line at the same x, whichever net starts left

@pytest.mark.parametrize("upper_net, lower_net", [("a", "b"), ("b", "a")])
def test_upper_pin_net_lies_above_lower_pin_net(upper_net, lower_net):
    result = channel([(upper_net, 20.0), (lower_net, 5.0)], [(lower_net, 20.3), (upper_net, 40.0)])
    route(result)
    assert track_of(result, upper_net) < track_of(result, lower_net)
    places = result.trunk_y()
    assert places[upper_net] > places[lower_net]


def test_pins_one_spacing_apart_set_no_order():
    result = channel([("a", 20.0), ("b", 0.0)], [("b", 20.7), ("a", 40.0)])
    route(result)
    assert len(result.tracks) == 2


def test_crossed_pins_are_refused():
    result = channel([("a", 10.0), ("b", 30.0)], [("b", 10.2), ("a", 30.2)])
    with pytest.raises(FloorplanError, match="cycle"):
        route(result)


def test_pins_of_two_nets_too_close_on_one_edge_are_refused():
    result = channel([("a", 10.0), ("b", 10.5)], [("a", 50.0), ("b", 60.0)])
    with pytest.raises(FloorplanError, match="apart"):
        route(result)


def test_external_net_reaches_the_left_edge():
    result = channel([("a", 30.0)], [("a", 40.0)], external=["a"])
    route(result)
    assert result.spans["a"][0] < 0.0


def test_channel_height_grows_with_tracks():
    one = channel([("a", 10.0)], [("a", 20.0)])
    two = channel([("a", 10.0), ("b", 15.0)], [("a", 30.0), ("b", 35.0)])
    route(one)
    route(two)
    assert two.height() > one.height()


# pins read from a drawn cell

def drawn_cell(path, labels):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("probe")
    top.shapes(layout.layer(70, 20)).insert(db.Box(0, 0, 20000, 8000))
    for text, x, y in labels:
        top.shapes(layout.layer(70, 5)).insert(db.Text(text, db.Trans(x, y)))
    layout.write(str(path))
    return path


def test_cell_pins_tell_top_from_bottom(tmp_path):
    gds = drawn_cell(tmp_path / "probe.gds", [("a", 1000, 7830), ("b", 5000, 170)])
    width, height, pins = cell_pins(gds, "probe")
    assert (width, height) == (20.0, 8.0)
    assert sorted(pins) == [("a", 1.0, "top"), ("b", 5.0, "bottom")]


def test_instance_maps_ports_to_nets_and_refuses_a_missing_pin():
    drawn = (20.0, 8.0, [("a", 1.0, "top")])
    placed = instance("X1", "probe", ["net_a"], ["a"], drawn, 100.0)
    assert placed.pins == [Pin("net_a", 101.0, "top")]
    with pytest.raises(FloorplanError, match="no met3 pin for b"):
        instance("X1", "probe", ["net_a", "net_b"], ["a", "b"], drawn, 0.0)


def test_cell_pins_refuse_a_missing_file(tmp_path):
    from tersize.layout import LayoutError

    with pytest.raises(LayoutError):
        cell_pins(tmp_path / "absent.gds", "probe")


def test_nets_starting_together_are_packed_by_name_in_either_order():
    pins = [("b", 10.0), ("a", 12.0)]
    first = channel(pins, [("b", 30.0), ("a", 31.0)], external=["a", "b"])
    second = channel(list(reversed(pins)), [("a", 31.0), ("b", 30.0)], external=["b", "a"])
    route(first)
    route(second)
    assert first.tracks == second.tracks == [["a"], ["b"]]


def test_supply_trunks_are_the_widest():
    from tersize.floorplan import SUPPLY_TRUNK, TRUNK, WIDE_TRUNK, trunk_width

    assert trunk_width("vss") == trunk_width("vdd") == SUPPLY_TRUNK > WIDE_TRUNK == trunk_width("outp") > TRUNK
    assert trunk_width("src_t3") == TRUNK


def test_floorplan_and_layout_import_in_one_direction():
    import ast
    from pathlib import Path

    import tersize.floorplan

    tree = ast.parse(Path(tersize.floorplan.__file__).read_text())
    names = {node.module for node in ast.walk(tree) if isinstance(node, ast.ImportFrom)}
    names |= {alias.name for node in ast.walk(tree) if isinstance(node, ast.Import) for alias in node.names}
    names |= {f"{node.module}.{alias.name}" for node in ast.walk(tree) if isinstance(node, ast.ImportFrom)
              for alias in node.names}
    assert not any(name and name.startswith("tersize.layout") for name in names)
