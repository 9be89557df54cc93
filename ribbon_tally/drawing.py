# ------------------------------------------------------------------
# drawing.py   cells, subcircuits and shared drawing steps
# ------------------------------------------------------------------

from dataclasses import dataclass, field

import klayout.db as kdb

from .technology import GRID, LABELS, LAYERS, PINS, rule, snap


# ------------------------------------------------------------------
# Geometry
# ------------------------------------------------------------------

@dataclass(frozen=True)
class Box:
    left:   int
    bottom: int
    right:  int
    top:    int

    def __post_init__(self):
        for value in (self.left, self.bottom, self.right, self.top):
            if value % GRID:
                raise ValueError(f"{self} is off the {GRID} nm grid")
        if self.right <= self.left or self.top <= self.bottom:
            raise ValueError(f"{self} is empty")

    @property
    def width(self):
        return self.right - self.left

    @property
    def height(self):
        return self.top - self.bottom

    @property
    def centre(self):
        return (snap((self.left + self.right) / 2), snap((self.bottom + self.top) / 2))

    def grown(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Box(self.left - dx, self.bottom - dy, self.right + dx, self.top + dy)

    def moved(self, dx, dy):
        return Box(self.left + dx, self.bottom + dy, self.right + dx, self.top + dy)

    def joined(self, other):
        return Box(min(self.left, other.left), min(self.bottom, other.bottom),
                   max(self.right, other.right), max(self.top, other.top))

    def transformed(self, transform):
        box = transform * kdb.Box(self.left, self.bottom, self.right, self.top)
        return Box(box.left, box.bottom, box.right, box.top)


def span(items):
    boxes = list(items)
    result = boxes[0]
    for box in boxes[1:]:
        result = result.joined(box)
    return result


# ------------------------------------------------------------------
# Subcircuits
# ------------------------------------------------------------------

@dataclass
class Element:
    name:       str
    nodes:      tuple
    model:      str
    parameters: dict = field(default_factory=dict)

    def card(self):
        words = [self.name, *self.nodes, self.model]
        words += [f"{key}={_number(value)}" for key, value in self.parameters.items()]
        return " ".join(words)


def _number(value):
    return f"{value:g}" if isinstance(value, float) else str(value)


@dataclass
class Subcircuit:
    name:     str
    ports:    tuple
    elements: list = field(default_factory=list)
    children: list = field(default_factory=list)

    def add(self, name, nodes, model, **parameters):
        if any(element.name == name for element in self.elements):
            raise ValueError(f"{self.name}: element {name} is given twice")
        self.elements.append(Element(name, tuple(nodes), model, parameters))

    def use(self, child, name, nodes):
        if len(nodes) != len(child.ports):
            raise ValueError(f"{self.name}: {name} gives {len(nodes)} nodes to {child.name}, "
                             f"which has {len(child.ports)} ports")
        if child not in self.children:
            self.children.append(child)
        self.add(name, nodes, child.name)

    def text(self):
        lines = [f".subckt {self.name} {' '.join(self.ports)}"]
        lines += [element.card() for element in self.elements]
        lines.append(f".ends {self.name}")
        return "\n".join(lines) + "\n"

    def hierarchy(self):
        """Every subcircuit this one needs, children first, each once."""
        found = []
        for child in self.children:
            for each in child.hierarchy():
                if each.name not in [item.name for item in found]:
                    found.append(each)
        found.append(self)
        return found

    def netlist(self):
        return "\n".join(each.text() for each in self.hierarchy())

    def devices(self, prefix=""):
        """The kit devices of the flattened subcircuit, as (path, model, parameters)."""
        own = {child.name: child for child in self.children}
        found = []
        for element in self.elements:
            if element.model in own:
                found += own[element.model].devices(prefix + element.name + "/")
            else:
                found.append((prefix + element.name, element.model, element.parameters))
        return found


# ------------------------------------------------------------------
# Parts
# ------------------------------------------------------------------

@dataclass
class Port:
    name:  str
    layer: str
    box:   Box


@dataclass
class Part:
    """A drawn cell with the subcircuit that describes it and the boxes of its terminals."""

    cell:       kdb.Cell
    subcircuit: Subcircuit
    terminals:  dict = field(default_factory=dict)
    library:    object = field(default=None, repr=False)

    @property
    def name(self):
        return self.cell.name

    def terminal(self, name):
        if name not in self.terminals:
            raise KeyError(f"{self.name} has no terminal {name}; it has {', '.join(self.terminals)}")
        return self.terminals[name]

    def bounds(self):
        box = self.cell.bbox()
        return Box(box.left, box.bottom, box.right, box.top)


class Library:
    """One layout that holds every generated cell, so that a cell drawn twice is shared."""

    def __init__(self):
        self.layout = kdb.Layout()
        self.layout.dbu = 0.001
        self.parts = {}
        self.indices = {name: self.layout.layer(*pair) for name, pair in LAYERS.items()}
        self.label_indices = {name: self.layout.layer(*pair) for name, pair in LABELS.items()}
        self.pin_indices = {name: self.layout.layer(*pair) for name, pair in PINS.items()}

    def find(self, name):
        return self.parts.get(name)

    def new(self, name, ports):
        if name in self.parts or self.layout.has_cell(name):
            raise ValueError(f"cell {name} is drawn twice")
        return Drawing(self, self.layout.create_cell(name), Subcircuit(name, tuple(ports)))

    def write_gds(self, path, top):
        options = kdb.SaveLayoutOptions()
        options.format = "GDS2"
        options.select_all_cells()
        options.clear_cells()
        options.add_cell(self.parts[top].cell.cell_index())
        options.write_context_info = False
        self.layout.write(str(path), options)


class Drawing:
    """The cell being drawn: its shapes, its subcircuit and its terminals."""

    def __init__(self, library, cell, subcircuit):
        self.library = library
        self.cell = cell
        self.subcircuit = subcircuit
        self.terminals = {}

    def box(self, layer, box):
        self.cell.shapes(self.library.indices[layer]).insert(
            kdb.Box(box.left, box.bottom, box.right, box.top))
        return box

    def boxes(self, layer, boxes):
        for box in boxes:
            self.box(layer, box)

    def label(self, name, layer, box):
        """A port: a pin shape and a text on the metal, as the kit's LVS expects."""
        self.box(layer, box)
        self.cell.shapes(self.library.pin_indices[layer]).insert(
            kdb.Box(box.left, box.bottom, box.right, box.top))
        x, y = box.centre
        self.cell.shapes(self.library.label_indices[layer]).insert(kdb.Text(name, kdb.Trans(x, y)))
        self.terminals[name] = Port(name, layer, box)

    def terminal(self, name, layer, box):
        self.terminals[name] = Port(name, layer, box)

    def place(self, part, x=0, y=0, mirror=False, rotation=0):
        transform = kdb.Trans(rotation, mirror, x, y)
        self.cell.insert(kdb.CellInstArray(part.cell.cell_index(), transform))
        return Placed(part, transform)

    def finish(self):
        part = Part(self.cell, self.subcircuit, self.terminals, self.library)
        self.library.parts[self.cell.name] = part
        return part


@dataclass
class Placed:
    part:      Part
    transform: kdb.Trans

    def terminal(self, name):
        port = self.part.terminal(name)
        return Port(port.name, port.layer, port.box.transformed(self.transform))

    def bounds(self):
        return self.part.bounds().transformed(self.transform)


# ------------------------------------------------------------------
# Contacts and vias
# ------------------------------------------------------------------

CUTS = {
    # cut:  (size, space, lower, lower enclosure, lower end, upper, upper enclosure, upper end)
    "licon": ("licon.size", "licon.space", None, 0, 0, "li", 0, "li.licon_end"),
    "mcon":  ("mcon.size", "mcon.space", "li", 0, 0, "met1", "met1.mcon_enclosure", "met1.mcon_end"),
    "via":   ("via.size", "via.space", "met1", "met1.via_enclosure", "met1.via_end",
              "met2", "met2.via_enclosure", "met2.via_end"),
    "via2":  ("via2.size", "via2.space", "met2", "met2.via2_enclosure", "met2.via2_end",
              "met3", "met3.via2_enclosure", "met3.via2_enclosure"),
    "via3":  ("via3.size", "via3.space", "met3", "met3.via3_enclosure", "met3.via3_end",
              "met4", "met4.via3_enclosure", "met4.via3_enclosure"),
    "via4":  ("via4.size", "via4.space", "met4", "met4.via4_enclosure", "met4.via4_enclosure",
              "met5", "met5.via4_enclosure", "met5.via4_enclosure"),
}

METALS = ["li", "met1", "met2", "met3", "met4", "met5"]
CUT_ABOVE = {"li": "mcon", "met1": "via", "met2": "via2", "met3": "via3", "met4": "via4"}


def _value(name):
    return name if isinstance(name, int) else rule(name)


def cut_array(area, size, space):
    """Cuts centred in an area, as many as fit; at least one when the area holds one."""
    pitch = size + space
    count_x = max(1, (area.width - size) // pitch + 1)
    count_y = max(1, (area.height - size) // pitch + 1)
    used_x = count_x * size + (count_x - 1) * space
    used_y = count_y * size + (count_y - 1) * space
    left = snap(area.left + (area.width - used_x) / 2)
    bottom = snap(area.bottom + (area.height - used_y) / 2)
    return [Box(left + i * pitch, bottom + j * pitch, left + i * pitch + size, bottom + j * pitch + size)
            for i in range(count_x) for j in range(count_y)]


def via_margin(cut):
    """The widest enclosure either metal needs around a cut, on every side."""
    _, _, _, lower_enclosure, lower_end, _, upper_enclosure, upper_end = CUTS[cut]
    return max(_value(lower_enclosure), _value(lower_end), _value(upper_enclosure), _value(upper_end))


def vias(drawing, cut, area):
    """Cuts of one via level under an area of both metals, which the area must hold."""
    size, space, lower, _, _, upper, _, _ = CUTS[cut]
    margin = via_margin(cut)
    inner = area.grown(-margin)
    if inner.width < _value(size) or inner.height < _value(size):
        raise ValueError(f"{area} is too small for a {cut} with {margin} nm of metal around it")
    cuts = cut_array(inner, _value(size), _value(space))
    drawing.boxes(cut, cuts)
    for layer in (lower, upper):
        if layer:
            drawing.box(layer, area)
    return cuts


def stack(drawing, area, bottom, top):
    """Vias from one metal up to another over an area, with the metal between."""
    low, high = METALS.index(bottom), METALS.index(top)
    for layer in METALS[low:high]:
        vias(drawing, CUT_ABOVE[layer], area)
    return area


def stack_area(bottom, top, cuts_x=1, cuts_y=1):
    """The smallest area that holds the given cuts at every level of a stack."""
    width = height = 0
    for layer in METALS[METALS.index(bottom):METALS.index(top)]:
        cut = CUT_ABOVE[layer]
        size, space = _value(CUTS[cut][0]), _value(CUTS[cut][1])
        margin = via_margin(cut)
        width = max(width, cuts_x * size + (cuts_x - 1) * space + 2 * margin)
        height = max(height, cuts_y * size + (cuts_y - 1) * space + 2 * margin)
    return width, height


def pad(drawing, x, y, bottom, top, width=None, height=None):
    """A via stack centred on a point, at least as large as its vias need."""
    need_width, need_height = stack_area(bottom, top)
    width, height = max(width or 0, need_width), max(height or 0, need_height)
    half_width, half_height = snap(width / 2 + GRID / 2 - 1), snap(height / 2 + GRID / 2 - 1)
    area = Box(x - half_width, y - half_height, x + half_width, y + half_height)
    return stack(drawing, area, bottom, top)


def vertical(drawing, layer, x, y0, y1, width):
    half = width // 2
    return drawing.box(layer, Box(x - half, min(y0, y1), x + half, max(y0, y1)))


def horizontal(drawing, layer, y, x0, x1, width):
    half = width // 2
    return drawing.box(layer, Box(min(x0, x1), y - half, max(x0, x1), y + half))
