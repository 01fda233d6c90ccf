"""Extra rule check tests"""

import importlib.util
import os
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import gdstk
import pytest

from zone_knit.rules import load_rules
from zone_knit.template import LAYERS

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "rules" / "extra.drc"
RUNNER = ROOT / "rules" / "run_extra_drc.py"
GENERATOR = ROOT / "rules" / "write_layers.py"
TABLE = ROOT / "rules" / "sky130.rules"
SIGNOFF = ROOT / "signoff" / "zone_knit.toml"

NWELL = LAYERS["nwell"]
DIFF = LAYERS["diff"]
TAP = LAYERS["tap"]
POLY = LAYERS["poly"]
LICON = LAYERS["licon"]
NPC = LAYERS["npc"]
NSDM = LAYERS["nsdm"]
PSDM = LAYERS["psdm"]
MET1 = LAYERS["met1"]

# limits of the SkyWater SKY130 periphery rules, written apart from the script to check it
LIMITS = {
    "nwell.1": 0.84,
    "licon.9": 0.11,
    "licon.14": 0.19,
    "licon.15": 0.10,
    "npc.4": 0.09,
    "nsd.5a": 0.125,
    "nsd.5b": 0.125,
    "psd.5a": 0.125,
    "psd.5b": 0.125,
    "nsd.7": 0.13,
    "psd.7": 0.13,
    "nsd.9": None,
    "psd.9": None,
}
STEP = 0.005
JOBS = min(8, os.cpu_count() or 1)


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


runner = load("run_extra_drc", RUNNER)
write_layers = load("write_layers", GENERATOR)


def under(name):
    return round(LIMITS[name] - STEP, 3)


def write_layout(path, shapes):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell("TEST")
    for (layer, datatype), corner, opposite in shapes:
        cell.add(gdstk.rectangle(corner, opposite, layer=layer, datatype=datatype))
    library.write_gds(path)
    return path


def run(*arguments, cwd=None, runner_path=RUNNER):
    command = [sys.executable, str(runner_path), *map(str, arguments)]
    print("running", " ".join(command[1:]), flush=True)
    result = subprocess.run(command, capture_output=True, text=True, cwd=cwd)
    print(result.stdout, result.stderr)
    return result


# layouts

def implanted(layer, implant, box, margins):
    """A diffusion or tap box inside its implant, margins given left, bottom, right, top."""
    (x0, y0, x1, y1), (left, bottom, right, top) = box, margins
    return [
        (layer, (x0, y0), (x1, y1)),
        (implant, (x0 - left, y0 - bottom), (x1 + right, y1 + top)),
    ]


def well(box, margin=0.21):
    # The 0.21 um margin gives a 0.42 um high box a well of the nwell.1 width
    x0, y0, x1, y1 = box
    return [(NWELL, (x0 - margin, y0 - margin), (x1 + margin, y1 + margin))]


def gate_pad(psdm_gap=None, npc_margins=(0.10, 0.10, 0.10, 0.10), npc=True):
    """Poly pad with its licon in npc, and psdm psdm_gap um above the licon."""
    left, bottom, right, top = npc_margins
    shapes = [
        (POLY, (0, 0), (0.27, 0.33)),
        (LICON, (0.05, 0.08), (0.22, 0.25)),
    ]
    if npc:
        shapes.append((NPC, (0.05 - left, 0.08 - bottom), (0.22 + right, 0.25 + top)))
    if psdm_gap is not None:
        shapes.append((PSDM, (-1.0, 0.25 + psdm_gap), (1.3, 1.25)))
    return shapes


def pad_beside(gap, layer):
    """Gate pad with an n diffusion or n tap gap um right of its licon."""
    box = (0.22 + gap, 0.0, 0.72 + gap, 0.33)
    return gate_pad() + implanted(layer, NSDM, box, (0.125,) * 4)


def transistor(npc_gap):
    """n transistor with npc npc_gap um above its gate, or over it when negative."""
    shapes = implanted(DIFF, NSDM, (0, 0, 1.0, 0.42), (0.125,) * 4)
    shapes.append((POLY, (0.425, -0.13), (0.575, 0.55)))
    shapes.append((NPC, (0.3, 0.42 + npc_gap), (0.7, 0.42 + npc_gap + 0.3)))
    return shapes


