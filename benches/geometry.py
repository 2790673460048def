#!/usr/bin/env python3
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "checks"))
from tile_layout import LayoutError, match_netlist, read_tile  # noqa: E402

BITCELL = "sram11t_cell"
USAGE = "usage: geometry.py [--netlist FILE] GDS"


def bitcell_boxes(top):
    boxes = []
    for instance in top.each_inst():
        if instance.cell.name == BITCELL:
            box = instance.cell.bbox()
            boxes += [box.transformed(trans) for trans in instance.cell_inst.each_cplx_trans()]
    if not boxes:
        raise LayoutError(f"no {BITCELL} instance in the top cell")
    return boxes


def pitches(boxes, dbu):
    # Columns may stand apart where a strap column comes between them, so
    # the x pitch is the least step; rows must all be one step apart.
    lefts = sorted({box.left for box in boxes})
    bottoms = sorted({box.bottom for box in boxes})
    if len(lefts) < 2 or len(bottoms) < 2:
        raise LayoutError(f"{BITCELL} instances stand at {len(lefts)} x and {len(bottoms)} y positions, "
                            "and a pitch needs two of each")
    x_steps = [right - left for left, right in zip(lefts, lefts[1:])]
    y_steps = sorted({top - bottom for bottom, top in zip(bottoms, bottoms[1:])})
    if len(y_steps) > 1:
        raise LayoutError(f"{BITCELL} rows are not evenly spaced "
                            f"(steps of {y_steps[0] * dbu:.3f} to {y_steps[-1] * dbu:.3f} um)")
    return min(x_steps), y_steps[0]


def main(argv):
    netlist = None
    if len(argv) == 3 and argv[0] == "--netlist":
        netlist = argv[1]
        argv = argv[2:]
    if len(argv) != 1 or argv[0].startswith("-"):
        print(f"geometry: {USAGE}", file=sys.stderr)
        return 2
    path = argv[0]

    try:
        layout, top = read_tile(path)
        if netlist is not None:
            match_netlist(layout, top, netlist)
        boxes = bitcell_boxes(top)
        x_pitch, y_pitch = pitches(boxes, layout.dbu)
    except LayoutError as error:
        print(f"geometry: {path}: {error}", file=sys.stderr)
        return 2

    area = layout.dbu * layout.dbu
    print(f"bitcell_um2 = {x_pitch * y_pitch * area:.4f}")
    print(f"tile_um2_per_bit = {top.bbox().area() * area / len(boxes):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
