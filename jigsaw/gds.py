"""GDS writer on the kit's layers."""

from pathlib import Path

import klayout.db as db

from .template import LAYERS

DBU = 0.001


def write(name, shapes, pins, path):
    """Write one cell: `shapes` are Boxes, `pins` maps a port to its (x, y, box) label and pin shape."""
    layout = db.Layout()
    layout.dbu = DBU
    top = layout.create_cell(name)
    index = {key: layout.layer(*LAYERS[key]) for key in LAYERS}
    for box in shapes:
        if box.layer not in index:
            raise ValueError(f"{name}: no GDS layer for '{box.layer}'")
        top.shapes(index[box.layer]).insert(db.Box(box.x1, box.y1, box.x2, box.y2))
    for port, (x, y, pin) in sorted(pins.items()):
        top.shapes(index["Metal1.pin"]).insert(db.Box(pin.x1, pin.y1, pin.x2, pin.y2))
        top.shapes(index["Metal1.text"]).insert(db.Text(port, db.Trans(x, y)))
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    layout.write(str(path), options)
    return path