def enclosed(layer, implant, margins, nwell=False):
    box = (0, 0, 0.6, 0.42)
    return implanted(layer, implant, box, margins) + (well(box) if nwell else [])


def opposite(layer, implant, other, gap, nwell=False):
    """Diffusion or tap in its implant, the other implant abutting gap um below it."""
    box = (0, 0, 0.6, 0.42)
    shapes = implanted(layer, implant, box, (0.125, gap, 0.125, 0.125))
    shapes.append((other, (-0.5, -gap - 0.5), (1.1, -gap)))
    return shapes + (well(box) if nwell else [])


def butted(diff_implant, tap_implant, short=0.0, nwell=False):
    """Diffusion butted to a tap, the diffusion's implant ending short um before the butting edge."""
    shapes = [
        (DIFF, (0, 0), (1.0, 0.6)),
        (TAP, (1.0, 0), (1.4, 0.6)),
        (diff_implant, (-0.125, -0.125), (1.0 - short, 0.725)),
        (tap_implant, (1.0, -0.125), (1.525, 0.725)),
    ]
    return shapes + (well((0, 0, 1.4, 0.6)) if nwell else [])


def bare(layer, nwell):
    box = (0, 0, 0.6, 0.42)
    return [(layer, (0, 0), (0.6, 0.42))] + (well(box) if nwell else [])


def cell_well(width, height=2.23, left=0.0):
    """n-well of a lone cell, width um across and as high as a cell's."""
    return [(NWELL, (left, 0), (left + width, height))]


def abutting_wells(width):
    """n-wells of two one-site cells side by side, each width um across and centred on its site."""
    overhang = round((width - 0.46) / 2, 3)
    return cell_well(width, left=-overhang) + cell_well(width, left=0.46 - overhang)


def corner_pad():
    """psdm off the licon's corner, clear only with euclidian measurement."""
    step = round(LIMITS["licon.9"] / 2 ** 0.5 + 0.002, 3)
    return gate_pad() + [(PSDM, (0.22 + step, 0.25 + step), (1.5, 1.5))]


SIDE = 0.125

