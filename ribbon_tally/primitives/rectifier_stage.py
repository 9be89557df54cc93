# ------------------------------------------------------------------
# rectifier_stage.py   one threshold-compensated Dickson doubler
# ------------------------------------------------------------------
#
# Floorplan, from the bottom: metal 3 rails (vss, dchg, vb), the device
# band (nMOS in a p-tap ring, the pseudo-resistors in an n-well ring on
# vb), a routing band of metal 3 levels, the column of MIM plates, and
# the rf trunk on metal 4 and 5. Metal 2 runs vertically: stubs up from
# the devices and tracks down a channel to the right of the plates.
# Bottom plates reach the channel with a tab; top plates reach it on
# metal 4 and drop through a metal 3 island kept clear of every plate.

from dataclasses import dataclass

from ..drawing import Box, horizontal, pad, span, vertical
from ..technology import nm, rule
from .guard import ntap_ring, ptap_ring
from .mim import mim
from .mos import mos, pseudo_resistor, series


@dataclass(frozen=True)
class StageSizing:
    rectifier_w:   float = 4.0
    rectifier_l:   float = 0.15
    coupling_side: float = 9.85
    hold_side:     float = 9.85
    gate_side:     float = 6.92
    switch_w:      float = 0.42
    switch_l:      float = 0.15
    pseudo_w:      float = 0.42
    pseudo_l:      float = 1.0


STARTING = StageSizing()

PORTS = ["rf", "in", "out", "vb", "dchg", "vss"]


# ------------------------------------------------------------------
# Floorplan constants (nm)
# ------------------------------------------------------------------

CLEARANCE    = 300     # device outline to the tap of its ring
RAIL_WIDTH   = 400
VSS_WIDTH    = 600
LEVEL_WIDTH  = 400
LEVEL_PITCH  = 700
STUB_WIDTH   = 200
TRACK_PITCH  = 600
ISLAND       = 500     # keeps the metal 3 island above its minimum area
TRUNK_HEIGHT = 2000
PLATE_LEFT   = 300     # bottom plate to the cell's left edge
DEVICE_GAP   = 2000    # origin to origin of the nMOS in a row
STUB_GAP     = 1400    # capm.11 with margin: routing band to the first capm


def _stub(drawing, terminal, x, to_y, low="met1"):
    """A metal 2 stub from a device terminal to a height, with the via on the terminal."""
    y = terminal.box.centre[1]
    pad(drawing, x, y, low, "met2")
    vertical(drawing, "met2", x, y, to_y, STUB_WIDTH)


def _drop(drawing, x, y):
    """A via from a metal 2 stub or track up to a metal 3 line."""
    pad(drawing, x, y, "met2", "met3")


