"""Writes a laygo2 design and its template cells to GDS with gdstk."""

import gdstk
import numpy as np

from .geometry import Box, Drawing
from .layers import LABEL, PIN, gds_layer
from .library import LIBRARY

UM = 1e-3  # nm to um

# laygo2 transform -> (rotation in degrees, reflection about x before rotation)
TRANSFORMS = {
    "R0": (0, False),
    "R90": (90, False),
    "R180": (180, False),
    "R270": (270, False),
    "MX": (0, True),
    "MY": (180, True),
}


def _rect_box(rect):
    (x0, y0), (x1, y1) = np.sort(np.asarray(rect.xy), axis=0)
    layer, purpose = rect.layer[0], rect.layer[1]
    return Box(layer, int(x0 - rect.hextension), int(y0 - rect.vextension),
               int(x1 + rect.hextension), int(y1 + rect.vextension), purpose)


def _transform_point(x, y, transform):
    rotation, reflect = TRANSFORMS[transform]
    if reflect:
        y = -y
    for _ in range(rotation // 90):
        x, y = -y, x
    return x, y


def placed_box(box, instance):
    if instance.shape is not None:
        raise ValueError(f"instance {instance.name} is an array; arrays are not written")
    if instance.transform not in TRANSFORMS:
        raise ValueError(f"instance {instance.name} has an unknown transform {instance.transform}")
    ax, ay = _transform_point(box.x0, box.y0, instance.transform)
    bx, by = _transform_point(box.x1, box.y1, instance.transform)
    dx, dy = int(instance.xy[0]), int(instance.xy[1])
    return Box(box.layer, min(ax, bx) + dx, min(ay, by) + dy, max(ax, bx) + dx, max(ay, by) + dy, box.purpose)


class Placement:
    """Where a subcell sits, in the shape that placed_box reads."""

    def __init__(self, name, xy, transform):
        self.name, self.xy, self.transform, self.shape = name, xy, transform, None


def drawing_boxes(name, library=LIBRARY):
    """Every drawn shape of a template cell, its subcells expanded."""
    drawing = library.drawings[name]
    boxes = list(drawing.boxes)
    for child, xy, transform in drawing.refs:
        boxes.extend(placed_box(box, Placement(child, xy, transform)) for box in drawing_boxes(child, library))
    return boxes


def flatten(design, library=LIBRARY):
    """Every shape of the design in its own coordinates, template cells expanded."""
    boxes = [_rect_box(rect) for rect in design.rects.values()]
    for instance in design.instances.values():
        boxes.extend(placed_box(box, instance) for box in drawing_boxes(instance.cellname, library))
    for pin in design.pins.values():
        (x0, y0), (x1, y1) = np.sort(np.asarray(pin.xy), axis=0)
        boxes.append(Box(pin.layer[0], int(x0), int(y0), int(x1), int(y1), "pin"))
    return boxes


def as_drawing(design, library=LIBRARY):
    """A design registered as a template cell that keeps its subcells as references.

    Pins become the drawing's pins; their pin shapes and labels are left out, so that only
    the top cell of a GDS carries labels.
    """
    drawing = Drawing(design.cellname, boxes=[_rect_box(rect) for rect in design.rects.values()])
    for instance in design.instances.values():
        if instance.shape is not None:
            raise ValueError(f"instance {instance.name} is an array; arrays are not written")
        drawing.refs.append((instance.cellname, (int(instance.xy[0]), int(instance.xy[1])), instance.transform))
    for pin in design.pins.values():
        (x0, y0), (x1, y1) = np.sort(np.asarray(pin.xy), axis=0)
        drawing.pins[pin.netname] = Box(pin.layer[0], int(x0), int(y0), int(x1), int(y1))
    boxes = drawing.boxes + [box for child, xy, transform in drawing.refs
                             for box in (placed_box(b, Placement(child, xy, transform)) for b in drawing_boxes(child, library))]
    drawing.size = (max(box.x1 for box in boxes), max(box.y1 for box in boxes))
    return library.register(drawing)


def _add_box(cell, box):
    cell.add(gdstk.rectangle((box.x0 * UM, box.y0 * UM), (box.x1 * UM, box.y1 * UM),
                             *gds_layer(box.layer, box.purpose)))


def write_gds(design, path, library=LIBRARY):
    """Write the design as a top cell that references one GDS cell per template."""
    gds = gdstk.Library(name=design.libname or "mazetta", unit=1e-6, precision=1e-9)
    cells = {}

    def template_cell(name):
        if name not in cells:
            cell = gdstk.Cell(name)
            drawing = library.drawings[name]
            for box in drawing.boxes:
                _add_box(cell, box)
            for child, xy, transform in drawing.refs:
                rotation, reflect = TRANSFORMS[transform]
                cell.add(gdstk.Reference(template_cell(child), origin=(xy[0] * UM, xy[1] * UM),
                                         rotation=np.radians(rotation), x_reflection=reflect))
            cells[name] = cell
            gds.add(cell)
        return cells[name]

    top = gdstk.Cell(design.cellname)
    for rect in design.rects.values():
        _add_box(top, _rect_box(rect))
    for instance in design.instances.values():
        if instance.shape is not None:
            raise ValueError(f"instance {instance.name} is an array; arrays are not written")
        rotation, reflect = TRANSFORMS[instance.transform]
        top.add(gdstk.Reference(template_cell(instance.cellname),
                                origin=(instance.xy[0] * UM, instance.xy[1] * UM),
                                rotation=np.radians(rotation), x_reflection=reflect))
    for pin in design.pins.values():
        layer = pin.layer[0]
        if layer not in PIN:
            raise ValueError(f"pin {pin.netname} is on {layer}, which has no pin purpose")
        (x0, y0), (x1, y1) = np.sort(np.asarray(pin.xy), axis=0)
        top.add(gdstk.rectangle((x0 * UM, y0 * UM), (x1 * UM, y1 * UM), *PIN[layer]))
        top.add(gdstk.Label(pin.netname, ((x0 + x1) / 2 * UM, (y0 + y1) / 2 * UM),
                            layer=LABEL[layer][0], texttype=LABEL[layer][1]))
    # a text without a pin shape names a net and makes no port
    for text in design.texts.values():
        layer = text.layer[0]
        if layer not in LABEL:
            raise ValueError(f"text {text.text} is on {layer}, which has no label purpose")
        x, y = np.asarray(text.xy, dtype=float).reshape(-1, 2)[0]
        top.add(gdstk.Label(text.text, (x * UM, y * UM), layer=LABEL[layer][0], texttype=LABEL[layer][1]))
    gds.add(top)
    gds.write_gds(str(path))
    return path