# name: (shapes, the one rule that must fire or None)
CASES = {
    "clean_metal": ([(MET1, (0, 0), (1, 1))], None),
    "nwell1_limit": (cell_well(LIMITS["nwell.1"]), None),
    "nwell1_near": (cell_well(under("nwell.1")), "nwell.1"),
    "nwell1_low": (cell_well(3.0, height=under("nwell.1")), "nwell.1"),
    "nwell1_abutting": (abutting_wells(0.67), None),
    "nwell1_cut_cell": (cell_well(0.67), "nwell.1"),
    "licon9_limit": (gate_pad(LIMITS["licon.9"]), None),
    "licon9_corner": (corner_pad(), None),
    "licon9_near": (gate_pad(under("licon.9")), "licon.9"),
    "licon9_touching": (gate_pad(0.0), "licon.9"),
    "licon9_inside": (gate_pad(-1.0), "licon.9"),
    "licon14_limit": (pad_beside(LIMITS["licon.14"], DIFF), None),
    "licon14_diff_near": (pad_beside(under("licon.14"), DIFF), "licon.14"),
    "licon14_tap_near": (pad_beside(under("licon.14"), TAP), "licon.14"),
    "licon15_limit": (gate_pad(), None),
    "licon15_near": (gate_pad(npc_margins=(0.10, 0.10, under("licon.15"), 0.10)), "licon.15"),
    "licon15_sticking_out": (gate_pad(npc_margins=(0.10, 0.10, -0.05, 0.10)), "licon.15"),
    "licon15_no_npc": (gate_pad(npc=False), "licon.15"),
    "npc4_limit": (transistor(LIMITS["npc.4"]), None),
    "npc4_near": (transistor(under("npc.4")), "npc.4"),
    "npc4_over_gate": (transistor(-0.2), "npc.4"),
    "nsd5a_limit": (enclosed(DIFF, NSDM, (SIDE,) * 4), None),
    "nsd5a_near": (enclosed(DIFF, NSDM, (SIDE, SIDE, under("nsd.5a"), SIDE)), "nsd.5a"),
    "nsd5a_sticking_out": (enclosed(DIFF, NSDM, (SIDE, SIDE, -0.05, SIDE)), "nsd.5a"),
    "nsd5b_limit": (enclosed(TAP, NSDM, (SIDE,) * 4, nwell=True), None),
    "nsd5b_near": (enclosed(TAP, NSDM, (SIDE, SIDE, SIDE, under("nsd.5b")), nwell=True), "nsd.5b"),
    "nsd5b_sticking_out": (enclosed(TAP, NSDM, (SIDE, SIDE, SIDE, -0.05), nwell=True), "nsd.5b"),
    "psd5a_limit": (enclosed(DIFF, PSDM, (SIDE,) * 4, nwell=True), None),
    "psd5a_near": (enclosed(DIFF, PSDM, (under("psd.5a"), SIDE, SIDE, SIDE), nwell=True), "psd.5a"),
    "psd5a_sticking_out": (enclosed(DIFF, PSDM, (-0.05, SIDE, SIDE, SIDE), nwell=True), "psd.5a"),
    "psd5b_limit": (enclosed(TAP, PSDM, (SIDE,) * 4), None),
    "psd5b_near": (enclosed(TAP, PSDM, (SIDE, under("psd.5b"), SIDE, SIDE)), "psd.5b"),
    "psd5b_sticking_out": (enclosed(TAP, PSDM, (SIDE, -0.05, SIDE, SIDE)), "psd.5b"),
    "butted_n_diff_p_tap": (butted(NSDM, PSDM), None),
    "butted_p_diff_n_tap": (butted(PSDM, NSDM, nwell=True), None),
    "butted_implant_short": (butted(NSDM, PSDM, short=STEP), "nsd.5a"),
    "nsd7_limit": (opposite(TAP, PSDM, NSDM, LIMITS["nsd.7"]), None),
    "nsd7_p_tap_near": (opposite(TAP, PSDM, NSDM, under("nsd.7")), "nsd.7"),
    "nsd7_p_diff_near": (opposite(DIFF, PSDM, NSDM, under("nsd.7"), nwell=True), "nsd.7"),
    "psd7_limit": (opposite(TAP, NSDM, PSDM, LIMITS["psd.7"], nwell=True), None),
    "psd7_n_tap_near": (opposite(TAP, NSDM, PSDM, under("psd.7"), nwell=True), "psd.7"),
    "psd7_n_diff_near": (opposite(DIFF, NSDM, PSDM, under("psd.7")), "psd.7"),
    "nsd9_covered": (enclosed(DIFF, NSDM, (SIDE,) * 4), None),
    "nsd9_bare_diff": (bare(DIFF, nwell=False), "nsd.9"),
    "nsd9_bare_tap": (bare(TAP, nwell=True), "nsd.9"),
    "psd9_covered": (enclosed(TAP, PSDM, (SIDE,) * 4), None),
    "psd9_bare_diff": (bare(DIFF, nwell=True), "psd.9"),
    "psd9_bare_tap": (bare(TAP, nwell=False), "psd.9"),
}


@pytest.fixture(scope="module")
def results(tmp_path_factory):
    """Counts of every case, from one runner call over all layouts."""
    folder = tmp_path_factory.mktemp("extra_drc")
    paths = []
    for name, (shapes, _) in CASES.items():
        paths.append(write_layout(folder / f"{name}.gds", shapes))

    # Run the runner in parallel groups, because klayout takes seconds to start
    groups = [paths[index::JOBS] for index in range(JOBS)]
    processes = []
    for group in groups:
        command = [sys.executable, str(RUNNER), *map(str, group), "--out", str(folder / "reports")]
        print("running", len(group), "layouts", flush=True)
        processes.append(subprocess.Popen(command, stdout=subprocess.PIPE,
                                          stderr=subprocess.STDOUT, text=True))
    for group, process in zip(groups, processes):
        output = process.communicate()[0]
        print(output)
        assert f"{len(group)} files" in output
        assert "0 could not be checked" in output
    counts = {}
    for name in CASES:
        counts[name] = runner.parse_report(folder / "reports" / f"{name}.lyrdb")["TEST"]
    return counts


# rule cases through the runner

