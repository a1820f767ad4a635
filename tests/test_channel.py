import pytest

from ssvbb import channel
from ssvbb.channel import METAL, POLY, ChannelError, Grid, Terminal
from ssvbb.stick import BREAK, Stick, StickError, validate
from cells import ssk_dffr_x1


def grid(columns, tracks, layers=(METAL,), vias=False):
    usable = {(layer, column, track) for layer in layers for column in range(columns) for track in range(tracks)}
    places = {(column, track) for column in range(columns) for track in range(tracks)} if vias else set()
    return Grid(columns, tracks, usable, places)


def pair(net, first, second, rows=("nmos", "nmos"), layer=METAL):
    return [[Terminal(net, first, rows[0], layer)], [Terminal(net, second, rows[1], layer)]]


def nested(count):
    """count nets on the NMOS side, each one column inside the last, so that each needs a track of its own."""
    width = 4 * count + 1
    return width, {f"N{index}": pair(f"N{index}", 2 * index, width - 1 - 2 * index) for index in range(count)}


def runs(found, net, layer=METAL):
    """Columns of each horizontal piece of a net, by track."""
    pieces = {}
    for before, after in found.edges[net]:
        if before[0] == layer and before[2] == after[2]:
            pieces.setdefault(before[2], set()).update({before[1], after[1]})
    return pieces


# capacity

def test_nested_nets_fill_the_channel():
    width, nets = nested(3)
    found = channel.route(grid(width, 3), nets)

    assert set(found.order) == set(nets)


def test_one_net_more_than_the_channel_holds_fails():
    width, nets = nested(4)

    with pytest.raises(ChannelError, match=r"net N\d .* in a channel of 3 tracks \(terminals: nmos column"):
        channel.route(grid(width, 3), nets)


# nets whose spans overlap

def test_interleaved_nets_of_one_row_cannot_cross_in_one_layer():
    with pytest.raises(ChannelError, match="channel of 4 tracks"):
        channel.route(grid(15, 4), {"A": pair("A", 0, 10), "B": pair("B", 4, 14)})


@pytest.mark.parametrize("names", [("A", "B"), ("B", "A")])
def test_overlapping_spans_never_share_a_track(names):
    first, second = names
    nets = {first: pair(first, 0, 10), second: pair(second, 4, 14, ("pmos", "pmos"))}
    found = channel.route(grid(15, 4), nets)

    for track, columns in runs(found, first).items():
        other = runs(found, second).get(track, set())
        assert not other or max(columns) + 1 < min(other) or max(other) + 1 < min(columns)


@pytest.mark.parametrize("names", [("A", "B"), ("B", "A")])
def test_overlapping_spans_take_two_tracks(names):
    first, second = names
    nets = {first: pair(first, 0, 10), second: pair(second, 4, 14, ("pmos", "pmos"))}
    found = channel.route(grid(15, 4), nets)

    assert set(runs(found, first)) != set(runs(found, second))


# vertical constraints

CROSSED = {"A": pair("A", 2, 8, ("pmos", "nmos")), "B": pair("B", 2, 8, ("nmos", "pmos"))}


def test_cycle_is_found():
    constraints = channel.vertical_constraints(CROSSED)

    assert ("A", "B", 2) in constraints and ("B", "A", 8) in constraints
    assert channel.cycles(constraints) == [["A", "B", "A"]]


def test_no_cycle_without_crossing():
    nets = {"A": pair("A", 2, 8, ("pmos", "pmos")), "B": pair("B", 2, 8, ("nmos", "nmos"))}

    assert channel.cycles(channel.vertical_constraints(nets)) == []


def test_cycle_in_one_layer_is_reported():
    with pytest.raises(ChannelError, match="vertical constraint cycle A > B > A"):
        channel.route(grid(11, 6), CROSSED)


def test_cycle_is_routed_with_a_layer_change():
    found = channel.route(grid(11, 6, (METAL, POLY), vias=True), CROSSED)

    assert found.vias["A"] or found.vias["B"]


# pins

def test_pin_net_gets_a_piece_over_a_crossing():
    nets = {"A": pair("A", 1, 1, ("pmos", "nmos"), POLY)}
    layout = grid(6, 5, (METAL, POLY), vias=True)
    layout.pin_nodes = {(3, 2)}
    found = channel.route(layout, nets, pins=["A"])

    assert {(METAL, 2, 2), (METAL, 3, 2), (METAL, 4, 2)} <= found.nodes["A"]


def test_pin_without_room_fails():
    nets = {"A": pair("A", 1, 1, ("pmos", "nmos"), POLY)}
    layout = grid(6, 5, (POLY,))
    layout.pin_nodes = {(3, 2)}

    with pytest.raises(ChannelError, match="net A finds no route"):
        channel.route(layout, nets, pins=["A"])


# missing or garbled input

@pytest.mark.parametrize("nets, message", [
    ({"A": [[Terminal("B", 1, "nmos", METAL)], [Terminal("A", 3, "nmos", METAL)]]}, "terminal of B listed under A"),
    ({"A": [[Terminal("A", 1, "nmos", METAL)], []]}, "at least one terminal"),
    ({"A": []}, "at least one terminal"),
    ({"A": pair("A", 1, 40)}, "outside the 10 columns"),
    ({"A": [[Terminal("A", 1, "nmos", "metal2")], [Terminal("A", 3, "nmos", METAL)]]}, "no known layer"),
    ({"A": [[Terminal("A", 1, "middle", METAL)], [Terminal("A", 3, "nmos", METAL)]]}, "no known layer or row"),
    ({"A": pair("A", 1, 3), "B": pair("B", 1, 5)}, "terminal of both A and B"),
])
def test_garbled_nets_fail(nets, message):
    with pytest.raises(ChannelError, match=message):
        channel.route(grid(10, 3), nets)


