"""Rectangles in integer nm, the drawing unit of every template."""

from dataclasses import dataclass, field

GRID_NM = 5  # manufacturing grid


@dataclass(frozen=True)
class Box:
    layer: str
    x0: int
    y0: int
    x1: int
    y1: int
    purpose: str = "drawing"

    def __post_init__(self):
        for value in (self.x0, self.y0, self.x1, self.y1):
            if not isinstance(value, int):
                raise TypeError(f"{self.layer} box coordinate {value!r} is not an integer nm")
            if value % GRID_NM:
                raise ValueError(f"{self.layer} box coordinate {value} nm is off the {GRID_NM} nm grid")
        if self.x1 <= self.x0 or self.y1 <= self.y0:
            raise ValueError(f"{self.layer} box ({self.x0}, {self.y0}, {self.x1}, {self.y1}) is empty")

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    def moved(self, dx, dy):
        return Box(self.layer, self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy, self.purpose)


@dataclass
class Drawing:
    """A template cell: its shapes, its pins and its placement box."""

    name: str
    boxes: list = field(default_factory=list)
    pins: dict = field(default_factory=dict)      # pin name -> Box on a conducting layer
    size: tuple = (0, 0)                          # placement box from the origin, nm
    refs: list = field(default_factory=list)      # (cell name, (x, y), transform) of placed subcells

    def add(self, layer, x0, y0, x1, y1):
        box = Box(layer, snap(x0), snap(y0), snap(x1), snap(y1))
        self.boxes.append(box)
        return box

    def on(self, layer):
        return [box for box in self.boxes if box.layer == layer]


def snap(value, grid=GRID_NM):
    """Round a length in nm to the manufacturing grid, refusing a value off it by more than 1 nm."""
    rounded = int(round(value / grid)) * grid
    if abs(rounded - value) > 1:
        raise ValueError(f"{value} nm is off the {grid} nm grid")
    return rounded


def snap_down(value, grid=GRID_NM):
    return int(value // grid) * grid


def snap_up(value, grid=GRID_NM):
    return -int((-value) // grid) * grid
