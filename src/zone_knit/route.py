"""li1 and met1 routing"""

from __future__ import annotations

import heapq
import itertools

from .cell import RAILS, BuildError, Circuit, Placement, Rect, Route
from .rules import RuleTable
from .template import HEIGHT, PIN_TRACKS, RAIL_WIDTH, SITE_WIDTH, access_x, track_y

LI, MET1 = "li1", "met1"
MET1_COST = 3.0
VIA_COST = 1.0
MAX_ORDERS = 24


class Geometry:
    """Drawn shapes by layer, with the spacing each layer keeps."""

    def __init__(self, width: float, rules: RuleTable):
        self.width = width
        self.spacing = {LI: rules["li.3"], MET1: rules["m1.2"], "mcon": rules["ct.2"]}
        self.shapes: dict[str, list[Rect]] = {LI: [], MET1: [], "mcon": []}

    def add(self, rect: Rect) -> None:
        self.shapes[rect.layer].append(rect)

    def legal(self, rect: Rect) -> bool:
        """Inside the cell's half spacing, and clear of other nets."""
        spacing = self.spacing[rect.layer]
        if rect.x0 < spacing / 2 - 1e-6 or rect.x1 > self.width - spacing / 2 + 1e-6:
            return False
        for other in self.shapes[rect.layer]:
            if other.net != rect.net and rect.distance(other) < spacing - 1e-6:
                return False
        return True

    def bridges(self) -> list[Rect]:
        """Fill the gap between same-net shapes that are closer than their spacing."""
        added = []
        for layer, shapes in self.shapes.items():
            if layer == "mcon":
                continue
            spacing = self.spacing[layer]
            for index, first in enumerate(shapes):
                for second in shapes[index + 1:]:
                    if first.net != second.net or "#" in (first.net or ""):
                        continue
                    distance = first.distance(second)
                    if not 1e-6 < distance < spacing - 1e-6:
                        continue
                    bridge = Rect(layer, max(min(first.x1, second.x1), min(first.x0, second.x0)),
                                  max(min(first.y1, second.y1), min(first.y0, second.y0)),
                                  min(max(first.x0, second.x0), max(first.x1, second.x1)),
                                  min(max(first.y0, second.y0), max(first.y1, second.y1)),
                                  first.net)
                    if self.legal(bridge):
                        added.append(bridge)
            shapes.extend(added)
        return added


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
            shapes.append(Rect("mcon", round(x - contact_half, 4), round(y - contact_half, 4),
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

        xs = {access_x(j) for j in range(int(round(self.width / SITE_WIDTH)))}
        for rects in placement.terminals.values():
            for rect in rects:
                xs.add(round((rect.x0 + rect.x1) / 2, 4))
        self.xs = sorted(xs)
        self.ys = sorted({0.0, HEIGHT} | {track_y(k) for k in range(12)})

    # geometry of one step
    def segment(self, layer: str, a, b, net: str) -> Rect:
        half = self.li_half if layer == LI else self.met_half
        (x0, y0), (x1, y1) = a, b
        return Rect(layer, round(min(x0, x1) - half, 4), round(min(y0, y1) - half, 4),
                    round(max(x0, x1) + half, 4), round(max(y0, y1) + half, 4), net)

    def via(self, point, net: str) -> list[Rect]:
        x, y = point
        contact, pad, li = self.contact_half, self.pad_half, self.li_half
        return [Rect("mcon", x - contact, y - contact, x + contact, y + contact, net),
                Rect(MET1, x - pad, y - pad, x + pad, y + pad, net),
                Rect(LI, x - li, y - li, x + li, y + li, net)]

    def point(self, node):
        return (self.xs[node[0]], self.ys[node[1]])

    def neighbours(self, node, net: str, geometry: Geometry):
        i, j, layer = node
        here = self.point(node)
        for di, dj in ((1, 0), (-1, 0), (0, 1), (0, -1)):
            ni, nj = i + di, j + dj
            if not (0 <= ni < len(self.xs) and 0 <= nj < len(self.ys)):
                continue
            there = (self.xs[ni], self.ys[nj])
            rect = self.segment(layer, here, there, net)
            if geometry.legal(rect):
                length = abs(there[0] - here[0]) + abs(there[1] - here[1])
                yield (ni, nj, layer), length * (1.0 if layer == LI else MET1_COST), [rect]
        other = MET1 if layer == LI else LI
        rects = self.via(here, net)
        if all(geometry.legal(rect) for rect in rects):
            yield (i, j, other), VIA_COST, rects

    def search(self, sources, targets, net: str, geometry: Geometry):
        """Cheapest path from any source node to any target node."""
        # sorted, because set order follows the string hash seed and ties would differ per process
        order = itertools.count()
        frontier = [(0.0, next(order), node) for node in sorted(sources)]
        heapq.heapify(frontier)
        came = {node: (None, []) for node in sources}
        cost = {node: 0.0 for node in sources}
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
            for step, price, rects in self.neighbours(node, net, geometry):
                total = spent + price
                if total < cost.get(step, float("inf")) - 1e-9:
                    cost[step] = total
                    came[step] = (node, rects)
                    heapq.heappush(frontier, (total, next(order), step))
        return None

    def nodes_in(self, rects: list[Rect]):
        found = set()
        for rect in rects:
            if rect.layer != LI:
                continue
            for i, x in enumerate(self.xs):
                if not rect.x0 - 1e-6 <= x <= rect.x1 + 1e-6:
                    continue
                for j, y in enumerate(self.ys):
                    if rect.y0 - 1e-6 <= y <= rect.y1 + 1e-6:
                        found.add((i, j, LI))
        return found

    def access_nodes(self, net: str, geometry: Geometry):
        """Access points where an mcon and its met1 landing still fit."""
        found = {}
        for j in range(int(round(self.width / SITE_WIDTH))):
            x = access_x(j)
            i = self.xs.index(x)
            for k in PIN_TRACKS:
                y = track_y(k)
                rects = self.via((x, y), net)
                if all(geometry.legal(rect) for rect in rects):
                    found[(i, self.ys.index(y), LI)] = rects
        return found

    def route_net(self, net: str, groups: list[list[Rect]], geometry: Geometry,
                  pin: bool, wires: list[Rect]):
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
                    geometry.add(rect)
                    wires.append(rect)
            tree |= targets
        if not pin:
            return []
        landings = self.access_nodes(net, geometry)
        reachable = [node for node in tree if node in landings]
        if reachable:
            chosen = min(reachable, key=lambda node: (node[1], node[0]))
            square = landings[chosen][2]
            geometry.add(square)
            wires.append(square)
        else:
            path = self.search({node for node in tree if node[2] == LI}, set(landings),
                               net, geometry)
            if path is None:
                return None
            for node, rects in path:
                for rect in rects:
                    geometry.add(rect)
                    wires.append(rect)
            chosen = path[-1][0]
        # keep the landing clear for the block router
        landing = landings[chosen]
        for rect in landing[:2]:
            geometry.add(Rect(rect.layer, rect.x0, rect.y0, rect.x1, rect.y1, net + "#pin"))
        return [self.point(chosen)]

    def groups(self, net: str, rails: list[Rect]) -> list[list[Rect]]:
        rects = list(self.placement.terminals.get(net, []))
        if net in RAILS:
            rects = [rect for rect in rails if rect.net == net and rect.layer == LI] + rects
        groups: list[list[Rect]] = []
        for rect in rects:
            joined = [group for group in groups
                      if any(rect.distance(other) < 1e-6 for other in group)]
            merged = [rect]
            for group in joined:
                merged.extend(group)
                groups.remove(group)
            groups.append(merged)
        # the rail first, then left to right
        groups.sort(key=lambda group: (0 if group[0] in rails else 1,
                                       min(rect.x0 for rect in group)))
        return groups

    def run(self, log=print) -> Route:
        rails = rail_shapes(self.width, self.rules)
        nets = [net for net in self.placement.terminals if net not in RAILS]
        nets.sort(key=lambda net: -self.span(net))
        orders = [[net for net in RAILS if net in self.placement.terminals] + nets]
        tried = 0
        failed = None
        while orders and tried < MAX_ORDERS:
            order = orders.pop(0)
            tried += 1
            geometry = Geometry(self.width, self.rules)
            for rect in rails:
                geometry.add(rect)
            for rect in self.placement.shapes:
                if rect.layer in (LI, MET1, "mcon"):
                    geometry.add(rect)
            wires: list[Rect] = []
            access = {}
            failed = None
            for net in order:
                pin = net in {port.name for port in self.circuit.signal_ports}
                result = self.route_net(net, self.groups(net, rails), geometry, pin, wires)
                if result is None:
                    failed = net
                    break
                if pin:
                    access[net] = result[0]
            if failed is None:
                wires.extend(geometry.bridges())
                log(f"  route: {len(order)} nets after {tried} order(s), "
                    f"{sum(1 for rect in wires if rect.layer == MET1)} met1 shapes")
                return self.finish(rails, wires, access)
            # retry with the failed net routed first
            candidate = [failed] + [net for net in order if net != failed]
            if candidate not in orders:
                orders.append(candidate)
        raise BuildError(f"{self.placement.name}: cannot route net {failed} "
                         f"after {tried} net orders")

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