def test_script_rules_match_the_limits():
    assert runner.script_rules() == list(LIMITS)


@pytest.mark.tools
@pytest.mark.parametrize("name", CASES)
def test_case(results, name):
    fires = CASES[name][1]
    counts = results[name]
    print(name, counts)
    assert list(counts) == list(LIMITS)
    for rule, count in counts.items():
        if rule == fires:
            assert count >= 1, f"{name}: {rule} did not fire"
        else:
            assert count == 0, f"{name}: {rule} fired {count} times"


@pytest.mark.parametrize("rule", LIMITS)
def test_every_rule_has_a_passing_and_a_failing_case(rule):
    prefix = rule.replace(".", "") + "_"
    cases = {name: fires for name, (_, fires) in CASES.items() if name.startswith(prefix)}
    print(rule, cases)
    assert None in cases.values()
    assert all(fires in (None, rule) for fires in cases.values())
    assert rule in cases.values()


@pytest.mark.tools
def test_relative_paths_in_two_folders(tmp_path):
    (tmp_path / "layouts").mkdir()
    write_layout(tmp_path / "layouts" / "near.gds", gate_pad(under("licon.9")))
    write_layout(tmp_path / "layouts" / "inside.gds", gate_pad(-1.0))

    # relative paths, as make drc-extra gives them
    result = run("layouts/near.gds", "layouts/inside.gds", "--out", "reports", cwd=tmp_path)
    assert result.returncode == 1
    for name in ("near", "inside"):
        counts = runner.parse_report(tmp_path / "reports" / f"{name}.lyrdb")
        print(name, counts)
        assert counts["TEST"]["licon.9"] == 1
    assert "2 violations, 0 could not be checked" in result.stdout


@pytest.mark.tools
def test_clean_layout_passes(tmp_path):
    path = write_layout(tmp_path / "clean.gds", CASES["clean_metal"][0])
    result = run(path, "--out", tmp_path / "reports")
    assert result.returncode == 0
    assert "TEST: " + " ".join(f"{rule}=0" for rule in LIMITS) in result.stdout


# a cut in the generator's table

def test_script_never_reads_the_table():
    text = SCRIPT.read_text()
    for trace in ("sky130.rules", "rule_value", "$rules", "File.read"):
        assert trace not in text
    assert "--rules" not in RUNNER.read_text()


@pytest.mark.tools
def test_table_cut_does_not_weaken_the_script(tmp_path):
    # Copy the project's rule files with nwell.1, licon.9 and nsd.5b cut
    (tmp_path / "rules").mkdir()
    for path in (SCRIPT, RUNNER):
        shutil.copy(path, tmp_path / "rules" / path.name)
    cuts = {"nwell.1": "0.67", "licon.9": "0.09", "nsd.5b": "0.10"}
    lines = []
    for line in TABLE.read_text().splitlines(keepends=True):
        fields = line.split()
        if fields[:1] and fields[0] in cuts:
            fields[4] = cuts.pop(fields[0])
            line = "  ".join(fields) + "\n"
        lines.append(line)
    assert not cuts
    table = tmp_path / "rules" / "sky130.rules"
    table.write_text("".join(lines))
    rules = load_rules(table)
    print("cut table:", *(f"{name} {rules[name]}" for name in ("nwell.1", "licon.9", "nsd.5b")))

    # Draw the geometry that the cut table allows
    shapes = gate_pad(rules["licon.9"])
    shapes += [(layer, (x0 + 3, y0), (x1 + 3, y1)) for layer, (x0, y0), (x1, y1)
               in enclosed(TAP, NSDM, (SIDE, SIDE, SIDE, rules["nsd.5b"]), nwell=True)]
    shapes += cell_well(rules["nwell.1"], left=6)
    layout = write_layout(tmp_path / "cut.gds", shapes)

    result = run("cut.gds", "--out", "reports", cwd=tmp_path,
                 runner_path=tmp_path / "rules" / "run_extra_drc.py")
    assert result.returncode == 1
    counts = runner.parse_report(tmp_path / "reports" / "cut.lyrdb")["TEST"]
    print(layout.name, counts)
    assert counts["licon.9"] == 1
    assert counts["nsd.5b"] >= 1
    assert counts["nwell.1"] >= 1


