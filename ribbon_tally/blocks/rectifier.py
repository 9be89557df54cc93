# ------------------------------------------------------------------
# rectifier.py   ten doubler stages in a row in a p-tap ring
# ------------------------------------------------------------------

from ..drawing import Box, horizontal, pad, vertical
from ..primitives.guard import ptap_ring
from ..primitives.rectifier_stage import STARTING, rectifier_stage


STAGES = 10
PORTS = ["rf", "out", "dchg", "vb", "vss"]

# Room left of the first stage for the tie of its input to vss.
TIE_MARGIN = 1200
RING_CLEARANCE = 500


def rectifier(library, sizing=STARTING, stages=STAGES, name="rectifier"):
    if library.find(name):
        return library.find(name)
    stage = rectifier_stage(library, sizing)
    drawing = library.new(name, PORTS)
    pitch = stage.terminal("outline").box.width

    placed = [drawing.place(stage, TIE_MARGIN + index * pitch, 0) for index in range(stages)]
    first, last = placed[0], placed[-1]
    row = Box(0, 0, TIE_MARGIN + stages * pitch, first.terminal("outline").box.top)

    # first stage's input tied to vss
    tie_x = TIE_MARGIN // 2
    stage_in = first.terminal("in").box
    stage_vss = first.terminal("vss").box
    horizontal(drawing, "met3", stage_in.centre[1], tie_x - 185, stage_in.right, stage_in.height)
    horizontal(drawing, "met3", stage_vss.centre[1], tie_x - 185, stage_vss.right, stage_vss.height)
    pad(drawing, tie_x, stage_in.centre[1], "met2", "met3")
    pad(drawing, tie_x, stage_vss.centre[1], "met2", "met3")
    vertical(drawing, "met2", tie_x, stage_in.centre[1], stage_vss.centre[1], 200)

    # ring, strapped to the vss rail where the rail crosses its left side
    outer = ptap_ring(drawing, row.grown(RING_CLEARANCE))
    ring_x = outer.left + 145
    horizontal(drawing, "met3", stage_vss.centre[1], ring_x - 185, tie_x, stage_vss.height)
    pad(drawing, ring_x, stage_vss.centre[1], "met1", "met3")

    # ports
    drawing.label("rf", "met4", first.terminal("rf").box)
    drawing.label("out", "met3", last.terminal("out").box)
    drawing.label("dchg", "met3", first.terminal("dchg").box)
    drawing.label("vb", "met3", first.terminal("vb").box)
    drawing.label("vss", "met3", first.terminal("vss").box)

    nodes = ["vss"] + [f"s{index}" for index in range(1, stages)] + ["out"]
    for index in range(stages):
        drawing.subcircuit.use(stage.subcircuit, f"X{index + 1}",
                               ["rf", nodes[index], nodes[index + 1], "vb", "dchg", "vss"])
    return drawing.finish()
