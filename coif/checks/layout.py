"""Drawn shapes and labelled connectivity read back from a GDS file."""

from pathlib import Path

import gdstk

from ..tech import LAYERS, LABEL, PIN

# Conductor below, cut, conductor above. A cut joins only the first
# conductor below that holds it, so that a via3 on a MiM top plate lands on
# capm and not on the met3 plate under it.
STACK = [
    ("sd", "licon", "li"),
    ("poly", "licon", "li"),
    ("tap", "licon", "li"),
    ("li", "mcon", "met1"),
    ("met1", "via", "met2"),
    ("met2", "via2", "met3"),
    ("capm", "via3", "met4"),
    ("met3", "via3", "met4"),
]


class LayoutError(Exception):
    """The GDS cannot be read or does not hold what the check needs."""


def read_top(path):
    """The flattened top cell of a GDS file, in nm."""
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such GDS file")
    try:
        library = gdstk.read_gds(str(path), unit=1e-9)
    except Exception as error:          # gdstk raises plain errors on a bad stream
        raise LayoutError(f"{path}: unreadable GDS ({error})") from error
    tops = library.top_level()
    if len(tops) != 1:
        raise LayoutError(f"{path}: {len(tops)} top cells, expected one")
    return tops[0].copy(tops[0].name).flatten()


def merged(cell, name):
    """The shapes of one layer merged into polygons, abutting ones joined."""
    layer, datatype = LAYERS[name]
    polygons = cell.get_polygons(layer=layer, datatype=datatype)
    if not polygons:
        return []
    # A plain union leaves shapes that only share an edge apart, so close
    # them by growing 1 nm and shrinking back.
    grown = gdstk.offset(polygons, 1, join="miter", use_union=True)
    return gdstk.offset(grown, -1, join="miter")


def integer_points(polygon):
    points = []
    for x, y in polygon.points:
        if abs(x - round(x)) > 1e-6 or abs(y - round(y)) > 1e-6:
            raise LayoutError(f"vertex ({x}, {y}) is off the 1 nm database grid")
        points.append((int(round(x)), int(round(y))))
    return points


def center(polygon):
    (x0, y0), (x1, y1) = polygon.bounding_box()
    return ((x0 + x1) / 2, (y0 + y1) / 2)


def containing(point, polygons):
    """Index of the polygon that holds point, or None."""
    for index, polygon in enumerate(polygons):
        if polygon.contain(point):
            return index
    return None


class Nets:
    """Conductors of the cell joined through their cuts, named by labels."""

    def __init__(self, cell):
        self.shapes = {}
        poly = merged(cell, "poly")
        diff = merged(cell, "diff")
        self.shapes["poly"] = poly
        self.shapes["sd"] = gdstk.boolean(diff, poly, "not") if diff else []
        self.shapes["gate"] = gdstk.boolean(diff, poly, "and") if diff and poly else []
        for name in ("tap", "li", "met1", "met2", "met3", "capm", "met4"):
            self.shapes[name] = merged(cell, name)
        self.parent = {}
        cuts = {cut: merged(cell, cut) for _, cut, _ in STACK}
        landed = set()
        for lower, cut, upper in STACK:
            for number, polygon in enumerate(cuts[cut]):
                point = center(polygon)
                below = containing(point, self.shapes[lower])
                if below is None or (cut, number) in landed:
                    continue
                landed.add((cut, number))
                above = containing(point, self.shapes[upper])
                if above is not None:
                    self._join((lower, below), (upper, above))

        # labels, with the shape each lies on (None where it lies on none)
        self.labels = {}
        self.every_label = []
        for label in cell.labels:
            for layer, key in list(LABEL.items()) + list(PIN.items()):
                if (label.layer, label.texttype) == key and layer in self.shapes:
                    index = containing(label.origin, self.shapes[layer])
                    node = None if index is None else self._root((layer, index))
                    self.every_label.append((label.text, layer, tuple(label.origin), node))
                    if node is not None:
                        self.labels.setdefault(node, set()).add(label.text)

    def _root(self, node):
        while self.parent.get(node, node) != node:
            node = self.parent[node]
        return node

    def _join(self, first, second):
        first, second = self._root(first), self._root(second)
        if first != second:
            self.parent[first] = second

    def names(self, layer, index):
        return self.labels.get(self._root((layer, index)), set())

    def net_at(self, layer, point):
        index = containing(point, self.shapes[layer])
        return set() if index is None else self.names(layer, index)
