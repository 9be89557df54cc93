# ------------------------------------------------------------------
# rectifier_stage.py   one threshold-compensated Dickson doubler
# ------------------------------------------------------------------
#
# Floorplan, from the bottom: the hold MIM, the gate MIM of the first
# device, the device band, the gate MIM of the second device on one pump
# plate with the coupling MIM, and the rf trunk on metal 4 and 5. Each
# gate MIM lies right against the device it drives, and its top plate
# reaches the gate pad through one metal 4 strap and one via stack.

from dataclasses import dataclass

from ..drawing import Box, horizontal, pad, span, vertical
from ..technology import GRID, rule
from .guard import TAP_WIDTH, ntap_ring, ptap_ring
from .mim import mim
from .mos import mos, reset_pseudo_resistor, series


@dataclass(frozen=True)
class StageSizing:
    rectifier_w:      float = 4.0
    rectifier_l:      float = 0.15
    coupling_side:    float = 9.85
    hold_side:        float = 9.85
    gate_width:       float = 9.85
    gate_length:      float = 4.85
    pump_gate_length: float = 6.35
    switch_w:         float = 0.42
    switch_l:         float = 0.15
    pseudo_w:         float = 0.42
    pseudo_l:         float = 1.0
    reset_kind:       str   = "pfet_01v8_lvt"
    reset_l:          float = 0.35


STARTING = StageSizing()

PORTS = ["rf", "in", "out", "vb", "dchg", "en", "vss"]


# ------------------------------------------------------------------
# Floorplan constants (nm)
# ------------------------------------------------------------------

EDGE         = 200     # p-tap ring to the cell's side
CLEARANCE    = 300     # device outline to the tap of its ring
WELL_GAP     = 300     # nMOS outline to the n-well of the pseudo-resistors
LINE_WIDTH   = 400
RAIL_WIDTH   = 400
RAIL_PITCH   = 700
STRAP_WIDTH  = 400
JUMPER_WIDTH = 200
ISLAND       = 500     # keeps the metal 3 island above its minimum area
MARGIN       = 100     # kept over capm.11 and capm.2b
OUT_GAP      = 1400    # out strap to the top plate of the first gate MIM
TRUNK_HEIGHT = 2000
TRUNK_GAP    = 600
PLATE_LEFT   = 300     # bottom plate to the cell's left edge
WELL_MARGIN  = 180     # difftap.10, n-well past the tap of its ring


def _island(drawing, x, y):
    """A gate's via stack from metal 1 up to a metal 4 strap."""
    pad(drawing, x, y, "met1", "met2")
    pad(drawing, x, y, "met2", "met4", ISLAND, ISLAND)


def _jumper(drawing, start, end, y):
    """A metal 2 run between two metal 1 points at one height."""
    pad(drawing, start, y, "met1", "met2")
    pad(drawing, end, y, "met1", "met2")
    horizontal(drawing, "met2", y, start, end, JUMPER_WIDTH)


def _riser(drawing, x, y, rail_y):
    """A metal 2 run from a metal 1 terminal to a metal 3 rail."""
    pad(drawing, x, y, "met1", "met2")
    if y != rail_y:
        vertical(drawing, "met2", x, y, rail_y, JUMPER_WIDTH)
    pad(drawing, x, rail_y, "met2", "met3")


