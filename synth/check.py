"""Synthesis onto the library"""

import argparse
import fnmatch
import json
import os
import re
import shutil
import subprocess
import sys
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))

from zone_knit.cell import BuildError  # noqa: E402
from zone_knit.liberty import read_liberty  # noqa: E402

HERE = Path(__file__).resolve().parent
LIBERTY = ROOT / "liberty" / "zk_tt_025C_1v80.lib"
MODELS = ROOT / "verilog"
MAP_SCRIPT = HERE / "map.tcl"
PROVE_SCRIPT = HERE / "prove.tcl"

# the cells that map.tcl keeps out of abc's mapping
EXCLUDED = "DCVSL_*"
# a guard against a hung run; a run this long is a failure
TIME_LIMIT_S = 600

ABC_FAILURE = re.compile(r"^(?:.*\bERROR:.*|ABC: .*(?:error|cannot|failed|segmentation).*)$",
                         re.IGNORECASE | re.MULTILINE)
CHIP_AREA = re.compile(r"Chip area for module '\\?(\S+)': ([0-9.]+)")
EQUIV_CELLS = re.compile(r"Found (\d+) \$equiv cells in equiv:")
UNPROVEN = re.compile(r"Unproven \$equiv \S+ \\(\S+)_gold( \[\d+\])?")
PROVEN = "Equivalence successfully proven!"
CONSTANT_BITS = {"0", "1", "x", "z"}


class SynthError(Exception):
    pass


@dataclass
class LibraryCell:
    name: str
    area: float = 0.0
    physical_only: bool = False
    dont_use: bool = False
    inputs: list[str] = field(default_factory=list)
    functions: dict[str, str] = field(default_factory=dict)  # output -> Liberty function


@dataclass
class Result:
    top: str
    netlist: Path
    cells: Counter
    area_um2: float


# Liberty reading

def read_library(path: Path) -> dict[str, LibraryCell]:
    """The cells of a Liberty file with their areas, input pins and output functions."""
    path = Path(path)
    try:
        cells = read_liberty(path)
    except BuildError as error:
        raise SynthError(str(error)) from None
    if not cells:
        raise SynthError(f"{path} holds no cells")

    library = {}
    for name, cell in cells.items():
        attributes = cell.attributes
        try:
            area = float(attributes.get("area", "0"))
        except ValueError:
            raise SynthError(f"{path}: cell {name} has the area {attributes['area']!r}") from None
        library[name] = LibraryCell(
            name, area, attributes.get("is_physical_only") == "true",
            attributes.get("dont_use") == "true",
            [pin for pin, pins in cell.pins.items() if pins.get("direction") == "input"],
            {pin: pins["function"] for pin, pins in cell.pins.items() if "function" in pins})
    return library


def check_functions(library: dict[str, LibraryCell]) -> None:
    """Refuse a function that names anything but its cell's input pins, which abc cannot
    read and which stops the mapping."""
    for cell in library.values():
        for output, function in cell.functions.items():
            unknown = sorted(set(re.findall(r"[A-Za-z_]\w*", function)) - set(cell.inputs))
            if unknown:
                raise SynthError(f"{cell.name}: the function of {output}, \"{function}\", "
                                 f"names {', '.join(unknown)}, which is no input pin of the cell")


def mappable_cells(library: dict[str, LibraryCell]) -> set[str]:
    """The cells that a mapped netlist may hold: every cell with a function, less those
    marked dont_use and the excluded ones."""
    return {name for name, cell in library.items()
            if cell.functions and not cell.physical_only and not cell.dont_use
            and not fnmatch.fnmatchcase(name, EXCLUDED)}


def has_buffer(library: dict[str, LibraryCell]) -> bool:
    for name in mappable_cells(library):
        cell = library[name]
        if len(cell.inputs) == 1 and any(function.replace(" ", "").strip("()") == cell.inputs[0]
                                         for function in cell.functions.values()):
            return True
    return False


# Yosys runs

