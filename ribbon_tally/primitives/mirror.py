# ------------------------------------------------------------------
# mirror.py   current mirror of unit fingers with end dummies
# ------------------------------------------------------------------

from ..drawing import Box
from ..technology import ParameterError, check_count, size_word
from .mos import check_mos
from .row import centroid_order, draw_row, unit_pattern


MAX_UNITS = 32


def mirror_name(kind, w, l, ratios, units=1):
    words = "_".join(str(int(ratio)) for ratio in ratios)
    return f"mirror_{kind}_w{size_word(w)}_l{size_word(l)}_u{units}_r{words}"


def output_names(ratios):
    return ["out"] if len(ratios) == 1 else [f"out{index + 1}" for index in range(len(ratios))]


def check_mirror(kind, w, l, ratios, units):
    what = f"{kind} mirror"
    check_mos(kind, w, l, 1)
    if not ratios:
        raise ParameterError(f"{what}: ratios is empty; give at least one output")
    ratios = [check_count("ratio", ratio, what) for ratio in ratios]
    units = check_count("units", units, what)
    total = units * (1 + sum(ratios))
    if total > MAX_UNITS:
        raise ParameterError(f"{what}: {total} units in all is outside 1 to {MAX_UNITS}")
    return ratios, units


def mirror(library, kind, w, l, ratios=(1,), units=1, name=None):
    """A diode-connected reference of units unit pairs and outputs of ratio times as many.

    Each unit is two fingers of w by l around one drain contact. The
    units of all branches share one row in common-centroid order.
    """
    ratios, units = check_mirror(kind, w, l, ratios, units)
    name = name or mirror_name(kind, w, l, ratios, units)
    outputs = output_names(ratios)
    counts = {"ref": units}
    counts.update({output: ratio * units for output, ratio in zip(outputs, ratios)})
    return bank(library, kind, w, l, counts, "ref", ["ref", *outputs], ["s"], name)


def bank(library, kind, w, l, counts, gate, above, below, name):
    """Branches of unit pairs on one gate, in one common-centroid row.

    counts gives the units of each drain net. When the gate is one of
    them, that branch is diode-connected; otherwise the gate is a port
    of its own. above and below list the buses on either side of the
    row, nearest first, the source bus s among them.
    """
    if library.find(name):
        return library.find(name)
    check_mos(kind, w, l, 1)
    for net in ("s", "b"):
        if net in counts or net == gate:
            raise ParameterError(f"{kind} bank: {net} is the source or body port and cannot name a branch or the gate")
    total = sum(check_count(f"units of {net}", units, f"{kind} bank") for net, units in counts.items())
    if total > MAX_UNITS:
        raise ParameterError(f"{kind} bank: {total} units in all is outside 1 to {MAX_UNITS}")
    diode = gate in counts
    ports = [*counts, *([] if diode else [gate]), "s", "b"]
    drawing = library.new(name, ports)

    order = centroid_order(counts)
    columns, fingers = unit_pattern(order, {net: net for net in counts}, {net: gate for net in counts})
    row = draw_row(drawing, kind, w, l, columns, fingers, above, below, gate)

    # diode connection from the gate pad to its bus
    pad_box = row.gates[gate]
    if diode:
        bus = row.buses[gate]
        drawing.box("met3", Box(pad_box.left, pad_box.bottom, pad_box.right, bus.top))
        drawing.box("met3", Box(pad_box.left, bus.bottom, bus.right, bus.top))
    else:
        drawing.terminal(gate, "met3", pad_box)

    for net in [*counts, "s"]:
        drawing.terminal(net, "met3", row.buses[net])
    return drawing.finish()
