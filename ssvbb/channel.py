"""Routing channel between the rows: a grid of Metal1 and poly on the track pitch and half the column pitch."""

import heapq
import itertools
import math
from dataclasses import dataclass, field

METAL, POLY = "metal", "poly"
LAYERS = (METAL, POLY)
STEP_COST = {METAL: 1, POLY: 2}
VIA_COST = 6
# negotiated congestion: the price of a shared node at the first pass, its rise per pass, and the passes
PRESSURE, PRESSURE_RISE, ITERATIONS = 1.0, 1.2, 100


class ChannelError(ValueError):
    pass


@dataclass(frozen=True)
class Terminal:
    """Where a net leaves a row: its grid column, row ("pmos" or "nmos") and layer."""

    net: str
    column: int
    row: str
    layer: str


@dataclass
class Grid:
    """Columns and tracks of the channel, with the nodes that clear the rows.

    usable holds (layer, column, track) for wires, vias holds (column, track) where a layer
    change fits, and pin_nodes holds (column, track) where a Metal1 bar round the node
    carries a Via1 site. entry gives the first usable track of a terminal from its row side."""

    columns: int
    tracks: int
    usable: set
    vias: set
    pin_nodes: set = field(default_factory=set)
    # nodes that only a terminal of that net may use, because they lie beside its own shape in the row
    private: dict = field(default_factory=dict)

    def entry(self, terminal):
        order = range(self.tracks) if terminal.row == "nmos" else range(self.tracks - 1, -1, -1)
        for track in order:
            state = (terminal.layer, terminal.column, track)
            if state in self.usable or self.private.get(state) == terminal:
                return track
        raise ChannelError(f"{terminal.net}: no usable {terminal.layer} node in column {terminal.column}")

    def open(self, state, net):
        owner = self.private.get(state)
        return state in self.usable or (owner is not None and owner.net == net)


@dataclass
class Route:
    """The grid nodes, edges and layer changes of every net."""

    nodes: dict = field(default_factory=dict)
    edges: dict = field(default_factory=dict)
    vias: dict = field(default_factory=dict)
    entries: dict = field(default_factory=dict)
    order: list = field(default_factory=list)
    pins: dict = field(default_factory=dict)


def check_nets(nets, grid):
    """Each net is a list of terminal groups, the terminals of one group already joined outside the channel."""
    seen = {}
    for net, groups in nets.items():
        if not groups or any(not group for group in groups):
            raise ChannelError(f"{net}: a net needs at least one terminal in every group")
        for group in groups:
            for terminal in group:
                if terminal.net != net:
                    raise ChannelError(f"{net}: terminal of {terminal.net} listed under {net}")
                if terminal.layer not in LAYERS or terminal.row not in ("pmos", "nmos"):
                    raise ChannelError(f"{net}: terminal {terminal} has no known layer or row")
                if not 0 <= terminal.column < grid.columns:
                    raise ChannelError(f"{net}: terminal column {terminal.column} lies outside the "
                                       f"{grid.columns} columns of the channel")
                key = (terminal.column, terminal.row)
                if key in seen and seen[key] != net:
                    raise ChannelError(f"column {terminal.column} of the {terminal.row} row is a terminal of "
                                       f"both {seen[key]} and {net}")
                seen[key] = net


def vertical_constraints(nets):
    """Pairs (upper, lower, column): a PMOS terminal over an NMOS terminal of another net."""
    rows = {}
    for net, groups in nets.items():
        for group in groups:
            for terminal in group:
                rows.setdefault(terminal.column, {}).setdefault(terminal.row, set()).add(net)
    found = []
    for column, sides in sorted(rows.items()):
        for upper in sorted(sides.get("pmos", ())):
            for lower in sorted(sides.get("nmos", ())):
                if upper != lower:
                    found.append((upper, lower, column))
    return found


def cycles(constraints):
    """Cycles of the vertical constraint graph, each as a list of nets, found by depth-first search."""
    graph = {}
    for upper, lower, _ in constraints:
        graph.setdefault(upper, set()).add(lower)
    found, state, stack = [], {}, []

    def visit(net):
        state[net] = "open"
        stack.append(net)
        for below in sorted(graph.get(net, ())):
            if state.get(below) == "open":
                found.append(stack[stack.index(below):] + [below])
            elif below not in state:
                visit(below)
        stack.pop()
        state[net] = "done"

    for net in sorted(graph):
        if net not in state:
            visit(net)
    return found


