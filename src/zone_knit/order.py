"""Gate column order"""

from __future__ import annotations

import heapq
import itertools
from collections import defaultdict
from dataclasses import dataclass
from functools import lru_cache

import networkx as nx

from .cell import RAILS, BuildError, Column, Finger

EXACT_FINGERS = 12
SEARCH_NODES = 50_000
INFLATION = 2
FIELD = 24
ROWS = ("n", "p")
TOLERANCE = 1e-6


@dataclass(frozen=True)
class Kind:
    """Fingers that can stand in for one another: one gate, one pair of nets."""

    gate: str
    nets: tuple[str, str]
    fingers: tuple[Finger, ...]


def make_kinds(fingers: list[Finger]) -> dict[str, list[Kind]]:
    grouped: dict[tuple, list[Finger]] = defaultdict(list)
    for finger in fingers:
        nets = tuple(sorted((finger.left, finger.right)))
        grouped[(finger.kind, finger.gate, nets)].append(finger)
    kinds: dict[str, list[Kind]] = {"n": [], "p": []}
    for (row, gate, nets), members in sorted(grouped.items()):
        members.sort(key=lambda finger: (finger.device, finger.index))
        kinds[row].append(Kind(gate, nets, tuple(members)))
    return kinds


class RowPlan:
    """Finger kinds of one row and the least breaks to finish it from any state."""

    def __init__(self, kinds: list[Kind]):
        self.kinds = kinds
        self.counts = tuple(len(kind.fingers) for kind in kinds)
        self.fingers = sum(self.counts)
        self.least = lru_cache(maxsize=None)(self._least)
        self.least_regions = lru_cache(maxsize=None)(self._least_regions)

    def done(self, used: tuple[int, ...]) -> bool:
        return used == self.counts

    def _least_regions(self, used: tuple[int, ...]) -> int:
        """Fingers still to come whose two nets are both signals: each opens a region."""
        return sum(count - done for kind, count, done in zip(self.kinds, self.counts, used)
                   if not set(kind.nets) & set(RAILS))

    def _least(self, used: tuple[int, ...], net: str | None) -> int:
        if used == self.counts:
            return 0
        best = None
        for index, count in enumerate(used):
            if count == self.counts[index]:
                continue
            following = used[:index] + (count + 1,) + used[index + 1:]
            first, second = self.kinds[index].nets
            for left, right in ((first, second), (second, first)):
                cost = int(net is not None and left != net) + self.least(following, right)
                if best is None or cost < best:
                    best = cost
        return best


