"""Device placement"""

from __future__ import annotations

import math
from collections import Counter
from dataclasses import dataclass

from .cell import BuildError, Circuit, Column, Finger, Placement, Rect
from .rules import RuleTable
from .template import HEIGHT, NWELL_OVERHANG, SITE_WIDTH, Template, access_x, snap, snap_up


@dataclass
class Boundary:
    """What one row has between two gate columns (or at a row end)."""

    left: Finger | None
    right: Finger | None

    @property
    def shared(self) -> bool:
        return (self.left is not None and self.right is not None
                and self.left.right == self.right.left)

    @property
    def nets(self) -> list[str]:
        nets = []
        if self.left is not None:
            nets.append(self.left.right)
        if self.right is not None and not self.shared:
            nets.append(self.right.left)
        return nets


def contacted_nets(circuit: Circuit, columns: list[Column]) -> set[str]:
    """Diffusion nets that need a contact: all but a plain series node between two fingers."""
    ends = Counter()
    for column in columns:
        for finger in (column.n, column.p):
            if finger is not None:
                ends[finger.left] += 1
                ends[finger.right] += 1
    gates = {device.gate for device in circuit.devices}
    ports = set(circuit.port_names)
    needed = set()
    for net, count in ends.items():
        if net in ports or net in gates or count != 2:
            needed.add(net)
    # a two-ended node still needs a contact unless its two ends meet
    for row in ("n", "p"):
        fingers = [getattr(column, row) for column in columns]
        for left, right in zip([None] + fingers, fingers + [None]):
            boundary = Boundary(left, right)
            if not boundary.shared:
                needed.update(boundary.nets)
    return needed


def gate_gap(boundaries: list[Boundary], contacts: set[str], rules: RuleTable) -> float:
    """Least poly-to-poly gap between two neighbouring columns."""
    contacted = rules["licon.11"] * 2 + rules["licon.1"]
    end = max(rules["licon.11"] + rules["licon.1"] + rules["licon.5a"], rules["poly.7"])
    gap = rules["poly.2"]
    for boundary in boundaries:
        if boundary.left is None and boundary.right is None:
            continue
        if boundary.shared:
            if boundary.left.right in contacts:
                gap = max(gap, contacted)
        else:
            sides = (boundary.left is not None) + (boundary.right is not None)
            gap = max(gap, sides * end + rules["difftap.3"])
    return gap


def row_end(rules: RuleTable, contact: bool) -> float:
    """Diffusion past the gate edge at a row end or break."""
    if contact:
        return max(rules["licon.11"] + rules["licon.1"] + rules["licon.5a"], rules["poly.7"])
    return rules["poly.7"]


def licon_rows(y0: float, y1: float, rules: RuleTable) -> list[float]:
    """Bottom edges of the licons that fit in a diffusion span."""
    size, space = rules["licon.1"], rules["licon.2"]
    inner = (y1 - y0) - 2 * rules["licon.5c"]
    count = math.floor((inner + space) / (size + space) + 1e-6)
    if count < 1:
        raise BuildError(f"a diffusion of {y1 - y0:.3f} um has no room for a contact")
    stack = count * size + (count - 1) * space
    first = snap(y0 + (y1 - y0 - stack) / 2)
    return [round(first + index * (size + space), 4) for index in range(count)]


