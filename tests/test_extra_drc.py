"""Extra rule check tests"""

import importlib.util
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

from zone_knit.rules import load_rules

ROOT = Path(__file__).resolve().parents[1]
RUNNER = ROOT / "rules" / "run_extra_drc.py"
TABLE = ROOT / "rules" / "sky130.rules"

POLY = (66, 20)
LICON = (66, 44)
PSDM = (94, 20)

spec = importlib.util.spec_from_file_location("run_extra_drc", RUNNER)
runner = importlib.util.module_from_spec(spec)
spec.loader.exec_module(runner)


def write_layout(path, shapes):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell("TEST")
    for (layer, datatype), corner, opposite in shapes:
        cell.add(gdstk.rectangle(corner, opposite, layer=layer, datatype=datatype))
    library.write_gds(path)
    return path


def gate_pad(x, gap):
    """Poly pad at x with psdm gap um above its licon, or over the licon when gap is None."""
    top = 0.25
    bottom = -1.0 if gap is None else top + gap
    return [
        (POLY, (x, 0), (x + 0.27, 0.33)),
        (LICON, (x + 0.05, 0.08), (x + 0.22, top)),
        (PSDM, (x - 1.0, bottom), (x + 1.3, top + 1.0)),
    ]


def run(*arguments, cwd=None):
    command = [sys.executable, str(RUNNER), *map(str, arguments)]
    print("running", " ".join(command[1:]))
    result = subprocess.run(command, capture_output=True, text=True, cwd=cwd)
    print(result.stdout, result.stderr)
    return result


@pytest.fixture(scope="module")
def spacing():
    return load_rules(TABLE)["licon.9"]


# licon.9 through the runner

def test_licon9_limit_passes(tmp_path, spacing):
    shapes = gate_pad(0, spacing)

    # Add a corner case, which passes with euclidian measurement only
    corner = gate_pad(5.0, None)[:2]
    step = round(spacing / 2 ** 0.5 + 0.002, 3)
    corner.append((PSDM, (5.22 + step, 0.25 + step), (6.5, 1.5)))
    path = write_layout(tmp_path / "limit.gds", shapes + corner)

    result = run(path, "--out", tmp_path / "reports")
    assert result.returncode == 0
    assert "TEST: licon.9=0" in result.stdout
    assert runner.parse_report(tmp_path / "reports" / "limit.lyrdb") == {"TEST": {"licon.9": 0}}


def test_licon9_violations_fail(tmp_path, spacing):
    (tmp_path / "layouts").mkdir()
    write_layout(tmp_path / "layouts" / "near.gds", gate_pad(0, round(spacing - 0.005, 3)))
    write_layout(tmp_path / "layouts" / "inside.gds", gate_pad(0, None))

    # relative paths in two folders, as make drc-extra gives them
    result = run("layouts/near.gds", "layouts/inside.gds", "--out", "reports", cwd=tmp_path)
    assert result.returncode == 1
    for name in ("near", "inside"):
        counts = runner.parse_report(tmp_path / "reports" / f"{name}.lyrdb")
        print(name, counts)
        assert counts["TEST"]["licon.9"] == 1
    assert "2 violations, 0 could not be checked" in result.stdout


def test_table_without_licon9_fails(tmp_path, spacing):
    table = tmp_path / "sky130.rules"
    lines = TABLE.read_text().splitlines(keepends=True)
    kept = [line for line in lines if line.split()[:1] != ["licon.9"]]
    assert len(kept) == len(lines) - 1
    table.write_text("".join(kept))

    layout = write_layout(tmp_path / "limit.gds", gate_pad(0, spacing))
    result = run(layout, "--out", tmp_path / "reports", "--rules", table)
    assert result.returncode == 1
    assert "rule licon.9 is missing" in result.stdout
    assert not (tmp_path / "reports" / "limit.lyrdb").exists()


# runner failures without klayout

def test_missing_input_fails(tmp_path):
    result = run(tmp_path / "absent.gds", "--out", tmp_path / "reports")
    assert result.returncode == 1
    assert "does not exist" in result.stdout


def test_no_input_fails():
    result = run()
    assert result.returncode != 0
    assert "no GDS file given" in result.stderr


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