def test_column_without_usable_node_fails():
    layout = grid(10, 3)
    layout.usable = {state for state in layout.usable if state[1] != 3}

    with pytest.raises(ChannelError, match="no usable metal node in column 3"):
        channel.route(layout, {"A": pair("A", 1, 3)})


def test_flip_flop_stick_with_unknown_device_fails():
    stick = ssk_dffr_x1.STICK
    garbled = Stick(pmos=stick.pmos[:-1] + ("out_MP9",), nmos=stick.nmos, tracks=stick.tracks, labels=stick.labels)

    with pytest.raises(StickError, match="out_MP9, which is no device"):
        validate(ssk_dffr_x1.CIRCUIT, garbled)


def test_flip_flop_stick_starting_with_a_break_fails():
    stick = ssk_dffr_x1.STICK
    garbled = Stick(pmos=(BREAK,) + stick.pmos, nmos=stick.nmos, tracks=stick.tracks, labels=stick.labels)

    with pytest.raises(StickError, match="starts or ends with a break"):
        validate(ssk_dffr_x1.CIRCUIT, garbled)


def test_flip_flop_stick_places_every_device_once():
    stick = ssk_dffr_x1.STICK
    placed = [name for name in stick.pmos + stick.nmos if name != BREAK]

    assert sorted(placed) == sorted(device.name for device in ssk_dffr_x1.CIRCUIT.devices)


# pin bars and layer changes

def test_pin_bars_of_two_nets_keep_apart_on_neighbouring_tracks():
    usage = channel._Usage()
    usage.pins = {(5, 3): "B"}

    assert channel._near_bar(usage, (8, 4), "A")
    assert channel._near_bar(usage, (2, 2), "A")
    assert not channel._near_bar(usage, (9, 4), "A")
    assert not channel._near_bar(usage, (1, 2), "A")
    assert not channel._near_bar(usage, (5, 5), "A")
    assert not channel._near_bar(usage, (6, 4), "B")


@pytest.mark.parametrize("other", [(4, 3), (6, 5), (4, 5), (6, 3)])
def test_diagonal_layer_changes_of_two_nets_conflict(other):
    usage = channel._Usage()
    usage.add_via(other, "B")

    assert usage.via_others((5, 4), "A") == 1
    assert usage.via_others((5, 4), "B") == 0


def test_layer_changes_of_one_net_side_by_side_conflict():
    usage = channel._Usage()
    usage.add_via((4, 4), "A")

    assert usage.via_others((5, 4), "A") == 1
    assert usage.via_others((7, 4), "A") == 0


def test_wire_beside_another_net_counts_once_per_net():
    usage = channel._Usage()
    usage.add((METAL, 4, 2), "B")
    usage.add((METAL, 6, 2), "B")
    usage.add((METAL, 6, 2), "C")

    assert usage.others((METAL, 5, 2), "A") == 2
    assert usage.others((POLY, 5, 2), "A") == 0
    assert usage.others((METAL, 5, 3), "A") == 0


# same-net lines that would wall a gate in

def sealed(columns=12):
    """D's gate poly between a DB Metal1 line on its left and a DB poly line two columns to its right,
    with the gate line of X beyond the Metal1 line."""
    nets = {
        "X": pair("X", 2, 2, ("pmos", "nmos"), POLY),
        "DB": [[Terminal("DB", 4, "pmos", METAL)], [Terminal("DB", 4, "nmos", METAL)],
               [Terminal("DB", 7, "pmos", POLY)], [Terminal("DB", 7, "nmos", POLY)]],
        "D": pair("D", 5, 5, ("pmos", "nmos"), POLY),
    }
    layout = grid(columns, 8, (METAL, POLY), vias=True)
    layout.pin_nodes = {(column, track) for column in range(1, columns - 1) for track in range(8)}
    return layout, nets


def held_lines(layout, nets, laid):
    usage = channel._Usage()
    for net, column, layer in laid:
        for track in range(layout.tracks):
            usage.held[(layer, column, track)] = net
    return usage


def test_line_that_walls_a_gate_in_is_seen():
    layout, nets = sealed()
    walled = held_lines(layout, nets, [("X", 2, POLY), ("DB", 4, METAL), ("DB", 7, POLY), ("D", 5, POLY)])
    open_side = held_lines(layout, nets, [("X", 2, POLY), ("DB", 4, METAL), ("D", 5, POLY)])
    groups = [{(POLY, 5, 7), (POLY, 5, 0)}]

    assert not channel._reachable(layout, walled, "D", groups, True)
    assert channel._reachable(layout, open_side, "D", groups, True)
    assert channel._reachable(layout, walled, "D", groups, False)


def test_sealed_gate_column_now_routes():
    layout, nets = sealed()
    found = channel.route(layout, nets, pins=["D"])

    assert "D" in found.pins
    assert found.vias["D"]
    assert not {(POLY, 7, track) for track in range(1, 7)} <= found.nodes["DB"]


def test_sealed_gate_column_without_room_fails_with_the_net_named():
    _, nets = sealed()
    layout = grid(12, 2, (METAL, POLY), vias=True)
    layout.pin_nodes = {(column, track) for column in range(1, 11) for track in range(2)}

    with pytest.raises(ChannelError, match=r"net D finds no route in a channel of 2 tracks"):
        channel.route(layout, nets, pins=["D"])
