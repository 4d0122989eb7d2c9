"""Test layouts from boxes"""

import json
import sys

import klayout.db as db


def main():
    description = json.loads(open(sys.argv[1]).read())
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(description["top"])

    # place the boxes in a child cell when asked
    holder = top
    if description.get("nest"):
        holder = layout.create_cell("block")
        top.insert(db.CellInstArray(holder.cell_index(), db.Trans()))

    # draw each box on its layer
    for shape in description["boxes"]:
        index = layout.layer(*shape["layer"])
        holder.shapes(index).insert(db.DBox(*shape["box"]))

    # add the extra top cells
    for name in description.get("other_tops", []):
        layout.create_cell(name)

    layout.write(sys.argv[2])


if __name__ == "__main__":
    main()
