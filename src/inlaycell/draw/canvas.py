import math
from dataclasses import dataclass, field

import gdstk

from inlaycell.errors import Stop


def nearest(value, grid):
    """value on the grid, the float noise of the division rounded away."""
    return round(round(value / grid) * grid, 6)


def above(value, grid):
    """The least grid point at or above value."""
    return round(math.ceil(round(value / grid, 6)) * grid, 6)


def gap(a, b):
    """Euclidean distance between two rectangles; 0 where they touch or overlap."""
    dx = max(b.x0 - a.x1, a.x0 - b.x1, 0.0)
    dy = max(b.y0 - a.y1, a.y0 - b.y1, 0.0)
    return math.hypot(dx, dy)


@dataclass
class Rect:
    layer: str
    x0: float
    y0: float
    x1: float
    y1: float
    net: str | None = None


@dataclass
class Canvas:
    name: str
    grid: float
    rects: list = field(default_factory=list)
    labels: list = field(default_factory=list)  # (net, x, y)

    def snap(self, value):
        steps = value / self.grid
        if abs(steps - round(steps)) > 1e-6:
            raise Stop(f"{self.name}: {value:.6f} um is off the {self.grid} um grid")
        return round(steps) * self.grid

    def rect(self, layer, x0, y0, x1, y1, net=None):
        x0, x1 = sorted((self.snap(x0), self.snap(x1)))
        y0, y1 = sorted((self.snap(y0), self.snap(y1)))
        if x1 - x0 < self.grid / 2 or y1 - y0 < self.grid / 2:
            raise Stop(f"{self.name}: empty {layer} rectangle at ({x0:.3f}, {y0:.3f})")
        shape = Rect(layer, x0, y0, x1, y1, net)
        self.rects.append(shape)
        return shape

    def label(self, net, x, y):
        self.labels.append((net, self.snap(x), self.snap(y)))

    def of(self, layer, net=None):
        return [r for r in self.rects if r.layer == layer and (net is None or r.net == net)]

    def to_gds(self, layers):
        """A gdstk cell. A layer name without a purpose means its drawing layer ('Metal1' is 'Metal1.drawing')."""
        cell = gdstk.Cell(self.name)
        for r in self.rects:
            number, datatype = _number(layers, r.layer)
            cell.add(gdstk.rectangle((r.x0, r.y0), (r.x1, r.y1), layer=number, datatype=datatype))
        for net, x, y in self.labels:
            number, datatype = _number(layers, "Metal1.text")
            cell.add(gdstk.Label(net, (x, y), layer=number, texttype=datatype))
        return cell


def _number(layers, name):
    key = name if "." in name else f"{name}.drawing"
    if key not in layers:
        raise Stop(f"the kit's layer table has no {key}")
    return layers[key]
