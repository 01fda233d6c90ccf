"""Device placement"""

from __future__ import annotations

import math
from collections import Counter
from dataclasses import dataclass

from .cell import BuildError, Circuit, Column, Finger, Placement, Rect
from .rules import RuleTable
from .template import HEIGHT, SITE_WIDTH, Template, access_x, snap, snap_up


@dataclass
class Region:
    """Diffusion beside one or two fingers of a row: shared between them, or a row end."""

    net: str
    left: int | None  # column of the finger on its left
    right: int | None  # column of the finger on its right


def row_regions(fingers: list[Finger | None]) -> list[Region]:
    """Regions of one row; an empty column between two ends of one net is bridged."""
    regions = []
    previous = None
    for column, finger in enumerate(fingers):
        if finger is None:
            continue
        if previous is None:
            regions.append(Region(finger.left, None, column))
        elif fingers[previous].right == finger.left:
            regions.append(Region(finger.left, previous, column))
        else:
            regions.append(Region(fingers[previous].right, previous, None))
            regions.append(Region(finger.left, None, column))
        previous = column
    if previous is not None:
        regions.append(Region(fingers[previous].right, previous, None))
    return regions


def contacted_nets(circuit: Circuit, regions: list[Region]) -> set[str]:
    """Diffusion nets that need a contact: all but a series node in one shared region."""
    count = Counter(region.net for region in regions)
    gates = {device.gate for device in circuit.devices}
    ports = set(circuit.port_names)
    return {net for net in count if net in ports or net in gates or count[net] > 1}


def row_end(rules: RuleTable, contact: bool) -> float:
    """Diffusion past the gate edge at a row end or break."""
    if contact:
        return max(rules["licon.11"] + rules["licon.1"] + rules["licon.5a"], rules["poly.7"])
    return rules["poly.7"]


def region_span(region: Region, fingers: list[Finger | None], contacts: set[str],
                rules: RuleTable) -> float:
    """Least diffusion between the two gates of a shared region."""
    span = rules["poly.2"]
    if region.net in contacts:
        span = rules["licon.11"] * 2 + rules["licon.1"]
    if abs(fingers[region.left].w - fingers[region.right].w) > 1e-6:
        # the wider strip runs poly.7 past its gate and stops poly.4 short of the other
        span = max(span, rules["poly.7"] + rules["poly.4"], rules["difftap.1"] + rules["poly.4"])
    return span


def licon_rows(y0: float, y1: float, rules: RuleTable) -> list[float]:
    """Bottom edges of the licons that fit between two licon edges, centred."""
    size, space = rules["licon.1"], rules["licon.2"]
    count = math.floor((y1 - y0 + space) / (size + space) + 1e-6)
    if count < 1:
        return []
    stack = count * size + (count - 1) * space
    first = snap(y0 + (y1 - y0 - stack) / 2)
    return [round(first + index * (size + space), 4) for index in range(count)]


def contact_stack(kind: str, net: str, y0: float, y1: float, template: Template,
                  rules: RuleTable) -> tuple[list[float], float, float]:
    """Licons of a diffusion contact and the li1 strip over them.

    The strip keeps li.3 from a rail of another net and stays off the li1 track kept free
    over its row; where no licon fits under that track, the track gives way.
    """
    enclosure, cover = rules["licon.5c"], rules["li.5"]
    rail = "VGND" if kind == "n" else "VPWR"
    li_low, li_high = 0.0, template.height
    if net != rail and kind == "n":
        li_low = template.rail_li_clearance
    if net != rail and kind == "p":
        li_high = round(template.height - template.rail_li_clearance, 4)
    low = max(y0 + enclosure, li_low + cover)
    high = min(y1 - enclosure, li_high - cover)
    # diffusion licons keep licon.13 from the npc over the gate pads
    high = min(high, template.npc_bottom - rules["licon.13"]) if kind == "n" else high
    low = max(low, template.npc_top + rules["licon.13"]) if kind == "p" else low
    if kind == "n":
        bottoms = licon_rows(low, min(high, template.n_contact_li_top - cover), rules)
    else:
        bottoms = licon_rows(max(low, template.p_contact_li_bottom + cover), high, rules)
    if not bottoms:
        bottoms = licon_rows(low, high, rules)
    if not bottoms:
        raise BuildError(f"the {kind} diffusion of {net} from {y0:.3f} to {y1:.3f} um has no "
                         f"room for a contact", nets=(net,))

    # keep the strip above the li1 area rule, growing it towards the rail first
    top = round(bottoms[-1] + rules["licon.1"] + cover, 4)
    bottom = round(bottoms[0] - cover, 4)
    shortfall = snap_up(rules["li.6"] / rules["li.1"] - (top - bottom))
    if shortfall > 0:
        if kind == "n":
            moved = min(shortfall, max(bottom - li_low, 0.0))
            bottom, top = round(bottom - moved, 4), round(top + shortfall - moved, 4)
        else:
            moved = min(shortfall, max(li_high - top, 0.0))
            top, bottom = round(top + moved, 4), round(bottom - (shortfall - moved), 4)
    return bottoms, bottom, top


