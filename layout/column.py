# ============================================================================
# column.py -- stacks drawn slices into one flat column for abutment checks
# ============================================================================
"""Usage: column.py SLICE.gds COLUMN.gds [COUNT]

Places COUNT slices (default 3) one above the other at the slice's height and
flattens them into the cell 'column'; the boundary layer is left out.
"""

import sys

import klayout.db as db

BOUNDARY_LAYER = 235


def stack(slice_path: str, column_path: str, count: int = 3) -> None:
    layout = db.Layout()
    layout.read(slice_path)
    cell = layout.cell("slice")
    if cell is None:
        raise SystemExit(f"{slice_path}: no cell 'slice'")
    pitch = cell.dbbox().top
    column = layout.create_cell("column")
    for index in range(count):
        column.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(0, index * pitch))))
    column.flatten(True)
    flat = db.Layout()
    flat.dbu = layout.dbu
    target = flat.create_cell("column")
    for layer in layout.layer_indexes():
        info = layout.get_info(layer)
        if info.layer == BOUNDARY_LAYER:
            continue
        target.shapes(flat.layer(info)).insert(column.shapes(layer))
    flat.write(column_path)


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        sys.exit(__doc__)
    stack(sys.argv[1], sys.argv[2], int(sys.argv[3]) if len(sys.argv) == 4 else 3)
