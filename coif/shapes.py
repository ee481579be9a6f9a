"""Snapped rectangles and cut arrays."""

import numbers
import re

from .tech import GRID, CUTS, rule

NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


def snap_down(value):
    """The grid point at or below a coordinate in nm."""
    return (int(value // 1) // GRID) * GRID


def whole(value, name, least=None, on_grid=False):
    """An int from an int, an integral float or a numpy integer; sizes are in nm,
    and with on_grid a multiple of the manufacturing grid"""
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ValueError(f"{name} = {value!r} is not a number")
    if isinstance(value, numbers.Integral):
        value = int(value)
    elif float(value).is_integer():
        value = int(value)
    else:
        raise ValueError(f"{name} = {value!r} is not a whole number (sizes are integers in nm)")
    if least is not None and value < least:
        raise ValueError(f"{name} = {value} is under {least}")
    if on_grid and value % GRID:
        raise ValueError(f"{name} = {value} is off the {GRID} nm grid")
    return value


def spice_name(name, what):
    """A name that SPICE and the GDS labels read as one token"""
    if not isinstance(name, str) or not NAME.fullmatch(name):
        raise ValueError(f"{what} {name!r} is not a name: use letters, digits and _, "
                         f"starting with a letter or _")
    return name


class Rect:
    __slots__ = ("x0", "y0", "x1", "y1")

    def __init__(self, x0, y0, x1, y1):
        x0, x1 = sorted((int(x0), int(x1)))
        y0, y1 = sorted((int(y0), int(y1)))
        for value in (x0, y0, x1, y1):
            if value % GRID:
                raise ValueError(f"coordinate {value} nm is off the {GRID} nm grid")
        if x1 <= x0 or y1 <= y0:
            raise ValueError(f"empty rectangle {x0} {y0} {x1} {y1}")
        self.x0, self.y0, self.x1, self.y1 = x0, y0, x1, y1

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    @property
    def cx(self):
        return (self.x0 + self.x1) / 2

    @property
    def cy(self):
        return (self.y0 + self.y1) / 2

    def grow(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Rect(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)

    def moved(self, dx, dy):
        return Rect(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def union(self, other):
        return Rect(min(self.x0, other.x0), min(self.y0, other.y0),
                    max(self.x1, other.x1), max(self.y1, other.y1))

    def tuple(self):
        return (self.x0, self.y0, self.x1, self.y1)

    def __eq__(self, other):
        return isinstance(other, Rect) and self.tuple() == other.tuple()

    def __hash__(self):
        return hash(self.tuple())

    def __repr__(self):
        return f"Rect({self.x0}, {self.y0}, {self.x1}, {self.y1})"


def centered(cx, cy, width, height):
    """A rectangle of the given size whose lower left corner is snapped."""
    x0 = snap_down(cx - width / 2)
    y0 = snap_down(cy - height / 2)
    return Rect(x0, y0, x0 + width, y0 + height)


def bounding(rects):
    rects = list(rects)
    box = rects[0]
    for rect in rects[1:]:
        box = box.union(rect)
    return box


def positions(low, high, size, space):
    """Cut origins along one axis, centred in [low, high]."""
    count = (high - low + space) // (size + space)
    if count < 1:
        return []
    used = count * size + (count - 1) * space
    start = low + snap_down((high - low - used) / 2)
    return [start + i * (size + space) for i in range(count)]


def cut_array(layer, area, space=None):
    """Cuts of the given layer filling an area (the cuts' own extent)."""
    size = rule(CUTS[layer][0])
    space = rule(CUTS[layer][1]) if space is None else space
    xs = positions(area.x0, area.x1, size, space)
    ys = positions(area.y0, area.y1, size, space)
    return [Rect(x, y, x + size, y + size) for x in xs for y in ys]
