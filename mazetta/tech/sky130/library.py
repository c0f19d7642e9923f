"""Template cells by name, each both a Drawing for GDS and a laygo2 template for placement."""

import numpy as np
from laygo2.object.physical import Pin
from laygo2.object.template import NativeInstanceTemplate

from . import templates

LIBNAME = "mazetta"


class TemplateLibrary:
    def __init__(self):
        self.drawings = {}

    def register(self, drawing):
        known = self.drawings.get(drawing.name)
        if known is not None and known.boxes != drawing.boxes:
            raise ValueError(f"two different drawings are named {drawing.name}")
        self.drawings[drawing.name] = drawing
        return drawing

    def template(self, name):
        if name not in self.drawings:
            raise KeyError(f"no template cell named {name!r}")
        drawing = self.drawings[name]
        pins = {
            pin: Pin(xy=[[box.x0, box.y0], [box.x1, box.y1]], layer=[box.layer, "drawing"], netname=pin)
            for pin, box in drawing.pins.items()
        }
        return NativeInstanceTemplate(libname=LIBNAME, cellname=name,
                                      bbox=np.array([[0, 0], list(drawing.size)]), pins=pins)

    def mos(self, kind, fingers, width, length, gate="bottom"):
        return self.template(self.register(templates.mos(kind, fingers, width, length, gate)).name)

    def xhigh_po(self, width, length):
        return self.template(self.register(templates.xhigh_po(width, length)).name)

    def tap(self, kind, columns):
        return self.template(self.register(templates.tap(kind, columns)).name)


LIBRARY = TemplateLibrary()
for _via in (templates.mcon_via(), templates.via1(), templates.via2()):
    LIBRARY.register(_via)