class _Usage:
    """Which nets stand on each node, with the nodes that each terminal holds for its own net alone."""

    def __init__(self):
        self.users = {}
        self.vias = {}
        self.held = {}
        self.pins = {}

    def add(self, state, net):
        self.users.setdefault(state, set()).add(net)

    def remove(self, state, net):
        self.users.get(state, set()).discard(net)

    def add_via(self, place, net):
        self.vias.setdefault(place, set()).add(net)

    def remove_via(self, place, net):
        self.vias.get(place, set()).discard(net)

    def blocked(self, state, net):
        layer, column, track = state
        return any(self.held.get((layer, column + step, track), net) != net for step in (-1, 0, 1))

    def others(self, state, net):
        layer, column, track = state
        found = set()
        for step in (-1, 0, 1):
            found |= self.users.get((layer, column + step, track), set())
        found.discard(net)
        return len(found)

    def via_others(self, place, net):
        column, track = place
        found = 0
        for step in (-1, 1):
            found += len(self.vias.get((column + step, track), set()))
            found += len(self.vias.get((column, track + step), set()) - {net})
            # pads on the diagonal are 0.12 um apart, under Gat.b
            for other in (-1, 1):
                found += len(self.vias.get((column + step, track + other), set()) - {net})
        return found + self.others((METAL, column, track), net) + self.others((POLY, column, track), net)


def _price(state, usage, history, pressure, net):
    return STEP_COST[state[0]] * (1 + history.get(state, 0)) + pressure * usage.others(state, net)


def _moves(grid, usage, net, state):
    """The states a net may step to from state, each with whether the step is a layer change."""
    layer, column, track = state
    found = []
    for step_column, step_track in ((1, 0), (-1, 0), (0, 1), (0, -1)):
        after = (layer, column + step_column, track + step_track)
        if grid.open(after, net) and not usage.blocked(after, net):
            found.append((after, False))
    after = (POLY if layer == METAL else METAL, column, track)
    if (column, track) in grid.vias and grid.open(after, net) and not usage.blocked(after, net) \
            and not usage.blocked(state, net):
        found.append((after, True))
    return found


def _search(grid, usage, history, pressure, net, sources, targets, extra=None):
    """Cheapest path from any source state to any target state under the present congestion, or None.

    extra adds a price to entering some targets, for the nodes that the net takes beside them."""
    extra = extra or {}
    best = {state: extra.get(state, 0) for state in sources}
    came = {}
    counter = itertools.count()
    queue = [(best[state], next(counter), state) for state in sorted(sources)]
    heapq.heapify(queue)
    while queue:
        cost, _, state = heapq.heappop(queue)
        if cost > best.get(state, cost):
            continue
        if state in targets:
            path = [state]
            while path[-1] in came:
                path.append(came[path[-1]])
            return path[::-1]
        for after, change in _moves(grid, usage, net, state):
            if change:
                price = VIA_COST * (1 + history.get(after, 0)) + pressure * usage.via_others(after[1:], net)
            else:
                price = _price(after, usage, history, pressure, net)
            total = cost + price + extra.get(after, 0)
            if total < best.get(after, math.inf):
                best[after] = total
                came[after] = state
                heapq.heappush(queue, (total, next(counter), after))
    return None


def _entries(grid, nets):
    entries = {}
    for net, groups in nets.items():
        for group in groups:
            for terminal in group:
                entries[terminal] = grid.entry(terminal)
    return entries


def _hold(usage, grid, entries):
    """Each terminal's own column from its row to its entry node, so that no other net comes beside it."""
    for terminal, track in entries.items():
        span = range(0, track + 1) if terminal.row == "nmos" else range(track, grid.tracks)
        for step in span:
            usage.held[(terminal.layer, terminal.column, step)] = terminal.net


def _pin_targets(grid, usage, net):
    """Metal1 nodes on which a pin bar covers a Metal2 crossing.

    The bar reaches up to 0.25 um from its node, so the net takes both neighbouring nodes as well,
    which keeps every other net's Metal1 three columns away."""
    found = set()
    for column, track in grid.pin_nodes:
        piece = [(METAL, column + step, track) for step in (-1, 0, 1)]
        if not _near_bar(usage, (column, track), net) and all(
                state in grid.usable and not usage.blocked(state, net) for state in piece):
            found.add(piece[1])
    return found