def run_yosys(arguments: list, environment: dict[str, str], log_path: Path) -> tuple[int, str]:
    """Run Yosys, write its output to log_path, and return its status and output."""
    yosys = shutil.which("yosys")
    if yosys is None:
        raise SynthError("yosys is not on PATH, so nothing can be mapped or proved")
    env = dict(os.environ, **environment)

    # abc hangs where TERM is unset or dumb, or where TMPDIR is a long path
    env["TMPDIR"] = "/tmp"
    if env.get("TERM", "dumb") == "dumb":
        env["TERM"] = "xterm"

    try:
        done = subprocess.run([yosys, *map(str, arguments)], env=env, capture_output=True,
                              text=True, timeout=TIME_LIMIT_S)
    except subprocess.TimeoutExpired:
        raise SynthError(f"yosys ran past {TIME_LIMIT_S} s (log {log_path})") from None
    output = done.stdout + done.stderr
    log_path.write_text(output)
    return done.returncode, output


def error_lines(output: str) -> list[str]:
    return list(dict.fromkeys(line.strip() for line in ABC_FAILURE.findall(output)))


def map_design(sources: list[Path], top: str, liberty: Path, netlist: Path,
               log_path: Path) -> float | None:
    """Map the design with synth/map.tcl; the chip area that stat -liberty gives, or None
    where stat found a cell without an area."""
    environment = {"VERILOG_FILES": " ".join(str(Path(source).resolve()) for source in sources),
                   "TOP": top, "LIBERTY": str(Path(liberty).resolve()),
                   "NETLIST": str(Path(netlist).resolve())}
    Path(netlist).unlink(missing_ok=True)
    status, output = run_yosys(["-c", MAP_SCRIPT], environment, log_path)

    # a crash of yosys or abc
    errors = error_lines(output)
    if status != 0 or errors:
        detail = "; ".join(errors) or f"yosys exited with status {status}"
        message = f"mapping {top} onto {Path(liberty).name} failed: {detail} (log {log_path})"
        if not has_buffer(read_library(liberty)):
            message += (". The Liberty holds no buffer, a cell whose function is its one "
                        "input, and abc needs one to read a library")
        raise SynthError(message)

    if not Path(netlist).is_file():
        raise SynthError(f"mapping {top} wrote no {netlist} (log {log_path})")
    areas = {name: float(value) for name, value in CHIP_AREA.findall(output)}
    return areas.get(top)


def check_netlist(netlist: Path, top: str, liberty: Path, log_path: Path) -> Counter:
    """Refuse a netlist with a cell that is no mappable library cell, or with a constant
    that no TIE cell drives; the count of each cell type in top."""
    library = read_library(liberty)
    allowed = mappable_cells(library)
    if not Path(netlist).is_file():
        raise SynthError(f"{netlist} does not exist")

    # read the netlist as Yosys sees it
    json_path = Path(log_path).with_suffix(".json")
    json_path.unlink(missing_ok=True)
    status, output = run_yosys(["-q", "-f", "verilog", "-b", "json", "-o", json_path, netlist],
                               {}, log_path)
    if status != 0 or not json_path.is_file():
        detail = "; ".join(error_lines(output)) or f"yosys exited with status {status}"
        raise SynthError(f"cannot read the netlist {netlist}: {detail}")
    modules = json.loads(json_path.read_text())["modules"]
    if top not in modules:
        raise SynthError(f"{netlist} holds no module {top}")

    # cells outside the mappable set
    # An instance of an internal cell written as \$_XOR_ reads back with its backslash.
    for module in modules.values():
        for cell in module["cells"].values():
            cell["type"] = cell["type"].removeprefix("\\")
    counts = Counter(cell["type"] for cell in modules[top]["cells"].values())
    refused = Counter(cell["type"] for module in modules.values()
                      for cell in module["cells"].values() if cell["type"] not in allowed)
    if refused:
        reasons = []
        for kind, count in sorted(refused.items()):
            if fnmatch.fnmatchcase(kind, EXCLUDED):
                why = "excluded from mapping because its inputs come in pairs"
            elif kind in library and library[kind].physical_only:
                why = "a physical-only cell"
            elif kind in library and library[kind].dont_use:
                why = "marked dont_use in the Liberty"
            elif kind in library:
                why = "a library cell without a function"
            else:
                why = "not a library cell"
            reasons.append(f"{count} {kind} ({why})")
        raise SynthError(f"{netlist} holds cells that the library cannot place: "
                         f"{', '.join(reasons)}")

    # constants that reach an output or a cell input without a TIE cell
    tied = []
    for name, port in modules[top]["ports"].items():
        if port["direction"] == "output":
            tied += [f"output {name}[{index}] is {bit}" for index, bit in enumerate(port["bits"])
                     if bit in CONSTANT_BITS]
    for name, cell in modules[top]["cells"].items():
        for pin, bits in cell["connections"].items():
            if pin in library[cell["type"]].inputs:
                tied += [f"{cell['type']} {name} pin {pin} is {bit}" for bit in bits
                         if bit in CONSTANT_BITS]
    if tied:
        raise SynthError(f"{netlist} holds constants that no TIE cell drives: {'; '.join(tied)}")
    return counts


