"""Layout probe"""

from __future__ import annotations

from collections import Counter
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from zone_knit.template import LAYERS

WELL_EDGE = 2.04


class ProbeError(Exception):
    pass


@dataclass(frozen=True)
class Transistor:
    kind: str
    gate: str
    diffusions: tuple[str, str]
    width: float
    length: float
    x: float


def read_layout(gds_path) -> tuple[db.Layout, db.Cell]:
    path = Path(gds_path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such layout")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise ProbeError(f"{path}: cannot read the layout ({error})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ProbeError(f"{path}: expected one top cell, found {len(tops)}")
    return layout, tops[0]


def flat_region(layout: db.Layout, top: db.Cell, *names: str) -> db.Region:
    region = db.Region()
    for name in names:
        region += db.Region(top.begin_shapes_rec(layout.layer(*LAYERS[name])))
    return region.merged()


def diffusion_pieces(gds_path) -> dict[str, int]:
    """Merged diffusion polygons below ("n") and above ("p") the well edge."""
    layout, top = read_layout(gds_path)
    edge = round(WELL_EDGE / layout.dbu)
    pieces = {"n": 0, "p": 0}
    for polygon in flat_region(layout, top, "diff").each():
        box = polygon.bbox()
        if box.top <= edge:
            pieces["n"] += 1
        elif box.bottom >= edge:
            pieces["p"] += 1
        else:
            raise ProbeError(f"{gds_path}: a diffusion piece crosses y = {WELL_EDGE} um")
    return pieces


def transistors(gds_path) -> list[Transistor]:
    """One record per drawn finger, sorted by kind and gate position.

    A net takes the text of the li1 (67/5) or met1 (68/5) label on it. A net without a
    label keeps the anonymous name that KLayout gives it, a "$" followed by a number, so
    every name that starts with "$" is anonymous and only stable within one layout.
    W is the extent of the gate region along y and L its extent along x, in um.
    """
    layout, top = read_layout(gds_path)
    dbu = layout.dbu

    # find the gates on flat copies, apart from the extractor
    poly = flat_region(layout, top, "poly")
    diff = flat_region(layout, top, "diff")
    nwell = flat_region(layout, top, "nwell")
    gates = poly & diff
    n_gates = (gates & flat_region(layout, top, "nsdm")) - nwell
    p_gates = gates & flat_region(layout, top, "psdm") & nwell
    stray = gates - n_gates - p_gates
    if not stray.is_empty():
        box = stray.bbox()
        raise ProbeError(f"{gds_path}: poly over diffusion without a matching implant and well "
                         f"near ({box.center().x * dbu:.3f}, {box.center().y * dbu:.3f}) um")

    # load the conductors
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))

    def load(name: str) -> db.Region:
        return extractor.make_layer(layout.layer(*LAYERS[name]), name)

    deep_poly = load("poly")
    deep_diff = load("diff")
    deep_nwell = load("nwell")
    tap = load("tap")
    licon = load("licon")
    mcon = load("mcon")
    li1 = load("li1") + load("li1.pin")
    met1 = load("met1") + load("met1.pin")
    li1_labels = extractor.make_text_layer(layout.layer(*LAYERS["li1.label"]), "li1.label")
    met1_labels = extractor.make_text_layer(layout.layer(*LAYERS["met1.label"]), "met1.label")
    deep_gates = deep_poly & deep_diff
    deep_n_gates = (deep_gates & load("nsdm")) - deep_nwell
    deep_p_gates = deep_gates & load("psdm") & deep_nwell
    source_drain = deep_diff - deep_poly

    # name the derived layers
    extractor.register(li1, "li1.all")
    extractor.register(met1, "met1.all")
    extractor.register(deep_n_gates, "n_gate")
    extractor.register(deep_p_gates, "p_gate")
    extractor.register(source_drain, "source_drain")

    # extract one device per gate polygon
    extractor.extract_devices(db.DeviceExtractorMOS3Transistor("NMOS"),
                              {"SD": source_drain, "G": deep_n_gates, "P": deep_poly})
    extractor.extract_devices(db.DeviceExtractorMOS3Transistor("PMOS"),
                              {"SD": source_drain, "G": deep_p_gates, "P": deep_poly})

    # connect the stack
    for conductor in (source_drain, tap, deep_poly, licon, li1, mcon, met1):
        extractor.connect(conductor)
    extractor.connect(source_drain, licon)
    extractor.connect(tap, licon)
    extractor.connect(deep_poly, licon)
    extractor.connect(licon, li1)
    extractor.connect(li1, li1_labels)
    extractor.connect(li1, mcon)
    extractor.connect(mcon, met1)
    extractor.connect(met1, met1_labels)
    extractor.extract_netlist()

    # reject warnings as well as errors
    # A gate that does not touch exactly two source/drain pieces is only a warning in
    # KLayout, and the gate is dropped from the netlist without a device.
    problems = [str(entry) for entry in extractor.each_log_entry()
                if entry.severity in (db.LogEntryData.Warning, db.LogEntryData.Error)]
    if problems:
        raise ProbeError(f"{gds_path}: extraction failed: {'; '.join(problems)}")

    # flatten so that devices of sub-cells land in the top circuit
    # Note that combine_devices and simplify are not called, because they would merge
    # the fingers of a folded device into one.
    netlist = extractor.netlist()
    netlist.flatten()
    circuit = netlist.circuit_by_name(top.name)
    if circuit is None:
        raise ProbeError(f"{gds_path}: the netlist has no circuit {top.name}")

    # pair each device with the gate polygon at its position
    polygons = {"n": list(n_gates.each()), "p": list(p_gates.each())}
    unused = {kind: set(range(len(found))) for kind, found in polygons.items()}
    kinds = {"NMOS": "n", "PMOS": "p"}
    records = []
    for device in circuit.each_device():
        kind = kinds[device.device_class().name]
        centre = db.Point(round(device.trans.disp.x / dbu), round(device.trans.disp.y / dbu))
        owners = [index for index in unused[kind] if polygons[kind][index].bbox().contains(centre)]
        if len(owners) != 1:
            raise ProbeError(f"{gds_path}: device {device.expanded_name()} matches "
                             f"{len(owners)} gate polygons")
        unused[kind].remove(owners[0])
        box = polygons[kind][owners[0]].bbox()

        def net(terminal: int) -> str:
            found = device.net_for_terminal(terminal)
            if found is None:
                raise ProbeError(f"{gds_path}: device {device.expanded_name()} has an open terminal")
            return found.expanded_name()

        records.append(Transistor(
            kind=kind,
            gate=net(db.DeviceClassMOS3Transistor.TERMINAL_G),
            diffusions=tuple(sorted((net(db.DeviceClassMOS3Transistor.TERMINAL_S),
                                     net(db.DeviceClassMOS3Transistor.TERMINAL_D)))),
            width=round(box.height() * dbu, 4),
            length=round(box.width() * dbu, 4),
            x=round(box.center().x * dbu, 4),
        ))

    # check that no gate went without a device
    missing = sum(len(left) for left in unused.values())
    if missing:
        raise ProbeError(f"{gds_path}: {missing} gate polygons produced no device")
    return sorted(records, key=lambda record: (record.kind, record.x, record.gate))


def width_signature(records: list[Transistor]) -> Counter:
    """Summed W per (kind, gate net, diffusion nets), in um rounded to 0.001."""
    totals = Counter()
    for record in records:
        totals[(record.kind, record.gate, record.diffusions)] += record.width
    return Counter({key: round(total, 3) for key, total in totals.items()})