def _straight_pairs(groups):
    terminals = [terminal for group in groups for terminal in group]
    found = []
    for upper in terminals:
        for lower in terminals:
            if (upper.row, lower.row) == ("pmos", "nmos") and upper.column == lower.column and upper.layer == lower.layer:
                found.append((upper, lower))
    return sorted(found, key=lambda pair: pair[0].column)


class _Net:
    def __init__(self, name):
        self.name = name
        self.fixed = []
        self.paths = []
        self.pin = None

    def states(self):
        return {state for path in self.fixed + self.paths for state in path}

    def vias(self):
        found = set()
        for path in self.fixed + self.paths:
            for before, after in zip(path, path[1:]):
                if before[0] != after[0]:
                    found.add(before[1:])
        return found


def _place(usage, net, path):
    for state in path:
        usage.add(state, net)
    for before, after in zip(path, path[1:]):
        if before[0] != after[0]:
            usage.add_via(before[1:], net)


def _lift(usage, net, path):
    for state in path:
        usage.remove(state, net)
    for before, after in zip(path, path[1:]):
        if before[0] != after[0]:
            usage.remove_via(before[1:], net)


def _route_net(grid, usage, history, pressure, routed, groups, pin):
    """Grow one net as a tree from its first group; False where a group cannot be reached at all."""
    net = routed.name
    tree = set(groups[0])
    remaining = [set(group) for group in groups[1:]]
    while remaining:
        joined = [index for index, group in enumerate(remaining) if group & tree]
        if joined:
            tree |= remaining.pop(joined[0])
            continue
        # the nearest group joins next, which grows the net as a tree rather than a chain
        targets = {state: index for index, group in enumerate(remaining) for state in group}
        path = _search(grid, usage, history, pressure, net, tree, targets)
        if path is None:
            return False
        routed.paths.append(path)
        _place(usage, net, path)
        tree |= set(path) | remaining.pop(targets[path[-1]])
    if not pin:
        return True

    # a pin needs a bar over a Metal2 crossing, on a piece of three nodes along a track
    usage.pins = {place: owner for place, owner in usage.pins.items() if owner != net}
    states = routed.states()
    held = sorted(place for place in grid.pin_nodes if not _near_bar(usage, place, net)
                  and all((METAL, place[0] + step, place[1]) in states for step in (-1, 0, 1)))
    if held:
        routed.pin = held[0]
    else:
        targets = _pin_targets(grid, usage, net)
        sides = {state: sum(_price((METAL, state[1] + step, state[2]), usage, history, pressure, net)
                            for step in (-1, 1)) for state in targets}
        path = _search(grid, usage, history, pressure, net, tree, targets, sides)
        if path is None:
            return False
        routed.paths.append(path)
        _place(usage, net, path)
        _, column, track = path[-1]
        routed.pin = (column, track)
        for step in (-1, 1):
            side = [(METAL, column, track), (METAL, column + step, track)]
            routed.paths.append(side)
            _place(usage, net, side)
    usage.pins[routed.pin] = net
    return True


def _near_bar(usage, place, net):
    """Whether a pin bar of another net stands on a neighbouring track within three columns.

    Bars are taller than a wire, so two of them on neighbouring tracks need four columns between them."""
    column, track = place
    return any(abs(column - other[0]) <= 3 and abs(track - other[1]) == 1 and owner != net
               for other, owner in usage.pins.items())


def _conflicts(grid, usage, routed):
    """Nodes where a net stands on or beside another net, and vias that break the via rules."""
    found = {}
    for net in routed.values():
        for state in net.states():
            if usage.others(state, net.name):
                found.setdefault(state, set()).add(net.name)
        for place in net.vias():
            if usage.via_others(place, net.name):
                found.setdefault((METAL,) + place, set()).add(net.name)
    return found


