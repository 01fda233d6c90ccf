"""Row template and finger budgets"""

from __future__ import annotations

import math
from dataclasses import dataclass

from .cell import BuildError
from .rules import RuleTable

# fixed by the specification
HEIGHT = 4.08
SITE_WIDTH = 0.46
SITE_NAME = "zk_site"
TRACK_PITCH = 0.34
TRACK_OFFSET = 0.17
TRACK_COUNT = 12
PIN_TRACKS = range(1, 11)
ACCESS_OFFSET = 0.23
RAIL_WIDTH = 0.48
WELL_EDGE = 2.04
GRID = 0.005

# GDS layers of the kit
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "li1.pin": (67, 16),
    "li1.label": (67, 5),
    "met1.pin": (68, 16),
    "met1.label": (68, 5),
    "nwell.label": (64, 5),
    "pwell.label": (64, 59),
    "areaid.sc": (81, 4),
    "boundary": (235, 4),
}

# GDS layers of the kit's routing above met1, which a block routes on and no cell draws.
# They are kept out of LAYERS because every LAYERS entry becomes a layer of the extra rule deck.
ROUTING_LAYERS = {
    "met2": (69, 20),
    "met2.pin": (69, 16),
    "met2.label": (69, 5),
    "met3": (70, 20),
    "met3.pin": (70, 16),
    "met3.label": (70, 5),
    "met4": (71, 20),
    "met4.pin": (71, 16),
    "met4.label": (71, 5),
    "met5": (72, 20),
    "met5.pin": (72, 16),
    "met5.label": (72, 5),
    "via": (68, 44),
    "via2": (69, 44),
    "via3": (70, 44),
    "via4": (71, 44),
}


def snap(value: float) -> float:
    return round(round(value / GRID) * GRID, 4)


def snap_up(value: float) -> float:
    return round(math.ceil(value / GRID - 1e-6) * GRID, 4)


def track_y(k: int) -> float:
    return round(TRACK_OFFSET + TRACK_PITCH * k, 4)


def access_x(j: int) -> float:
    return round(ACCESS_OFFSET + SITE_WIDTH * j, 4)


@dataclass(frozen=True)
class Template:
    """Vertical plan of the row, every entry a sum of rule values and template numbers."""

    height: float
    well_edge: float
    rail_li_half: float
    rail_band: float
    poly_end_margin: float
    n_diff_bottom: float
    n_diff_top: float
    p_diff_bottom: float
    p_diff_top: float
    pad_licon_bottom: float
    pad_licon_top: float
    pad_bottom: float
    pad_top: float
    pad_width: float
    pad_pitch_two_level: float
    n_diff_top_two_level: float
    npc_bottom: float
    npc_top: float
    n_budget: float
    p_budget: float
    n_budget_two_level: float
    nfet_min_w: float
    pfet_min_w: float
    n_wire_track: int | None
    p_wire_track: int | None
    n_contact_li_top: float
    p_contact_li_bottom: float
    rail_li_clearance: float
    side_margin: float
    nwell_overhang: float

    def lines(self) -> list[str]:
        rows = [
            ("cell height", self.height),
            ("n-well and implant edge", self.well_edge),
            ("rail implant band depth", self.rail_band),
            ("n diffusion, bottom", self.n_diff_bottom),
            ("n diffusion, top (one pad level)", self.n_diff_top),
            ("n diffusion, top (two pad levels)", self.n_diff_top_two_level),
            ("p diffusion, bottom", self.p_diff_bottom),
            ("p diffusion, top", self.p_diff_top),
            ("gate-contact licon, bottom", self.pad_licon_bottom),
            ("gate-contact licon, top", self.pad_licon_top),
            ("gate pad, bottom", self.pad_bottom),
            ("gate pad, top", self.pad_top),
            ("npc, bottom", self.npc_bottom),
            ("npc, top", self.npc_top),
            ("second pad level pitch", self.pad_pitch_two_level),
            ("n finger budget, one pad level", self.n_budget),
            ("n finger budget, two pad levels", self.n_budget_two_level),
            ("p finger budget", self.p_budget),
            ("n contact li1, top", self.n_contact_li_top),
            ("p contact li1, bottom", self.p_contact_li_bottom),
            ("diffusion from the cell sides", self.side_margin),
            ("n-well past the cell sides", self.nwell_overhang),
        ]
        lines = [f"{name:36s} {value:7.3f} um" for name, value in rows]
        for row, track in (("n", self.n_wire_track), ("p", self.p_wire_track)):
            kept = "none" if track is None else str(track)
            lines.append(f"{'li1 track kept over the ' + row + ' row':36s} {kept:>7s}")
        return lines


