import argparse
import sys

import klayout.db as db

parser = argparse.ArgumentParser(description="Write a copy of a GDS without one cell.")
parser.add_argument("source")
parser.add_argument("target")
parser.add_argument("cell")
args = parser.parse_args()

layout = db.Layout()
layout.read(args.source)
cell = layout.cell(args.cell)
if cell is None:
    print(f"drop_cell: cell {args.cell} not in {args.source}", file=sys.stderr)
    sys.exit(1)
layout.delete_cell(cell.cell_index())
layout.write(args.target)