def prove(sources: list[Path], top: str, netlist: Path, models: Path, log_path: Path) -> int:
    """Prove the netlist, over the cells' Verilog models, equal to its source with
    synth/prove.tcl; the number of proven equivalence points."""
    model_files = sorted(Path(models).glob("*.v"))
    if not model_files:
        raise SynthError(f"no cell models (*.v) in {models}")
    environment = {"VERILOG_FILES": " ".join(str(Path(source).resolve()) for source in sources),
                   "TOP": top, "NETLIST": str(Path(netlist).resolve()),
                   "CELL_MODELS": " ".join(str(path.resolve()) for path in model_files)}
    status, output = run_yosys(["-c", PROVE_SCRIPT], environment, log_path)

    counts = [int(count) for count in EQUIV_CELLS.findall(output)]
    if status == 0 and PROVEN in output and counts and counts[-1] > 0:
        return counts[-1]

    # An unproven point is either a difference or a proof that equiv_simple and equiv_induct
    # could not close; both are failures.
    unproven = [name + index.replace(" ", "") for name, index in UNPROVEN.findall(output)]
    if unproven:
        raise SynthError(f"{netlist} is not proven equal to the source of {top} at "
                         f"{', '.join(unproven)} (log {log_path})")
    detail = "; ".join(error_lines(output)) or (f"yosys exited with status {status}" if status
                                                else "equiv_status proved no output")
    raise SynthError(f"the proof of {top} did not finish: {detail} (log {log_path})")


def say(text: str) -> None:
    print(text, flush=True)


def check_design(sources: list[Path], top: str, out: Path, liberty: Path = LIBERTY,
                 models: Path = MODELS, log=say) -> Result:
    """Map a design onto the library, check its cells and prove it equal to its source."""
    sources = [Path(source) for source in sources]
    if not sources:
        raise SynthError("no design sources given")
    missing = [str(source) for source in sources if not source.is_file()]
    if missing:
        raise SynthError(f"{', '.join(missing)} does not exist")
    library = read_library(liberty)
    check_functions(library)
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    netlist = out / f"{top}.mapped.v"

    log(f"mapping {top} onto {Path(liberty).name}")
    area = map_design(sources, top, liberty, netlist, out / f"{top}.map.log")

    log(f"checking the cells of {netlist}")
    counts = check_netlist(netlist, top, liberty, out / f"{top}.cells.log")
    if area is None:
        raise SynthError(f"the mapping log of {top} holds no chip area from stat -liberty "
                         f"(log {out / f'{top}.map.log'})")

    log(f"proving {netlist} equal to {' '.join(map(str, sources))}")
    points = prove(sources, top, netlist, models, out / f"{top}.prove.log")

    log(f"{top}: {sum(counts.values())} cells, {area:.3f} um2, {points} equivalence points proven")
    for kind, count in sorted(counts.items()):
        log(f"  {kind:<10} {count:>4}")
    return Result(top, netlist, counts, area)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(
        description="Map a design onto the library with Yosys and abc, and prove the mapped "
                    "netlist equal to the source.")
    parser.add_argument("sources", nargs="+", type=Path, help="Verilog sources of the design")
    parser.add_argument("--top", help="top module (default: the name of the first source)")
    parser.add_argument("--liberty", type=Path, default=LIBERTY)
    parser.add_argument("--models", type=Path, default=MODELS,
                        help="folder of the cells' Verilog models")
    parser.add_argument("--out", type=Path, default=Path("build/synth"))
    arguments = parser.parse_args(argv)
    top = arguments.top or arguments.sources[0].stem
    try:
        check_design(arguments.sources, top, arguments.out, arguments.liberty, arguments.models)
    except SynthError as error:
        print(f"synthesis of {top} failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