def column_gate(column: Column) -> str:
    if column.n is not None and column.p is not None and not column.shared_gate:
        raise BuildError(f"column with gates {column.n.gate} and {column.p.gate} needs a "
                         f"second pad level, which the placer does not draw yet",
                         nets=(column.n.gate, column.p.gate))
    return (column.n or column.p).gate


def gate_lines(columns: list[Column], rows: dict[str, list[Finger | None]],
               contacts: set[str], template: Template, rules: RuleTable
               ) -> tuple[list[float], list[float]]:
    """Gate lines left to right from the diffusion rules, widened where pads cannot fit.

    Returns the left edge of every gate line and the centre of every gate pad, relative to
    the first line. A pad may slide off its line's centre by half the width it adds, and
    neighbouring pads of different nets end exactly poly.2 apart where they crowd.
    """
    length = rules["poly.1a"]
    pad = template.pad_width
    slack = (pad - length) / 2
    spacing = rules["poly.2"]
    gates = [column_gate(column) for column in columns]

    # least distance from each line to the lines before it
    needs: list[dict[int, float]] = [dict() for _ in columns]
    for index in range(1, len(columns)):
        needs[index][index - 1] = length + spacing
    for fingers in rows.values():
        regions = row_regions(fingers)
        for first, second in zip(regions, regions[1:]):
            if first.left is not None and first.right is None and second.left is None:
                span = (row_end(rules, first.net in contacts) + rules["difftap.3"]
                        + row_end(rules, second.net in contacts))
                pair = (second.right, first.left)
            elif first.left is not None and first.right is not None:
                span = region_span(first, fingers, contacts, rules)
                pair = (first.right, first.left)
            else:
                continue
            later, earlier = pair
            needs[later][earlier] = max(needs[later].get(earlier, 0.0), length + span)

    # place lines, pushing the pads as far left as they go
    lines: list[float] = []
    leftmost: list[float] = []
    for index in range(len(columns)):
        line = max([0.0] + [lines[earlier] + distance
                            for earlier, distance in needs[index].items()])
        centre = line + length / 2
        if index > 0 and gates[index] != gates[index - 1]:
            crowded = leftmost[-1] + pad + spacing
            if crowded > centre + slack + 1e-9:
                line = snap_up(crowded - slack - length / 2)
                centre = line + length / 2
            leftmost.append(max(centre - slack, crowded))
        else:
            leftmost.append(centre - slack)
        lines.append(snap(line))

    # push them as far right as they go, then take the middle of the two
    rightmost = [0.0] * len(columns)
    for index in range(len(columns) - 1, -1, -1):
        centre = lines[index] + length / 2
        rightmost[index] = centre + slack
        if index + 1 < len(columns) and gates[index] != gates[index + 1]:
            rightmost[index] = min(rightmost[index], rightmost[index + 1] - pad - spacing)
    centres = []
    for index, (low, high) in enumerate(zip(leftmost, rightmost)):
        centre = snap((low + high) / 2)
        # keep a crowded gap whole after rounding
        if index > 0 and gates[index] != gates[index - 1]:
            centre = max(centre, round(centres[-1] + pad + spacing, 4))
        centres.append(centre)
    return lines, centres


