#!/usr/bin/env python3
"""Extra rule check runner"""

from __future__ import annotations

import argparse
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


def check(layout: Path, report: Path, klayout: str, rules: Path | None) -> int | None:
    """Violation count of one layout, or None when the check could not run."""
    if not layout.is_file():
        print(f"  error: {layout} does not exist", flush=True)
        return None
    report.unlink(missing_ok=True)

    # Run klayout, with absolute paths because it takes a relative report path from the layout's folder
    command = [klayout, "-b", "-r", str(SCRIPT), "-rd", f"input={layout.resolve()}",
               "-rd", f"report={report.resolve()}"]
    if rules is not None:
        command += ["-rd", f"rules={rules.resolve()}"]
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
    total = 0
    for cell, by_rule in counts.items():
        summary = " ".join(f"{rule}={count}" for rule, count in by_rule.items())
        print(f"  {cell}: {summary}", flush=True)
        total += sum(by_rule.values())
    return total


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="Run rules/extra.drc on GDS files.")
    parser.add_argument("layouts", nargs="*", type=Path, metavar="FILE.gds")
    parser.add_argument("--out", type=Path, default=REPORT_DIR, help="report folder")
    parser.add_argument("--rules", type=Path, help="rule table (default: rules/sky130.rules)")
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
    arguments.out.mkdir(parents=True, exist_ok=True)

    # Check each layout
    violations = 0
    failed = []
    for layout in arguments.layouts:
        report = arguments.out / f"{layout.stem}.lyrdb"
        print(f"extra drc: {layout} -> {report}", flush=True)
        count = check(layout, report, klayout, arguments.rules)
        if count is None:
            failed.append(str(layout))
        else:
            violations += count

    # Summarise
    print(f"extra drc: {len(arguments.layouts)} files, {violations} violations, "
          f"{len(failed)} could not be checked", flush=True)
    for layout in failed:
        print(f"  not checked: {layout}", flush=True)
    return 1 if violations or failed else 0


if __name__ == "__main__":
    sys.exit(main())
