"""Cell: geometry, devices and pins, and the three views."""

import numbers
from collections import Counter
from pathlib import Path

import gdstk

from .shapes import Rect, bounding, spice_name
from .tech import LAYERS, LABEL, PIN, DBU_UM

# every cell written in this run, by its file, so that a second cell of the
# same name cannot overwrite the first without notice
WRITTEN = {}


def um(nm):
    """Format a length in nm as um for a netlist or pin list."""
    text = f"{nm / 1000:.3f}".rstrip("0").rstrip(".")
    return text or "0"


class Device:
    """One kit device with its terminal nets, in the kit's terminal order."""

    def __init__(self, name, model, nodes, **params):
        self.name = spice_name(name, "device")
        self.model = model
        self.nodes = [spice_name(node, f"net of device {name}") for node in nodes]
        self.params = params

    def renamed(self, prefix, nets):
        nodes = [nets.get(node, f"{prefix}_{node}") for node in self.nodes]
        return Device(f"{prefix}_{self.name}", self.model, nodes, **self.params)

    def line(self):
        values = " ".join(f"{key}={_value(value)}" for key, value in self.params.items())
        return f"X{self.name} {' '.join(self.nodes)} {self.model} {values}".rstrip()


def _value(value):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral):
        raise ValueError(f"device parameter {value!r} is not a whole number of nm")
    return um(int(value))


class Pin:
    def __init__(self, name, direction, layer, rect):
        self.name = name
        self.direction = direction
        self.layer = layer
        self.rect = rect


class Cell:
    def __init__(self, name):
        self.name = spice_name(name, "cell")
        self.shapes = []
        self.devices = []
        self.pins = []
        self.ports = []
        self.prefixes = set()
        self.placed = []
        self.references = []

    # geometry
    def add(self, layer, rect):
        if layer not in LAYERS:
            raise KeyError(f"unknown layer {layer}")
        if not isinstance(rect, Rect):
            rect = Rect(*rect)
        self.shapes.append((layer, rect))
        return rect

    def add_all(self, layer, rects):
        for rect in rects:
            self.add(layer, rect)

    def layer(self, name):
        return [rect for layer, rect in self.shapes if layer == name]

    def bbox(self, layers=None):
        rects = [rect for layer, rect in self.shapes if layers is None or layer in layers]
        return bounding(rects)

    # devices and pins
    def device(self, name, model, nodes, **params):
        if any(dev.name == name for dev in self.devices):
            raise ValueError(f"{self.name}: device {name} twice")
        dev = Device(name, model, nodes, **params)
        self.devices.append(dev)
        return dev

    def pin(self, name, direction, layer, rect):
        spice_name(name, f"{self.name}: pin")
        if layer not in PIN:
            raise ValueError(f"{self.name}: pin {name} is not on a routing layer")
        if name in self.ports:
            raise ValueError(f"{self.name}: pin {name} twice")
        self.pins.append(Pin(name, direction, layer, rect))
        self.ports.append(name)

    def place(self, child, dx, dy, prefix, nets):
        """Copy a child cell's shapes and devices, and keep a reference to it
        for the GDS; nets maps its ports to ours."""
        spice_name(prefix, f"{self.name}: prefix")
        if prefix in self.prefixes:
            raise ValueError(f"{self.name}: prefix {prefix} is used twice")
        self.prefixes.add(prefix)
        renamed = [dev.renamed(prefix, nets) for dev in child.devices]
        names = {dev.name for dev in self.devices}
        for dev in renamed:
            if dev.name in names:
                raise ValueError(f"{self.name}: device {dev.name} twice")
        for layer, rect in child.shapes:
            self.shapes.append((layer, rect.moved(dx, dy)))
        self.devices += renamed
        self.references.append((child, dx, dy))

    def drawn(self):
        """The cell's own shapes and the children it references.

        Copies of the children are found by value, so that shapes added or
        filtered after placing stay right. If a copy is gone from self.shapes
        (shapes moved after placing, or a child changed since), references
        would no longer give self.shapes, so every shape is returned as the
        cell's own and none is referenced."""
        copies = Counter()
        for child, dx, dy in self.references:
            copies.update((layer, rect.moved(dx, dy)) for layer, rect in child.shapes)
        own = []
        for layer, rect in self.shapes:
            if copies[layer, rect]:
                copies[layer, rect] -= 1
            else:
                own.append((layer, rect))
        if +copies:
            return list(self.shapes), []
        return own, list(self.references)

    # views
    def gds_cell(self, cells=None):
        """The GDS cell with its own shapes, pins and labels and one reference
        for each placed child. cells collects, by name, every cell built
        below one top cell, so that a child placed twice is built once."""
        cells = {} if cells is None else cells
        if self.name in cells:
            known, out = cells[self.name]
            if known is not self:
                raise ValueError(f"two different cells are named {self.name} in one "
                                 f"hierarchy, and GDS would merge them into one")
            return out
        out = gdstk.Cell(self.name)
        cells[self.name] = (self, out)
        own, references = self.drawn()

        # own shapes
        for layer, rect in own:
            number, datatype = LAYERS[layer]
            out.add(gdstk.rectangle((rect.x0, rect.y0), (rect.x1, rect.y1),
                                    layer=number, datatype=datatype))
        for pin in self.pins:
            number, datatype = PIN[pin.layer]
            rect = pin.rect
            out.add(gdstk.rectangle((rect.x0, rect.y0), (rect.x1, rect.y1),
                                    layer=number, datatype=datatype))
            number, texttype = LABEL[pin.layer]
            out.add(gdstk.Label(pin.name, (rect.cx, rect.cy), layer=number, texttype=texttype))

        # children
        for child, dx, dy in references:
            out.add(gdstk.Reference(child.gds_cell(cells), (dx, dy)))
        return out

    def write_gds(self, path):
        cells = {}
        self.gds_cell(cells)

        # coordinates are integers in nm, which is also the database unit
        library = gdstk.Library(unit=DBU_UM * 1e-6, precision=DBU_UM * 1e-6)
        library.add(*(out for _, out in cells.values()))
        library.write_gds(str(path))

    def spice(self):
        lines = [f"* {self.name}: written by coif from the device list",
                 f".subckt {self.name} {' '.join(self.ports)}"]
        lines += [dev.line() for dev in self.devices]
        lines += [f".ends {self.name}", ""]
        return "\n".join(lines)

    def write_spice(self, path):
        Path(path).write_text(self.spice())

    def write_pins(self, path):
        lines = [f"# {self.name}: name direction layer x0 y0 x1 y1 (um)"]
        for pin in self.pins:
            r = pin.rect
            lines.append(" ".join([pin.name, pin.direction, pin.layer,
                                   um(r.x0), um(r.y0), um(r.x1), um(r.y1)]))
        Path(path).write_text("\n".join(lines) + "\n")

    def write(self, folder):
        folder = Path(folder)
        key = (folder.resolve(), self.name)
        if WRITTEN.get(key, self) is not self:
            raise ValueError(f"another cell named {self.name} was written to {folder} in this run")
        WRITTEN[key] = self
        folder.mkdir(parents=True, exist_ok=True)
        self.write_gds(folder / f"{self.name}.gds")
        self.write_spice(folder / f"{self.name}.spice")
        self.write_pins(folder / f"{self.name}.pins")
