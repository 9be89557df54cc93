# ------------------------------------------------------------------
# layout_devices.py   devices read back from a drawn cell
# ------------------------------------------------------------------

from collections import Counter

import klayout.db as kdb

from ribbon_tally.technology import LAYERS, MIM_MODEL, xhigh_po_model


def _region(cell, layout, name):
    return kdb.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[name])))


def drawn_devices(part):
    """A count of (model, w, l) over the gates, MIM plates and resistor bodies of a cell, in um."""
    layout, cell = part.cell.layout(), part.cell
    diffusion = _region(cell, layout, "diff")
    poly = _region(cell, layout, "poly")
    found = Counter()
    for gate in (diffusion & poly).merged().each():
        box = gate.bbox()
        if gate.num_points() != 4:
            raise ValueError(f"{part.name}: a gate at {box} is not a rectangle")
        probe = kdb.Region(box)
        polarity = "p" if not (_region(cell, layout, "psdm") & probe).is_empty() else "n"
        threshold = "_lvt" if not (_region(cell, layout, "lvtn") & probe).is_empty() else ""
        model = f"sky130_fd_pr__{polarity}fet_01v8{threshold}"
        found[(model, round(box.height() * layout.dbu, 3), round(box.width() * layout.dbu, 3))] += 1
    for plate in _region(cell, layout, "capm").merged().each():
        box = plate.bbox()
        found[(MIM_MODEL, round(box.width() * layout.dbu, 3), round(box.height() * layout.dbu, 3))] += 1
    found.update(_resistor_bodies(part, poly))
    return found


def _resistor_bodies(part, poly):
    """Bodies of res_xhigh_po: the resistor marker over poly inside urpm, measured along their heads."""
    layout, cell = part.cell.layout(), part.cell
    found = Counter()
    bodies = _region(cell, layout, "polyres") & poly & _region(cell, layout, "urpm")
    for body in bodies.merged().each():
        box = body.bbox()
        if body.num_points() != 4:
            raise ValueError(f"{part.name}: a resistor body at {box} is not a rectangle")
        strip = (poly & kdb.Region(box.enlarged(1, 1))).merged().bbox()
        along_y = strip.height() > box.height()
        along_x = strip.width() > box.width()
        if along_x == along_y:
            raise ValueError(f"{part.name}: the resistor body at {box} has no pair of heads")
        width, length = (box.width(), box.height()) if along_y else (box.height(), box.width())
        w, l = round(width * layout.dbu, 3), round(length * layout.dbu, 3)
        found[(xhigh_po_model(w), w, l)] += 1
    return found


def netlist_devices(part):
    found = Counter()
    for _, model, parameters in part.subcircuit.devices():
        found[(model, parameters["w"], parameters["l"])] += 1
    return found
