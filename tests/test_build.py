"""Cell builds: rebuilds, pins, the poly-spacing fault and bad input"""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

from zone_knit.build import build_cell, load_cell_list
from zone_knit.cell import BuildError, run_name
from zone_knit.rules import load_rules
from zone_knit.template import LAYERS, PIN_TRACKS, access_x, make_template, track_y

from library import GATES, library_cells, refused_gates

ROOT = Path(__file__).resolve().parents[1]
TABLE = ROOT / "rules" / "sky130.rules"
CELLS = tuple(library_cells())


def build(name, out, rules=TABLE):
    return build_cell(ROOT / "cells" / f"{name}.spice", out, rules, log=lambda text: None)


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("built")
    print(f"building {', '.join(CELLS)} in {out}")
    return {name: build(name, out) for name in CELLS}


def read_lef(path):
    """PIN and OBS shapes of a LEF macro, as polygons by owner and layer."""
    shapes, owner, layer = {}, None, None
    for line in Path(path).read_text().splitlines():
        words = line.replace(";", " ").split()
        if not words:
            continue
        if words[0] == "PIN":
            owner = words[1]
        elif words[0] == "OBS":
            owner = "#obs"
        elif words[0] == "LAYER":
            layer = words[1]
        elif words[0] in ("RECT", "POLYGON"):
            values = [float(value) for value in words[1:]]
            points = list(zip(values[0::2], values[1::2]))
            polygon = (gdstk.rectangle(*points) if words[0] == "RECT"
                       else gdstk.Polygon(points))
            shapes.setdefault(owner, {}).setdefault(layer, []).append(polygon)
    return shapes


def closer_than(square, polygon, spacing):
    """Some part of a polygon lies within spacing of a square (Manhattan growth is exact
    for the square's sides and errs towards a finding at its corners)."""
    x0, y0, x1, y1 = square
    grown = gdstk.rectangle((x0 - spacing + 1e-4, y0 - spacing + 1e-4),
                            (x1 + spacing - 1e-4, y1 + spacing - 1e-4))
    return bool(gdstk.boolean(grown, polygon, "and", precision=1e-4))


def inside(square, polygons):
    """A square is covered by the union of polygons."""
    box = gdstk.rectangle(square[:2], square[2:])
    return not gdstk.boolean(box, polygons, "not", precision=1e-4)


def test_rebuild_is_byte_identical(built, tmp_path):
    # a fresh process with another string hash seed, so that set order cannot leak into a view
    netlists = [str(ROOT / "cells" / f"{name}.spice") for name in built]
    environment = dict(os.environ, PYTHONHASHSEED="12345")
    subprocess.run([sys.executable, "-m", "zone_knit.cli", "--rules", str(TABLE), "build",
                    *netlists, "--out", str(tmp_path)], check=True, env=environment,
                   capture_output=True)
    for name, first in built.items():
        for view in ("gds", "lef", "verilog"):
            second = tmp_path / view / first[view].name
            print(f"comparing {first[view].name} with a rebuild")
            assert first[view].read_bytes() == second.read_bytes()


def test_every_signal_pin_covers_an_access_point(built):
    rules = load_rules(TABLE)
    contact = rules["ct.1"] / 2
    landing = contact + rules["m1.5"]
    access = {(access_x(j), track_y(k)) for j in range(20) for k in PIN_TRACKS}
    for name, paths in built.items():
        shapes = read_lef(paths["lef"])
        library = gdstk.read_gds(str(paths["gds"]))
        cell = library.top_level()[0]
        # the boundary layer is the cell; the n-well reaches past it
        boundary = [polygon for polygon in cell.polygons
                    if (polygon.layer, polygon.datatype) == LAYERS["boundary"]]
        assert len(boundary) == 1, name
        width = boundary[0].bounding_box()[1][0]
        layer, texttype = LAYERS["li1.label"]
        labels = {label.text: label.origin for label in cell.labels
                  if (label.layer, label.texttype) == (layer, texttype)}
        pins = [owner for owner in shapes if owner not in ("VPWR", "VGND", "VPB", "VNB", "#obs")]
        assert set(pins) == set(labels), name
        for pin in pins:
            x, y = (round(value, 4) for value in labels[pin])
            print(f"{name}/{pin}: access point ({x}, {y})")
            assert (x, y) in access
            mcon = (x - contact, y - contact, x + contact, y + contact)
            assert inside(mcon, shapes[pin]["li1"])
            pad = (x - landing, y - landing, x + landing, y + landing)
            assert pad[0] >= rules["m1.2"] / 2
            for owner, layers in shapes.items():
                if owner == pin:
                    continue
                for polygon in layers.get("met1", []):
                    assert not closer_than(pad, polygon, rules["m1.2"]), (owner, polygon.points)
                for polygon in layers.get("li1", []):
                    assert not closer_than(mcon, polygon, rules["li.3"]), (owner, polygon.points)
            assert pad[2] <= width - rules["m1.2"] / 2