def place(circuit: Circuit, columns: list[Column], template: Template,
          rules: RuleTable) -> Placement:
    length = rules["poly.1a"]
    contacts = contacted_nets(circuit, columns)
    for column in columns:
        if column.n is not None and column.p is not None and not column.shared_gate:
            raise BuildError(f"{circuit.path}: column with gates {column.n.gate} and "
                             f"{column.p.gate} needs a split pad, which is not built yet")

    rows = {"n": [column.n for column in columns], "p": [column.p for column in columns]}
    count = len(columns)

    def boundaries(index: int) -> list[Boundary]:
        result = []
        for fingers in rows.values():
            left = fingers[index - 1] if index > 0 else None
            right = fingers[index] if index < count else None
            result.append(Boundary(left, right))
        return result

    # gate positions, relative to the first gate
    edge = rules["difftap.3"] / 2
    first_end = max(row_end(rules, net in contacts)
                    for boundary in boundaries(0) for net in boundary.nets)
    last_end = max(row_end(rules, net in contacts)
                   for boundary in boundaries(count) for net in boundary.nets)
    gates = [0.0]
    for index in range(1, count):
        gates.append(snap(gates[-1] + length + gate_gap(boundaries(index), contacts, rules)))
    content = edge + first_end + gates[-1] + length + last_end + edge
    width = round(math.ceil(snap(content) / SITE_WIDTH - 1e-6) * SITE_WIDTH, 4)
    origin = snap_up(edge + first_end + (width - content) / 2)
    gates = [round(origin + gate, 4) for gate in gates]

    placement = Placement(circuit.name, width, HEIGHT, columns=columns)
    shapes = placement.shapes

    def terminal(rect: Rect):
        shapes.append(rect)
        placement.terminals.setdefault(rect.net, []).append(rect)

    def diffusion_span(finger: Finger) -> tuple[float, float]:
        if finger.kind == "n":
            return template.n_diff_bottom, snap(template.n_diff_bottom + finger.w)
        return snap(template.p_diff_top - finger.w), template.p_diff_top

    # diffusion, contacts and li1 strips, row by row
    li_extra = rules["li.5"]
    for kind, fingers in rows.items():
        for index in range(count + 1):
            left = fingers[index - 1] if index > 0 else None
            right = fingers[index] if index < count else None
            boundary = Boundary(left, right)
            left_edge = gates[index - 1] + length if index > 0 else None
            right_edge = gates[index] if index < count else None
            sides = []
            if boundary.shared:
                sides.append((left, right, left_edge, right_edge, boundary.left.right))
            else:
                if left is not None:
                    extent = row_end(rules, left.right in contacts)
                    sides.append((left, None, left_edge, snap(left_edge + extent), left.right))
                if right is not None:
                    extent = row_end(rules, right.left in contacts)
                    sides.append((None, right, snap(right_edge - extent), right_edge, right.left))
            for finger_left, finger_right, x0, x1, net in sides:
                spans = [diffusion_span(f) for f in (finger_left, finger_right) if f is not None]
                y0 = max(span[0] for span in spans)
                y1 = min(span[1] for span in spans)
                for finger, span in zip([f for f in (finger_left, finger_right) if f], spans):
                    shapes.append(Rect("diff", x0, span[0], x1, span[1], net))
                if net not in contacts:
                    continue
                if finger_left is not None:
                    cx0 = snap(x0 + rules["licon.11"])
                else:
                    cx0 = snap(x1 - rules["licon.11"] - rules["licon.1"])
                cx1 = round(cx0 + rules["licon.1"], 4)
                bottoms = licon_rows(y0, y1, rules)
                for bottom in bottoms:
                    shapes.append(Rect("licon", cx0, bottom, cx1, bottom + rules["licon.1"], net))
                top = bottoms[-1] + rules["licon.1"] + li_extra
                bottom = bottoms[0] - li_extra
                # keep the strip above the li1 area rule
                shortfall = rules["li.6"] / rules["li.1"] - (top - bottom)
                if shortfall > -1e-6:
                    grow = snap_up(shortfall / 2 + 0.0025)
                    top, bottom = top + grow, bottom - grow
                terminal(Rect("li1", cx0, snap(bottom), cx1, snap(top), net))

    # gates
    for index, column in enumerate(columns):
        x0 = gates[index]
        x1 = round(x0 + length, 4)
        y0 = (diffusion_span(column.n)[0] - rules["poly.8"] if column.n is not None
              else template.pad_bottom)
        y1 = (diffusion_span(column.p)[1] + rules["poly.8"] if column.p is not None
              else template.pad_top)
        gate = (column.n or column.p).gate
        shapes.append(Rect("poly", x0, snap(y0), x1, snap(y1), gate))
        for finger in (column.n, column.p):
            if finger is not None:
                span = diffusion_span(finger)
                shapes.append(Rect("diff", x0, span[0], x1, span[1]))

    place_pads(placement, columns, gates, length, template, rules)
    add_wells(placement, template, rules)
    return placement


def add_wells(placement: Placement, template: Template, rules: RuleTable,
              tap: float | None = None) -> None:
    """n-well, implants and markers; a tap has psdm from its band up to y = tap."""
    width, height, edge = placement.width, placement.height, template.well_edge
    shapes = placement.shapes
    # the n-well reaches past the sides so that a lone cell encloses its p diffusion
    overhang = NWELL_OVERHANG
    shapes.append(Rect("nwell", -overhang, edge, width + overhang, height + overhang))
    if tap is not None:
        # the p tap's psdm stops below the well edge, so that no implant corner meets
        # the neighbour's like implant at the edge
        band = template.rail_band
        shapes.append(Rect("nsdm", 0, 0, width, band))
        shapes.append(Rect("psdm", 0, band, width, tap))
        shapes.append(Rect("nsdm", 0, tap, width, round(height - band, 4)))
        shapes.append(Rect("psdm", 0, round(height - band, 4), width, height))
    else:
        shapes.append(Rect("nsdm", 0, 0, width, edge))
        shapes.append(Rect("psdm", 0, edge, width, height))
    shapes.append(Rect("areaid.sc", 0, 0, width, height))
    shapes.append(Rect("boundary", 0, 0, width, height))


