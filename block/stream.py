"""Proving block GDS from the routed DEF"""

import argparse
import re
import sys
from pathlib import Path

import klayout.db as db
from tap_distance import library_lefs
from zone_knit.template import LAYERS, ROUTING_LAYERS

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "block"

# technology LEF layers, bottom up
METALS = ("li1", "met1", "met2", "met3", "met4", "met5")
CUTS = ("mcon", "via", "via2", "via3", "via4")
GDS_LAYERS = LAYERS | ROUTING_LAYERS


class StreamError(Exception):
    pass


def layer_map(layers=GDS_LAYERS):
    """Lines of a LEF/DEF layer map file from the technology's layer names to GDS numbers."""
    wanted = ["boundary", *CUTS]
    wanted += [f"{name}{purpose}" for name in METALS for purpose in ("", ".pin", ".label")]
    if missing := [name for name in wanted if name not in layers]:
        raise StreamError(f"no GDS layer for {', '.join(missing)}")
    lines = ["DIEAREA ALL {} {}".format(*layers["boundary"])]

    # put a DEF pin on the drawing and the pin layer both, as the kit's cells have them
    for name in METALS:
        lines.append("{} NET,SPNET,VIA,PIN {} {}".format(name, *layers[name]))
        lines.append("{} PIN {} {}".format(name, *layers[f"{name}.pin"]))
        lines.append("NAME {}/PIN {} {}".format(name, *layers[f"{name}.label"]))
    for name in CUTS:
        lines.append("{} NET,SPNET,VIA {} {}".format(name, *layers[name]))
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
