# ------------------------------------------------------------------
# rectifier.py   ten doubler stages in a row in a p-tap ring
# ------------------------------------------------------------------

from ..drawing import Box, horizontal, pad, vertical
from ..primitives.guard import TAP_WIDTH, nwell_ring, ptap_ring
from ..primitives.rectifier_stage import STARTING, rectifier_stage


STAGES = 10
PORTS = ["rf", "out", "dchg", "vb", "en", "vss"]

# Room left of the first stage for the tie of its input to vss.
TIE_MARGIN     = 1200
BAND_CLEARANCE = 450     # row to the n-well band's tap; the well reaches 275 nm nearer
RING_CLEARANCE = 1150    # row to the p-tap ring, 130 nm clear of the n-well band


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

    # The n-well band on vb keeps the p-tap ring from facing the stage rings
    # across open substrate. Magic's resistance extraction joins facing
    # p-taps through the substrate, and the vss net then reduces to a dense
    # mesh of some thousands of resistors.
    band = nwell_ring(drawing, row.grown(BAND_CLEARANCE))
    band_x = band.left + TAP_WIDTH // 2
    stage_vb = first.terminal("vb").box
    horizontal(drawing, "met3", stage_vb.centre[1], band_x - 185, stage_vb.right, stage_vb.height)
    pad(drawing, band_x, stage_vb.centre[1], "met1", "met3")

    # ring, strapped to the vss rail where the rail crosses its left side
    outer = ptap_ring(drawing, row.grown(RING_CLEARANCE))
    ring_x = outer.left + TAP_WIDTH // 2
    horizontal(drawing, "met3", stage_vss.centre[1], ring_x - 185, tie_x, stage_vss.height)
    pad(drawing, ring_x, stage_vss.centre[1], "met1", "met3")

    # ports
    drawing.label("rf", "met4", first.terminal("rf").box)
    drawing.label("out", "met3", last.terminal("out").box)
    drawing.label("dchg", "met3", first.terminal("dchg").box)
    drawing.label("vb", "met3", first.terminal("vb").box)
    drawing.label("en", "met3", first.terminal("en").box)
    drawing.label("vss", "met3", first.terminal("vss").box)

    nodes = ["vss"] + [f"s{index}" for index in range(1, stages)] + ["out"]
    for index in range(stages):
        drawing.subcircuit.use(stage.subcircuit, f"X{index + 1}",
                               ["rf", nodes[index], nodes[index + 1], "vb", "dchg", "en", "vss"])
    return drawing.finish()