# planted table cuts, each registered with the summary line it must print
TABLE_CUTS = {
    "licon9_table_cut": {"licon.9": 0.09},
    "nsd5b_table_cut": {"nsd.5b": 0.10, "psd.7": 0.10},
    "nwell1_table_cut": {"nwell.1": 0.67},
}
SAYS = {"licon9_table_cut": "licon.9", "nsd5b_table_cut": "nsd.5b", "nwell1_table_cut": "nwell.1"}


@pytest.mark.parametrize("name", TABLE_CUTS)
def test_each_table_cut_patch_applies_to_the_table(tmp_path, name):
    patch = ROOT / "tests" / "faults" / f"{name}.patch"
    print(f"planting {patch.name} in a copy of the rule table")
    assert patch.read_text().startswith("Deliberate test bug")
    (tmp_path / "rules").mkdir()
    shutil.copy(TABLE, tmp_path / "rules" / "sky130.rules")
    subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=tmp_path, check=True)

    # Compare every rule with the project's table
    clean = {(rule.name, rule.scope): rule.value for rule in load_rules(TABLE)}
    cut = {(rule.name, rule.scope): rule.value for rule in load_rules(tmp_path / "rules" / "sky130.rules")}
    changed = {rule: value for (rule, scope), value in cut.items() if value != clean[(rule, scope)]}
    print("changed:", changed)
    assert cut.keys() == clean.keys()
    assert changed == TABLE_CUTS[name]
    assert all(clean[(rule, "all")] > value for rule, value in changed.items())


@pytest.mark.parametrize("name", TABLE_CUTS)
def test_each_table_cut_is_registered_with_its_summary_line(name):
    faults = tomllib.loads(SIGNOFF.read_text())["fault"]
    registered = [fault for fault in faults if fault["name"] == name]
    print(name, registered)
    assert registered == [{"name": name, "patch": f"tests/faults/{name}.patch", "build": "make cells",
                           "command": "make drc-extra", "says": f"{SAYS[name]} fails"}]
    assert SAYS[name] in LIMITS


# script and runner failures

@pytest.mark.tools
@pytest.mark.parametrize("arguments", [
    ["-rd", "input=absent.gds", "-rd", "report=report.lyrdb"],
    ["-rd", "report=report.lyrdb"],
])
def test_script_stops_without_input(tmp_path, arguments):
    klayout = shutil.which("klayout")
    assert klayout, "klayout is not on PATH"
    command = [klayout, "-b", "-r", str(SCRIPT), *arguments]
    print("running", " ".join(command), flush=True)
    result = subprocess.run(command, capture_output=True, text=True, cwd=tmp_path)
    print(result.stdout, result.stderr)
    assert result.returncode != 0
    assert "extra.drc:" in result.stdout + result.stderr


@pytest.mark.tools
def test_missing_input_fails(tmp_path):
    result = run(tmp_path / "absent.gds", "--out", tmp_path / "reports")
    assert result.returncode == 1
    assert "does not exist" in result.stdout


def test_no_input_fails():
    result = run()
    assert result.returncode != 0
    assert "no GDS file given" in result.stderr


def test_report_without_a_rule_fails(tmp_path):
    # Stand in for klayout with a program that writes a report of licon.9 only
    fake = tmp_path / "klayout"
    fake.write_text(f"#!{sys.executable}\n"
                    "import sys\n"
                    "report = [a.split('=', 1)[1] for a in sys.argv if a.startswith('report=')][0]\n"
                    f"open(report, 'w').write({REPORT!r})\n")
    fake.chmod(0o755)
    layout = write_layout(tmp_path / "clean.gds", CASES["clean_metal"][0])
    report = tmp_path / "clean.lyrdb"
    print("checking with a report that holds licon.9 only", flush=True)
    assert runner.check(layout, report, str(fake), runner.script_rules()) is None
    assert runner.check(layout, report, str(fake), ["licon.9"]) == {"TEST": {"licon.9": 1}}


# layer header

def generated_lines(text):
    lines = text.splitlines()
    start = lines.index(write_layers.BEGIN)
    stop = lines.index(write_layers.END)
    return lines[start:stop + 1]


