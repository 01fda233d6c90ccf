"""Proving block GDS from the routed DEF"""

import argparse
import re
import sys
from pathlib import Path

import klayout.db as db
from tap_distance import library_lefs

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "block"

# technology LEF layers to GDS layers
METALS = {"li1": 67, "met1": 68, "met2": 69, "met3": 70, "met4": 71, "met5": 72}
CUTS = {"mcon": (67, 44), "via": (68, 44), "via2": (69, 44), "via3": (70, 44), "via4": (71, 44)}
DRAWING, PIN, LABEL = 20, 16, 5
BOUNDARY = (235, 4)


class StreamError(Exception):
    pass


def layer_map():
    """Lines of a LEF/DEF layer map file from the technology's layer names to GDS numbers."""
    lines = [f"DIEAREA ALL {BOUNDARY[0]} {BOUNDARY[1]}"]

    # put a DEF pin on the drawing and the pin layer both, as the kit's cells have them
    for name, number in METALS.items():
        lines.append(f"{name} NET,SPNET,VIA,PIN {number} {DRAWING}")
        lines.append(f"{name} PIN {number} {PIN}")
        lines.append(f"NAME {name}/PIN {number} {LABEL}")
    for name, (number, datatype) in CUTS.items():
        lines.append(f"{name} NET,SPNET,VIA {number} {datatype}")
    return "\n".join(lines) + "\n"


def design_masters(def_path):
    text = def_path.read_text(errors="replace")
    design = re.search(r"^\s*DESIGN\s+(\S+)\s*;", text, re.M)
    components = re.search(r"^\s*COMPONENTS\s+\d+\s*;(.*?)^\s*END COMPONENTS", text, re.M | re.S)
    if not design or not components or "END DESIGN" not in text:
        raise StreamError(f"{def_path} is not a whole DEF")
    masters = set(re.findall(r"^\s*-\s+\S+\s+(\S+)", components[1], re.M))
    return design[1], masters


def stream(def_path, lef_paths, gds_folder, output, map_path):
    top_name, masters = design_masters(def_path)
    print(f"{def_path}: design {top_name}, {len(masters)} cells")

    # read the cell layouts
    cells = db.Layout()
    for master in sorted(masters):
        path = gds_folder / f"{master}.gds"
        if not path.exists():
            raise StreamError(f"{path} is missing for the cell {master}")
        cells.read(str(path))
        if not cells.has_cell(master):
            raise StreamError(f"{path} holds no cell {master}")
    print(f"read {len(masters)} cell layouts from {gds_folder}")

    # read the DEF with the cells in place of their abstracts
    map_path.write_text(layer_map())
    config = db.LEFDEFReaderConfiguration()
    config.lef_files = [str(path.resolve()) for path in lef_paths]
    config.read_lef_with_def = False
    config.map_file = str(map_path.resolve())
    config.macro_resolution_mode = 2
    config.macro_layouts = [cells]
    options = db.LoadLayoutOptions()
    options.lefdef_config = config
    layout = db.Layout()
    layout.read(str(def_path), options)

    # check that every cell came through drawn
    tops = [cell for cell in layout.top_cells()]
    if len(tops) != 1:
        raise StreamError(f"the DEF gave {len(tops)} top cells")
    top = tops[0]
    for master in masters:
        if not layout.has_cell(master):
            raise StreamError(f"the block's GDS has no cell {master}")
        cell = layout.cell(master)
        if cell.is_ghost_cell() or cell.is_empty():
            raise StreamError(f"the cell {master} came through empty")
    top.name = top_name

    output.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(output))
    layers = sorted(f"{info.layer}/{info.datatype}" for info in layout.layer_infos())
    print(f"wrote {output}: top cell {top.name}, {len(masters)} cells, layers {' '.join(layers)}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--def", dest="def_path", type=Path, default=BUILD / "block.def")
    parser.add_argument("--lef", type=Path, default=ROOT / "build" / "lef")
    parser.add_argument("--gds", type=Path, default=ROOT / "build" / "gds")
    parser.add_argument("--output", type=Path, default=BUILD / "block.gds")
    arguments = parser.parse_args(argv)

    lefs = [arguments.lef / "zk_tech.lef", *library_lefs(arguments.lef)]
    missing = [str(path) for path in [arguments.def_path, *lefs] if not path.exists()]
    try:
        if missing:
            raise StreamError(f"missing {', '.join(missing)}")
        stream(arguments.def_path, lefs, arguments.gds, arguments.output, arguments.output.with_suffix(".map"))
    except StreamError as error:
        sys.exit(f"stream.py: {error}")


if __name__ == "__main__":
    main()