def place_tap(circuit: Circuit, template: Template, rules: RuleTable) -> Placement:
    """One site with a p tap on VGND and an n tap on VPWR, each inside its rail band."""
    width = SITE_WIDTH
    placement = Placement(circuit.name, width, HEIGHT)
    band = template.rail_band
    licon = rules["licon.1"]
    height = snap(licon + 2 * rules["licon.7"])
    x0 = rules["difftap.3"] / 2
    x1 = round(width - x0, 4)
    if x1 - x0 < licon - 1e-6:
        raise BuildError(f"{circuit.name}: a tap does not fit one site")
    centre = access_x(0)
    lx0, lx1 = round(centre - licon / 2, 4), round(centre + licon / 2, 4)
    bottom = snap_up(band + rules["psd.5b"])
    top = snap(HEIGHT - band - rules["nsd.5b"])
    for net, y0, y1 in (("VGND", bottom, round(bottom + height, 4)),
                        ("VPWR", round(top - height, 4), top)):
        placement.shapes.append(Rect("tap", x0, y0, x1, y1, net))
        ly0 = round(y0 + rules["licon.7"], 4)
        placement.shapes.append(Rect("licon", lx0, ly0, lx1, round(ly0 + licon, 4), net))
        li = Rect("li1", lx0, round(ly0 - rules["li.5"], 4), lx1,
                  round(ly0 + licon + rules["li.5"], 4), net)
        placement.shapes.append(li)
        placement.terminals.setdefault(net, []).append(li)
    if bottom + height > template.well_edge - rules["difftap.11"] + 1e-6:
        raise BuildError(f"{circuit.name}: the p tap reaches the n-well")
    if top - height < template.well_edge + rules["difftap.10"] - 1e-6:
        raise BuildError(f"{circuit.name}: the n tap leaves the n-well")
    psdm_top = snap_up(bottom + height + rules["psd.5b"])
    if psdm_top > template.well_edge - rules["psd.1"] + 1e-6:
        raise BuildError(f"{circuit.name}: the p tap's implant reaches the well edge")
    add_wells(placement, template, rules, tap=psdm_top)
    return placement


def place_pads(placement: Placement, columns: list[Column], gates: list[float],
               length: float, template: Template, rules: RuleTable) -> None:
    """Gate-contact pads on one level, pushed apart to exactly poly.2 where they crowd."""
    pad = template.pad_width
    spacing = rules["poly.2"]
    centres = [round(gate + length / 2, 4) for gate in gates]
    shifts = [0.0] * len(centres)
    for index in range(1, len(centres)):
        gap = (centres[index] - pad / 2) - (centres[index - 1] + pad / 2)
        deficit = round(spacing - gap, 4)
        if deficit > 0:
            left_share = snap_up(deficit / 2)
            shifts[index - 1] -= left_share
            shifts[index] += round(deficit - left_share, 4)

    slack = (pad - length) / 2
    edge = spacing / 2
    width = placement.width
    for index, column in enumerate(columns):
        gate = (column.n or column.p).gate
        centre = round(centres[index] + shifts[index], 4)
        x0, x1 = round(centre - pad / 2, 4), round(centre + pad / 2, 4)
        if abs(shifts[index]) > slack + 1e-6:
            raise BuildError(f"{placement.name}: the gate pad of {gate} is pushed off its "
                             f"poly line; a second pad level is not built yet")
        if x0 < edge - 1e-6 or x1 > width - edge + 1e-6:
            raise BuildError(f"{placement.name}: the gate pad of {gate} crosses the cell edge")
        for other, line in enumerate(gates):
            if other != index and min(abs(x0 - (line + length)), abs(line - x1)) < spacing - 1e-6:
                raise BuildError(f"{placement.name}: the gate pad of {gate} is too close to "
                                 f"another poly line")
        placement.shapes.append(Rect("poly", x0, template.pad_bottom, x1, template.pad_top, gate))
        lx0 = round(centre - rules["licon.1"] / 2, 4)
        lx1 = round(lx0 + rules["licon.1"], 4)
        placement.shapes.append(Rect("licon", lx0, template.pad_licon_bottom, lx1,
                                     template.pad_licon_top, gate))
        li = Rect("li1", lx0, round(template.pad_licon_bottom - rules["li.5"], 4), lx1,
                  round(template.pad_licon_top + rules["li.5"], 4), gate)
        placement.shapes.append(li)
        placement.terminals.setdefault(gate, []).append(li)

    # one npc strip over every pad licon
    licons = [shape for shape in placement.shapes
              if shape.layer == "licon" and shape.y0 >= template.pad_licon_bottom - 1e-6]
    if licons:
        x0 = max(min(shape.x0 for shape in licons) - rules["licon.15"], rules["npc.2"] / 2)
        x1 = min(max(shape.x1 for shape in licons) + rules["licon.15"],
                 width - rules["npc.2"] / 2)
        placement.shapes.append(Rect("npc", snap(x0), template.npc_bottom, snap(x1),
                                     template.npc_top))
