# ------------------------------------------------------------------
# mim.py   cap_mim_m3_1 with its top-plate contact
# ------------------------------------------------------------------

from ..drawing import Box, cut_array
from ..technology import (MIM_MAX_NM, MIM_MIN_NM, MIM_MODEL, check_range, nm,
                          rule, size_word, um)


# The bottom plate reaches this far past the top plate on the right,
# leaving a strip for vias that keeps capm.5 and capm.8.
TAB = 700


def mim_name(w, l):
    return f"mim_w{size_word(w)}_l{size_word(l)}"


def check_mim(w, l):
    check_range("w", w, MIM_MIN_NM, MIM_MAX_NM, "cap_mim_m3_1")
    check_range("l", l, MIM_MIN_NM, MIM_MAX_NM, "cap_mim_m3_1")


def mim(library, w, l, name=None):
    """A MIM capacitor of w by l um: top plate on metal 4, bottom plate on metal 3."""
    check_mim(w, l)
    name = name or mim_name(w, l)
    if library.find(name):
        return library.find(name)

    drawing = library.new(name, ["top", "bottom"])
    width, length = nm(w), nm(l)

    # plates
    top = drawing.box("capm", Box(0, 0, width, length))
    enclosure = rule("capm.met3_enclosure")
    bottom = drawing.box("met3", Box(-enclosure, -enclosure, width + TAB, length + enclosure))

    # top-plate contact
    inner = top.grown(-rule("capm.via3_enclosure"))
    drawing.boxes("via3", cut_array(inner, rule("via3.size"), rule("via3.space")))
    drawing.box("met4", top.grown(-(rule("capm.via3_enclosure") - rule("met4.via3_enclosure"))))

    drawing.terminal("top", "met4", top)
    drawing.terminal("bottom", "met3", bottom)
    drawing.terminal("tab", "met3", Box(width + rule("capm.via2_space"), -enclosure, bottom.right, bottom.top))
    drawing.subcircuit.add("XC1", ["top", "bottom"], MIM_MODEL, w=um(width), l=um(length))
    return drawing.finish()
