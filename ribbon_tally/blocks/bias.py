# ------------------------------------------------------------------
# bias.py   PTAT constant-gm reference, start-up and replica
# ------------------------------------------------------------------

from dataclasses import dataclass

from ..drawing import Box, horizontal, pad, vertical
from ..primitives.guard import TAP_WIDTH, ntap_ring, ptap_ring
from ..primitives.mim import mim
from ..primitives.mirror import bank, mirror
from ..primitives.mos import mos
from ..primitives.resistor import resistor
from ..primitives.sweep import RESISTOR_CLEARANCE
from ..technology import rule


PORTS = ["vdd", "vss", "vb", "i_first", "i_cs", "i_inv", "i_boost", "burst", "fast"]


@dataclass(frozen=True)
class Sizing:
    p_unit:          tuple = (8.0, 2.0)     # pfet_01v8 finger, two a unit
    n_unit:          tuple = (4.0, 2.0)     # nfet_01v8 finger, two a unit
    pmos_units:      tuple = (("pg", 4), ("ng", 4), ("i_first", 8), ("i_cs", 2), ("i_inv", 2), ("vb", 1),
                              ("fast_source", 7))
    pair_units:      tuple = (("pg", 8), ("kick", 1))
    boost_units:     int = 8
    resistor:        tuple = (0.35, 75.0, 60)      # width, segment length, segments
    replica:         tuple = (4.0, 0.15)           # nfet_01v8_lvt, as the rectifier's devices
    injector:        tuple = (0.42, 2.0)
    switch:          tuple = (0.42, 1.0)
    chain:           tuple = (0.42, 4.0)
    chain_count:     int = 5
    kick_capacitor:  tuple = (5.0, 5.0)


STARTING = Sizing()


# ------------------------------------------------------------------
# Parts
# ------------------------------------------------------------------

def parts(library, sizing):
    p_w, p_l = sizing.p_unit
    n_w, n_l = sizing.n_unit
    pmos_counts = dict(sizing.pmos_units)
    pair_counts = dict(sizing.pair_units)
    return {
        "pmos":     bank(library, "pfet_01v8", p_w, p_l, pmos_counts, "pg",
                         ["pg", "ng", "i_first"], ["s", "i_cs", "i_inv", "vb", "fast_source"], "bias_pmos"),
        "pair":     bank(library, "nfet_01v8", n_w, n_l, pair_counts, "ng", ["pg", "kick"], ["s"], "bias_pair"),
        "boost":    mirror(library, "nfet_01v8", n_w, n_l, (sizing.boost_units,), 1),
        "resistor": resistor(library, *sizing.resistor),
        "replica":  mos(library, "nfet_01v8_lvt", *sizing.replica),
        "fast":     mos(library, "nfet_01v8_lvt", *sizing.replica, fast_units(sizing)),
        "injector": mos(library, "nfet_01v8", *sizing.injector),
        "switch":   mos(library, "nfet_01v8", *sizing.switch),
        "chain":    mos(library, "pfet_01v8", *sizing.chain),
        "kick":     mim(library, *sizing.kick_capacitor),
    }


def fast_units(sizing):
    """The units that join vb while fast is high, one replica finger each."""
    return dict(sizing.pmos_units)["fast_source"]


