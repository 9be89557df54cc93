# ------------------------------------------------------------------
# sweep.py   test cells for the primitive sweep
# ------------------------------------------------------------------

from ..drawing import Box
from .guard import ntap_ring, ptap_ring
from .mim import mim, mim_name
from .mos import mos, mos_name


MOS_KINDS   = ["nfet_01v8", "nfet_01v8_lvt", "pfet_01v8"]
MOS_SIZES   = [(0.42, 0.15), (4.0, 1.0)]
MOS_FINGERS = [1, 4]
MIM_SIZES   = [(2.0, 2.0), (6.92, 6.92), (9.85, 9.85)]

# Gap between a device's outermost layer and the tap of its ring.
CLEARANCE = 300


def mos_cases():
    return [(kind, w, l, fingers) for kind in MOS_KINDS for w, l in MOS_SIZES for fingers in MOS_FINGERS]


def mim_cases():
    return list(MIM_SIZES)


def mos_test_name(kind, w, l, fingers):
    return "test_" + mos_name(kind, w, l, fingers)


def mim_test_name(w, l):
    return "test_" + mim_name(w, l)


def swept_names():
    return [mos_test_name(*case) for case in mos_cases()] + [mim_test_name(*case) for case in mim_cases()]


def mos_test(library, kind, w, l, fingers):
    """The device inside a ring that ties its body, with d, g, s and b labelled on metal 1."""
    device = mos(library, kind, w, l, fingers)
    drawing = library.new(mos_test_name(kind, w, l, fingers), ["d", "g", "s", "b"])
    placed = drawing.place(device)
    inner = placed.bounds().grown(CLEARANCE)
    ring = ntap_ring if device.subcircuit.elements[0].model.endswith("pfet_01v8") else ptap_ring
    outer = ring(drawing, inner)
    for name in ("d", "g", "s"):
        port = placed.terminal(name)
        drawing.label(name, "met1", port.box)
    drawing.label("b", "met1", Box(outer.left + 30, outer.bottom + 30, outer.right - 30, outer.bottom + 260))
    drawing.subcircuit.use(device.subcircuit, "X1", ["d", "g", "s", "b"])
    return drawing.finish()


def mim_test(library, w, l):
    """The capacitor with its top plate labelled on metal 4 and its bottom plate on metal 3."""
    capacitor = mim(library, w, l)
    drawing = library.new(mim_test_name(w, l), ["top", "bottom"])
    placed = drawing.place(capacitor)
    drawing.label("top", "met4", placed.terminal("top").box)
    drawing.label("bottom", "met3", placed.terminal("tab").box)
    drawing.subcircuit.use(capacitor.subcircuit, "X1", ["top", "bottom"])
    return drawing.finish()


def build_sweep(library):
    parts = [mos_test(library, *case) for case in mos_cases()]
    parts += [mim_test(library, *case) for case in mim_cases()]
    return parts
