# Resistor marker layers

"""Adds the layers that Magic leaves out of its poly resistors.

Magic writes rppd and rhigh without EXTBlock (111/0), and rhigh without nSD
(7/0). This script reads the GDS that Magic wrote and adds both over each
resistor's body and contact heads, in the resistor's own cell.

    $PYTHON_EXE layout/resistor_layers.py IN.gds OUT.gds
"""

import sys

import klayout.db as db

GATPOLY = (5, 0)
SALBLOCK = (28, 0)
NSD = (7, 0)
EXTBLOCK = (111, 0)

# Reach of the marker past the poly heads, um
HEAD_MARGIN = 0.18


def main(source, target):
    layout = db.Layout()
    layout.read(source)
    poly = layout.layer(*GATPOLY)
    salblock = layout.layer(*SALBLOCK)
    nsd = layout.layer(*NSD)
    extblock = layout.layer(*EXTBLOCK)
    margin = int(round(HEAD_MARGIN / layout.dbu))
    count = 0
    for cell in layout.each_cell():
        kind = cell.name.split("_")[0]
        if kind not in ("rppd", "rhigh"):
            continue
        # Span the salicide block's width and the poly's length
        block = db.Region(cell.shapes(salblock)).bbox()
        heads = db.Region(cell.shapes(poly)).bbox()
        if block.empty() or heads.empty():
            raise SystemExit(f"resistor_layers: {cell.name} has no body")
        marker = db.Box(block.left, heads.bottom - margin, block.right, heads.top + margin)
        cell.shapes(extblock).insert(marker)
        if kind == "rhigh":
            cell.shapes(nsd).insert(marker)
        count += 1
        print(f"resistor_layers: {cell.name} marked as {kind}")
    layout.write(target)
    print(f"resistor_layers: {count} resistor cells, wrote {target}")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