def pad_gaps(gds):
    """Horizontal gaps between poly pieces in the gate-contact band."""
    template = make_template(load_rules(TABLE))
    cell = gdstk.read_gds(str(gds)).top_level()[0]
    poly = [polygon for polygon in cell.polygons
            if (polygon.layer, polygon.datatype) == LAYERS["poly"]]
    band = gdstk.rectangle((0, template.pad_bottom + 0.01), (10, template.pad_top - 0.01))
    pieces = sorted(gdstk.boolean(poly, band, "and", precision=1e-4),
                    key=lambda piece: piece.bounding_box()[0][0])
    return [round(right.bounding_box()[0][0] - left.bounding_box()[1][0], 4)
            for left, right in zip(pieces, pieces[1:])], poly


def test_poly_spacing_cut_moves_the_pads(tmp_path):
    rules = tmp_path / "rules"
    rules.mkdir()
    shutil.copy(TABLE, rules / "sky130.rules")
    patch = ROOT / "tests" / "faults" / "poly_spacing_cut.patch"
    print(f"planting {patch.name} in a copy of the rule table")
    subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=tmp_path, check=True)
    assert load_rules(rules / "sky130.rules")["poly.2"] == 0.17

    clean = build("NAND2_X1", tmp_path / "clean")
    planted = build("NAND2_X1", tmp_path / "planted", rules / "sky130.rules")
    clean_gaps, clean_poly = pad_gaps(clean["gds"])
    planted_gaps, planted_poly = pad_gaps(planted["gds"])
    assert clean_gaps == [0.21]
    assert planted_gaps == [0.17]
    assert ([polygon.points.tolist() for polygon in clean_poly]
            != [polygon.points.tolist() for polygon in planted_poly])


def test_bad_netlist_writes_nothing(tmp_path):
    netlist = tmp_path / "FLOAT.spice"
    netlist.write_text(".subckt FLOAT A Y VPWR VGND VPB VNB\n"
                       "XMN0 Y n9 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n"
                       "XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.135 l=0.15\n"
                       ".ends\n")
    out = tmp_path / "out"
    with pytest.raises(BuildError, match="FLOAT.spice:2"):
        build_cell(netlist, out, TABLE, log=lambda text: None)
    assert not out.exists() or not any(out.rglob("*"))


def test_a_hand_written_schematic_is_never_overwritten(tmp_path):
    from zone_knit.sizing import size_cell

    shutil.copy(ROOT / "cells" / "INV_X1.toml", tmp_path)
    shutil.copy(ROOT / "cells" / "sizing.toml", tmp_path)
    own = tmp_path / "INV_X1.spice"
    own.write_text("* INV_X1 drawn by its owner\n.subckt INV_X1 A Y VPWR VGND VPB VNB\n.ends\n")
    with pytest.raises(BuildError, match="not overwritten"):
        size_cell(tmp_path / "INV_X1.toml", own)
    assert own.read_text().startswith("* INV_X1 drawn by its owner")

    # a generated schematic is rewritten in place
    own.unlink()
    size_cell(tmp_path / "INV_X1.toml", own)
    size_cell(tmp_path / "INV_X1.toml", own)
    assert own.read_text() == (ROOT / "cells" / "INV_X1.spice").read_text()


def on_grid(value):
    return abs(value / 0.005 - round(value / 0.005)) < 1e-6


