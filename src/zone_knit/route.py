"""li1 and met1 routing"""

from __future__ import annotations

import heapq
import itertools
import math
from collections import defaultdict

import gdstk
import numpy as np

from .cell import RAILS, BuildError, Circuit, Placement, Rect, Route
from .netlist import GRID_NM
from .rules import RuleTable
from .template import (HEIGHT, PIN_TRACKS, RAIL_WIDTH, SITE_WIDTH, access_x, snap_up,
                       track_y)

LI, MET1, MCON = "li1", "met1", "mcon"
MET1_COST = 3.0
VIA_COST = 1.0
PASSES = 40
STALLED_PASSES = 6
PRESENT_GROWTH = 1.6
HISTORY_STEP = 1.0
BUCKET = 0.5
EPSILON = 1e-6
GRID = GRID_NM / 1000


class Geometry:
    """Shapes by layer in buckets: fixed ones block other nets, routed ones cost."""

    def __init__(self, width: float, rules: RuleTable):
        self.width = width
        self.spacing = {LI: rules["li.3"], MET1: rules["m1.2"], MCON: rules["ct.2"]}
        self.widths = {LI: rules["li.1"], MET1: rules["m1.1"]}
        self.buckets: dict[bool, dict[tuple[str, int, int], list[Rect]]] = {
            True: defaultdict(list), False: defaultdict(list)}
        self.routed: dict[str, list[Rect]] = defaultdict(list)
        self.fixed_verdicts: dict[tuple, bool] = {}

    def keys(self, rect: Rect, margin: float) -> list[tuple[str, int, int]]:
        columns = range(int((rect.x0 - margin) // BUCKET), int((rect.x1 + margin) // BUCKET) + 1)
        rows = range(int((rect.y0 - margin) // BUCKET), int((rect.y1 + margin) // BUCKET) + 1)
        return [(rect.layer, i, j) for i in columns for j in rows]

    def add(self, rect: Rect, fixed: bool) -> None:
        for key in self.keys(rect, 0.0):
            self.buckets[fixed][key].append(rect)
        if fixed:
            self.fixed_verdicts.clear()
        else:
            self.routed[owner(rect.net)].append(rect)

    def remove_net(self, net: str) -> None:
        shapes = self.routed.pop(net, [])
        doomed = {id(rect) for rect in shapes}
        buckets = self.buckets[False]
        for rect in shapes:
            for key in self.keys(rect, 0.0):
                buckets[key] = [item for item in buckets[key] if id(item) not in doomed]

    def near(self, rect: Rect, fixed: bool, keys=None):
        """Fixed or routed shapes of the layer within spacing of a rectangle, each once;
        keys, where given, are the rectangle's buckets with that margin."""
        spacing = self.spacing[rect.layer]
        buckets = self.buckets[fixed]
        seen = set()
        for key in self.keys(rect, spacing) if keys is None else keys:
            for other in buckets.get(key, ()):
                if id(other) in seen:
                    continue
                seen.add(id(other))
                if rect.distance(other) < spacing - EPSILON:
                    yield other

    def clash(self, rect: Rect, other: Rect) -> bool:
        """Two shapes too close: of different nets, or two unequal contacts of one net."""
        if owner(other.net) != owner(rect.net):
            return True
        # contacts of one net coincide or keep their spacing, as the decks see no nets
        return rect.layer == MCON and (other.x0, other.y0, other.x1, other.y1) != (
            rect.x0, rect.y0, rect.x1, rect.y1)

    def check(self, rect: Rect) -> tuple[bool, set[str]]:
        """Whether a rectangle may be drawn, and the other nets' routed shapes it crowds."""
        net = owner(rect.net)
        key = (rect.layer, rect.x0, rect.y0, rect.x1, rect.y1, net)
        spacing = self.spacing[rect.layer]
        keys = self.keys(rect, spacing)
        legal = self.fixed_verdicts.get(key)
        if legal is None:
            legal = (spacing / 2 - EPSILON <= rect.x0 and
                     rect.x1 <= self.width - spacing / 2 + EPSILON and
                     not any(self.clash(rect, other) for other in self.near(rect, True, keys)))
            self.fixed_verdicts[key] = legal
        if not legal:
            return False, set()
        crowded = set()
        for other in self.near(rect, False, keys):
            if owner(other.net) == net:
                if self.clash(rect, other):
                    return False, set()
                continue
            crowded.add(owner(other.net))
        return True, crowded

    def conflicts(self) -> list[tuple[str, str, Rect]]:
        """Routed shapes of one net too close to a routed shape of another."""
        found = []
        for net in sorted(self.routed):
            for rect in self.routed[net]:
                for other in self.near(rect, False):
                    if owner(other.net) != net:
                        found.append((net, owner(other.net), rect))
        return found

    def bridges(self, shapes: list[Rect], name: str) -> list[Rect]:
        """Fill the gaps between same-net shapes that are closer than their spacing. Once all
        are filled, a fill that leaves a part narrower than the layer's width, as across a
        short face or at a corner, gives way to a join reaching that width into each shape;
        where no such join may be drawn the route fails, so that another order is tried."""
        added = []
        for layer in (LI, MET1):
            spacing = self.spacing[layer]
            width = self.widths[layer]
            layer_shapes = [rect for rect in shapes if rect.layer == layer]
            fills: list[tuple[Rect, Rect, Rect]] = []
            for index, first in enumerate(layer_shapes):
                for second in layer_shapes[index + 1:]:
                    if first.net != second.net or "#" in (first.net or ""):
                        continue
                    distance = first.distance(second)
                    if not EPSILON < distance < spacing - EPSILON:
                        continue
                    fill = self.bridge(first, second, reach=False)
                    legal, crowded = self.check(fill)
                    if legal and not crowded:
                        fills.append((fill, first, second))
                        self.add(fill, fixed=True)

            # widen the fills that leave a narrow part among all the others
            drawn = [fill for fill, _, _ in fills]
            for index, (fill, first, second) in enumerate(fills):
                if fill.width < EPSILON or fill.height < EPSILON:
                    continue
                own = [rect for rect in layer_shapes + drawn[:index] + drawn[index + 1:]
                       if rect.net == fill.net]
                if not narrow(fill, own, width):
                    continue
                join = self.bridge(first, second, reach=True)
                legal, crowded = self.check(join)
                if not legal or crowded or narrow(join, own, width):
                    raise RouteError(f"{name}: cannot join two {layer} shapes of net "
                                     f"{fill.net} near ({fill.x0:.3f}, {fill.y0:.3f}) without "
                                     f"a part narrower than {width} um",
                                     nets=(owner(fill.net),))
                drawn[index] = join
                self.add(join, fixed=True)
            added.extend(drawn)
        return added

    def bridge(self, first: Rect, second: Rect, reach: bool) -> Rect:
        """The gap between two shapes, across it where they face each other and at the
        corner where they do not; with reach, where they face each other along less than the
        layer's width, a rectangle reaching that width into each shape, as tall as the width
        and kept within the two shapes' span."""
        width = self.widths[first.layer]
        spans = (((first.x0, first.x1), (second.x0, second.x1)),
                 ((first.y0, first.y1), (second.y0, second.y1)))
        shared = [min(a[1], b[1]) - max(a[0], b[0]) for a, b in spans]
        short = reach and max(shared) < width - EPSILON
        edges = []
        for axis, (a, b) in enumerate(spans):
            low, high = sorted((a, b))
            if shared[axis] >= -EPSILON:
                # the axis along which the shapes face each other
                if not short:
                    edges.append((max(a[0], b[0]), min(a[1], b[1])))
                    continue
                middle = (max(a[0], b[0]) + min(a[1], b[1])) / 2
                begin = min(max(_snap(middle - width / 2), min(a[0], b[0])),
                            max(a[1], b[1]) - width)
                edges.append((begin, begin + width))
            elif short:
                edges.append((low[1] - width, high[0] + width))
            else:
                edges.append((low[1], high[0]))
        (x0, x1), (y0, y1) = edges
        return Rect(first.layer, x0, y0, x1, y1, first.net)


class RouteError(BuildError):
    """Nets that the router could not finish; another gate order may route."""


def _snap(value: float) -> float:
    """A coordinate on the 5 nm grid, rounded down."""
    return round(math.floor(value / GRID + EPSILON) * GRID, 4)


def merged_area(rects: list[Rect]) -> float:
    polygons = [gdstk.rectangle((rect.x0, rect.y0), (rect.x1, rect.y1)) for rect in rects]
    return sum(polygon.area() for polygon in gdstk.boolean(polygons, [], "or", precision=1e-4))


def thin_area(rects: list[Rect], width: float, window: Rect) -> float:
    """The area, within a window, of the merged rectangles that no square of the width inside
    them reaches: the opening by that square, counted on the 5 nm grid."""
    left, bottom = window.x0 - width, window.y0 - width
    columns = round((window.x1 + width - left) / GRID)
    rows = round((window.y1 + width - bottom) / GRID)
    covered = np.zeros((rows, columns), dtype=bool)
    for rect in rects:
        i0, i1 = (min(max(round((x - left) / GRID), 0), columns) for x in (rect.x0, rect.x1))
        j0, j1 = (min(max(round((y - bottom) / GRID), 0), rows) for y in (rect.y0, rect.y1))
        covered[j0:j1, i0:i1] = True
    side = round(width / GRID)

    def box_sums(cells):
        """Sums of every side x side box, by its lowest corner."""
        table = np.zeros((cells.shape[0] + 1, cells.shape[1] + 1), dtype=np.int64)
        table[1:, 1:] = cells.astype(np.int64).cumsum(0).cumsum(1)
        return (table[side:, side:] - table[:-side, side:] - table[side:, :-side]
                + table[:-side, :-side])

    # the squares that fit, then every cell that one of them covers
    fits = np.zeros_like(covered)
    fits[:rows - side + 1, :columns - side + 1] = box_sums(covered) == side * side
    shifted = np.zeros((rows + side - 1, columns + side - 1), dtype=bool)
    shifted[side - 1:, side - 1:] = fits
    reached = box_sums(shifted) > 0
    thin = covered & ~reached
    return float(thin[side:rows - side, side:columns - side].sum()) * GRID * GRID


def narrow(rect: Rect, shapes: list[Rect], width: float) -> bool:
    """Whether adding the rectangle to shapes of its net leaves more of them, near it, narrower
    than the width than there was without it."""
    window = rect.grown(width)
    return thin_area(shapes + [rect], width, window) > thin_area(shapes, width, window) + 1e-6


def touching_groups(rects: list[Rect]) -> list[list[Rect]]:
    """Rectangles gathered into groups that touch or overlap, in first-seen order."""
    groups: list[list[Rect]] = []
    for rect in rects:
        joined = [group for group in groups
                  if any(rect.distance(other) < EPSILON for other in group)]
        merged = [rect]
        for group in joined:
            merged.extend(group)
            groups.remove(group)
        groups.append(merged)
    return groups


def owner(net: str | None) -> str:
    """The net that a keep-out such as 'A#pin' belongs to."""
    return (net or "").split("#", 1)[0]


def rail_shapes(width: float, rules: RuleTable) -> list[Rect]:
    """li1 and met1 rails with an mcon at every access column, centred on the row edge."""
    shapes = []
    li_half = rules["li.1"] / 2
    met_half = RAIL_WIDTH / 2
    contact_half = rules["ct.1"] / 2
    columns = int(round(width / SITE_WIDTH))
    for net, y in (("VGND", 0.0), ("VPWR", HEIGHT)):
        shapes.append(Rect(LI, 0.0, round(y - li_half, 4), width, round(y + li_half, 4), net))
        shapes.append(Rect(MET1, 0.0, round(y - met_half, 4), width, round(y + met_half, 4), net))
        for j in range(columns):
            x = access_x(j)
            shapes.append(Rect(MCON, round(x - contact_half, 4), round(y - contact_half, 4),
                               round(x + contact_half, 4), round(y + contact_half, 4), net))
    return shapes


class Router:
    def __init__(self, placement: Placement, circuit: Circuit, rules: RuleTable):
        self.placement = placement
        self.circuit = circuit
        self.rules = rules
        self.width = placement.width
        self.li_half = rules["li.1"] / 2
        self.met_half = rules["m1.1"] / 2
        self.contact_half = rules["ct.1"] / 2
        self.pad_half = rules["ct.1"] / 2 + rules["m1.5"]
        self.side_half = rules["ct.1"] / 2 + rules["m1.4"]
        self.cover_half = max(self.li_half, rules["ct.1"] / 2 + rules["ct.4"])

        xs = {access_x(j) for j in range(int(round(self.width / SITE_WIDTH)))}
        for rects in placement.terminals.values():
            for rect in rects:
                xs.add(round((rect.x0 + rect.x1) / 2, 4))
        self.xs = sorted(xs)
        self.ys = sorted({0.0, HEIGHT} | {track_y(k) for k in range(12)})
        self.history: dict[tuple, float] = defaultdict(float)
        self.present = 1.0
        self.rails = rail_shapes(self.width, rules)

    # geometry of one step
    def segment(self, layer: str, a, b, net: str) -> Rect:
        half = self.li_half if layer == LI else self.met_half
        (x0, y0), (x1, y1) = a, b
        return Rect(layer, min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half,
                    max(y0, y1) + half, net)

    def via(self, point, net: str, landing: float | None = None,
            wide: bool = False) -> list[Rect]:
        """An mcon with its li1 and met1 landings.

        The met1 landing keeps m1.5 on two opposite sides and m1.4 on the other two: tall
        by default, wide where asked, square with the given half size for a pin.
        """
        x, y = point
        contact, li = self.contact_half, self.cover_half
        return [Rect(MCON, x - contact, y - contact, x + contact, y + contact, net),
                self.pad(point, net, landing, wide),
                Rect(LI, x - li, y - li, x + li, y + li, net)]

    def pad(self, point, net: str, landing: float | None = None, wide: bool = False) -> Rect:
        """The met1 landing of a via."""
        x, y = point
        across, along = (self.pad_half, self.side_half) if wide else (self.side_half,
                                                                      self.pad_half)
        if landing is not None:
            across = along = landing
        return Rect(MET1, x - across, y - along, x + across, y + along, net)

    def point(self, node):
        return (self.xs[node[0]], self.ys[node[1]])

    def crowding(self, rects: list[Rect], geometry: Geometry) -> set[str] | None:
        """Other nets that a step's shapes crowd: None where a fixed shape forbids them."""
        crowded = set()
        for rect in rects:
            legal, nets = geometry.check(rect)
            if not legal:
                return None
            crowded |= nets
        return crowded

    def surcharge(self, crowded: set[str], node) -> float:
        """Cost of a step beyond its length: the node's history and the nets it crowds."""
        return self.history[node] + self.present * len(crowded) * 4.0

    def price(self, rects: list[Rect], node, geometry: Geometry) -> float | None:
        """Cost of drawing a step's shapes: None where a fixed shape forbids it."""
        crowded = self.crowding(rects, geometry)
        return None if crowded is None else self.surcharge(crowded, node)

    def via_choices(self, point, net: str, geometry: Geometry) -> list[tuple]:
        """The tall and the wide via that may go at a point, each with the nets it crowds."""
        # share the mcon and li1 cover, and price them once
        tall = self.via(point, net)
        wide = [tall[0], self.pad(point, net, wide=True), tall[2]]
        shared = self.crowding([tall[0], tall[2]], geometry)
        if shared is None:
            return []
        choices = []
        for is_wide, rects in ((False, tall), (True, wide)):
            crowded = self.crowding([rects[1]], geometry)
            if crowded is not None:
                choices.append((is_wide, rects, shared | crowded))
        return choices

    def neighbours(self, node, net: str, geometry: Geometry, known: dict, earlier=lambda: ()):
        """Steps from a node; earlier() gives the mcons already on the path to it.

        known keeps the shapes and crowding of every segment and via met in one search, since
        each is met again from its other end while the shapes stay the same.
        """
        i, j, layer = node
        here = self.point(node)
        for di, dj in ((1, 0), (-1, 0), (0, 1), (0, -1)):
            ni, nj = i + di, j + dj
            if not (0 <= ni < len(self.xs) and 0 <= nj < len(self.ys)):
                continue
            there = (self.xs[ni], self.ys[nj])
            step = (ni, nj, layer)
            ends = (node, step) if node < step else (step, node)
            if ends not in known:
                rects = [self.segment(layer, here, there, net)]
                known[ends] = rects, self.crowding(rects, geometry)
            rects, crowded = known[ends]
            if crowded is not None:
                length = abs(there[0] - here[0]) + abs(there[1] - here[1])
                yield (step, length * (1.0 if layer == LI else MET1_COST)
                       + self.surcharge(crowded, step), rects)
        other = MET1 if layer == LI else LI
        step = (i, j, other)
        if (i, j) not in known:
            known[(i, j)] = self.via_choices(here, net, geometry)
        choices = [(self.surcharge(crowded, step), wide, rects)
                   for wide, rects, crowded in known[(i, j)]]
        if choices:
            extra, _, rects = min(choices, key=lambda choice: choice[:2])
            spacing = geometry.spacing[MCON]
            if all(rects[0].distance(mcon) >= spacing - EPSILON for mcon in earlier()):
                yield step, VIA_COST + extra, rects

    def search(self, sources, targets, net: str, geometry: Geometry):
        """Cheapest path from any source node to any target node."""
        # sorted, because set order follows the string hash seed and ties would differ per process
        order = itertools.count()
        frontier = [(0.0, next(order), node) for node in sorted(sources)]
        heapq.heapify(frontier)
        came = {node: (None, []) for node in sources}
        cost = {node: 0.0 for node in sources}
        known = {}
        while frontier:
            spent, _, node = heapq.heappop(frontier)
            if spent > cost[node] + 1e-9:
                continue
            if node in targets:
                path = []
                while node is not None:
                    previous, rects = came[node]
                    path.append((node, rects))
                    node = previous
                return path[::-1]
            def earlier(node=node):
                found = []
                while node is not None:
                    previous, rects = came[node]
                    found.extend(rect for rect in rects if rect.layer == MCON)
                    node = previous
                return found

            for step, price, rects in self.neighbours(node, net, geometry, known, earlier):
                total = spent + price
                if total < cost.get(step, float("inf")) - 1e-9:
                    cost[step] = total
                    came[step] = (node, rects)
                    heapq.heappush(frontier, (total, next(order), step))
        return None

    def nodes_in(self, rects: list[Rect]) -> set:
        """The li1 grid nodes that a group's li1 shapes cover."""
        return {node for rect in rects if rect.layer == LI for node in self.nodes_under(rect)}

    def landing(self, point, net: str) -> list[Rect]:
        """The square mcon landing that a block router needs at a pin's access point."""
        return self.via(point, net, landing=self.pad_half)

    def access_nodes(self, net: str, geometry: Geometry, among=None):
        """Access points where an mcon and its met1 landing may go, with their cost; only
        those among the given nodes where asked."""
        found = {}
        for j in range(int(round(self.width / SITE_WIDTH))):
            x = access_x(j)
            i = self.xs.index(x)
            for k in PIN_TRACKS:
                node = (i, self.ys.index(track_y(k)), LI)
                if among is not None and node not in among:
                    continue
                rects = self.landing((x, track_y(k)), net)
                extra = self.price(rects, node, geometry)
                if extra is not None:
                    found[node] = (rects, extra)
        return found

    def route_net(self, net: str, groups: list[list[Rect]], geometry: Geometry, pin: bool):
        """Shapes that join a net's terminal groups, and its pin access point if it has one."""
        shapes: list[Rect] = []
        tree = set(self.nodes_in(groups[0]))
        if not tree:
            raise BuildError(f"{self.placement.name}: net {net} has no routing node on "
                             "its first terminal")
        for group in groups[1:]:
            targets = self.nodes_in(group)
            if not targets:
                raise BuildError(f"{self.placement.name}: net {net} has a terminal with "
                                 "no routing node")
            if tree & targets:
                tree |= targets
                continue
            path = self.search(tree, targets, net, geometry)
            if path is None:
                return None
            for node, rects in path:
                tree.add(node)
                for rect in rects:
                    geometry.add(rect, fixed=False)
                    shapes.append(rect)
            tree |= targets
        if not pin:
            return self.grown(net, shapes, geometry), None

        # land the pin where it costs least, reaching for one if none lies on the net
        landings = self.access_nodes(net, geometry, among=tree)
        if landings:
            chosen = min(landings, key=lambda node: (landings[node][1], node[1], node[0]))
        else:
            landings = self.access_nodes(net, geometry)
            path = self.search({node for node in tree if node[2] == LI}, set(landings),
                               net, geometry)
            if path is None:
                return None
            for node, rects in path:
                for rect in rects:
                    geometry.add(rect, fixed=False)
                    shapes.append(rect)
            chosen = path[-1][0]
        square = landings[chosen][0][2]
        geometry.add(square, fixed=False)
        shapes.append(square)

        # keep the landing clear for the block router
        for rect in landings[chosen][0][:2]:
            keep = Rect(rect.layer, rect.x0, rect.y0, rect.x1, rect.y1, net + "#pin")
            geometry.add(keep, fixed=False)
            shapes.append(keep)
        return self.grown(net, shapes, geometry), self.point(chosen)

    def grown(self, net: str, shapes: list[Rect], geometry: Geometry) -> list[Rect] | None:
        """Lengthen every li1 and met1 island of a net that touches no terminal or rail of
        its own up to the layer's least area (li.6, m1.6); None where one cannot grow."""
        anchors = {LI: list(self.placement.terminals.get(net, [])), MET1: []}
        if net in RAILS:
            anchors[LI] += [rect for rect in self.rails if rect.net == net and rect.layer == LI]
            anchors[MET1] += [rect for rect in self.rails if rect.net == net
                              and rect.layer == MET1]
        for layer, rule, half in ((LI, "li.6", self.li_half), (MET1, "m1.6", self.met_half)):
            islands = touching_groups([rect for rect in shapes
                                       if rect.layer == layer and "#" not in rect.net])
            for island in islands:
                if any(rect.distance(other) < EPSILON
                       for rect in island for other in anchors[layer]):
                    continue
                extra = merged_area(island)
                if extra >= self.rules[rule] - EPSILON:
                    continue
                longer = self.lengthened(island, self.rules[rule] - extra, 2 * half, net,
                                         geometry)
                if longer is None:
                    return None
                geometry.add(longer, fixed=False)
                shapes.append(longer)
        return shapes

    def lengthened(self, island: list[Rect], short: float, thickness: float, net: str,
                   geometry: Geometry) -> Rect | None:
        """One rectangle that reaches past an island's edge by enough to add an area."""
        extra = snap_up(short / thickness)
        x0 = min(rect.x0 for rect in island)
        y0 = min(rect.y0 for rect in island)
        x1 = max(rect.x1 for rect in island)
        y1 = max(rect.y1 for rect in island)
        for rect in island:
            # reach past the island's own edge, so that all of the extra is new
            for bounds in ((x0 - extra, rect.y0, rect.x1, rect.y1),
                           (rect.x0, rect.y0, x1 + extra, rect.y1),
                           (rect.x0, y0 - extra, rect.x1, rect.y1),
                           (rect.x0, rect.y0, rect.x1, y1 + extra)):
                longer = Rect(island[0].layer, *(round(value, 4) for value in bounds), net)
                legal, crowded = geometry.check(longer)
                if legal and not crowded:
                    return longer
        return None

    def groups(self, net: str, rails: list[Rect]) -> list[list[Rect]]:
        rects = list(self.placement.terminals.get(net, []))
        if net in RAILS:
            rects = [rect for rect in rails if rect.net == net and rect.layer == LI] + rects
        groups = touching_groups(rects)
        # the rail first, then left to right
        groups.sort(key=lambda group: (0 if group[0] in rails else 1,
                                       min(rect.x0 for rect in group)))
        return groups

    def run(self, log=print) -> Route:
        rails = self.rails
        geometry = Geometry(self.width, self.rules)
        for rect in rails + self.placement.shapes:
            if rect.layer in (LI, MET1, MCON):
                geometry.add(rect, fixed=True)
        signals = {port.name for port in self.circuit.signal_ports}
        nets = [net for net in self.placement.terminals if net not in RAILS]
        nets.sort(key=lambda net: (-self.span(net), net))
        order = [net for net in RAILS if net in self.placement.terminals] + nets
        groups = {net: self.groups(net, rails) for net in order}

        # negotiate: reroute the nets in conflict, with the cost of crowding growing each pass
        shapes: dict[str, list[Rect]] = {}
        access: dict[str, tuple[float, float]] = {}
        pending = list(order)
        fewest, stalled = None, 0
        for number in range(1, PASSES + 1):
            for net in pending:
                geometry.remove_net(net)
                result = self.route_net(net, groups[net], geometry, net in signals)
                if result is None:
                    geometry.remove_net(net)
                    raise RouteError(f"{self.placement.name}: cannot route net {net}: "
                                     f"every path is blocked by fixed shapes", nets=(net,))
                shapes[net], point = result
                if point is not None:
                    access[net] = point
            conflicts = geometry.conflicts()
            if not conflicts:
                wires = [rect for net in order for rect in shapes[net] if "#" not in rect.net]
                drawn = rails + self.placement.shapes
                wires.extend(geometry.bridges(wires + [rect for rect in drawn
                                                       if rect.layer in (LI, MET1)],
                                              self.placement.name))
                log(f"  route: {len(order)} nets in {number} pass(es), "
                    f"{sum(1 for rect in wires if rect.layer == MET1)} met1 shapes")
                return self.finish(rails, wires, access)
            crowded = sorted({net for net, _, _ in conflicts} | {net for _, net, _ in conflicts})

            # stop once the conflicts have not shrunk for a while
            if fewest is None or len(conflicts) < fewest:
                fewest, stalled = len(conflicts), 0
            else:
                stalled += 1
                if stalled >= STALLED_PASSES:
                    break
            for _, _, rect in conflicts:
                for node in self.nodes_under(rect):
                    self.history[node] += HISTORY_STEP
            self.present *= PRESENT_GROWTH
            pending = [net for net in order if net in crowded]
        raise RouteError(f"{self.placement.name}: cannot route nets {', '.join(crowded)} "
                         f"apart after {number} passes", nets=tuple(crowded))

    def nodes_under(self, rect: Rect):
        """Grid nodes that a shape covers: li1 nodes under li1, met1 nodes under the rest."""
        layer = LI if rect.layer == LI else MET1
        for i, x in enumerate(self.xs):
            if rect.x0 - EPSILON <= x <= rect.x1 + EPSILON:
                for j, y in enumerate(self.ys):
                    if rect.y0 - EPSILON <= y <= rect.y1 + EPSILON:
                        yield (i, j, layer)

    def span(self, net: str) -> float:
        rects = self.placement.terminals[net]
        return (max(rect.x1 for rect in rects) - min(rect.x0 for rect in rects)
                + max(rect.y1 for rect in rects) - min(rect.y0 for rect in rects))

    def finish(self, rails, wires, access) -> Route:
        route = Route()
        route.shapes.extend(rails)
        route.shapes.extend(wires)
        for net, point in access.items():
            shapes = [rect for rect in self.placement.terminals[net] + wires
                      if rect.net == net and rect.layer == LI]
            route.pins[net] = shapes
            route.access[net] = point
        return route


def route(placement: Placement, circuit: Circuit, rules: RuleTable, log=print) -> Route:
    return Router(placement, circuit, rules).run(log)
