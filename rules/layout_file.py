# GDS input for the rule scripts
from pathlib import Path

import klayout.db as db

GDS_HEADER = b"\x00\x06\x00\x02"


class InputError(Exception):
    pass


def read_top(path, top_name):
    path = Path(path)

    # refuse anything but a readable GDS
    if not path.is_file():
        raise InputError(f"missing GDS file {path}")
    with path.open("rb") as stream:
        if stream.read(4) != GDS_HEADER:
            raise InputError(f"{path} is not a GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise InputError(f"cannot read {path}: {error}") from None

    # find the top cell
    cell = layout.cell(top_name)
    if cell is None:
        raise InputError(f"{path} has no cell named {top_name}")
    print(f"read {path}: cell {top_name}, database unit {layout.dbu} um", flush=True)
    return layout, cell


def flat_region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


def to_dbu(layout, microns, name):
    units = microns / layout.dbu
    if abs(units - round(units)) > 1e-6:
        raise InputError(f"{name} of {microns} um is not a whole number of database units ({layout.dbu} um)")
    return int(round(units))


def box_text(layout, box):
    unit = layout.dbu
    return (f"({box.left * unit:.3f}, {box.bottom * unit:.3f}; "
            f"{box.right * unit:.3f}, {box.top * unit:.3f}) um")
