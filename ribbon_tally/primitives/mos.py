# ------------------------------------------------------------------
# mos.py   MOS finger devices, series stacks and pseudo-resistors
# ------------------------------------------------------------------
#
# Gates run vertically over one diffusion. Each contact column is one
# of: "s" (joined on the bus below the diffusion), "d" (on the bus
# above), "g" (strapped to the gate), or "-" (no contact, which makes
# the fingers on either side a series stack).

from ..drawing import Box, cut_array, horizontal, pad
from ..technology import ParameterError, check_count, check_range, mos_kind, nm, rule, size_word, um
from .guard import TAP_WIDTH, ntap_ring


SOURCE_DRAIN   = 290
GATE_CONTACT_X = -420
BUS_HEIGHT     = 290
BUS_GAP        = 180
MAX_FINGERS    = 64

# Each half of a balanced pseudo-resistor sits in a ring of its own, and
# the two wells are on different nets.
RING_CLEARANCE = 300
WELL_GAP       = rule("nwell.space") + 100
STRAP_WIDTH    = 300


def mos_name(kind, w, l, fingers):
    return f"{kind}_w{size_word(w)}_l{size_word(l)}_f{fingers}"


def check_mos(kind, w, l, fingers):
    device = mos_kind(kind)
    what = f"{kind} finger"
    check_range("w", w, device.min_w_nm, device.max_w_nm, what)
    check_range("l", l, device.min_l_nm, device.max_l_nm, what)
    check_count("fingers", fingers, kind, 1, MAX_FINGERS)
    return device


def mos(library, kind, w, l, fingers=1, name=None):
    """Equal fingers in parallel; w is the width of one finger, in um."""
    check_mos(kind, w, l, fingers)
    columns = "".join("sd"[column % 2] for column in range(fingers + 1))
    return _device(library, name or mos_name(kind, w, l, fingers), kind, w, l, columns, ["d", "g", "s", "b"])


def series(library, kind, w, l, count=2, name=None):
    """Fingers in series on one diffusion with a common gate, as in a cascode switch."""
    check_count("count", count, f"{kind} series stack", 2, MAX_FINGERS)
    check_mos(kind, w, l, count)
    columns = "d" + "-" * (count - 1) + "s"
    name = name or f"{kind}_w{size_word(w)}_l{size_word(l)}_s{count}"
    return _device(library, name, kind, w, l, columns, ["d", "g", "s", "b"])


def pseudo_resistor(library, kind, w, l, name=None):
    """Two fingers in series whose gates are tied to the diffusion between them."""
    check_mos(kind, w, l, 2)
    name = name or f"pseudo_{kind}_w{size_word(w)}_l{size_word(l)}"
    return _device(library, name, kind, w, l, "sgd", ["d", "s", "b"])


def reset_pseudo_resistor(library, kind, w, l, switch_l, switch_kind=None, name=None):
    """A pseudo-resistor with a reset switch beside it, the two sharing the diffusion of the d end.

    The switch runs from d to s with its gate on g, and is of kind unless
    switch_kind names another pFET. Sharing the d end's diffusion puts no
    more junction on d than the pseudo-resistor alone has, so the switch
    adds no rectifying junction to the node it holds.
    """
    switch_kind = switch_kind or kind
    pseudo_device = check_mos(kind, w, l, 2)
    switch_device = check_mos(switch_kind, w, switch_l, 1)
    for device in (pseudo_device, switch_device):
        if device.polarity != "p":
            raise ParameterError(f"{device.name}: a reset pseudo-resistor shares an n-well with its switch")
    if pseudo_device.threshold and pseudo_device.threshold != switch_device.threshold:
        raise ParameterError(
            f"{kind}: the {pseudo_device.threshold} of the pseudo-resistor would reach over the gate of a "
            f"{switch_kind} switch")
    name = name or f"reset_{kind}_w{size_word(w)}_l{size_word(l)}_{switch_kind}_l{size_word(switch_l)}"
    if library.find(name):
        return library.find(name)

    # A switch of another threshold has its lvtn stop 0.18 um past its own
    # gate, off the pseudo-resistor's. The shared end grows to the spacing
    # that lvtn.3b and lvtn.4b set between the two gates.
    end_length = SOURCE_DRAIN
    if switch_device.threshold != pseudo_device.threshold:
        end_length = max(SOURCE_DRAIN, rule("lvtn.fet_space"), rule("lvtn.fet_sd_space"))
    switch_name = mos_name(switch_kind, w, switch_l, 1)
    if end_length != SOURCE_DRAIN:
        switch_name += f"_e{size_word(um(end_length))}"
    pseudo = pseudo_resistor(library, kind, w, l)
    switch = _device(library, switch_name, switch_kind, w, switch_l, "sd", ["d", "g", "s", "b"], end_length)
    drawing = library.new(name, ["d", "s", "g", "b"])

    # switch turned over, its drain column on the pseudo-resistor's d column
    drawing.place(pseudo)
    shared = pseudo.terminal("d").box
    placed = drawing.place(switch, shared.centre[0] + switch.terminal("d").box.centre[0], mirror=True, rotation=2)

    # one source bus under both
    source = pseudo.terminal("s").box.joined(placed.terminal("s").box)
    drawing.box("met1", source)

    drawing.terminal("d", "met1", shared)
    drawing.terminal("s", "met1", source)
    drawing.terminal("g", "met1", placed.terminal("g").box)
    drawing.subcircuit.use(pseudo.subcircuit, "XR1", ["d", "s", "b"])
    drawing.subcircuit.use(switch.subcircuit, "XS1", ["d", "g", "s", "b"])
    return drawing.finish()