def netlist(drawing, found, sizing):
    use = drawing.subcircuit.use
    pmos_nets = [net for net, _ in sizing.pmos_units]
    use(found["pmos"].subcircuit, "XP", [*pmos_nets, "vdd", "vdd"])
    use(found["pair"].subcircuit, "XN", ["pg", "kick", "ng", "rs", "vss"])
    use(found["boost"].subcircuit, "XB", ["ng", "boost", "vss", "vss"])
    use(found["resistor"].subcircuit, "XR", ["rs", "vss", "vss"])
    use(found["replica"].subcircuit, "XM", ["vb", "vb", "vss", "vss"])
    use(found["injector"].subcircuit, "XI", ["pg", "kick", "vss", "vss"])
    use(found["switch"].subcircuit, "XS", ["i_boost", "burst", "boost", "vss"])
    nodes = ["vdd", *(f"c{index}" for index in range(1, sizing.chain_count)), "kick"]
    for index in range(sizing.chain_count):
        use(found["chain"].subcircuit, f"XC{index + 1}", [nodes[index + 1], nodes[index + 1], nodes[index], "vdd"])
    use(found["kick"].subcircuit, "XK", ["kick", "vdd"])
    # The second fast switch sits in the fast replicas' drains, so that with
    # fast low their channels hold fast_sink at vss. In their sources it left
    # fast_sink to leakage, and the extracted cell's operating point at -40 C
    # then converged only at a gmin of 1 pS.
    use(found["switch"].subcircuit, "XFF", ["fast_source", "fast", "vb", "vss"])
    use(found["switch"].subcircuit, "XFR", ["vb", "fast", "fast_sink", "vss"])
    use(found["fast"].subcircuit, "XF", ["fast_sink", "vb", "vss", "vss"])


# ------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------

CLEARANCE    = 300      # device to the tap of its ring
CHANNEL      = 2500     # resistor to the nMOS banks, for the rs strap
ROW_GAP      = 1500     # between the two nMOS banks
RING_GAP     = 1500     # p-tap ring to the n-well of the pMOS ring
LINE         = 400      # metal 4 verticals
PITCH        = 1000     # between metal 4 verticals
CHAIN_PITCH  = 1900     # each chain device's source overlaps the drain tie below it
LABEL_LENGTH = 600
RISER_HALF   = 250      # met3.6, 0.24 um2 of metal 3 at a lone via stack
SWITCH_GAP   = 700      # between the fast branch's devices, one above the other


def via_drop(drawing, bus, x):
    """A via3 onto a metal 3 box at x, the box carried sideways to x when it ends short of it."""
    half = rule("via3.size") // 2
    reach = half + rule("met3.via3_end")
    y = bus.centre[1]
    drawing.box("met3", Box(min(bus.left, x - reach), bus.bottom, max(bus.right, x + reach), bus.top))
    cut = drawing.box("via3", Box(x - half, y - half, x + half, y + half))
    drawing.box("met4", cut.grown(rule("met4.via3_enclosure")))
    return y


def drop_line(drawing, x, y0, y1):
    return vertical(drawing, "met4", x, y0, y1, LINE)


def riser(drawing, x, y, bottom, top):
    """A via stack whose metal 3, when it passes through it, meets the minimum area alone."""
    area = pad(drawing, x, y, bottom, top)
    if bottom in ("met1", "met2") and top in ("met3", "met4"):
        drawing.box("met3", Box(x - RISER_HALF, y - RISER_HALF, x + RISER_HALF, y + RISER_HALF))
        return Box(x - RISER_HALF, y - RISER_HALF, x + RISER_HALF, y + RISER_HALF)
    return area


def met1_to_line(drawing, point, x):
    """A metal 1 point carried on metal 2 to a metal 4 line at x."""
    px, py = point
    pad(drawing, px, py, "met1", "met2")
    horizontal(drawing, "met2", py, px, x, rule("met2.width") + 40)
    riser(drawing, x, py, "met2", "met4")
    return py


def left_label(drawing, name, bus):
    drawing.label(name, "met3", Box(bus.left, bus.bottom, bus.left + LABEL_LENGTH, bus.top))


def diode_tie(drawing, placed):
    """Gate to drain of a one-finger device, over its top; returns the tie's centre above the drain."""
    gate, drain = placed.terminal("g").box, placed.terminal("d").box
    drawing.box("met1", Box(gate.left, gate.bottom, gate.right, drain.top))
    drawing.box("met1", Box(gate.left, drain.bottom, drain.right, drain.top))
    return drain.centre