def rectifier_stage(library, sizing=STARTING, name="rectifier_stage"):
    if library.find(name):
        return library.find(name)
    drawing = library.new(name, PORTS)

    rectifier = mos(library, "nfet_01v8_lvt", sizing.rectifier_w, sizing.rectifier_l)
    switch = series(library, "nfet_01v8", sizing.switch_w, sizing.switch_l, 2)
    pseudo = reset_pseudo_resistor(library, "pfet_01v8", sizing.pseudo_w, sizing.pseudo_l, sizing.reset_l,
                                   sizing.reset_kind)
    coupling = mim(library, sizing.coupling_side, sizing.coupling_side)
    hold = mim(library, sizing.hold_side, sizing.hold_side)
    gate = mim(library, sizing.gate_width, sizing.gate_length)
    gate_pump_mim = mim(library, sizing.gate_width, sizing.pump_gate_length)

    enclosure = rule("capm.met3_enclosure")
    capm_left = PLATE_LEFT + enclosure
    clear = rule("capm.met3_space") + MARGIN

    # ------------------------------------------------------------------
    # Hold MIM and the gate MIM of the first device
    # ------------------------------------------------------------------

    hold_cap = drawing.place(hold, capm_left, enclosure)
    gate_in_y = hold_cap.terminal("bottom").box.top + rule("capm.plate_space") + enclosure
    gate_in_cap = drawing.place(gate, capm_left, gate_in_y)
    line_y = gate_in_cap.terminal("top").box.top + clear + LINE_WIDTH // 2

    # ------------------------------------------------------------------
    # Device band
    # ------------------------------------------------------------------

    # The first device is turned over, so that its gate pad and drain face
    # the gate MIM below and its source the pump plate above.
    outline = rectifier.bounds()
    drain = rectifier.terminal("d").box
    first_left = EDGE + TAP_WIDTH + CLEARANCE
    shunt = drawing.place(rectifier, first_left + outline.right, line_y + drain.centre[1], rotation=2)
    in_gate = shunt.terminal("g").box.centre
    band_bottom = shunt.terminal("diffusion").box.bottom

    # pseudo-resistors, each with its drain level with the gate it holds
    pseudo_outline = pseudo.bounds()
    pseudo_drain = pseudo.terminal("d").box
    pseudo_left = shunt.bounds().right + WELL_GAP + WELL_MARGIN + TAP_WIDTH + CLEARANCE
    series_gate_y = band_bottom + rectifier.terminal("g").box.centre[1]
    lower = drawing.place(pseudo, pseudo_left + pseudo_outline.right, in_gate[1] + pseudo_drain.centre[1], rotation=2)
    upper = drawing.place(pseudo, pseudo_left - pseudo_outline.left, series_gate_y - pseudo_drain.centre[1])
    well_ring = ntap_ring(drawing, span([lower.bounds(), upper.bounds()]).grown(CLEARANCE))

    # Rails, from the bottom: dchg, en, vss, vb and dchg again. dchg falls
    # as en rises, and a dchg rail runs nearest each gate island, where its
    # edge cancels part of the one that en brings through the reset
    # switches. vss lies between en and vb.
    middle = (lower.bounds().top + upper.bounds().bottom) // 2
    dchg_y = middle - 2 * RAIL_PITCH
    en_y = middle - RAIL_PITCH
    vss_y = middle
    vb_y = middle + RAIL_PITCH
    upper_dchg_y = middle + 2 * RAIL_PITCH

    series_x = well_ring.right + WELL_MARGIN + WELL_GAP - outline.left
    series_device = drawing.place(rectifier, series_x, band_bottom)
    pump_gate = series_device.terminal("g").box.centre

    switch_outline = switch.bounds()
    switch_x = series_device.bounds().right + CLEARANCE - switch_outline.left
    discharge = drawing.place(switch, switch_x, line_y + switch.terminal("d").box.centre[1], mirror=True)

    nmos_box = span([shunt.bounds(), series_device.bounds(), discharge.bounds(),
                     well_ring.grown(WELL_MARGIN)])
    ring = ptap_ring(drawing, nmos_box.grown(CLEARANCE))
    # an even number of grid steps wide, so that the trunk's via pad centres
    width = -(-(ring.right + EDGE) // (2 * GRID)) * 2 * GRID

    # psdm out to the sides, where it meets the next stage's ring
    implant = Box(0, ring.bottom - rule("implant.enclosure"), width, ring.top + rule("implant.enclosure"))
    drawing.box("psdm", Box(implant.left, implant.bottom, ring.left + TAP_WIDTH, implant.top))
    drawing.box("psdm", Box(ring.right - TAP_WIDTH, implant.bottom, implant.right, implant.top))

    # ------------------------------------------------------------------
    # Gate MIM of the second device and the coupling MIM
    # ------------------------------------------------------------------

    gate_pump_y = pump_gate[1] + ISLAND // 2 + clear
    gate_pump_cap = drawing.place(gate_pump_mim, capm_left, gate_pump_y)
    coupling_y = gate_pump_cap.terminal("top").box.top + rule("capm.space") + 150
    coupling_cap = drawing.place(coupling, capm_left, coupling_y)

    # one pump plate under both caps
    lower_plate = gate_pump_cap.terminal("bottom").box
    upper_plate = coupling_cap.terminal("bottom").box
    drawing.box("met3", Box(lower_plate.left, lower_plate.top - 100, upper_plate.right, upper_plate.bottom + 100))

    # ------------------------------------------------------------------
    # Gates
    # ------------------------------------------------------------------

    _island(drawing, *in_gate)
    in_top = gate_in_cap.terminal("top").box
    vertical(drawing, "met4", in_gate[0], in_gate[1], in_top.top - 500, ISLAND)
    _jumper(drawing, in_gate[0], lower.terminal("d").box.centre[0], in_gate[1])

    _island(drawing, *pump_gate)
    pump_top = gate_pump_cap.terminal("top").box
    vertical(drawing, "met4", pump_gate[0], pump_gate[1], pump_top.bottom + 500, ISLAND)
    _jumper(drawing, upper.terminal("d").box.centre[0], pump_gate[0], pump_gate[1])

    # ------------------------------------------------------------------
    # Pump
    # ------------------------------------------------------------------

    for device, terminal in ((shunt, "s"), (series_device, "d")):
        x, y = device.terminal(terminal).box.centre
        pad(drawing, x, y, "met1", "met3")
        vertical(drawing, "met3", x, y, lower_plate.bottom + 100, STRAP_WIDTH)

    # ------------------------------------------------------------------
    # In and out line
    # ------------------------------------------------------------------

    in_x, _ = shunt.terminal("d").box.centre
    pad(drawing, in_x, line_y, "met1", "met3")
    horizontal(drawing, "met3", line_y, 0, in_x, LINE_WIDTH)
    in_plate = gate_in_cap.terminal("bottom").box
    drawing.box("met3", Box(in_plate.left, in_plate.top - 100, in_plate.left + STRAP_WIDTH, line_y))

    out_x, out_y = series_device.terminal("s").box.centre
    pad(drawing, out_x, out_y, "met1", "met3")
    drawing.box("met3", Box(out_x - LINE_WIDTH // 2, line_y - LINE_WIDTH // 2, width, line_y + LINE_WIDTH // 2))
    drawing.box("met3", Box(out_x - LINE_WIDTH // 2, line_y, out_x + LINE_WIDTH // 2, out_y + LINE_WIDTH // 2))
    pad(drawing, discharge.terminal("d").box.centre[0], line_y, "met1", "met3")

    # hold top plate up the right side, far enough from the first gate's top
    # plate that out does not pull on it
    hold_top = hold_cap.terminal("top").box
    strap_x = in_top.right - (rule("capm.via3_enclosure") - rule("met4.via3_enclosure")) \
        + OUT_GAP + STRAP_WIDTH // 2
    drawing.box("met4", Box(hold_top.right - 500, hold_top.top - 900, strap_x + STRAP_WIDTH // 2, hold_top.top - 500))
    vertical(drawing, "met4", strap_x, hold_top.top - 900, line_y, STRAP_WIDTH)
    pad(drawing, strap_x, line_y, "met3", "met4")

    # ------------------------------------------------------------------
    # Rails
    # ------------------------------------------------------------------

    for y in (dchg_y, en_y, vss_y, vb_y, upper_dchg_y):
        horizontal(drawing, "met3", y, 0, width, RAIL_WIDTH)

    # vss: the p-tap ring, the switch's source and the hold plate
    ring_x = ring.right - TAP_WIDTH // 2
    pad(drawing, ring_x, vss_y, "met1", "met3")
    source = discharge.terminal("s").box
    drawing.box("met1", Box(source.left, source.bottom, ring.right - TAP_WIDTH // 2, source.top))
    hold_tab = hold_cap.terminal("tab").box
    tab_x = hold_tab.centre[0]
    pad(drawing, tab_x, hold_top.top - 300, "met2", "met3")
    vertical(drawing, "met2", tab_x, hold_top.top - 300, ring.bottom + TAP_WIDTH // 2, JUMPER_WIDTH)
    pad(drawing, tab_x, ring.bottom + TAP_WIDTH // 2, "met1", "met2")

    # dchg and vb
    dchg_x, dchg_gate_y = discharge.terminal("g").box.centre
    _riser(drawing, dchg_x, dchg_gate_y, upper_dchg_y)
    pad(drawing, dchg_x, dchg_y, "met2", "met3")
    _riser(drawing, *lower.terminal("s").box.centre, vb_y)
    _riser(drawing, *upper.terminal("s").box.centre, vb_y)
    pad(drawing, well_ring.left + TAP_WIDTH // 2, vb_y, "met1", "met3")

    # en
    for placed in (lower, upper):
        _riser(drawing, *placed.terminal("g").box.centre, en_y)

    # ------------------------------------------------------------------
    # Trunk
    # ------------------------------------------------------------------

    coupling_top = coupling_cap.terminal("top").box
    trunk_bottom = upper_plate.top + TRUNK_GAP
    trunk = Box(0, trunk_bottom, width, trunk_bottom + TRUNK_HEIGHT)
    drawing.box("met4", Box(coupling_top.left + 75, coupling_top.top - 500, coupling_top.right - 75, trunk.bottom + 100))
    pad(drawing, width // 2, trunk.centre[1], "met4", "met5", width, TRUNK_HEIGHT)
    drawing.box("met4", trunk)

    # ------------------------------------------------------------------
    # Ports and subcircuit
    # ------------------------------------------------------------------

    drawing.label("rf", "met4", Box(0, trunk.bottom, 1000, trunk.top))
    drawing.label("in", "met3", Box(0, line_y - 200, 400, line_y + 200))
    drawing.label("out", "met3", Box(width - 400, line_y - 200, width, line_y + 200))
    drawing.label("vss", "met3", Box(0, vss_y - 200, 400, vss_y + 200))
    drawing.label("dchg", "met3", Box(0, dchg_y - 200, 400, dchg_y + 200))
    drawing.label("vb", "met3", Box(0, vb_y - 200, 400, vb_y + 200))
    drawing.label("en", "met3", Box(0, en_y - 200, 400, en_y + 200))
    drawing.terminal("outline", "", Box(0, 0, width, trunk.top))

    subcircuit = drawing.subcircuit
    subcircuit.use(coupling.subcircuit, "XC1", ["rf", "pump"])
    subcircuit.use(hold.subcircuit, "XC2", ["out", "vss"])
    subcircuit.use(gate.subcircuit, "XC3", ["gs", "in"])
    subcircuit.use(gate_pump_mim.subcircuit, "XC4", ["gd", "pump"])
    subcircuit.use(rectifier.subcircuit, "XM1", ["in", "gs", "pump", "vss"])
    subcircuit.use(rectifier.subcircuit, "XM2", ["pump", "gd", "out", "vss"])
    subcircuit.use(pseudo.subcircuit, "XR1", ["gs", "vb", "en", "vb"])
    subcircuit.use(pseudo.subcircuit, "XR2", ["gd", "vb", "en", "vb"])
    subcircuit.use(switch.subcircuit, "XS1", ["out", "dchg", "vss", "vss"])
    return drawing.finish()
