#!/usr/bin/env python3
"""Extra rule check runner"""

from __future__ import annotations

import argparse
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

SCRIPT = Path(__file__).resolve().parent / "extra.drc"
REPORT_DIR = Path("build/drc_extra")


class ReportError(Exception):
    pass


def _text(element: ElementTree.Element, tag: str, where: str) -> str:
    child = element.find(tag)
    if child is None or child.text is None or not child.text.strip():
        raise ReportError(f"{where}: <{tag}> is missing or empty")
    return child.text.strip()


def _unquote(name: str) -> str:
    if len(name) >= 2 and name[0] == name[-1] == "'":
        return name[1:-1]
    return name


def parse_report(path: str | Path) -> dict[str, dict[str, int]]:
    """Violation counts of a KLayout report, by cell and rule, zeros included."""
    path = Path(path)
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise ReportError(f"{path}: cannot read the report ({error})") from None
    if root.tag != "report-database":
        raise ReportError(f"{path}: root element is <{root.tag}>, not <report-database>")

    # Collect the rules that ran
    categories = root.find("categories")
    if categories is None:
        raise ReportError(f"{path}: <categories> is missing")
    rules = [_unquote(_text(category, "name", str(path))) for category in categories]
    if not rules:
        raise ReportError(f"{path}: no rule ran")

    # Collect the cells
    cell_list = root.find("cells")
    if cell_list is None:
        raise ReportError(f"{path}: <cells> is missing")
    cells = [_unquote(_text(cell, "name", str(path))) for cell in cell_list]
    if not cells:
        cells = [_unquote(_text(root, "top-cell", str(path)))]
    counts = {cell: dict.fromkeys(rules, 0) for cell in cells}

    # Count the items
    items = root.find("items")
    if items is None:
        raise ReportError(f"{path}: <items> is missing")
    for index, item in enumerate(items, 1):
        where = f"{path}: item {index}"
        rule = _unquote(_text(item, "category", where))
        cell = _unquote(_text(item, "cell", where))
        if rule not in rules:
            raise ReportError(f"{where}: unknown rule {rule!r}")
        if cell not in counts:
            raise ReportError(f"{where}: unknown cell {cell!r}")
        multiplicity = item.findtext("multiplicity", "1").strip()
        if not multiplicity.isdigit() or int(multiplicity) < 1:
            raise ReportError(f"{where}: bad multiplicity {multiplicity!r}")
        counts[cell][rule] += int(multiplicity)
    return counts


def script_rules(script: Path = SCRIPT) -> list[str]:
    """Rules that the script writes to its report, in order of first output."""
    names = re.findall(r'\.output\("([^"]+)"', script.read_text())
    if not names:
        raise ReportError(f"{script}: no rule output found")
    return list(dict.fromkeys(names))


def check(layout: Path, report: Path, klayout: str, expected: list[str]) -> dict | None:
    """Violation counts of one layout by cell and rule, or None when the check could not run."""
    if not layout.is_file():
        print(f"  error: {layout} does not exist", flush=True)
        return None
    report.unlink(missing_ok=True)

    # Run klayout, with absolute paths because it takes a relative report path from the layout's folder
    command = [klayout, "-b", "-r", str(SCRIPT), "-rd", f"input={layout.resolve()}",
               "-rd", f"report={report.resolve()}"]
    result = subprocess.run(command, capture_output=True, text=True)

    # Drop the report of a failed run, because klayout writes one even when the script stops
    if result.returncode != 0:
        print(f"  error: klayout exited with {result.returncode}", flush=True)
        for line in (result.stdout + result.stderr).strip().splitlines()[-12:]:
            print(f"    {line}", flush=True)
        report.unlink(missing_ok=True)
        return None

    # Read the report
    try:
        counts = parse_report(report)
    except ReportError as error:
        print(f"  error: {error}", flush=True)
        return None

    # Require every rule of the script, so that a rule that never ran cannot pass
    for cell, by_rule in counts.items():
        missing = [rule for rule in expected if rule not in by_rule]
        if missing:
            print(f"  error: {report}: {cell} has no result for {', '.join(missing)}", flush=True)
            return None
    for cell, by_rule in counts.items():
        summary = " ".join(f"{rule}={count}" for rule, count in by_rule.items())
        print(f"  {cell}: {summary}", flush=True)
    return counts


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="Run rules/extra.drc on GDS files.")
    parser.add_argument("layouts", nargs="*", type=Path, metavar="FILE.gds")
    parser.add_argument("--out", type=Path, default=REPORT_DIR, help="report folder")
    arguments = parser.parse_args(argv)

    # Check the inputs
    if not arguments.layouts:
        print("extra drc: no GDS file given", file=sys.stderr)
        return 2
    klayout = shutil.which("klayout")
    if klayout is None:
        print("extra drc: klayout is not on PATH", file=sys.stderr)
        return 1
    names = [layout.stem for layout in arguments.layouts]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        print(f"extra drc: reports would collide for {', '.join(repeated)}", file=sys.stderr)
        return 2
    try:
        expected = script_rules()
    except (OSError, ReportError) as error:
        print(f"extra drc: {error}", file=sys.stderr)
        return 1
    arguments.out.mkdir(parents=True, exist_ok=True)

    # Check each layout
    violations = 0
    failing: dict[str, list[str]] = {}
    failed = []
    for layout in arguments.layouts:
        report = arguments.out / f"{layout.stem}.lyrdb"
        print(f"extra drc: {layout} -> {report}", flush=True)
        counts = check(layout, report, klayout, expected)
        if counts is None:
            failed.append(str(layout))
            continue
        for cell, by_rule in counts.items():
            for rule, count in by_rule.items():
                violations += count
                if count:
                    failing.setdefault(rule, []).append(cell)

    # Summarise, a line for each rule that fails
    print(f"extra drc: {len(arguments.layouts)} files, {violations} violations, "
          f"{len(failed)} could not be checked", flush=True)
    for rule, cells in failing.items():
        print(f"extra drc: {rule} fails in {', '.join(cells)}", flush=True)
    for layout in failed:
        print(f"  not checked: {layout}", flush=True)
    return 1 if violations or failed else 0


if __name__ == "__main__":
    sys.exit(main())