def route(grid, nets, pins=()):
    """Route every net by negotiated congestion: nets may share nodes at a price that rises until none do."""
    check_nets(nets, grid)
    entries = _entries(grid, nets)
    seen = {}
    for terminal, track in entries.items():
        key = (terminal.layer, terminal.column, track)
        if key in seen and seen[key] != terminal.net:
            raise ChannelError(f"{terminal.net} and {seen[key]} enter the channel at one node")
        seen[key] = terminal.net
    usage = _Usage()
    _hold(usage, grid, entries)
    order = sorted(nets, key=lambda net: (_span(nets[net]), net))
    routed, groups = {}, {}

    # a net with terminals straight above each other joins them first in one line, unless the line
    # would leave a net with no way to its other terminals or to a pin
    merged = {net: [{(t.layer, t.column, entries[t]) for t in group} for group in nets[net]] for net in order}
    for net in order:
        routed[net] = _Net(net)
    lines = sorted(((upper.column, net, upper, lower) for net in order for upper, lower in _straight_pairs(nets[net])),
                   key=lambda line: (line[0], line[1]))
    for column, net, upper, lower in lines:
        path = [(upper.layer, upper.column, track) for track in range(entries[upper], entries[lower] - 1, -1)]
        if not all(state in grid.usable and not usage.blocked(state, net) for state in path[1:-1]):
            continue
        before = {state: usage.held.get(state) for state in path}
        for state in path:
            usage.held[state] = net
        ends = [group for group in merged[net] if path[0] in group or path[-1] in group]
        joined = set(path).union(*ends)
        trial = [group for group in merged[net] if group not in ends] + [joined]
        nearby = [other for other in order if _near(nets[other], column)]
        if not all(_reachable(grid, usage, other, trial if other == net else merged[other], other in pins)
                   for other in nearby):
            for state, owner in before.items():
                if owner is None:
                    usage.held.pop(state, None)
                else:
                    usage.held[state] = owner
            continue
        routed[net].fixed.append(path)
        merged[net] = trial
    for net in order:
        groups[net] = sorted(merged[net], key=min)
        for path in routed[net].fixed:
            _place(usage, net, path)

    history, pressure = {}, PRESSURE
    conflicts = None
    for _ in range(ITERATIONS):
        for net in order:
            for path in routed[net].paths:
                _lift(usage, net, path)
            routed[net].paths = []
            if not _route_net(grid, usage, history, pressure, routed[net], groups[net], net in pins):
                _fail(grid, nets, net)
        conflicts = _conflicts(grid, usage, routed)
        if not conflicts:
            return _result(routed, entries, order)
        for state in conflicts:
            history[state] = history.get(state, 0) + 1
        pressure *= PRESSURE_RISE
    worst = max(order, key=lambda net: sum(net in names for names in conflicts.values()))
    _fail(grid, nets, worst, f"still shares {sum(worst in names for names in conflicts.values())} nodes "
                             f"after {ITERATIONS} passes")


def _near(groups, column, reach=4):
    columns = [terminal.column for group in groups for terminal in group]
    return min(columns) - reach <= column <= max(columns) + reach


def _reachable(grid, usage, net, groups, pin):
    """Whether one net's groups, and a pin node where it needs one, can still be joined past the held nodes.

    Other nets' wires are left out, so this asks only whether a held line has walled a terminal in."""
    start = set(groups[0])
    seen, stack = set(start), list(start)
    while stack:
        for after, _ in _moves(grid, usage, net, stack.pop()):
            if after not in seen:
                seen.add(after)
                stack.append(after)
    if not all(seen & set(group) for group in groups[1:]):
        return False
    return not pin or bool(seen & _pin_targets(grid, usage, net))


def _fail(grid, nets, net, reason="finds no route"):
    terminals = ", ".join(f"{t.row} column {t.column}" for group in nets[net] for t in group)
    loops = [" > ".join(cycle) for cycle in cycles(vertical_constraints(nets)) if net in cycle]
    text = f"net {net} {reason} in a channel of {grid.tracks} tracks (terminals: {terminals})"
    if loops:
        text += f"; it lies on the vertical constraint cycle {loops[0]}"
    raise ChannelError(text)


def _result(routed, entries, order):
    result = Route(entries=entries, order=list(order))
    for name, net in routed.items():
        result.nodes[name] = net.states()
        result.edges[name] = set()
        result.vias[name] = net.vias()
        if net.pin is not None:
            result.pins[name] = net.pin
        for path in net.fixed + net.paths:
            for before, after in zip(path, path[1:]):
                if before[0] == after[0]:
                    result.edges[name].add((before, after))
    return result


def _span(groups):
    columns = [terminal.column for group in groups for terminal in group]
    return max(columns) - min(columns)
