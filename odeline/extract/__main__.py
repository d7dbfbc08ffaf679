"""Own extraction command"""
import argparse
import sys

from odeline import tech
from odeline.extract import block_layout, cell_netlist, lines, spiral_netlist
from odeline.models import inductor


def main(argv):
    parser = argparse.ArgumentParser(prog=cell_netlist.TOOL,
                                     description="Write a drawn cell's extracted netlist: kit devices, inductor2, "
                                                 "R and C; a block's spirals as instances of their own extraction.")
    parser.add_argument("gds", help="the cell's GDS, one top cell: a device cell, a spiral or a block that places "
                                    "spiral cells")
    parser.add_argument("schematic", help="the cell's schematic netlist, a block's with its cells' subckts: its "
                                          "ports, models and parameters")
    parser.add_argument("out", help="the extracted netlist to write")
    parser.add_argument("--sub-short", action="store_true",
                        help="put a spiral's oxide C straight onto the substrate (its top at ground)")
    arguments = parser.parse_args(argv[1:])
    try:
        path = cell_netlist.extract(arguments.gds, arguments.schematic, arguments.out, arguments.sub_short)
    except (cell_netlist.ExtractError, block_layout.BlockError, spiral_netlist.ExtractError, lines.LinesError,
            tech.KitError, inductor.TableError) as error:
        print(f"extract: error: {error}", file=sys.stderr)
        return 1
    print(f"extract: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
