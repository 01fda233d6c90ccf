"""zone-knit command line"""

from __future__ import annotations

import argparse
import sys
from pathlib import Path

from .cell import BuildError
from .rules import default_table, load_rules
from .template import make_template


def command_build(args) -> None:
    from .build import build_cell

    # try every netlist, then report the ones that failed
    failed = []
    for netlist in args.netlists:
        try:
            build_cell(netlist, args.out, args.rules)
        except BuildError as error:
            print(f"zone-knit: error: {error}", file=sys.stderr)
            failed.append(netlist)
    if failed:
        raise BuildError(f"{len(failed)} of {len(args.netlists)} netlists failed: "
                         f"{', '.join(failed)}")


def command_template(args) -> None:
    table = args.rules or default_table()
    template = make_template(load_rules(table))
    print(f"Row template from {table}")
    for line in template.lines():
        print("  " + line)


def command_size(args) -> None:
    from .sizing import size_cell

    for toml in args.tomls:
        toml = Path(toml)
        out = toml.with_suffix(".spice")
        size_cell(toml, out, rules=args.rules)
        print(f"{toml} -> {out}")


def command_ratio(args) -> None:
    from .sizing import write_sizing

    write_sizing(args.output, rules=args.rules)


def command_characterise(args) -> None:
    from .build import load_cell_list
    from .characterise import characterise, load_corners

    cells = args.cells or load_cell_list()
    characterise(cells, load_corners(), args.out, args.jobs)


def command_margin(args) -> None:
    from .margin import write_margin_bench

    write_margin_bench(args.tomls, args.output)


def command_techlef(args) -> None:
    from .cell import write_file
    from .techlef import tech_lef

    write_file(args.output, tech_lef(load_rules(args.rules)))
    print(f"wrote {args.output}")


def command_site(args) -> None:
    from .cell import write_file
    from .lef import site_lef

    write_file(args.output, site_lef())
    print(f"wrote {args.output}")


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="zone-knit",
                                     description="SKY130 standard cells from transistor netlists")
    parser.add_argument("--rules", default=None,
                        help="design-rule table (default: rules/sky130.rules here, else the "
                             "one beside the package)")
    commands = parser.add_subparsers(dest="command", required=True)

    build = commands.add_parser("build", help="draw cells from sized netlists")
    build.add_argument("netlists", nargs="+")
    build.add_argument("--out", default="build", help="folder that receives gds/, lef/ "
                       "and verilog/")
    build.set_defaults(run=command_build)

    template = commands.add_parser("template", help="print the row template and finger budgets")
    template.set_defaults(run=command_template)

    size = commands.add_parser("size", help="write cells/NAME.spice from cells/NAME.toml")
    size.add_argument("tomls", nargs="+")
    size.set_defaults(run=command_size)

    ratio = commands.add_parser("ratio", help="measure the P/N ratio at tt and write "
                                "cells/sizing.toml")
    ratio.add_argument("--output", default="cells/sizing.toml")
    ratio.set_defaults(run=command_ratio)

    characterise = commands.add_parser("characterise", help="write Liberty at every corner "
                                       "from the extracted cells")
    characterise.add_argument("cells", nargs="*", help="default: signoff/cells.toml")
    characterise.add_argument("-j", "--jobs", type=int, default=None,
                              help="ngspice processes at once (default: the number of cores)")
    characterise.add_argument("--out", default="build/liberty")
    characterise.set_defaults(run=command_characterise)

    margin = commands.add_parser("margin-bench", help="write the DCVSL margin bench from "
                                 "the DCVSL cells' descriptions")
    margin.add_argument("tomls", nargs="+")
    margin.add_argument("--output", default="benches/dcvsl_margin.sp")
    margin.set_defaults(run=command_margin)

    techlef = commands.add_parser("techlef", help="write the technology LEF from the rule "
                                  "table")
    techlef.add_argument("--output", default="lef/zk_tech.lef")
    techlef.set_defaults(run=command_techlef)

    site = commands.add_parser("site", help="write the site LEF")
    site.add_argument("--output", default="lef/zk_site.lef")
    site.set_defaults(run=command_site)

    args = parser.parse_args(argv)
    try:
        args.run(args)
    except BuildError as error:
        print(f"zone-knit: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
