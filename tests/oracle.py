"""Diffusion break oracle"""

from __future__ import annotations

import itertools
from collections import Counter

import networkx as nx

from zone_knit.cell import Finger

BRUTE_FORCE_LIMIT = 7


def count_breaks(row: list[Finger | None]) -> int:
    """Breaks in a drawn row: diffusion pieces less one. An empty column (None) between
    fingers of one net is bridged."""
    pieces = 0
    net = None
    for finger in row:
        if finger is None:
            continue
        if net is None or finger.left != net:
            pieces += 1
        net = finger.right
    return max(pieces - 1, 0)


def group_devices(fingers: list[Finger]) -> dict[str, list[Finger]]:
    """Fingers by device, in list order; every finger of a device must join the same two nets."""
    groups: dict[str, list[Finger]] = {}
    for finger in fingers:
        groups.setdefault(finger.device, []).append(finger)

    for device, members in groups.items():
        pairs = {tuple(sorted((finger.left, finger.right))) for finger in members}
        if len(pairs) > 1:
            raise ValueError(f"{device}: fingers join different nets {sorted(pairs)}")
    return groups


def search(fingers: list[Finger]):
    """Memoized least pieces to finish the row from a state, with the device groups and moves.

    A state is the count of fingers used per device, packed into one integer, with the net
    at the right end of the row (None before the first finger).
    """
    groups = group_devices(fingers)
    ends = [(members[0].left, members[0].right) for members in groups.values()]
    totals = [len(members) for members in groups.values()]

    # pack the used counts in mixed radix
    places = []
    place = 1
    for total in totals:
        places.append(place)
        place *= total + 1
    full = sum(total * place for total, place in zip(totals, places))

    # list both orientations, once for a finger whose ends are one net
    moves = []
    for index, (left, right) in enumerate(ends):
        orientations = ((left, right),) if left == right else ((left, right), (right, left))
        moves.append((index, places[index], totals[index] + 1, totals[index], orientations))

    table: dict[tuple[int, str | None], int] = {}

    def rest(used: int, right: str | None) -> int:
        if used == full:
            return 0
        key = (used, right)
        if key in table:
            return table[key]

        best = len(fingers) + 1
        for _, place, radix, total, orientations in moves:
            if used // place % radix == total:
                continue
            following = used + place
            for left, new_right in orientations:
                cost = (left != right) + rest(following, new_right)
                if cost < best:
                    best = cost
        table[key] = best
        return best

    return rest, groups, moves


def least_breaks(fingers: list[Finger]) -> int:
    """Exact least breaks over every order and orientation of the row."""
    rest, _, _ = search(fingers)
    return max(rest(0, None) - 1, 0)


def least_order(fingers: list[Finger]) -> list[Finger]:
    """One oriented sequence that reaches least_breaks."""
    rest, groups, moves = search(fingers)
    members = list(groups.values())
    taken = [0] * len(members)
    sequence: list[Finger] = []
    used, right = 0, None

    # follow a move that keeps the stored optimum at each step
    while len(sequence) < len(fingers):
        goal = rest(used, right)
        step = None
        for index, place, radix, total, orientations in moves:
            if used // place % radix == total:
                continue
            for left, new_right in orientations:
                if (left != right) + rest(used + place, new_right) == goal:
                    step = index, place, left, new_right
                    break
            if step:
                break

        index, place, left, new_right = step
        finger = members[index][taken[index]]
        sequence.append(finger if finger.left == left else finger.flipped())
        taken[index] += 1
        used, right = used + place, new_right
    return sequence


def brute_force_breaks(fingers: list[Finger]) -> int:
    """Least breaks by trying every permutation and orientation."""
    if len(fingers) > BRUTE_FORCE_LIMIT:
        raise ValueError(f"{len(fingers)} fingers is over the brute force limit of {BRUTE_FORCE_LIMIT}")
    group_devices(fingers)
    if not fingers:
        return 0

    # try each distinct order once, since fingers on the same two nets are interchangeable
    pairs = [tuple(sorted((finger.left, finger.right))) for finger in fingers]
    orders = dict.fromkeys(itertools.permutations(pairs))

    best = len(fingers)
    for order in orders:
        choices = [(pair, pair[::-1]) for pair in order]
        for sequence in itertools.product(*choices):
            breaks = sum(first[1] != second[0] for first, second in zip(sequence, sequence[1:]))
            best = min(best, breaks)

            # stop at zero, since no order can do better
            if best == 0:
                return 0
    return best


def closed_form_breaks(fingers: list[Finger]) -> int:
    """Least breaks from the odd-degree nets of each connected part of the net graph."""
    group_devices(fingers)
    if not fingers:
        return 0

    graph = nx.MultiGraph()
    for finger in fingers:
        graph.add_edge(finger.left, finger.right)

    # count trails per part, at least one for a part that has a finger
    pieces = 0
    for nets in nx.connected_components(graph):
        odd = sum(graph.degree(net) % 2 for net in nets)
        pieces += max(1, odd // 2)
    return pieces - 1


def dual_rows(fingers: list[Finger]) -> bool:
    """Whether every gate net drives as many n devices as p devices, as dual pull-down and
    pull-up networks do, so that one gate sequence can serve both rows."""
    devices = {finger.device: (finger.kind, finger.gate) for finger in fingers}
    counts = Counter(devices.values())
    return all(counts[("n", gate)] == counts[("p", gate)] for _, gate in devices.values())
