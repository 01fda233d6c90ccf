"""Layout probe tests"""

from pathlib import Path

import gdstk
import pytest

from layout_probe import ProbeError, diffusion_pieces, transistors, width_signature
from zone_knit.build import build_cell
from zone_knit.template import LAYERS

ROOT = Path(__file__).resolve().parents[1]


def write_layout(path, rectangles, labels=()):
    """A one-cell GDS from (layer name, corner, opposite corner) and (layer name, text, origin)."""
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell("PROBE")
    for name, corner, opposite in rectangles:
        layer, datatype = LAYERS[name]
        cell.add(gdstk.rectangle(corner, opposite, layer=layer, datatype=datatype))
    for name, text, origin in labels:
        layer, texttype = LAYERS[name]
        cell.add(gdstk.Label(text, origin, layer=layer, texttype=texttype))
    library.write_gds(str(path))
    return path


def show(path):
    pieces = diffusion_pieces(path)
    records = transistors(path)
    print(f"{path.name}: diffusion pieces {pieces}")
    for record in records:
        print(f"  {record}")
    return pieces, records


def test_single_transistor_between_labelled_pads(tmp_path):
    gds = write_layout(tmp_path / "single.gds", [
        ("diff", (0.0, 0.5), (1.0, 1.0)),
        ("poly", (0.425, 0.3), (0.575, 1.2)),
        ("nsdm", (-0.2, 0.2), (1.2, 1.3)),
        ("licon", (0.1, 0.665), (0.27, 0.835)),
        ("licon", (0.73, 0.665), (0.9, 0.835)),
        ("li1", (0.05, 0.6), (0.32, 0.9)),
        ("li1", (0.68, 0.6), (0.95, 0.9)),
    ], [
        ("li1.label", "VGND", (0.185, 0.75)),
        ("li1.label", "Y", (0.815, 0.75)),
    ])
    pieces, records = show(gds)
    assert pieces == {"n": 1, "p": 0}
    assert len(records) == 1
    record = records[0]
    assert record.kind == "n"
    assert record.gate.startswith("$")
    assert record.diffusions == ("VGND", "Y")
    assert (record.width, record.length, record.x) == (0.5, 0.15, 0.5)


def test_folded_device_keeps_both_fingers(tmp_path):
    # reach the outer contacts through li1, mcon and a labelled met1 rail
    gds = write_layout(tmp_path / "folded.gds", [
        ("diff", (0.0, 0.5), (1.6, 1.15)),
        ("poly", (0.425, 0.3), (0.575, 1.6)),
        ("poly", (1.025, 0.3), (1.175, 1.6)),
        ("poly", (0.425, 1.45), (1.175, 1.75)),
        ("nsdm", (-0.1, 0.2), (1.7, 1.9)),
        ("licon", (0.1, 0.74), (0.27, 0.91)),
        ("licon", (0.715, 0.74), (0.885, 0.91)),
        ("licon", (1.33, 0.74), (1.5, 0.91)),
        ("licon", (0.715, 1.515), (0.885, 1.685)),
        ("li1", (0.05, -0.1), (0.32, 0.96)),
        ("li1", (0.65, 0.69), (0.95, 1.05)),
        ("li1", (1.28, -0.1), (1.55, 0.96)),
        ("li1", (0.65, 1.45), (0.95, 1.75)),
        ("mcon", (0.1, -0.085), (0.27, 0.085)),
        ("mcon", (1.33, -0.085), (1.5, 0.085)),
        ("met1", (0.0, -0.24), (1.6, 0.24)),
    ], [
        ("li1.label", "Y", (0.8, 0.825)),
        ("li1.label", "A", (0.8, 1.6)),
        ("met1.label", "VGND", (0.8, 0.0)),
    ])
    pieces, records = show(gds)
    assert pieces == {"n": 1, "p": 0}
    assert [(record.kind, record.gate, record.diffusions) for record in records] == [
        ("n", "A", ("VGND", "Y")), ("n", "A", ("VGND", "Y"))]
    assert [(record.width, record.length, record.x) for record in records] == [
        (0.65, 0.15, 0.5), (0.65, 0.15, 1.1)]
    signature = width_signature(records)
    print(f"  signature {dict(signature)}")
    assert signature == {("n", "A", ("VGND", "Y")): 1.3}