class Search:
    """Columns left to right: (breaks, width) first, then an estimate of the routing."""

    def __init__(self, kinds: dict[str, list[Kind]], split_width: float | None,
                 weights: tuple[int, int, int] | None = None, routing_inflation: int = 1):
        self.plans = {row: RowPlan(kinds[row]) for row in ROWS}
        self.split_width = split_width
        self.weights = weights
        self.routing_inflation = routing_inflation
        self.expanded = 0

        # the kinds that touch each signal net, by row
        touching: dict[str, list[tuple[int, int]]] = defaultdict(list)
        for number, row in enumerate(ROWS):
            for index, kind in enumerate(kinds[row]):
                for net in {kind.gate, *kind.nets} - set(RAILS):
                    touching[net].append((number, index))
        counts = (self.plans["n"].counts, self.plans["p"].counts)
        self.touching = [[(row, index, counts[row][index]) for row, index in touching[net]]
                         for net in sorted(touching)]
        self.heuristic = lru_cache(maxsize=None)(self._heuristic)
        self.open_nets = lru_cache(maxsize=None)(self._open_nets)
        self.least_open = lru_cache(maxsize=None)(self._least_open)
        self.options = lru_cache(maxsize=None)(self._options)
        self.by_gate = lru_cache(maxsize=None)(self._by_gate)

    def start(self):
        return tuple((tuple(0 for _ in self.plans[row].counts), None) for row in ROWS)

    def _heuristic(self, state) -> int:
        """A lower bound on the cost still to come, as a key."""
        (n_used, n_net), (p_used, p_net) = state
        n_plan, p_plan = self.plans["n"], self.plans["p"]
        breaks = n_plan.least(n_used, n_net) + p_plan.least(p_used, p_net)
        width = max(n_plan.fingers - sum(n_used), p_plan.fingers - sum(p_used))
        routing = (n_plan.least_regions(n_used) + p_plan.least_regions(p_used)
                   + self.least_open((n_used, p_used)))
        if self.weights is None:
            # breaks and width stay exact; an inflated routing bound only steers ties
            return self.key((breaks, width, routing * self.routing_inflation))
        # an inflated bound: the weighted order costs at most INFLATION times the least
        return self.key((breaks, width, routing)) + (
            (INFLATION - 1) * self.weighted(breaks, width, routing) << 3 * FIELD)

    def _least_open(self, used) -> int:
        """A net with r fingers to come needs ceil(r / 2) more columns and is open after all
        but the last of them."""
        total = 0
        for members in self.touching:
            left = 0
            for row, index, count in members:
                left += count - used[row][index]
            if left > 2:
                total += (left + 1) // 2 - 1
        return total

    def _open_nets(self, used) -> int:
        """Signal nets begun and not yet finished: the nets that cross the next boundary."""
        crossing = 0
        for members in self.touching:
            begun = False
            left = 0
            for row, index, count in members:
                done = used[row][index]
                begun = begun or done > 0
                left += count - done
            crossing += begun and left > 0
        return crossing

    def _options(self, row: str, part):
        """What the next column can hold in one row: (finger, following part, broke, regions).

        regions counts the signal-net diffusion regions that the finger opens, each of which
        costs a contact and a wire.
        """
        plan = self.plans[row]
        used, net = part
        choices = [(None, part, False, 0)]
        for index, count in enumerate(used):
            if count == plan.counts[index]:
                continue
            finger = plan.kinds[index].fingers[count]
            taken = used[:index] + (count + 1,) + used[index + 1:]
            for oriented in (finger, finger.flipped()):
                if oriented is not finger and finger.left == finger.right:
                    continue
                broke = net is not None and oriented.left != net
                regions = ((net is None or broke) and oriented.left not in RAILS) + (
                    oriented.right not in RAILS)
                choices.append((oriented, (taken, oriented.right), broke, regions))
        return choices

    def _by_gate(self, part) -> dict:
        """The p row's options by gate net, the empty column under None."""
        grouped: dict = defaultdict(tuple)
        for option in self.options("p", part):
            gate = None if option[0] is None else option[0].gate
            grouped[gate] += (option,)
        return dict(grouped)

    def pairable(self, n: Finger | None, p: Finger | None) -> bool:
        if n is None or p is None:
            return n is not None or p is not None
        if n.gate == p.gate:
            return True
        return self.split_width is not None and n.w <= self.split_width + TOLERANCE

    def finished(self, state) -> bool:
        return all(self.plans[row].done(part[0]) for row, part in zip(ROWS, state))

    def weighted(self, breaks: int, width: int, routing: int) -> int:
        first, second, third = self.weights
        return first * breaks + second * width + third * routing

    def key(self, cost: tuple[int, int, int]) -> int:
        """Breaks, width and routing packed in that order, under their weighted sum if any.

        Keys are sums of fields, so the key of a path is the sum of its steps' keys.
        """
        breaks, width, routing = cost
        packed = (breaks << 2 * FIELD) + (width << FIELD) + routing
        if self.weights is not None:
            packed += self.weighted(breaks, width, routing) << 3 * FIELD
        return packed

    def best(self) -> list[Column] | None:
        """A* over column states, counted in expanded nodes; None past the count.

        Keys are linear in the cost, so a step's key adds to the key spent so far.
        """
        start = self.start()
        order = itertools.count()
        zero = 0
        frontier = [(self.heuristic(start), zero, next(order), start)]
        seen = {start: (zero, None, None)}
        while frontier:
            _, spent, _, state = heapq.heappop(frontier)
            if seen[state][0] < spent:
                continue
            if self.finished(state):
                columns = []
                while seen[state][1] is not None:
                    _, previous, pair = seen[state]
                    columns.append(Column(*pair))
                    state = previous
                return columns[::-1]
            self.expanded += 1
            if self.expanded > SEARCH_NODES:
                return None
            n_part, p_part = state
            p_options = self.options("p", p_part)
            by_gate = self.by_gate(p_part)
            for n, n_next, n_broke, n_regions in self.options("n", n_part):
                if n is None or self.split_width is not None:
                    partners = p_options
                else:
                    partners = by_gate.get(n.gate, ()) + by_gate[None]
                for p, p_next, p_broke, p_regions in partners:
                    if not self.pairable(n, p):
                        continue
                    routing = self.open_nets((n_next[0], p_next[0])) + n_regions + p_regions
                    total = spent + self.key((n_broke + p_broke, 1 + (n_broke or p_broke),
                                              routing))
                    following = (n_next, p_next)
                    known = seen.get(following)
                    if known is None or total < known[0]:
                        seen[following] = (total, state, (n, p))
                        guess = self.heuristic(following)
                        heapq.heappush(frontier, (total + guess, total, next(order), following))
        return None


