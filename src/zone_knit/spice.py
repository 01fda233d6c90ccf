"""ngspice decks and runs"""

from __future__ import annotations

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

from .cell import BuildError

LIBRARY = "sky130A/libs.tech/combined/sky130.lib.spice"

# The kit's ngspice start-up settings, and one thread for every run
SPICEINIT = """set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
"""

MEASURE_LINE = re.compile(r"^\s*\.?meas(?:ure)?\s+(?:tran|ac|dc|op|sp|noise)\s+(\w+)", re.I)
RESULT_LINE = re.compile(r"^(\w+)\s*=\s*(\S+)")
FAILED_MEASURE = re.compile(r"^\s*\.?meas(?:ure)?\s+\w+\s+(\w+)\b.*\bfailed!", re.I)
# the nets of the supply ports in every bench
SUPPLY_NODES = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0"}

ERROR_LINE = re.compile(r"\berror\b|\bfailed\b|\bignored\b|not a valid|\bcannot\b|\bfatal\b", re.I)


def pdk_file(relative: str, what: str) -> Path:
    """A file of the kit under PDK_ROOT; an unset PDK_ROOT or a missing file raises."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BuildError(f"PDK_ROOT is not set, so the {what} cannot be found")
    path = Path(root) / relative
    if not path.is_file():
        raise BuildError(f"{path}: {what} not found")
    return path


def library_path() -> Path:
    return pdk_file(LIBRARY, "SKY130 models")


def corner_lines(process: str) -> list[str]:
    """Scale, parameter and include lines of one section of the combined library."""
    path = library_path()
    lines = path.read_text().splitlines()

    # find the section
    start = None
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".lib" and words[1] == process:
            start = index + 1
            break
    if start is None:
        raise BuildError(f"{path}: no model section for process {process!r}")

    # copy its lines with absolute include paths
    result = [".option scale=1u"]
    for number, line in enumerate(lines[start:], start + 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".endl":
            return result
        if keyword == ".param":
            result.append(line.strip())
        elif keyword == ".include" and len(words) == 2:
            included = path.parent / words[1].strip("\"'")
            if not included.is_file():
                raise BuildError(f"{path}:{number}: {included} not found")
            result.append(f'.include "{included}"')
        else:
            raise BuildError(f"{path}:{number}: unexpected line in section {process}: "
                             f"{line.strip()}")
    raise BuildError(f"{path}: section {process} has no .endl")


def set_params(deck: str, values: dict[str, float], name: str = "deck") -> str:
    """The deck with the named .param values replaced; each name must be set exactly once."""
    found = {key: 0 for key in values}
    lines = []
    for line in deck.splitlines():
        if line.lower().startswith(".param"):
            def replace(match):
                key = match.group(1)
                if key not in values:
                    return match.group(0)
                found[key] += 1
                return f"{key}={values[key]:.6g}"
            line = re.sub(r"(\w+)\s*=\s*([^\s=]+)", replace, line)
        lines.append(line)
    for key, count in found.items():
        if count != 1:
            raise BuildError(f"{name}: .param {key} is set {count} times, expected once")
    return "\n".join(lines) + "\n"


def bench_deck(path: str | Path, process: str, values: dict[str, float] | None = None) -> str:
    """A bench with the models of one process after its title line."""
    path = Path(path)
    if not path.is_file():
        raise BuildError(f"{path}: bench not found")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("*"):
        raise BuildError(f"{path}:1: a deck must begin with its title line")
    deck = "\n".join([lines[0], *corner_lines(process), *lines[1:]]) + "\n"
    return set_params(deck, values or {}, str(path))


def run_batch(deck: str, folder: str | Path) -> tuple[str, int]:
    """Run one deck in batch mode, single-threaded, in a folder of its own.

    Returns ngspice's output and exit status. ngspice writes its log with -o, which keeps
    its two output streams in the order they happen.
    """
    executable = shutil.which("ngspice")
    if executable is None:
        raise BuildError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(deck)
    (folder / ".spiceinit").write_text(SPICEINIT)
    log = folder / "deck.log"
    log.unlink(missing_ok=True)
    result = subprocess.run([executable, "-b", "-o", log.name, "deck.sp"], cwd=folder,
                            capture_output=True, text=True,
                            env=dict(os.environ, OMP_NUM_THREADS="1"))
    if not log.is_file():
        raise BuildError(f"{folder / 'deck.sp'}: ngspice wrote no log "
                         f"({result.stderr.strip()[:200]})")
    return log.read_text(errors="replace") + result.stdout + result.stderr, result.returncode


def check_output(output: str, status: int, label: str, run_start: re.Pattern | None = None,
                 refused: tuple[str, ...] = ()) -> None:
    """Raise at ngspice's first error line, or at a non-zero exit status.

    The echoed title (the line that starts "Circuit:") is not read, since it may hold any
    word. A line that holds one of the refused phrases counts as an error line too. Where
    run_start is given, a line it matches starts a run, named by its group 1, and the
    error names the run in which it was printed.
    """
    current = "the set-up"
    for line in output.splitlines():
        text = line.strip()
        if run_start is not None:
            started = run_start.match(text)
            if started:
                current = f"run {started.group(1)}"
                continue
        if line.startswith("Circuit:"):
            continue
        if ERROR_LINE.search(line) or any(phrase in line for phrase in refused):
            where = f", in {current}" if run_start is not None else ""
            raise BuildError(f"{label}: ngspice{where}: {text}")
    if status != 0:
        raise BuildError(f"{label}: ngspice exited with status {status}")


def ports_of(netlist: Path) -> list[str]:
    """The ports on a netlist's .subckt line."""
    if not netlist.is_file():
        raise BuildError(f"{netlist}: netlist not found")
    for line in netlist.read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            return words[2:]
    raise BuildError(f"{netlist}: no .subckt line")


class MeasureMissing(BuildError):
    """A measure of the deck failed or printed no value."""


def run_ngspice(deck: str, folder: str | Path) -> dict[str, float]:
    """Run one deck in batch mode in its own folder and return its measures."""
    deck_path = Path(folder) / "deck.sp"
    title = deck.splitlines()[0].lstrip("* ").strip() if deck.strip() else ""
    label = f"{deck_path} ({title})" if title else str(deck_path)
    output, status = run_batch(deck, folder)

    # check the exit status and every line
    for line in output.splitlines():
        failed = FAILED_MEASURE.match(line)
        if failed:
            raise MeasureMissing(f"{label}: measure {failed.group(1).lower()} failed")
    check_output(output, status, label)

    # read every declared measure
    declared = []
    for line in deck.splitlines():
        match = MEASURE_LINE.match(line)
        if match:
            declared.append(match.group(1).lower())
    printed = {}
    for line in output.splitlines():
        match = RESULT_LINE.match(line)
        if match and match.group(1).lower() in declared:
            printed[match.group(1).lower()] = match.group(2)
    measures = {}
    for name in declared:
        if name not in printed:
            raise MeasureMissing(f"{label}: measure {name} printed no value")
        measures[name] = number(printed[name], f"{label}: measure {name}")
    return measures


def number(text: str, where: str) -> float:
    """A number that a tool wrote (ngspice, a LEF or a Liberty file); garbled, infinite and NaN
    values are refused."""
    try:
        value = float(text)
    except ValueError:
        raise BuildError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise BuildError(f"{where}: {text} is not a finite number")
    return value