def test_two_rows_with_a_diffusion_break(tmp_path):
    gds = write_layout(tmp_path / "rows.gds", [
        ("diff", (0.0, 0.5), (0.6, 0.92)),
        ("diff", (0.9, 0.5), (1.5, 0.92)),
        ("diff", (0.0, 2.5), (0.6, 3.5)),
        ("diff", (0.9, 2.5), (1.5, 3.5)),
        ("poly", (0.225, 0.3), (0.375, 3.7)),
        ("poly", (1.125, 0.3), (1.275, 3.7)),
        ("nsdm", (-0.1, 0.2), (1.6, 1.9)),
        ("psdm", (-0.1, 2.2), (1.6, 3.9)),
        ("nwell", (-0.2, 2.04), (1.7, 4.08)),
    ])
    pieces, records = show(gds)
    assert pieces == {"n": 2, "p": 2}
    assert [(record.kind, record.width, record.length, record.x) for record in records] == [
        ("n", 0.42, 0.15, 0.3), ("n", 0.42, 0.15, 1.2),
        ("p", 1.0, 0.15, 0.3), ("p", 1.0, 0.15, 1.2)]

    # check that each poly column is one anonymous gate net across both rows
    gates = {}
    for record in records:
        gates.setdefault(record.x, set()).add(record.gate)
        assert all(name.startswith("$") for name in (record.gate, *record.diffusions))
        assert record.diffusions[0] != record.diffusions[1]
    assert all(len(names) == 1 for names in gates.values())
    assert gates[0.3] != gates[1.2]

    # check that no diffusion net is shared across the break
    diffusions = [name for record in records for name in record.diffusions]
    assert len(set(diffusions)) == 8


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("built")
    paths = {}
    for name in ("INV_X1", "NAND2_X1"):
        print(f"building {name} in {out}")
        paths[name] = build_cell(ROOT / "cells" / f"{name}.spice", out,
                                 ROOT / "rules" / "sky130.rules", log=lambda text: None)["gds"]
    return paths


def test_built_inverter(built):
    pieces, records = show(built["INV_X1"])
    assert pieces == {"n": 1, "p": 1}
    signature = width_signature(records)
    print(f"  signature {dict(signature)}")
    assert signature == {("n", "A", ("VGND", "Y")): 0.42, ("p", "A", ("VPWR", "Y")): 1.2}


def test_built_nand2(built):
    pieces, records = show(built["NAND2_X1"])
    assert pieces == {"n": 1, "p": 1}
    n_fingers = [record for record in records if record.kind == "n"]
    p_fingers = [record for record in records if record.kind == "p"]
    assert [(record.width, record.length) for record in n_fingers] == [(0.84, 0.15)] * 2
    assert [(record.width, record.length) for record in p_fingers] == [(1.2, 0.15)] * 2
    assert sorted(record.gate for record in n_fingers) == ["A", "B"]
    assert sorted(record.gate for record in p_fingers) == ["A", "B"]
    assert {record.diffusions for record in p_fingers} == {("VPWR", "Y")}

    # check the series stack through its unlabelled middle node
    stack = {record.gate: record.diffusions for record in n_fingers}
    middle = set(stack["A"]) & set(stack["B"])
    assert len(middle) == 1 and next(iter(middle)).startswith("$")
    assert set(stack["A"]) - middle == {"Y"}
    assert set(stack["B"]) - middle == {"VGND"}


def test_missing_file_raises(tmp_path):
    missing = tmp_path / "missing.gds"
    print(f"probing {missing}")
    with pytest.raises(FileNotFoundError):
        diffusion_pieces(missing)
    with pytest.raises(FileNotFoundError):
        transistors(missing)


def test_unreadable_file_and_empty_library_raise(tmp_path):
    garbage = tmp_path / "garbage.gds"
    garbage.write_bytes(b"not a layout\n")
    empty = tmp_path / "empty.gds"
    gdstk.Library(unit=1e-6, precision=1e-9).write_gds(str(empty))
    for path in (garbage, empty):
        print(f"probing {path.name}")
        with pytest.raises(ProbeError):
            diffusion_pieces(path)
        with pytest.raises(ProbeError):
            transistors(path)


def test_no_gate_gives_no_transistor(tmp_path):
    gds = write_layout(tmp_path / "bare.gds", [
        ("poly", (0.425, 0.3), (0.575, 1.2)),
        ("li1", (0.05, 0.6), (0.32, 0.9)),
        ("nsdm", (-0.2, 0.2), (1.2, 1.3)),
    ], [
        ("li1.label", "Y", (0.185, 0.75)),
    ])
    pieces, records = show(gds)
    assert pieces == {"n": 0, "p": 0}
    assert records == []
    assert width_signature(records) == {}


def test_a_gate_without_a_device_raises(tmp_path):
    # end the poly inside the diffusion, so the gate touches one source/drain piece
    stub = write_layout(tmp_path / "stub.gds", [
        ("diff", (0.0, 0.5), (1.0, 1.0)),
        ("poly", (0.425, 0.3), (0.575, 0.8)),
        ("nsdm", (-0.2, 0.2), (1.2, 1.3)),
    ])
    # drop the implant, so the gate is neither kind
    bare = write_layout(tmp_path / "no_implant.gds", [
        ("diff", (0.0, 0.5), (1.0, 1.0)),
        ("poly", (0.425, 0.3), (0.575, 1.2)),
    ])
    for path in (stub, bare):
        print(f"probing {path.name}: diffusion pieces {diffusion_pieces(path)}")
        with pytest.raises(ProbeError) as error:
            transistors(path)
        print(f"  raised: {error.value}")