def rectifier_stage(library, sizing=STARTING, name="rectifier_stage"):
    if library.find(name):
        return library.find(name)
    drawing = library.new(name, PORTS)

    rectifier = mos(library, "nfet_01v8_lvt", sizing.rectifier_w, sizing.rectifier_l)
    switch = series(library, "nfet_01v8", sizing.switch_w, sizing.switch_l, 2)
    pseudo = pseudo_resistor(library, "pfet_01v8", sizing.pseudo_w, sizing.pseudo_l)
    coupling = mim(library, sizing.coupling_side, sizing.coupling_side)
    hold = mim(library, sizing.hold_side, sizing.hold_side)
    gate = mim(library, sizing.gate_side, sizing.gate_side)

    # ------------------------------------------------------------------
    # Rails
    # ------------------------------------------------------------------

    vss_y, dchg_y, vb_y = 600, 1400, 2100
    rail_top = vb_y + RAIL_WIDTH // 2

    # ------------------------------------------------------------------
    # Channel tracks, from the plates' right edge
    # ------------------------------------------------------------------

    plate_right = PLATE_LEFT + rule("capm.met3_enclosure") + max(nm(sizing.coupling_side), nm(sizing.hold_side))
    pump_x = plate_right + 310
    in_x = pump_x + TRACK_PITCH
    vss_x = in_x + TRACK_PITCH
    tab_right = vss_x + 210
    gs_x = tab_right + rule("capm.plate_space") + ISLAND // 2 + 50
    gd_x = gs_x + 700
    out_x = gd_x + 700
    width = out_x + ISLAND // 2 + rule("capm.plate_space") + PLATE_LEFT + 50

    # ------------------------------------------------------------------
    # Device band
    # ------------------------------------------------------------------

    device_y = rail_top + 1900
    shunt = drawing.place(rectifier, 1400, device_y)
    series_device = drawing.place(rectifier, 1400 + DEVICE_GAP, device_y)
    discharge = drawing.place(switch, 1400 + 2 * DEVICE_GAP, device_y)
    nmos_box = span([shunt.bounds(), series_device.bounds(), discharge.bounds()])
    nmos_ring = ptap_ring(drawing, nmos_box.grown(CLEARANCE))

    # the drain of each pseudo-resistor sits under its channel track
    pseudo_drain = pseudo.terminal("d").box.centre[0]
    lower = drawing.place(pseudo, gd_x - pseudo_drain, device_y)
    upper_y = device_y + lower.bounds().height + 500
    upper = drawing.place(pseudo, gs_x - pseudo_drain, upper_y)
    pmos_box = span([lower.bounds(), upper.bounds()])
    pmos_ring = ntap_ring(drawing, pmos_box.grown(CLEARANCE))

    # ------------------------------------------------------------------
    # Routing band
    # ------------------------------------------------------------------

    band_bottom = max(nmos_ring.top, pmos_ring.top) + 400
    levels = {}
    for index, net in enumerate(["in", "out", "pump", "gs", "gd", "vss"]):
        levels[net] = band_bottom + LEVEL_WIDTH // 2 + index * LEVEL_PITCH
    band_top = levels["vss"] + LEVEL_WIDTH // 2

    # ------------------------------------------------------------------
    # Plates
    # ------------------------------------------------------------------

    capm_left = PLATE_LEFT + rule("capm.met3_enclosure")
    hold_y = band_top + STUB_GAP
    hold_cap = drawing.place(hold, capm_left, hold_y)
    gate_in_y = hold_cap.terminal("bottom").box.top + rule("capm.plate_space") + rule("capm.met3_enclosure")
    gate_in_cap = drawing.place(gate, capm_left, gate_in_y)
    gate_pump_y = gate_in_cap.terminal("bottom").box.top + rule("capm.plate_space") + rule("capm.met3_enclosure")
    gate_pump_cap = drawing.place(gate, capm_left, gate_pump_y)
    coupling_y = gate_pump_cap.terminal("top").box.top + rule("capm.space") + 150
    coupling_cap = drawing.place(coupling, capm_left, coupling_y)

    # one pump plate under both caps: join the two bottom plates
    lower_plate = gate_pump_cap.terminal("bottom").box
    upper_plate = coupling_cap.terminal("bottom").box
    drawing.box("met3", Box(lower_plate.left, lower_plate.top - 100, upper_plate.right, upper_plate.bottom + 100))

    # ------------------------------------------------------------------
    # Bottom-plate tabs into the channel
    # ------------------------------------------------------------------

    def tab(plate, x):
        box = plate.terminal("bottom").box
        strip = Box(box.right - 100, box.bottom, tab_right, box.bottom + 460)
        drawing.box("met3", strip)
        y = strip.centre[1]
        _drop(drawing, x, y)
        return y

    pump_tab = tab(coupling_cap, pump_x)
    in_tab = tab(gate_in_cap, in_x)
    vss_tab = tab(hold_cap, vss_x)

    # ------------------------------------------------------------------
    # Top plates to their islands
    # ------------------------------------------------------------------

    def island(cap, x):
        top = cap.terminal("top").box
        y = top.top - 400
        strap = Box(top.right - 200, y - 200, x + ISLAND // 2, y + 200)
        drawing.box("met4", strap)
        pad(drawing, x, y, "met2", "met4", ISLAND, ISLAND)
        return y

    out_island = island(hold_cap, out_x)
    gs_island = island(gate_in_cap, gs_x)
    gd_island = island(gate_pump_cap, gd_x)

    # ------------------------------------------------------------------
    # Channel tracks down to the routing band
    # ------------------------------------------------------------------

    vertical(drawing, "met2", pump_x, pump_tab, levels["pump"], STUB_WIDTH)
    _drop(drawing, pump_x, levels["pump"])
    vertical(drawing, "met2", in_x, in_tab, levels["in"], STUB_WIDTH)
    _drop(drawing, in_x, levels["in"])
    vertical(drawing, "met2", vss_x, vss_tab, levels["vss"], STUB_WIDTH)
    _drop(drawing, vss_x, levels["vss"])
    vertical(drawing, "met2", out_x, out_island, levels["in"], STUB_WIDTH)
    _drop(drawing, out_x, levels["out"])
    _drop(drawing, out_x, levels["in"])

    # gs and gd run on down to the pseudo-resistors
    upper_drain = upper.terminal("d")
    lower_drain = lower.terminal("d")
    vertical(drawing, "met2", gs_x, gs_island, upper_drain.box.centre[1], STUB_WIDTH)
    pad(drawing, gs_x, upper_drain.box.centre[1], "met1", "met2")
    _drop(drawing, gs_x, levels["gs"])
    vertical(drawing, "met2", gd_x, gd_island, lower_drain.box.centre[1], STUB_WIDTH)
    pad(drawing, gd_x, lower_drain.box.centre[1], "met1", "met2")
    _drop(drawing, gd_x, levels["gd"])

    # ------------------------------------------------------------------
    # Device stubs
    # ------------------------------------------------------------------

    connections = [
        (shunt, "g", "gs"), (shunt, "s", "pump"), (shunt, "d", "in"),
        (series_device, "g", "gd"), (series_device, "d", "pump"), (series_device, "s", "out"),
        (discharge, "d", "out"),
    ]
    reach = {}
    for device, terminal, net in connections:
        port = device.terminal(terminal)
        x = _column(device, terminal)
        _stub(drawing, port, x, levels[net])
        _drop(drawing, x, levels[net])
        reach.setdefault(net, []).append(x)

    # ------------------------------------------------------------------
    # Routing levels
    # ------------------------------------------------------------------

    horizontal(drawing, "met3", levels["in"], 0, in_x + 185, LEVEL_WIDTH)
    horizontal(drawing, "met3", levels["in"], out_x - 185, width, LEVEL_WIDTH)
    horizontal(drawing, "met3", levels["out"], min(reach["out"]) - 185, out_x + 185, LEVEL_WIDTH)
    horizontal(drawing, "met3", levels["pump"], min(reach["pump"]) - 185, pump_x + 185, LEVEL_WIDTH)
    horizontal(drawing, "met3", levels["gs"], min(reach["gs"]) - 185, gs_x + 185, LEVEL_WIDTH)
    horizontal(drawing, "met3", levels["gd"], min(reach["gd"]) - 185, gd_x + 185, LEVEL_WIDTH)

    # vss comes down the left edge to the rail, picking up the p-tap ring
    vss_stub_x = nmos_ring.left + 145
    horizontal(drawing, "met3", levels["vss"], vss_stub_x - 185, vss_x + 185, LEVEL_WIDTH)
    _drop(drawing, vss_stub_x, levels["vss"])
    vertical(drawing, "met2", vss_stub_x, levels["vss"], vss_y, STUB_WIDTH)
    pad(drawing, vss_stub_x, nmos_ring.bottom + 145, "met1", "met2")
    _drop(drawing, vss_stub_x, vss_y)

    # ------------------------------------------------------------------
    # Rails and the stubs down to them
    # ------------------------------------------------------------------

    horizontal(drawing, "met3", vss_y, 0, width, VSS_WIDTH)
    horizontal(drawing, "met3", dchg_y, 0, width, RAIL_WIDTH)
    horizontal(drawing, "met3", vb_y, 0, width, RAIL_WIDTH)

    down = [
        (discharge, "g", dchg_y), (discharge, "s", vss_y),
        (lower, "s", vb_y), (upper, "s", vb_y),
    ]
    for device, terminal, rail in down:
        x = _column(device, terminal)
        _stub(drawing, device.terminal(terminal), x, rail)
        _drop(drawing, x, rail)
    ring_stub_x = pmos_ring.right - 145
    pad(drawing, ring_stub_x, pmos_ring.bottom + 145, "met1", "met2")
    vertical(drawing, "met2", ring_stub_x, pmos_ring.bottom + 145, vb_y, STUB_WIDTH)
    _drop(drawing, ring_stub_x, vb_y)

    # ------------------------------------------------------------------
    # Trunk
    # ------------------------------------------------------------------

    coupling_top = coupling_cap.terminal("top").box
    trunk_bottom = coupling_cap.terminal("bottom").box.top + 600
    trunk = Box(0, trunk_bottom, width, trunk_bottom + TRUNK_HEIGHT)
    drawing.box("met4", Box(coupling_top.left + 75, coupling_top.top - 500, coupling_top.right - 75, trunk.bottom + 100))
    pad(drawing, width // 2, trunk.centre[1], "met4", "met5", width, TRUNK_HEIGHT)
    drawing.box("met4", trunk)

    # ------------------------------------------------------------------
    # Ports and subcircuit
    # ------------------------------------------------------------------

    drawing.label("rf", "met4", Box(0, trunk.bottom, 1000, trunk.top))
    drawing.label("in", "met3", Box(0, levels["in"] - 200, 400, levels["in"] + 200))
    drawing.label("out", "met3", Box(width - 400, levels["in"] - 200, width, levels["in"] + 200))
    drawing.label("vss", "met3", Box(0, vss_y - 300, 400, vss_y + 300))
    drawing.label("dchg", "met3", Box(0, dchg_y - 200, 400, dchg_y + 200))
    drawing.label("vb", "met3", Box(0, vb_y - 200, 400, vb_y + 200))
    drawing.terminal("outline", "", Box(0, 0, width, trunk.top))

    subcircuit = drawing.subcircuit
    subcircuit.use(coupling.subcircuit, "XC1", ["rf", "pump"])
    subcircuit.use(hold.subcircuit, "XC2", ["out", "vss"])
    subcircuit.use(gate.subcircuit, "XC3", ["gs", "in"])
    subcircuit.use(gate.subcircuit, "XC4", ["gd", "pump"])
    subcircuit.use(rectifier.subcircuit, "XM1", ["in", "gs", "pump", "vss"])
    subcircuit.use(rectifier.subcircuit, "XM2", ["pump", "gd", "out", "vss"])
    subcircuit.use(pseudo.subcircuit, "XR1", ["gs", "vb", "vb"])
    subcircuit.use(pseudo.subcircuit, "XR2", ["gd", "vb", "vb"])
    subcircuit.use(switch.subcircuit, "XS1", ["out", "dchg", "vss", "vss"])
    return drawing.finish()


def _column(device, terminal):
    """The x of a terminal's via: the middle of its first contact column, or of the gate pad."""
    box = device.terminal(terminal).box
    if terminal == "g":
        return box.centre[0]
    return box.left + 115
