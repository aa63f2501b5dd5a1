"""Tests of the router and its spacing check."""
import pytest

from weave_ladder.layout import rules
from weave_ladder.layout.router import Channel, Pin, assign_tracks, channel_height, route
from weave_ladder.layout.shapes import Canvas, RouteError, check_spacing


def two_wires(layer, width_a, width_b, gap, names=("a", "b")):
    canvas = Canvas()
    canvas.rect(layer, 0, 0, width_a, 10000, names[0], width_a)
    canvas.rect(layer, width_a + gap, 0, width_a + gap + width_b, 10000, names[1], width_b)
    return canvas


@pytest.mark.parametrize("layer", ["Metal2", "Metal3", "Metal4"])
@pytest.mark.parametrize("names", [("a", "b"), ("b", "a")])
def test_plain_spacing(layer, names):
    space = rules.space_for(300, 300, layer)
    assert space == 210
    check_spacing(two_wires(layer, 300, 300, space, names), (layer,))
    with pytest.raises(RouteError, match=r"nets a and b closer than 210"):
        check_spacing(two_wires(layer, 300, 300, space - rules.GRID_NM, names), (layer,))


@pytest.mark.parametrize("order", [(1000, 300), (300, 1000)])
def test_wide_line_spacing(order):
    """M2.e: beside a line wider than 0.39 um the space is 0.24 um, whichever line is wide."""
    check_spacing(two_wires("Metal2", *order, 240), ("Metal2",))
    with pytest.raises(RouteError, match="closer than 240"):
        check_spacing(two_wires("Metal2", *order, 235), ("Metal2",))


def test_same_net_may_touch():
    canvas = Canvas()
    canvas.rect("Metal2", 0, 0, 300, 1000, "a")
    canvas.rect("Metal2", 300, 0, 600, 1000, "a")
    check_spacing(canvas, ("Metal2",))


def test_unknown_layer_refused():
    with pytest.raises(KeyError):
        rules.space_for(300, 300, "Metal9")


def test_channel_height_hand_value():
    """Three tracks 0.3, 1.0, 0.3 um: 0.3 + 0.24 + 1.0 + 0.24 + 0.3 = 2.08 um."""
    widths = {"w": 1000}
    assert channel_height(["a", "w", "b"], widths) == 2080


def test_channel_too_low_refused():
    pins = [Pin("a", 0, 0, "X"), Pin("b", 1000, 0, "X")]
    need = channel_height(["a", "b"], {})
    assign_tracks(pins, [Channel("X", 1000, 1000 + need)], {})
    with pytest.raises(RouteError, match="channel X holds 2 tracks"):
        assign_tracks(pins, [Channel("X", 1000, 1000 + need - rules.GRID_NM)], {})


def test_unknown_channel_refused():
    with pytest.raises(RouteError, match="unknown channel Y"):
        assign_tracks([Pin("a", 0, 0, "Y")], [Channel("X", 0, 5000)], {})


def test_pin_without_channel_pin_refused():
    with pytest.raises(RouteError, match="cell pins with no pin in any channel: z"):
        route(Canvas(), [Pin("a", 0, 0, "X")], [Channel("X", 1000, 5000)], 10000, {}, ["a", "z"], 0)


def test_route_of_two_nets_is_clean_and_labelled():
    canvas = Canvas()
    pins = [Pin("a", 0, 0, "X"), Pin("b", 1000, 0, "X"), Pin("a", 2000, 9000, "Y")]
    labels, tracks = route(canvas, pins, [Channel("X", 1000, 3000), Channel("Y", 5000, 7000)],
                           4000, {}, ["a", "b"], -2000)
    check_spacing(canvas, ("Metal2", "Metal3"))
    assert set(labels) == {"a", "b"}
    assert labels["a"][0] == "Metal2" and labels["a"][1].bottom == -2000
    assert tracks[("X", "a")] != tracks[("X", "b")]


def test_stubs_of_two_nets_at_one_place_refused():
    """Pins of two nets 0.1 um apart in one channel collide in their stubs."""
    canvas = Canvas()
    pins = [Pin("a", 0, 0, "X"), Pin("b", 100, 0, "X")]
    route(canvas, pins, [Channel("X", 1000, 3000)], 4000, {}, [], 0)
    with pytest.raises(RouteError, match="nets a and b"):
        check_spacing(canvas, ("Metal2",))