def test_tap_edges_stay_on_the_grid_with_an_odd_difftap3(tmp_path):
    # half of 0.275 um is 0.1375 um, off the 5 nm grid
    rules = load_rules(TABLE).replaced("difftap.3", 0.275)
    table = tmp_path / "odd.rules"
    table.write_text("\n".join(f"{rule.name} {rule.scope} {','.join(rule.layers)} {rule.kind} "
                               f"{rule.value} {rule.section}" for rule in rules) + "\n")
    paths = build("TAP", tmp_path / "out", table)
    cell = gdstk.read_gds(str(paths["gds"])).top_level()[0]
    taps = [polygon for polygon in cell.polygons
            if (polygon.layer, polygon.datatype) == LAYERS["tap"]]
    print(f"{len(taps)} taps: {[polygon.bounding_box() for polygon in taps]}")
    assert taps
    assert all(on_grid(x) and on_grid(y) for polygon in taps for x, y in polygon.points)


def test_a_failed_rebuild_leaves_no_stale_view(tmp_path):
    netlist = tmp_path / "GATE.spice"
    netlist.write_text((ROOT / "cells" / "NAND2_X1.spice").read_text().replace("NAND2_X1", "GATE"))
    out = tmp_path / "out"
    paths = build_cell(netlist, out, TABLE, log=lambda text: None)
    assert all(path.exists() for path in paths.values())

    # the same cell, now with a pull-up that is not the pull-down's complement
    netlist.write_text(netlist.read_text().replace("XMP1 Y B VPWR", "XMP1 Y B Y"))
    with pytest.raises(BuildError):
        build_cell(netlist, out, TABLE, log=lambda text: None)
    print("views left:", sorted(str(path) for path in out.rglob("*") if path.is_file()))
    assert not any(path.exists() for path in paths.values())


def test_a_cell_without_devices_needs_a_tap_kind(tmp_path):
    netlist = ROOT / "tests" / "cases" / "netlist" / "rails_only.spice"
    with pytest.raises(BuildError, match="rails_only.spice:2: .subckt RAILS_ONLY has no devices"):
        build_cell(netlist, tmp_path / "out", TABLE, log=lambda text: None)
    assert not (tmp_path / "out").exists() or not any((tmp_path / "out").rglob("*.gds"))


@pytest.mark.parametrize("description, reason", [
    ('name = "FILL_Q"\nkind = "fill"\n', "sites must be one of"),
    ('name = "FILL_Q"\nkind = "fill"\nsites = 3\n', "sites must be one of"),
    ('name = "FILL_Q"\nkind = "filler"\nsites = 2\n', "kind must be"),
    ('name = "FILL_Q"\nkind = "fill\n', "not valid TOML"),
])
def test_a_bad_description_beside_the_netlist_stops_the_build(tmp_path, description, reason):
    netlist = tmp_path / "FILL_Q.spice"
    netlist.write_text("* fill\n.subckt FILL_Q VPWR VGND\n.ends\n")
    netlist.with_suffix(".toml").write_text(description)
    print(description.strip().replace("\n", "; "), "->", reason)
    with pytest.raises(BuildError, match=f"FILL_Q.toml: {reason}"):
        build_cell(netlist, tmp_path / "out", TABLE, log=lambda text: None)
    assert not (tmp_path / "out" / "gds" / "FILL_Q.gds").exists()


@pytest.mark.parametrize("netlist", sorted((ROOT / "tests" / "cases" / "netlist").glob("*.spice")),
                         ids=lambda path: path.name)
def test_no_case_ends_in_a_traceback(netlist, tmp_path, capsys):
    from zone_knit.cli import main

    status = main(["--rules", str(TABLE), "build", str(netlist), "--out", str(tmp_path)])
    printed = capsys.readouterr()
    print(printed.err.strip() or "built")
    assert status in (0, 1)
    if status == 1:
        assert printed.err.startswith(f"zone-knit: error: {netlist}:")


def test_a_router_failure_names_the_file_and_line(tmp_path, monkeypatch):
    from zone_knit import route

    def refuse(placement, circuit, rules, log=print):
        raise route.RouteError(f"{placement.name}: cannot route net n0", nets=("n0",))

    monkeypatch.setattr(route, "route", refuse)
    with pytest.raises(BuildError, match=r"NAND2_X1.spice:5: .*cannot route net n0"):
        build("NAND2_X1", tmp_path / "out")