def test_layer_header_matches_the_layer_map():
    text = SCRIPT.read_text()
    header = generated_lines(text)
    print("\n".join(header))
    assert header == write_layers.block()
    assert write_layers.rewrite(text) == text
    for name, (layer, datatype) in LAYERS.items():
        assert f"{write_layers.variable(name)} = polygons({layer}, {datatype})" in header


def test_layer_header_check_catches_drift(tmp_path):
    copy = tmp_path / "extra.drc"
    text = SCRIPT.read_text()
    layer, datatype = LAYERS["nsdm"]
    drifted = text.replace(f"nsdm = polygons({layer}, {datatype})",
                           f"nsdm = polygons({layer}, {datatype + 1})")
    assert drifted != text
    copy.write_text(drifted)
    assert write_layers.main(["--check", "--script", str(copy)]) == 1
    assert write_layers.main(["--script", str(copy)]) == 0
    assert copy.read_text() == text
    assert write_layers.main(["--check", "--script", str(copy)]) == 0


@pytest.mark.parametrize("text", [
    "# Extra SKY130 rules\n",
    f"{write_layers.END}\n{write_layers.BEGIN}\n",
    f"{write_layers.BEGIN}\n{write_layers.END}\n{write_layers.BEGIN}\n{write_layers.END}\n",
])
def test_layer_header_needs_its_markers(text):
    with pytest.raises(write_layers.HeaderError):
        write_layers.rewrite(text)


# report parser

REPORT = """<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <description>zone-knit extra rules</description>
 <top-cell>TEST</top-cell>
 <categories>
  <category><name>licon.9</name><description>d</description><categories/></category>
 </categories>
 <cells>
  <cell><name>TEST</name><variant/><layout-name/><references/></cell>
 </cells>
 <items>
  <item><category>'licon.9'</category><cell>TEST</cell><multiplicity>1</multiplicity></item>
 </items>
</report-database>
"""


def test_parser_counts_items(tmp_path):
    path = tmp_path / "good.lyrdb"
    path.write_text(REPORT)
    assert runner.parse_report(path) == {"TEST": {"licon.9": 1}}


@pytest.mark.parametrize("name, text", [
    ("truncated", REPORT[:len(REPORT) // 2]),
    ("empty", ""),
    ("other_root", "<report/>"),
    ("no_rules", REPORT.replace(REPORT[REPORT.index(" <categories>"):REPORT.index(" <cells>")],
                                " <categories>\n </categories>\n")),
    ("unknown_rule", REPORT.replace("'licon.9'</category><cell>", "'licon.10'</category><cell>")),
    ("unknown_cell", REPORT.replace("<cell>TEST</cell>", "<cell>OTHER</cell>")),
    ("no_items", REPORT.replace(REPORT[REPORT.index(" <items>"):REPORT.index("</report")], "")),
    ("bad_multiplicity", REPORT.replace("<multiplicity>1<", "<multiplicity>x<")),
])
def test_parser_rejects_garbled_report(tmp_path, name, text):
    path = tmp_path / f"{name}.lyrdb"
    path.write_text(text)
    with pytest.raises(runner.ReportError):
        runner.parse_report(path)


def test_parser_rejects_missing_report(tmp_path):
    with pytest.raises(runner.ReportError):
        runner.parse_report(tmp_path / "absent.lyrdb")


def test_the_summary_names_each_failing_rule(tmp_path, capsys, monkeypatch):
    # the faults' says text depends on these lines
    layouts = []
    for name in ("A", "B"):
        layouts.append(tmp_path / f"{name}.gds")
        layouts[-1].write_bytes(b"")

    def counts(layout, report, klayout, expected):
        return {layout.stem: {"licon.9": int(layout.stem == "A"), "nsd.5b": 2, "psd.7": 0}}

    monkeypatch.setattr(runner, "check", counts)
    monkeypatch.setattr(runner.shutil, "which", lambda name: "/bin/true")
    status = runner.main([*map(str, layouts), "--out", str(tmp_path / "out")])
    printed = capsys.readouterr().out
    print(printed)
    assert status == 1
    assert "extra drc: licon.9 fails in A\n" in printed
    assert "extra drc: nsd.5b fails in A, B\n" in printed
    assert "psd.7 fails" not in printed
