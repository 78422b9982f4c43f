from dataclasses import dataclass

GRID = 0.005


def snap(value):
    return round(round(value / GRID) * GRID, 3)


@dataclass(frozen=True)
class Rect:
    x1: float
    y1: float
    x2: float
    y2: float

    def __post_init__(self):
        if self.x2 <= self.x1 or self.y2 <= self.y1:
            raise ValueError(f"empty rectangle {self}")

    @property
    def width(self):
        return self.x2 - self.x1

    @property
    def height(self):
        return self.y2 - self.y1

    @property
    def cx(self):
        return (self.x1 + self.x2) / 2

    @property
    def cy(self):
        return (self.y1 + self.y2) / 2

    def grown(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Rect(self.x1 - dx, self.y1 - dy, self.x2 + dx, self.y2 + dy)

    def union(self, other):
        """The bounding box of both."""
        return Rect(min(self.x1, other.x1), min(self.y1, other.y1), max(self.x2, other.x2), max(self.y2, other.y2))

    def snapped(self):
        return Rect(snap(self.x1), snap(self.y1), snap(self.x2), snap(self.y2))

    def moved(self, dx, dy):
        return Rect(self.x1 + dx, self.y1 + dy, self.x2 + dx, self.y2 + dy)

    def mirrored(self, axis):
        return Rect(2 * axis - self.x2, self.y1, 2 * axis - self.x1, self.y2)


def centred(x, y, width, height):
    return Rect(x - width / 2, y - height / 2, x + width / 2, y + height / 2)


@dataclass(frozen=True)
class Instance:
    cell: str
    name: str
    x: float
    y: float
    flipped: bool = False  # upside down, in place


@dataclass(frozen=True)
class Transistor:
    """A drawn transistor by its schematic instance, with a point in its drain and one in its source."""
    name: str
    gate: Rect  # the channel, where the gate crosses the diffusion
    drain: tuple
    source: tuple


@dataclass
class Label:
    text: str
    layer: str
    rect: Rect
    port: bool = True
    use: str = ""
    direction: str = ""


class Layout:
    """Rectangles and labels of one cell, on Magic layer names."""

    def __init__(self, name):
        self.name = name
        self.shapes = []
        self.labels = []
        self.instances = []
        self.transistors = []
        self.boundary = None

    def add(self, layer, rect):
        rect = rect.snapped()
        self.shapes.append((layer, rect))
        return rect

    def transistor(self, name, gate, drain, source):
        self.transistors.append(Transistor(name, gate.snapped(), tuple(drain), tuple(source)))

    def label(self, text, layer, rect, port=True, use="", direction=""):
        self.labels.append(Label(text, layer, rect.snapped(), port, use, direction))

    def move(self, dx, dy):
        """Shift every shape, label and the boundary; instances are not moved."""
        if self.instances:
            raise ValueError(f"{self.name}: a layout with instances cannot be moved")
        self.shapes = [(layer, rect.moved(dx, dy).snapped()) for layer, rect in self.shapes]
        for label in self.labels:
            label.rect = label.rect.moved(dx, dy).snapped()
        self.transistors = [Transistor(each.name, each.gate.moved(dx, dy).snapped(), _shifted(each.drain, dx, dy),
                                       _shifted(each.source, dx, dy)) for each in self.transistors]
        if self.boundary:
            self.boundary = self.boundary.moved(dx, dy).snapped()

    def place(self, instance):
        self.instances.append(instance)
        return instance

    def tcl(self):
        lines = [f"load {self.name} -silent", "select top cell", "erase *", "snap internal"]
        # getcell puts the cell's lower left at the box's, and upsidedown flips it within its own box
        for instance in self.instances:
            lines += [f"box {_um(instance.x)} {_um(instance.y)} {_um(instance.x + 0.01)} {_um(instance.y + 0.01)}",
                      f"getcell {instance.cell}"]
            if instance.flipped:
                lines.append("upsidedown")
            lines.append(f"identify {instance.name}")
        for layer, rect in self.shapes:
            lines.append(f"box {_box(rect)}")
            lines.append(f"paint {layer}")
        for number, label in enumerate(self.labels, 1):
            lines.append(f"box {_box(label.rect)}")
            lines.append(f"label {label.text} c {label.layer}")
            if label.port:
                lines.append(f"port make {number}")
                if label.use:
                    lines.append(f"port use {label.use}")
                if label.direction:
                    lines.append(f"port class {label.direction}")
        if self.boundary:
            # Magic's internal unit differs between tech files, so the box is set in microns first.
            lines.append(f"box {_box(self.boundary)}")
            lines.append("property FIXED_BBOX [box values]")
        return "\n".join(lines) + "\n"


def _shifted(point, dx, dy):
    return point[0] + dx, point[1] + dy


def _um(value):
    return f"{snap(value):.3f}um"


def _box(rect):
    return " ".join(_um(v) for v in (rect.x1, rect.y1, rect.x2, rect.y2))