def make_template(rules: RuleTable) -> Template:
    licon = rules["licon.1"]

    # poly ends meet the mirrored row's poly ends at the row edge
    poly_end_margin = rules["poly.2"] / 2
    n_diff_bottom = snap_up(poly_end_margin + rules["poly.8"])
    p_diff_top = snap(HEIGHT - n_diff_bottom)
    p_diff_bottom = snap_up(WELL_EDGE + max(rules["difftap.8"], rules["psd.5a"],
                                            rules["nsd.7"]))

    # diffusion keeps half its spacing, its implant enclosure and the other implant's
    # spacing from the cell's sides, where a tap's implant may stand beside it
    side_margin = snap_up(max(rules["difftap.3"] / 2, rules["nsd.5a"], rules["psd.5a"],
                              rules["nsd.7"], rules["psd.7"]))

    # the n-well reaches past the sides so that a one-site cell's n-well is wide enough and
    # encloses its p diffusion and n tap
    nwell_overhang = snap_up(max((rules["nwell.1"] - SITE_WIDTH) / 2,
                                 rules["difftap.8"] - side_margin,
                                 rules["difftap.10"] - side_margin, 0.0))

    # gate-contact band: licon.9 caps the licon below psdm
    pad_licon_top = snap(WELL_EDGE - rules["licon.9"])
    pad_licon_bottom = snap(pad_licon_top - licon)
    pad_bottom = snap(pad_licon_bottom - rules["licon.8a"])
    pad_top = snap(pad_licon_top + rules["licon.8a"])
    pad_width = snap(licon + 2 * rules["licon.8"])
    npc_bottom = snap(pad_licon_bottom - rules["licon.15"])
    npc_top = snap(pad_licon_top + rules["licon.15"])

    # n diffusion stays clear of the pad licon, the npc and the n-well
    n_diff_top = snap(min(pad_licon_bottom - rules["licon.14"],
                          npc_bottom - rules["npc.4"],
                          pad_bottom - rules["poly.4"],
                          WELL_EDGE - rules["difftap.9"],
                          WELL_EDGE - rules["nsd.5a"],
                          WELL_EDGE - rules["psd.7"]))

    # a second pad level sits one pad height plus poly.2 lower
    pad_pitch_two_level = snap((pad_top - pad_bottom) + rules["poly.2"])
    n_diff_top_two_level = snap(n_diff_top - pad_pitch_two_level)

    # one li1 track over each row stays free of contacts, as near the pads as li.3 allows
    li_half = rules["li.1"] / 2
    pad_li_bottom = pad_licon_bottom - rules["li.5"]
    pad_li_top = pad_licon_top + rules["li.5"]
    n_wire_track = max((k for k in PIN_TRACKS
                        if track_y(k) + li_half + rules["li.3"] <= pad_li_bottom + 1e-6),
                       default=None)
    p_wire_track = min((k for k in PIN_TRACKS
                        if track_y(k) - li_half - rules["li.3"] >= pad_li_top - 1e-6),
                       default=None)

    if npc_top - npc_bottom < rules["npc.1"] - 1e-6:
        raise BuildError(f"{rules.path}: the npc strip is {npc_top - npc_bottom:.3f} um tall, "
                         f"under npc.1")
    if pad_licon_bottom - rules["licon.14"] < 0:
        raise BuildError(f"{rules.path}: the gate-contact band does not fit the row")
    template = Template(
        height=HEIGHT,
        well_edge=WELL_EDGE,
        rail_li_half=snap(rules["li.1"] / 2),
        rail_band=rules["nsd.1"],
        poly_end_margin=poly_end_margin,
        n_diff_bottom=n_diff_bottom,
        n_diff_top=n_diff_top,
        p_diff_bottom=p_diff_bottom,
        p_diff_top=p_diff_top,
        pad_licon_bottom=pad_licon_bottom,
        pad_licon_top=pad_licon_top,
        pad_bottom=pad_bottom,
        pad_top=pad_top,
        pad_width=pad_width,
        pad_pitch_two_level=pad_pitch_two_level,
        n_diff_top_two_level=n_diff_top_two_level,
        npc_bottom=npc_bottom,
        npc_top=npc_top,
        n_budget=snap(n_diff_top - n_diff_bottom),
        p_budget=snap(p_diff_top - p_diff_bottom),
        n_budget_two_level=snap(n_diff_top_two_level - n_diff_bottom),
        nfet_min_w=rules.rule("difftap.2", "sc").value,
        pfet_min_w=rules.rule("difftap.2", "all").value,
        n_wire_track=n_wire_track,
        p_wire_track=p_wire_track,
        n_contact_li_top=(HEIGHT if n_wire_track is None
                          else snap(track_y(n_wire_track) - li_half - rules["li.3"])),
        p_contact_li_bottom=(0.0 if p_wire_track is None
                             else snap(track_y(p_wire_track) + li_half + rules["li.3"])),
        rail_li_clearance=snap(li_half + rules["li.3"]),
        side_margin=side_margin,
        nwell_overhang=nwell_overhang,
    )
    for name, budget, least in (("n", template.n_budget, template.nfet_min_w),
                                ("p", template.p_budget, template.pfet_min_w)):
        if budget < least:
            raise BuildError(f"{rules.path}: the {name} finger budget {budget:.3f} um is under "
                             f"the least width {least:.3f} um")
    return template
