"""Library cell list, and library cells drawn and extracted in a copy of the project"""

import shutil
import subprocess
import tomllib
from pathlib import Path

from zone_knit.build import build_cell, load_cell_list

ROOT = Path(__file__).resolve().parents[1]
RULES = ROOT / "rules" / "sky130.rules"
GATES = ROOT / "tests" / "cases" / "gates"


def library_cells() -> list[str]:
    """The cells of signoff/cells.toml, the list that the Makefile and the sign-off read."""
    return load_cell_list(ROOT / "signoff" / "cells.toml")


def refused_gates() -> dict[str, str]:
    """The gates of tests/cases/gates that must be refused, each with a part of its message."""
    with open(GATES / "refused.toml", "rb") as handle:
        return {name: entry["message"] for name, entry in tomllib.load(handle).items()}


def extract_cells(cells, project: Path, log=print) -> dict[str, Path]:
    """Draw library cells in a copy of the project's sign-off set-up and extract them with
    signoff extract; their extracted netlists by name. A missing signoff raises."""
    signoff = shutil.which("signoff")
    if signoff is None:
        raise RuntimeError("signoff is not on PATH, so the cells cannot be extracted")
    shutil.copytree(ROOT / "signoff", project / "signoff")
    (project / "cells").mkdir()
    for name in cells:
        log(f"drawing {name}")
        shutil.copy(ROOT / "cells" / f"{name}.spice", project / "cells")
        build_cell(ROOT / "cells" / f"{name}.spice", project / "build", RULES,
                   log=lambda text: None)
    log(f"extracting {', '.join(cells)} with signoff")
    subprocess.run([signoff, "extract", "signoff/zone_knit.toml", *cells], cwd=project,
                   check=True, stdout=subprocess.DEVNULL)
    netlists = {name: project / "build" / "extracted" / f"{name}.spice" for name in cells}
    missing = [str(path) for path in netlists.values() if not path.is_file()]
    if missing:
        raise RuntimeError(f"signoff extract wrote no {', '.join(missing)}")
    return netlists


def pending_rows(text: str, prefix: str) -> set[str]:
    """The items of the pending rows whose keys begin with prefix."""
    names = set()
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith(prefix):
            names.add(words[0][len(prefix):])
    return names


def stub_ngspice(folder: Path, monkeypatch, output: str) -> None:
    """Put on PATH an ngspice that writes the given output to its log and exits 0."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "output.txt").write_text(output)
    stub = folder / "ngspice"
    stub.write_text(f"#!/bin/sh\n# arguments: -b -o LOG DECK\ncat '{folder / 'output.txt'}' > \"$3\"\n")
    stub.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:{Path('/usr/bin')}:{Path('/bin')}")