def place(circuit: Circuit, columns: list[Column], template: Template,
          rules: RuleTable) -> Placement:
    length = rules["poly.1a"]
    rows = {"n": [column.n for column in columns], "p": [column.p for column in columns]}
    regions = {kind: row_regions(fingers) for kind, fingers in rows.items()}
    contacts = contacted_nets(circuit, regions["n"] + regions["p"])
    lines, centres = gate_lines(columns, rows, contacts, template, rules)

    # cell outline around the diffusion ends and the pads
    edge = template.side_margin
    low, high = [], []
    for kind, kind_regions in regions.items():
        for region in kind_regions:
            extent = row_end(rules, region.net in contacts) + edge
            if region.right is None and region.left is not None:
                high.append(lines[region.left] + length + extent)
            if region.left is None and region.right is not None:
                low.append(lines[region.right] - extent)
    half_pad = template.pad_width / 2 + rules["poly.2"] / 2
    low.extend(centre - half_pad for centre in centres)
    high.extend(centre + half_pad for centre in centres)
    content = snap_up(max(high) - min(low))
    width = round(math.ceil(content / SITE_WIDTH - 1e-6) * SITE_WIDTH, 4)
    shift = snap_up((width - content) / 2 - min(low))
    gates = [round(line + shift, 4) for line in lines]
    centres = [round(centre + shift, 4) for centre in centres]

    placement = Placement(circuit.name, width, HEIGHT, columns=columns)
    shapes = placement.shapes

    def terminal(rect: Rect):
        shapes.append(rect)
        placement.terminals.setdefault(rect.net, []).append(rect)

    def diffusion_span(finger: Finger) -> tuple[float, float]:
        if finger.kind == "n":
            return template.n_diff_bottom, snap(template.n_diff_bottom + finger.w)
        return snap(template.p_diff_top - finger.w), template.p_diff_top

    # diffusion, contacts and li1 strips, region by region
    for kind, fingers in rows.items():
        for region in regions[kind]:
            beside = [fingers[column] for column in (region.left, region.right)
                      if column is not None]
            if region.left is not None:
                x0 = round(gates[region.left] + length, 4)
            if region.right is not None:
                x1 = gates[region.right]
            extent = row_end(rules, region.net in contacts)
            if region.left is None:
                x0 = snap(x1 - extent)
            if region.right is None:
                x1 = snap(x0 + extent)
            spans = [diffusion_span(finger) for finger in beside]
            narrow = min(span[1] - span[0] for span in spans)
            for finger, span in zip(beside, spans):
                # a wider strip stops short of the narrower gate
                left, right = x0, x1
                if span[1] - span[0] > narrow + 1e-6:
                    if finger is fingers[region.left]:
                        right = round(x1 - rules["poly.4"], 4)
                    else:
                        left = round(x0 + rules["poly.4"], 4)
                shapes.append(Rect("diff", left, span[0], right, span[1], region.net))
            if region.net not in contacts:
                continue
            y0 = max(span[0] for span in spans)
            y1 = min(span[1] for span in spans)
            if region.left is not None:
                cx0 = snap(x0 + rules["licon.11"])
            else:
                cx0 = snap(x1 - rules["licon.11"] - rules["licon.1"])
            cx1 = round(cx0 + rules["licon.1"], 4)
            bottoms, bottom, top = contact_stack(kind, region.net, y0, y1, template, rules)
            for licon_bottom in bottoms:
                shapes.append(Rect("licon", cx0, licon_bottom, cx1,
                                   licon_bottom + rules["licon.1"], region.net))
            terminal(Rect("li1", cx0, bottom, cx1, top, region.net))

    # gates
    for index, column in enumerate(columns):
        x0 = gates[index]
        x1 = round(x0 + length, 4)
        y0 = (diffusion_span(column.n)[0] - rules["poly.8"] if column.n is not None
              else template.pad_bottom)
        y1 = (diffusion_span(column.p)[1] + rules["poly.8"] if column.p is not None
              else template.pad_top)
        shapes.append(Rect("poly", x0, snap(y0), x1, snap(y1), column_gate(column)))
        for finger in (column.n, column.p):
            if finger is not None:
                span = diffusion_span(finger)
                shapes.append(Rect("diff", x0, span[0], x1, span[1]))

    place_pads(placement, columns, gates, centres, template, rules)
    add_wells(placement, template, rules)
    return placement