def routing_length(columns: list[Column]) -> int:
    """Column boundaries that each signal net crosses, summed over the nets."""
    places: dict[str, list[int]] = defaultdict(list)
    for index, column in enumerate(columns):
        for finger in (column.n, column.p):
            if finger is not None:
                for net in (finger.left, finger.right, finger.gate):
                    places[net].append(index)
    return sum(max(spots) - min(spots) for net, spots in places.items() if net not in RAILS)


def column_cost(columns: list[Column]) -> tuple[int, int, int]:
    """Breaks, width in columns with one more for each boundary a break widens, and routing.

    Routing is the column boundaries that the signal nets cross plus their diffusion regions,
    the same sum that the search adds up column by column.
    """
    breaks = 0
    regions = 0
    boundaries = set()
    for row in ROWS:
        net = None
        for index, column in enumerate(columns):
            finger = getattr(column, row)
            if finger is None:
                continue
            broke = net is not None and finger.left != net
            if broke:
                breaks += 1
                boundaries.add(index)
            if (net is None or broke) and finger.left not in RAILS:
                regions += 1
            regions += finger.right not in RAILS
            net = finger.right
    return breaks, len(columns) + len(boundaries), routing_length(columns) + regions


# Euler heuristic for rows past the exact search

def euler_row(fingers: list[Finger]) -> list[Finger]:
    """Fingers in trail order: odd nets paired by extra edges, then one Eulerian circuit walk."""
    graph = nx.MultiGraph()
    for number, finger in enumerate(sorted(fingers, key=lambda f: (f.device, f.index))):
        graph.add_edge(finger.left, finger.right, key=number, finger=finger)
    row: list[Finger] = []
    for component in sorted(nx.connected_components(graph), key=lambda nodes: sorted(nodes)):
        sub = nx.MultiGraph(graph.subgraph(component))
        odd = sorted(node for node, degree in sub.degree() if degree % 2)
        for first, second in zip(odd[0::2], odd[1::2]):
            sub.add_edge(first, second, key=f"#{first}-{second}", finger=None)
        start = odd[0] if odd else sorted(component)[0]
        for left, right, key in nx.eulerian_circuit(sub, source=start, keys=True):
            finger = sub.edges[left, right, key]["finger"]
            if finger is not None:
                row.append(finger if finger.left == left else finger.flipped())
    return row


