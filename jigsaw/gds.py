"""GDS writer on the kit's layers."""

from pathlib import Path

import klayout.db as db

from .template import LAYERS

DBU = 0.001


def write(name, shapes, pins, path, labels=()):
    """Write one cell: `shapes` are Boxes, `pins` maps a port to its (x, y, box) label and pin shape, and
    `labels` are (text, x, y) labels with no pin shape."""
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
    for text, x, y in labels:
        top.shapes(index["Metal1.text"]).insert(db.Text(text, db.Trans(x, y)))
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    layout.write(str(path), options)
    return path


class GdsError(Exception):
    pass


def read_pins(path):
    """Each labelled Metal1 pin box of a cell's GDS, in nm: {port: (x1, y1, x2, y2)}."""
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise GdsError(f"cannot read GDS {path}: {error}") from error
    if len(layout.top_cells()) != 1:
        raise GdsError(f"{path} has {len(layout.top_cells())} top cells, not one")
    top = layout.top_cells()[0]
    boxes = [s.box for s in top.shapes(layout.layer(*LAYERS["Metal1.pin"])).each() if s.is_box()]
    pins = {}
    for shape in top.shapes(layout.layer(*LAYERS["Metal1.text"])).each():
        if not shape.is_text():
            continue
        text = shape.text
        holders = [b for b in boxes if b.contains(db.Point(text.x, text.y))]
        if len(holders) != 1:
            raise GdsError(f"{path}: label {text.string} lies on {len(holders)} pin boxes, not one")
        box = holders[0]
        pins[text.string] = (box.left, box.bottom, box.right, box.top)
    return pins