def add_wells(placement: Placement, template: Template, rules: RuleTable,
              tap: float | None = None) -> None:
    """n-well, implants and markers; a tap has psdm from its band up to y = tap."""
    width, height, edge = placement.width, placement.height, template.well_edge
    shapes = placement.shapes
    # the n-well reaches past the sides so that a lone cell encloses its p diffusion
    overhang = template.nwell_overhang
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
    x0 = template.side_margin
    x1 = round(width - x0, 4)
    if x1 - x0 < licon - 1e-6:
        raise BuildError(f"{circuit.name}: a tap does not fit one site")
    centre = access_x(0)
    lx0, lx1 = round(centre - licon / 2, 4), round(centre + licon / 2, 4)
    # each tap keeps its own implant's enclosure and the other implant's spacing
    p_clear = max(rules["psd.5b"], rules["nsd.7"])
    n_clear = max(rules["nsd.5b"], rules["psd.7"])
    bottom = snap_up(band + p_clear)
    top = snap(HEIGHT - band - n_clear)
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
    psdm_top = snap_up(bottom + height + p_clear)
    if psdm_top > template.well_edge - rules["psd.1"] + 1e-6:
        raise BuildError(f"{circuit.name}: the p tap's implant reaches the well edge")
    if top - height - psdm_top < n_clear - 1e-6:
        raise BuildError(f"{circuit.name}: the n tap comes closer to the p tap's psdm than "
                         f"nsd.5b and psd.7 allow")

    # the implant stack alternates, so each piece keeps the other kind's spacing
    if psdm_top - band < rules["nsd.2"] - 1e-6:
        raise BuildError(f"{circuit.name}: the p tap's psdm leaves the two nsdm pieces closer "
                         f"than nsd.2")
    if HEIGHT - band - psdm_top < rules["psd.2"] - 1e-6:
        raise BuildError(f"{circuit.name}: the n tap's nsdm leaves the two psdm pieces closer "
                         f"than psd.2")
    add_wells(placement, template, rules, tap=psdm_top)
    return placement


def place_fill(circuit: Circuit, template: Template, rules: RuleTable, sites: int) -> Placement:
    """A row cell with no devices: the wells, implant bands and markers that a gap needs."""
    placement = Placement(circuit.name, round(sites * SITE_WIDTH, 4), HEIGHT)
    add_wells(placement, template, rules)
    return placement


def place_pads(placement: Placement, columns: list[Column], gates: list[float],
               centres: list[float], template: Template, rules: RuleTable) -> None:
    """Gate-contact pads on one level; neighbouring pads of one net are joined in poly."""
    pad = template.pad_width
    spacing = rules["poly.2"]
    length = rules["poly.1a"]
    slack = (pad - length) / 2
    width = placement.width
    names = [column_gate(column) for column in columns]
    for index, gate in enumerate(names):
        centre = centres[index]
        x0, x1 = round(centre - pad / 2, 4), round(centre + pad / 2, 4)
        if abs(centre - (gates[index] + length / 2)) > slack + 1e-6:
            raise BuildError(f"{placement.name}: the gate pad of {gate} is pushed off its "
                             f"poly line", nets=(gate,))
        if x0 < spacing / 2 - 1e-6 or x1 > width - spacing / 2 + 1e-6:
            raise BuildError(f"{placement.name}: the gate pad of {gate} crosses the cell edge",
                             nets=(gate,))
        for other, line in enumerate(gates):
            if names[other] == gate or other == index:
                continue
            if min(abs(x0 - (line + length)), abs(line - x1)) < spacing - 1e-6 or (
                    x0 < line + length and line < x1):
                raise BuildError(f"{placement.name}: the gate pad of {gate} is too close to "
                                 f"the poly line of {names[other]}", nets=(gate,))
        placement.shapes.append(Rect("poly", x0, template.pad_bottom, x1, template.pad_top, gate))
        if index > 0 and names[index - 1] == gate:
            placement.shapes.append(Rect("poly", round(centres[index - 1] + pad / 2, 4),
                                         template.pad_bottom, x0, template.pad_top, gate))
        lx0 = round(centre - rules["licon.1"] / 2, 4)
        lx1 = round(lx0 + rules["licon.1"], 4)

        # a joined pad whose licon would crowd its neighbour's is contacted there
        if (index > 0 and names[index - 1] == gate
                and lx0 - (centres[index - 1] + rules["licon.1"] / 2) < rules["licon.2"] - 1e-6):
            continue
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
        if x1 - x0 < rules["npc.1"] - 1e-6:
            raise BuildError(f"{placement.name}: the npc strip is {x1 - x0:.3f} um wide, "
                             f"under npc.1")
        placement.shapes.append(Rect("npc", snap(x0), template.npc_bottom, snap(x1),
                                     template.npc_top))