def follow_row(fingers: list[Finger], gates: list[str]) -> list[Finger]:
    """Fingers walked trail by trail, taking the next gate of the other row where it can."""
    left = sorted(fingers, key=lambda f: (f.device, f.index))
    row: list[Finger] = []
    net = None
    wanted = 0
    while left:
        def rank(finger):
            continues = net is not None and finger.left == net
            position = gates.index(finger.gate, wanted) if finger.gate in gates[wanted:] else None
            return (not continues, position is None, position or 0)

        choices = [oriented for finger in left for oriented in (finger, finger.flipped())]
        chosen = min(choices, key=rank)
        left = [finger for finger in left
                if (finger.device, finger.index) != (chosen.device, chosen.index)]
        row.append(chosen)
        net = chosen.right
        if chosen.gate in gates[wanted:]:
            wanted = gates.index(chosen.gate, wanted) + 1
    return row


def align(n_row: list[Finger], p_row: list[Finger], split_width: float | None) -> list[Column]:
    """Fewest columns for two fixed row orders."""
    search = Search({"n": [], "p": []}, split_width)
    size_n, size_p = len(n_row), len(p_row)
    best = {(size_n, size_p): (0, None)}
    for i in range(size_n, -1, -1):
        for j in range(size_p, -1, -1):
            if (i, j) == (size_n, size_p):
                continue
            choices = []
            if i < size_n and j < size_p and search.pairable(n_row[i], p_row[j]):
                choices.append((i + 1, j + 1))
            if i < size_n:
                choices.append((i + 1, j))
            if j < size_p:
                choices.append((i, j + 1))
            best[(i, j)] = min((best[step][0] + 1, step) for step in choices)
    columns, here = [], (0, 0)
    while here != (size_n, size_p):
        following = best[here][1]
        n = n_row[here[0]] if following[0] > here[0] else None
        p = p_row[here[1]] if following[1] > here[1] else None
        columns.append(Column(n, p))
        here = following
    return columns


def mirrored(columns: list[Column]) -> list[Column]:
    """The same order read from the other end: its breaks, width and routing are the same,
    but the router meets its nets the other way round."""
    def flip(finger: Finger | None) -> Finger | None:
        return finger.flipped() if finger is not None else None

    return [Column(flip(column.n), flip(column.p)) for column in reversed(columns)]


def order_columns(fingers: list[Finger], split_width: float | None = None,
                  weights: tuple[int, int, int] | None = None, log=print) -> list[Column]:
    """Columns with the fewest breaks, then the narrowest, then the shortest routing.

    split_width is the widest n finger that may share a column with a p finger of another
    gate (two pad levels); None allows no such column. weights, where given, rank orders by
    the weighted sum of breaks, width and routing instead.
    """
    if not fingers:
        return []
    kinds = make_kinds(fingers)
    largest = max(sum(1 for finger in fingers if finger.kind == row) for row in ROWS)
    inflation = 1 if largest <= EXACT_FINGERS else INFLATION
    if inflation > 1 and weights is None:
        log(f"  order: note: {largest} fingers in a row, past the exact search's "
            f"{EXACT_FINGERS}: fewest breaks and width, routing within {INFLATION} times the "
            f"least")
    search = Search(kinds, split_width, weights, inflation)
    columns = search.best()
    if columns is not None:
        method = "exact" if inflation == 1 else f"routing bound inflated {INFLATION} times"
        if weights is not None:
            method = f"weighted {weights}, at most {INFLATION} times the least"
        cost = column_cost(columns)
    else:
        log(f"  order: note: Euler heuristic, not the A* search, which passed {SEARCH_NODES} "
            f"nodes")
        method = "Euler heuristic"
        rows = {row: [finger for finger in fingers if finger.kind == row] for row in ROWS}
        n_trail, p_trail = euler_row(rows["n"]), euler_row(rows["p"])
        tries = [(n_trail, p_trail),
                 (n_trail, follow_row(rows["p"], [finger.gate for finger in n_trail])),
                 (follow_row(rows["n"], [finger.gate for finger in p_trail]), p_trail)]
        scored = []
        for number, (n_row, p_row) in enumerate(tries):
            aligned = align(n_row, p_row, split_width)
            scored.append((column_cost(aligned), number, aligned))
        cost, _, columns = min(scored)
    log(f"  order: {len(columns)} columns, {cost[0]} breaks, routing estimate {cost[2]} "
        f"({method})")
    return columns
