# ------------------------------------------------------------------------------
# shapes.py     Cell geometry container and GDS writer
# ------------------------------------------------------------------------------

from dataclasses import dataclass, field

from prelix import template as t


@dataclass(frozen=True)
class Rect:
    x0: float
    y0: float
    x1: float
    y1: float

    def __post_init__(self):
        if self.x1 <= self.x0 or self.y1 <= self.y0:
            raise ValueError(f"empty rectangle {self}")

    @property
    def width(self):
        return round(self.x1 - self.x0, 6)

    @property
    def height(self):
        return round(self.y1 - self.y0, 6)

    @property
    def centre(self):
        return ((self.x0 + self.x1) / 2, (self.y0 + self.y1) / 2)

    def snapped(self):
        return Rect(t.snap(self.x0), t.snap(self.y0), t.snap(self.x1), t.snap(self.y1))

    def grown(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Rect(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)

    def overlaps(self, other):
        return (self.x0 < other.x1 and other.x0 < self.x1
                and self.y0 < other.y1 and other.y0 < self.y1)

    def contains_point(self, x, y):
        return self.x0 - 1e-9 <= x <= self.x1 + 1e-9 and self.y0 - 1e-9 <= y <= self.y1 + 1e-9


@dataclass
class Pin:
    name: str
    direction: str          # INPUT, OUTPUT, INOUT
    use: str                # SIGNAL, POWER, GROUND
    layer: tuple            # drawing layer of the label
    shapes: dict = field(default_factory=dict)     # drawing layer -> rects

    @property
    def rects(self):
        return list(self.shapes.get(self.layer, []))


@dataclass
class CellLayout:
    name: str
    width: float
    height: float = t.CELL_HEIGHT
    shapes: dict = field(default_factory=dict)
    pins: dict = field(default_factory=dict)
    obstructions: list = field(default_factory=list)   # (layer, Rect) for the LEF
    labels: list = field(default_factory=list)         # (layer, text, x, y)
    has_wells: bool = True                             # VPB and VNB are ports
    lef_class: str = "CORE"

    def add(self, layer, rect):
        rect = rect.snapped()
        self.shapes.setdefault(layer, []).append(rect)
        return rect

    def add_pin(self, name, direction, use, layer, rect):
        rect = self.add(layer, rect)
        pin = self.pins.setdefault(name, Pin(name, direction, use, layer))
        pin.shapes.setdefault(layer, []).append(rect)
        return rect

    def rects(self, layer):
        return list(self.shapes.get(layer, []))

    @property
    def area(self):
        return round(self.width * self.height, 6)


# ------------------------------------------------------------------------------
# GDS
# ------------------------------------------------------------------------------

PIN_LAYERS = {t.LI1: (t.LI1_PIN, t.LI1_LABEL), t.MET1: (t.MET1_PIN, t.MET1_LABEL)}


GDS_UNIT = 0.001


def write_gds(layout, path):
    """Write LAYOUT as the only top cell of a GDS file at PATH."""
    import gdstk

    # Database unit of 1 nm, the kit's: KLayout takes the unit of the last file
    # read when it streams a block, so a 5 nm unit here scaled the routing by 5.
    library = gdstk.Library(unit=1e-6, precision=GDS_UNIT * 1e-6)
    cell = library.new_cell(layout.name)
    for (layer, datatype), rects in sorted(layout.shapes.items()):
        for rect in rects:
            cell.add(gdstk.rectangle((rect.x0, rect.y0), (rect.x1, rect.y1),
                                     layer=layer, datatype=datatype))

    for pin in layout.pins.values():
        for layer, rects in pin.shapes.items():
            pin_layer = PIN_LAYERS[layer][0]
            for rect in rects:
                cell.add(gdstk.rectangle((rect.x0, rect.y0), (rect.x1, rect.y1),
                                         layer=pin_layer[0], datatype=pin_layer[1]))
        label_layer = PIN_LAYERS[pin.layer][1]
        x, y = pin.rects[0].centre
        cell.add(gdstk.Label(pin.name, (t.snap(x), t.snap(y)),
                             layer=label_layer[0], texttype=label_layer[1]))

    for (layer, datatype), text, x, y in layout.labels:
        cell.add(gdstk.Label(text, (t.snap(x), t.snap(y)), layer=layer, texttype=datatype))

    library.write_gds(str(path))