def source_strap(drawing, placed, x):
    """A device's source bus carried on metal 1 to a ring side at x."""
    source = placed.terminal("s").box
    drawing.box("met1", Box(min(source.left, x), source.bottom, max(source.right, x), source.top))


def bias(library, sizing=STARTING, name="bias"):
    if library.find(name):
        return library.find(name)
    found = parts(library, sizing)
    drawing = library.new(name, PORTS)

    # resistor, turned so that its heads face the nMOS banks and r0 lies at the top
    resistor_box = found["resistor"].bounds()
    resistor = drawing.place(found["resistor"], resistor_box.top, resistor_box.right, mirror=True, rotation=3)
    body = resistor.bounds()

    # nMOS banks: the pair over the resistor's heads, the boost mirror to its left
    bank_box = found["pair"].bounds()
    bank_y = body.top + CHANNEL - bank_box.bottom
    pair_x = body.right + 1000 - bank_box.right
    pair = drawing.place(found["pair"], pair_x, bank_y)
    boost_x = pair.bounds().left - ROW_GAP - found["boost"].bounds().right
    boost = drawing.place(found["boost"], boost_x, bank_y)

    # burst switch left of the boost mirror
    switch_box = found["switch"].bounds()
    switch = drawing.place(found["switch"], boost.bounds().left - 2500 - switch_box.right, bank_y + 1000)

    # injector, replica and fast branch right of the resistor, beside four metal 4 lines
    kick_x = pair.bounds().right + 1000
    pg_x, vb_x, source_x = kick_x + PITCH, kick_x + 2 * PITCH, kick_x + 3 * PITCH
    device_x = source_x + 2400
    injector = drawing.place(found["injector"], device_x, body.top - 7400)
    replica = drawing.place(found["replica"], device_x, body.top - 17400)
    switch_top = found["switch"].bounds().top
    feed_switch = drawing.place(found["switch"], device_x, replica.bounds().bottom - SWITCH_GAP - switch_top)
    sink_switch = drawing.place(found["switch"], device_x, feed_switch.bounds().bottom - SWITCH_GAP - switch_top)
    fast_y = sink_switch.bounds().bottom - SWITCH_GAP - found["fast"].bounds().top
    fast = drawing.place(found["fast"], device_x, fast_y)

    # nMOS ring
    nmos_devices = [pair.bounds(), boost.bounds(), switch.bounds(), injector.bounds(), replica.bounds(),
                    fast.bounds(), sink_switch.bounds(), feed_switch.bounds()]
    inner = body.grown(RESISTOR_CLEARANCE)
    for box in nmos_devices:
        inner = inner.joined(box.grown(CLEARANCE))
    nmos_ring = ptap_ring(drawing, inner)
    ring_x = nmos_ring.left + TAP_WIDTH // 2

    # pMOS bank over the nMOS ring, its well flush with the ring's left side
    well_reach = rule("ntap.nwell_enclosure") + TAP_WIDTH + CLEARANCE
    pmos_box = found["pmos"].bounds()
    pmos_y = nmos_ring.top + RING_GAP + well_reach - pmos_box.bottom
    pmos = drawing.place(found["pmos"], nmos_ring.left + well_reach - pmos_box.left, pmos_y)
    pmos_ring = ntap_ring(drawing, pmos.bounds().grown(CLEARANCE))
    well_x = pmos_ring.left + TAP_WIDTH // 2

    # chain and kick capacitor in a ring of their own, under the bank and right of the nMOS ring
    chain_box = found["chain"].bounds()
    chain_x = nmos_ring.right + RING_GAP + well_reach - chain_box.left
    chain_top = nmos_ring.top - well_reach - CLEARANCE
    chain_y = chain_top - (sizing.chain_count - 1) * CHAIN_PITCH - chain_box.top
    chain = [drawing.place(found["chain"], chain_x, chain_y + index * CHAIN_PITCH)
             for index in range(sizing.chain_count)]
    capacitor_box = found["kick"].bounds()
    capacitor = drawing.place(found["kick"], chain_x + chain_box.right + 1500 - capacitor_box.left,
                              chain_top - capacitor_box.top)
    chain_inner = capacitor.bounds()
    for placed in chain:
        chain_inner = chain_inner.joined(placed.bounds())
    chain_ring = ntap_ring(drawing, chain_inner.grown(CLEARANCE))

    # pg
    pg_top = via_drop(drawing, pmos.terminal("pg").box, pair_x + 2000)
    pg_low = via_drop(drawing, pair.terminal("pg").box, pair_x + 2000)
    drop_line(drawing, pair_x + 2000, pg_top, pg_low)
    drain = injector.terminal("d").box
    drawing.box("met1", Box(drain.left, drain.bottom, drain.right, drain.top + 1100))
    injector_drain = met1_to_line(drawing, (drain.centre[0], drain.top + 900), pg_x)
    pg_top = via_drop(drawing, pmos.terminal("pg").box, pg_x)
    drop_line(drawing, pg_x, pg_top, injector_drain)

    # ng
    gate = pair.terminal("ng").box
    ng_top = via_drop(drawing, pmos.terminal("ng").box, gate.centre[0])
    ng_low = via_drop(drawing, gate, gate.centre[0])
    drop_line(drawing, gate.centre[0], ng_top, ng_low)
    ng_top = via_drop(drawing, pmos.terminal("ng").box, boost_x + 2000)
    ng_low = via_drop(drawing, boost.terminal("ref").box, boost_x + 2000)
    drop_line(drawing, boost_x + 2000, ng_top, ng_low)

    # vb: the replica, both switches and the fast replicas' gates
    tie = diode_tie(drawing, replica)
    met1_to_line(drawing, tie, vb_x)
    source, drain = feed_switch.terminal("s").box, sink_switch.terminal("d").box
    joint = drawing.box("met1", Box(source.left, drain.bottom, drain.right, source.top))
    met1_to_line(drawing, joint.centre, vb_x)
    fast_gate = met1_to_line(drawing, fast.terminal("g").box.centre, vb_x)
    vb_top = via_drop(drawing, pmos.terminal("vb").box, vb_x)
    drop_line(drawing, vb_x, vb_top, fast_gate)

    # fast_source and fast_sink
    feed_drain = met1_to_line(drawing, feed_switch.terminal("d").box.centre, source_x)
    source_top = via_drop(drawing, pmos.terminal("fast_source").box, source_x)
    drop_line(drawing, source_x, source_top, feed_drain)
    source, drain = sink_switch.terminal("s").box, fast.terminal("d").box
    drawing.box("met1", Box(source.left, drain.bottom, drain.left + 300, source.top))

    # fast: the two switch gates joined beside their diffusions
    upper, lower = feed_switch.terminal("g").box, sink_switch.terminal("g").box
    drawing.box("met1", Box(lower.left, lower.bottom, lower.right, upper.top))

    # kick: the pair's sense drain, the injector's gate, the chain's foot and the capacitor
    injector_gate = met1_to_line(drawing, injector.terminal("g").box.centre, kick_x)
    kick_bus = via_drop(drawing, pair.terminal("kick").box, kick_x)
    jog_y = nmos_ring.top + RING_GAP // 2
    drop_line(drawing, kick_x, injector_gate, jog_y)
    pad(drawing, kick_x, jog_y, "met3", "met4")
    foot = diode_tie(drawing, chain[-1])
    for lower, upper in zip(chain, chain[1:]):
        diode_tie(drawing, lower)
    chain_line = chain[-1].terminal("d").box.centre[0]
    riser(drawing, chain_line, foot[1], "met1", "met4")
    pad(drawing, chain_line, jog_y, "met3", "met4")
    horizontal(drawing, "met3", jog_y, kick_x, chain_line, 400)
    plate = capacitor.terminal("top").box
    drop_line(drawing, chain_line, jog_y, min(foot[1], plate.centre[1]))
    horizontal(drawing, "met4", plate.centre[1], chain_line, plate.left + 400, 600)

    # rs
    head = resistor.terminal("r0").box
    rs_bus = pair.terminal("s").box
    pad(drawing, head.centre[0], head.centre[1], "met1", "met3")
    vertical(drawing, "met3", head.centre[0], head.centre[1], rs_bus.top, 300)

    # boost
    source = switch.terminal("s").box
    turn_x = boost.bounds().left - 800
    met1_to_line_y = source.centre[1]
    pad(drawing, source.centre[0], met1_to_line_y, "met1", "met2")
    horizontal(drawing, "met2", met1_to_line_y, source.centre[0], turn_x, rule("met2.width") + 40)
    pad(drawing, turn_x, met1_to_line_y, "met2", "met3")
    out_bus = boost.terminal("out").box
    vertical(drawing, "met3", turn_x, met1_to_line_y, out_bus.top, 300)
    horizontal(drawing, "met3", out_bus.centre[1], turn_x - 150, out_bus.left, out_bus.height)

    # vss: ring, boost mirror source, devices, resistor end and dummies
    vss_bus = boost.terminal("s").box
    horizontal(drawing, "met3", vss_bus.centre[1], ring_x - 200, vss_bus.left, vss_bus.height)
    vss_pad = pad(drawing, ring_x, vss_bus.centre[1], "met1", "met3")
    ring_right = nmos_ring.right - TAP_WIDTH // 2
    source_strap(drawing, injector, ring_right)
    source_strap(drawing, replica, ring_right)
    source_strap(drawing, fast, ring_right)
    tail = resistor.terminal("r1").box
    for side in ("sub_left", "sub_right"):
        strip = resistor.terminal(side).box
        drawing.box("met1", Box(ring_x, strip.bottom, strip.right, strip.top))
        if strip.top < tail.bottom:
            drawing.box("met1", Box(tail.left, strip.bottom, tail.right, tail.top))

    # vdd: rings, pMOS bank source, chain head and the capacitor's lower plate
    vdd_bus = pmos.terminal("s").box
    horizontal(drawing, "met3", vdd_bus.centre[1], well_x - 200, vdd_bus.left + 500, vdd_bus.height)
    vdd_pad = pad(drawing, well_x, vdd_bus.centre[1], "met1", "met3")
    strap_x = chain_ring.right - 1000
    vertical(drawing, "met1", strap_x, chain_ring.top - TAP_WIDTH // 2, pmos_ring.bottom + TAP_WIDTH // 2, 600)
    chain_floor = chain_ring.bottom + TAP_WIDTH // 2
    head = chain[0].terminal("s").box
    drawing.box("met1", Box(head.left, chain_floor, head.right, head.top))
    plate = capacitor.terminal("bottom").box
    tab_x = plate.right - 280
    floor_pad = pad(drawing, tab_x, chain_floor, "met1", "met3")
    drawing.box("met3", Box(plate.right - 560, floor_pad.bottom, plate.right, plate.bottom + 200))

    # ports
    drawing.label("vdd", "met3", vdd_pad)
    drawing.label("vss", "met3", vss_pad)
    for port in ("i_first", "i_cs", "i_inv", "vb"):
        left_label(drawing, port, pmos.terminal(port).box)
    for port, terminal in (("i_boost", "d"), ("burst", "g")):
        x, y = switch.terminal(terminal).box.centre
        drawing.label(port, "met3", riser(drawing, x, y, "met1", "met3"))
    x, y = sink_switch.terminal("g").box.centre
    drawing.label("fast", "met3", riser(drawing, x, y, "met1", "met3"))

    netlist(drawing, found, sizing)
    return drawing.finish()