def test_an_order_that_does_not_route_is_tried_mirrored_first(tmp_path, monkeypatch):
    from zone_knit import route

    real = route.route
    tried = []

    def refuse_first(placement, circuit, rules, log=print):
        tried.append(placement)
        if len(tried) == 1:
            raise route.RouteError(f"{placement.name}: cannot route net n0", nets=("n0",))
        return real(placement, circuit, rules, log=log)

    monkeypatch.setattr(route, "route", refuse_first)
    lines = []
    build_cell(ROOT / "cells" / "NAND2_X1.spice", tmp_path / "out", TABLE, log=lines.append)
    print("\n".join(lines))
    assert len(tried) == 2
    assert "  place: 1.38 x 4.08 um, order as found" in lines
    assert "  place: 1.38 x 4.08 um, order mirrored" in lines
    first, second = ([(column.n and column.n.gate, column.p and column.p.gate)
                      for column in placement.columns] for placement in tried)
    assert second == first[::-1]


def test_build_finds_the_rule_table_from_another_folder(tmp_path):
    environment = dict(os.environ, PYTHONPATH=str(ROOT / "src"))
    done = subprocess.run([sys.executable, "-m", "zone_knit.cli", "build",
                           str(ROOT / "cells" / "INV_X1.spice"), "--out", str(tmp_path / "out")],
                          cwd=tmp_path, env=environment, capture_output=True, text=True)
    print(done.stdout, done.stderr)
    assert done.returncode == 0
    assert (tmp_path / "out" / "gds" / "INV_X1.gds").is_file()


def test_lef_classes_follow_the_cell_kind(built):
    classes = {name: next(line.split("CLASS", 1)[1].strip(" ;")
                          for line in paths["lef"].read_text().splitlines()
                          if line.strip().startswith("CLASS"))
               for name, paths in built.items()}
    print(classes)
    assert classes["TAP"] == "CORE WELLTAP"
    assert all(value == "CORE SPACER" for name, value in classes.items()
               if name.startswith("FILL"))
    assert all(value == "CORE" for name, value in classes.items()
               if name != "TAP" and not name.startswith("FILL"))


@pytest.mark.parametrize("text, reason", [
    (None, "No such file"),
    ('[library]\ncels = ["INV_X1"]\n', "cells"),
    ('[library\ncells = ["INV_X1"]\n', "Expected"),
])
def test_a_missing_or_garbled_cell_list_raises(tmp_path, text, reason):
    path = tmp_path / "cells.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(BuildError, match=f"no cell list .*{reason}") as caught:
        load_cell_list(path)
    print(caught.value)


def test_the_cell_list_is_read_in_its_order(tmp_path):
    path = tmp_path / "cells.toml"
    path.write_text('[library]\ncells = ["NAND2_X1", "INV_X1"]\n')
    assert load_cell_list(path) == ["NAND2_X1", "INV_X1"]


# the run that a report names

def test_a_report_names_its_commit(tmp_path):
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, text=True,
                            capture_output=True, check=True).stdout.strip()
    name = run_name(ROOT)
    print(f"run name: {name}")
    assert name.startswith(f"run {commit}")
    with pytest.raises(BuildError, match="git gives no commit"):
        run_name(tmp_path)


# the unseen-gate set

@pytest.mark.parametrize("name", sorted(refused_gates()))
def test_a_gate_that_must_be_refused_is_refused_with_its_reason(name, tmp_path):
    netlist = GATES / f"{name}.spice"
    with pytest.raises(BuildError) as error:
        build_cell(netlist, tmp_path, TABLE, log=lambda text: None)
    print(error.value)
    assert str(error.value).startswith(f"{netlist}:")
    assert refused_gates()[name] in str(error.value)
    assert not list(tmp_path.rglob(f"{name}.*"))


def test_every_gate_is_signed_off_or_refused():
    import tomllib

    with open(ROOT / "signoff" / "gates.toml", "rb") as handle:
        signed = set(tomllib.load(handle)["library"]["cells"]) - {"TAP"}
    netlists = {path.stem for path in GATES.glob("*.spice")}
    refused = set(refused_gates())
    print(f"{len(signed)} signed off, {len(refused)} refused, {len(netlists)} netlists")
    assert not signed & refused
    assert signed | refused == netlists
