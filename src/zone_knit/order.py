"""Gate column order"""

from __future__ import annotations

import itertools
from collections import defaultdict

from .cell import RAILS, BuildError, Column, Finger

EXACT_COLUMNS = 6


def pair_columns(fingers: list[Finger]) -> list[Column]:
    """Pair n and p fingers that share a gate net into one column each."""
    by_gate: dict[str, dict[str, list[Finger]]] = defaultdict(lambda: {"n": [], "p": []})
    for finger in fingers:
        by_gate[finger.gate][finger.kind].append(finger)
    columns = []
    for gate in sorted(by_gate):
        n_fingers, p_fingers = by_gate[gate]["n"], by_gate[gate]["p"]
        for index in range(max(len(n_fingers), len(p_fingers))):
            columns.append(Column(n_fingers[index] if index < len(n_fingers) else None,
                                  p_fingers[index] if index < len(p_fingers) else None))
    return columns


def row_breaks(row: list[Finger | None]) -> int:
    breaks = 0
    for left, right in zip(row, row[1:]):
        if left is None or right is None or left.right != right.left:
            breaks += 1
    return breaks


def contact_positions(row: list[Finger | None]) -> dict[str, list[int]]:
    positions: dict[str, list[int]] = defaultdict(list)
    for index, finger in enumerate(row):
        if finger is None:
            continue
        positions[finger.left].append(index)
        positions[finger.right].append(index + 1)
    return positions


def routing_length(n_row: list[Finger | None], p_row: list[Finger | None]) -> int:
    spans: dict[str, list[int]] = defaultdict(list)
    for row in (n_row, p_row):
        for net, places in contact_positions(row).items():
            if net not in RAILS:
                spans[net].extend(places)
    return sum(max(places) - min(places) for places in spans.values())


def orientations(row: list[Finger | None]):
    choices = [(finger,) if finger is None else (finger, finger.flipped()) for finger in row]
    return itertools.product(*choices)


def order_columns(fingers: list[Finger], log=print) -> list[Column]:
    """Columns in the order with fewest breaks, then narrowest, then shortest routing."""
    columns = pair_columns(fingers)
    if not columns:
        return []
    if len(columns) > EXACT_COLUMNS:
        raise BuildError(f"{len(columns)} gate columns: the exact order search stops at "
                         f"{EXACT_COLUMNS}")
    best = None
    for permutation in itertools.permutations(columns):
        n_base = [column.n for column in permutation]
        p_base = [column.p for column in permutation]
        n_rows = list(orientations(n_base))
        p_rows = list(orientations(p_base))
        n_best = min(row_breaks(list(row)) for row in n_rows)
        p_best = min(row_breaks(list(row)) for row in p_rows)
        for n_row in n_rows:
            if row_breaks(list(n_row)) != n_best:
                continue
            for p_row in p_rows:
                if row_breaks(list(p_row)) != p_best:
                    continue
                breaks = n_best + p_best
                width = len(columns) + max(n_best, p_best)
                cost = (breaks, width, routing_length(list(n_row), list(p_row)))
                if best is None or cost < best[0]:
                    best = (cost, n_row, p_row)
    cost, n_row, p_row = best
    log(f"  order: {len(columns)} columns, {cost[0]} breaks, routing estimate {cost[2]}")
    return [Column(n, p) for n, p in zip(n_row, p_row)]