def balanced_pseudo_resistor(library, kind, w, l, name=None):
    """A pseudo-resistor and its mirror image in parallel, each with its well on its own s end.

    The pair is the same seen from either end, so its current is an odd
    function of the voltage across it, under RF as at DC. The well of the
    half that is tied to d loads d with its capacitance to the substrate
    and leaks into it.
    """
    device = check_mos(kind, w, l, 2)
    if device.polarity != "p":
        raise ParameterError(f"{kind}: a balanced pseudo-resistor needs devices in n-wells of their own")
    name = name or f"balanced_{kind}_w{size_word(w)}_l{size_word(l)}"
    if library.find(name):
        return library.find(name)
    half = pseudo_resistor(library, kind, w, l)
    drawing = library.new(name, ["d", "s"])

    # halves, the second turned half a turn so that its s end lies level with the first's d end
    bounds = half.bounds()
    reach = RING_CLEARANCE + TAP_WIDTH + rule("ntap.nwell_enclosure")
    first = drawing.place(half)
    second = drawing.place(half, 2 * bounds.right + 2 * reach + WELL_GAP, bounds.top + bounds.bottom, rotation=2)

    # rings, each tied to its half's s end
    for placed in (first, second):
        inner = placed.bounds().grown(RING_CLEARANCE)
        ntap_ring(drawing, inner)
        end = placed.terminal("s").box
        if end.centre[1] < inner.centre[1]:
            drawing.box("met1", Box(end.left, inner.bottom - TAP_WIDTH // 2, end.right, end.top))
        else:
            drawing.box("met1", Box(end.left, end.bottom, end.right, inner.top + TAP_WIDTH // 2))

    # metal 2 straps over the rings
    for port, ends in (("d", (first.terminal("d"), second.terminal("s"))),
                       ("s", (first.terminal("s"), second.terminal("d")))):
        (x0, y), (x1, level) = (end.box.centre for end in ends)
        if level != y:
            raise ParameterError(f"{name}: the ends joined to {port} lie at {y} nm and {level} nm, not level")
        for x in (x0, x1):
            pad(drawing, x, y, "met1", "met2")
        strap = horizontal(drawing, "met2", y, x0, x1, STRAP_WIDTH)
        drawing.terminal(port, "met2", strap)

    drawing.subcircuit.use(half.subcircuit, "XR1", ["d", "s", "s"])
    drawing.subcircuit.use(half.subcircuit, "XR2", ["s", "d", "d"])
    return drawing.finish()


def _device(library, name, kind, w, l, columns, ports, end_length=SOURCE_DRAIN):
    """The fingers of one diffusion, which reaches end_length nm past the last gate."""
    if library.find(name):
        return library.find(name)
    device = mos_kind(kind)
    drawing = library.new(name, ports)
    width, length = nm(w), nm(l)
    fingers = len(columns) - 1
    pitch = length + SOURCE_DRAIN
    last_gate_right = fingers * pitch
    right = last_gate_right + end_length

    # diffusion and implants
    diffusion = drawing.box("diff", Box(0, 0, right, width))
    drawing.box(device.implant, diffusion.grown(rule("implant.enclosure")))
    if device.threshold:
        threshold = diffusion.grown(rule("lvtn.gate_enclosure"))
        # a lengthened end is shared with a gate of another threshold
        if end_length != SOURCE_DRAIN:
            threshold = Box(threshold.left, threshold.bottom,
                            last_gate_right + rule("lvtn.gate_enclosure"), threshold.top)
        drawing.box(device.threshold, threshold)
    if device.polarity == "p":
        drawing.box("nwell", diffusion.grown(rule("diff.nwell_enclosure")))

    # gates, poly bar and gate contact
    contact_bottom = width + max(rule("polycontact.diff_space"), rule("polycontact.pdiff_space"))
    contact = Box(GATE_CONTACT_X, contact_bottom,
                  GATE_CONTACT_X + rule("licon.size"), contact_bottom + rule("licon.size"))
    bar = Box(contact.left - rule("licon.poly_end"), width + rule("poly.endcap"),
              SOURCE_DRAIN + (fingers - 1) * pitch + length, contact.top + rule("licon.poly_end"))
    drawing.box("poly", bar)
    for finger in range(fingers):
        left = SOURCE_DRAIN + finger * pitch
        drawing.box("poly", Box(left, -rule("poly.endcap"), left + length, bar.top))
    drawing.box("licon", contact)
    drawing.box("npc", contact.grown(rule("npc.enclosure")))
    drawing.box("li", contact.grown(rule("li.licon_end") + 5, 0))
    drawing.box("mcon", contact)
    gate_pad = drawing.box("met1", contact.grown(rule("met1.mcon_end")))

    # contact columns
    licon = rule("licon.size")
    margin = rule("licon.diff_end")
    contacts = cut_array(Box(0, margin, licon, max(width - margin, margin + licon)), licon, rule("licon.space"))
    strip_bottom = min(min(box.bottom for box in contacts) - rule("li.licon_end"), 0)
    strip_top = max(max(box.top for box in contacts) + rule("li.licon_end"), width)
    mcons = cut_array(Box(0, margin, licon, max(width - margin, margin + licon)), rule("mcon.size"), rule("mcon.space"))
    mcon_top = max(box.top for box in mcons)
    mcon_bottom = min(box.bottom for box in mcons)
    edge = rule("met1.mcon_enclosure")
    end = rule("met1.mcon_end")

    source_bus = Box(0, -rule("poly.endcap") - BUS_GAP - BUS_HEIGHT, right, -rule("poly.endcap") - BUS_GAP)
    drain_bottom = gate_pad.top + rule("met1.space") + 20
    drain_bus = Box(0, drain_bottom, right, drain_bottom + BUS_HEIGHT)
    strips = {"s": [], "d": []}
    for column, role in enumerate(columns):
        if role == "-":
            continue
        left = column * pitch + (SOURCE_DRAIN - licon) // 2
        if column == fingers:
            left += end_length - SOURCE_DRAIN
        drawing.boxes("licon", [box.moved(left, 0) for box in contacts])
        drawing.box("li", Box(left, strip_bottom, left + licon, strip_top))
        drawing.boxes("mcon", [box.moved(left, 0) for box in mcons])
        if role == "s":
            strip = Box(left - edge, source_bus.bottom, left + licon + edge, mcon_top + end)
        elif role == "d":
            strip = Box(left - edge, mcon_bottom - end, left + licon + edge, drain_bus.top)
        else:
            strip = Box(left - edge, mcon_bottom - end, left + licon + edge, gate_pad.top)
            drawing.box("met1", Box(gate_pad.left, gate_pad.bottom, strip.right, gate_pad.top))
        drawing.box("met1", strip)
        if role in strips:
            strips[role].append(strip)

    # buses
    for role, bus in (("s", source_bus), ("d", drain_bus)):
        joined = Box(strips[role][0].left, bus.bottom, strips[role][-1].right, bus.top)
        drawing.box("met1", joined)
        drawing.terminal(role, "met1", joined)
    if "g" not in columns:
        drawing.terminal("g", "met1", gate_pad)
    drawing.terminal("diffusion", "diff", diffusion)

    # subcircuit
    nodes = []
    for column, role in enumerate(columns):
        nodes.append(f"n{column}" if role == "-" else role)
    for finger in range(fingers):
        first, second = nodes[finger], nodes[finger + 1]
        if second == "d" or first == "s":
            first, second = second, first
        drawing.subcircuit.add(f"XM{finger + 1}", [first, "g", second, "b"],
                               device.model, w=um(width), l=um(length))
    return drawing.finish()
