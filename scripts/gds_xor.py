#!/usr/bin/env python3
# ----------------------------------------------------------------------
# gds_xor.py    Geometric XOR of two GDS files, cell by cell
# ----------------------------------------------------------------------
"""Compare the drawn geometry of two GDS files.

usage: gds_xor.py OLD.gds NEW.gds [CELL ...]

For each named cell (the top cell of OLD when none is named), both
layouts are flattened and every layer's polygons are XORed. Each layer
with a difference is printed with its area in um^2, and the script exits
1 when any cell differs or is missing from either file, 0 when the XOR
is empty on every layer. Labels and cell names are not compared.
"""

import sys

import klayout.db as kdb


def load(path):
    layout = kdb.Layout()
    layout.read(path)
    return layout


def layer_regions(layout, cell_name):
    cell = layout.cell(cell_name)
    if cell is None:
        return None
    regions = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        region = kdb.Region(cell.begin_shapes_rec(index))
        if not region.is_empty():
            regions[(info.layer, info.datatype)] = region
    return regions, layout.dbu


def compare(old, new, cell_name):
    """Lines describing the differences of one cell; empty when none."""
    a, b = layer_regions(old, cell_name), layer_regions(new, cell_name)
    if a is None or b is None:
        return [f"{cell_name}: missing from {'the old' if a is None else 'the new'} file"]
    (old_regions, dbu), (new_regions, new_dbu) = a, b
    if abs(dbu - new_dbu) > 1e-12:
        return [f"{cell_name}: database units {dbu} and {new_dbu} differ"]
    lines = []
    for key in sorted(set(old_regions) | set(new_regions)):
        diff = old_regions.get(key, kdb.Region()) ^ new_regions.get(key, kdb.Region())
        if not diff.is_empty():
            lines.append(f"{cell_name}: layer {key[0]}/{key[1]} differs by {diff.area() * dbu * dbu:.4f} um^2")
    return lines


def main(argv):
    if len(argv) < 3:
        print(__doc__, file=sys.stderr)
        return 2
    old, new = load(argv[1]), load(argv[2])
    cells = argv[3:] or [old.top_cell().name]
    failed = False
    for cell_name in cells:
        lines = compare(old, new, cell_name)
        failed |= bool(lines)
        print("\n".join(lines) if lines else f"{cell_name}: XOR empty on every layer")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
