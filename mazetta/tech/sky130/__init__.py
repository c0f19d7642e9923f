"""SKY130 technology for the primitives layer: layers, rules, grids, templates and GDS export."""

from . import layers, rules, templates, geometry
from .library import LIBRARY

NAME = "sky130"
