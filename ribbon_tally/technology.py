# ------------------------------------------------------------------
# technology.py   SKY130 layers, devices and drawing rules
# ------------------------------------------------------------------
#
# Layer numbers are those of the SkyWater SKY130 PDK documentation,
# section "GDS layers information". Rule values are those that the
# kit's KLayout rule deck and its Magic technology for sky130A check,
# named after the SkyWater SKY130 PDK documentation, section "Periphery
# rules". Where Magic checks a derived value the rule names are joined
# with a plus sign. Lengths are in nanometres on the 5 nm grid (x.1b).

import math
from dataclasses import dataclass

DBU_UM = 0.001
GRID = 5


# ------------------------------------------------------------------
# GDS layers
# ------------------------------------------------------------------

LAYERS = {
    "nwell":   (64, 20),
    "diff":    (65, 20),
    "tap":     (65, 44),
    "poly":    (66, 20),
    "polyres": (66, 13),
    "licon":   (66, 44),
    "li":      (67, 20),
    "mcon":    (67, 44),
    "met1":    (68, 20),
    "via":     (68, 44),
    "met2":    (69, 20),
    "via2":    (69, 44),
    "met3":    (70, 20),
    "via3":    (70, 44),
    "met4":    (71, 20),
    "via4":    (71, 44),
    "met5":    (72, 20),
    "capm":    (89, 44),
    "nsdm":    (93, 44),
    "psdm":    (94, 20),
    "npc":     (95, 20),
    "urpm":    (79, 20),
    "rpm":     (86, 20),
    "lvtn":    (125, 44),
    "areaid_substrate": (81, 53),
}

LABELS = {
    "li":   (67, 5),
    "met1": (68, 5),
    "met2": (69, 5),
    "met3": (70, 5),
    "met4": (71, 5),
    "met5": (72, 5),
}

PINS = {
    "li":   (67, 16),
    "met1": (68, 16),
    "met2": (69, 16),
    "met3": (70, 16),
    "met4": (71, 16),
    "met5": (72, 16),
}


# ------------------------------------------------------------------
# Rules
# ------------------------------------------------------------------

RULES = {
    # diffusion and tap
    "diff.width":            150,   # difftap.1
    "diff.space":            270,   # difftap.3
    "diff.nwell_enclosure":  180,   # difftap.8
    "ndiff.nwell_space":     340,   # difftap.9
    "ntap.nwell_enclosure":  180,   # difftap.10
    "ptap.nwell_space":      130,   # difftap.11
    "tap.licon_enclosure":   120,   # licon.7
    "tap.area":            70110,   # nsd.10b, psd.10b, in nm^2 x 1000
    "nwell.width":           840,   # nwell.1
    "nwell.space":          1270,   # nwell.2a

    # poly and gate
    "poly.width":            150,   # poly.1a
    "poly.space":            210,   # poly.2
    "poly.diff_space":        75,   # poly.4
    "poly.endcap":           130,   # poly.8
    "diff.gate_extension":   250,   # poly.7

    # local contact
    "licon.size":            170,   # licon.1
    "licon.space":           170,   # licon.2
    "licon.diff_enclosure":   40,   # licon.5a
    "licon.diff_end":         60,   # licon.5c
    "licon.gate_space":       55,   # licon.11
    "licon.poly_enclosure":   50,   # licon.8
    "licon.poly_end":         80,   # licon.8a
    "polycontact.diff_space": 190,  # licon.14
    "polycontact.pdiff_space": 235, # licon.9 + psdm.5a
    "npc.enclosure":         100,   # licon.6 as drawn by Magic
    "npc.width":             270,   # npc.1

    # implants and threshold adjust
    "implant.width":         380,   # nsdm.2, psdm.2
    "implant.space":         380,   # nsdm.1, psdm.1
    "implant.enclosure":     125,   # nsd.5a, psd.5a
    "lvtn.width":            380,   # lvtn.1a
    "lvtn.gate_enclosure":   180,   # lvtn.4b
    "lvtn.fet_space":        360,   # lvtn.3a + lvtn.4b
    "lvtn.fet_sd_space":     415,   # lvtn.3b + lvtn.4b

    # local interconnect
    "li.width":              170,   # li.1
    "li.space":              170,   # li.3
    "li.licon_end":           80,   # li.5
    "li.area":             56100,   # li.6, in nm^2 x 1000

    # metal 1 and its contact
    "mcon.size":             170,   # ct.1
    "mcon.space":            190,   # ct.2
    "met1.width":            140,   # m1.1
    "met1.space":            140,   # m1.2
    "met1.mcon_enclosure":    30,   # m1.4
    "met1.mcon_end":          60,   # m1.5
    "met1.area":           83000,   # m1.6

    # via and metal 2
    "via.size":              150,   # via.1a
    "via.space":             170,   # via.2
    "met1.via_enclosure":     55,   # via.4a
    "met1.via_end":           85,   # via.5a
    "met2.width":            140,   # m2.1
    "met2.space":            140,   # m2.2
    "met2.via_enclosure":     55,   # m2.4
    "met2.via_end":           85,   # m2.5
    "met2.area":           67600,   # m2.6

    # via2 and metal 3
    "via2.size":             200,   # via2.1a
    "via2.space":            200,   # via2.2
    "met2.via2_enclosure":    40,   # via2.4
    "met2.via2_end":          85,   # via2.5
    "met3.via2_enclosure":    65,   # m3.4
    "met3.width":            300,   # m3.1
    "met3.space":            300,   # m3.2
    "met3.area":          240000,   # m3.6

    # via3 and metal 4
    "via3.size":             200,   # via3.1
    "via3.space":            200,   # via3.2
    "met3.via3_enclosure":    60,   # via3.4
    "met3.via3_end":          90,   # via3.5
    "met4.via3_enclosure":    65,   # m4.3
    "met4.width":            300,   # m4.1
    "met4.space":            300,   # m4.2
    "met4.area":          240000,   # m4.4a

    # via4 and metal 5
    "via4.size":             800,   # via4.1
    "via4.space":            800,   # via4.2
    "met4.via4_enclosure":   190,   # via4.4
    "met5.via4_enclosure":   310,   # m5.3
    "met5.width":           1600,   # m5.1
    "met5.space":           1600,   # m5.2

    # MIM capacitor
    "capm.width":           1000,   # capm.1
    "capm.space":            840,   # capm.2a
    "capm.plate_space":     1200,   # capm.2b
    "capm.met3_enclosure":   140,   # capm.3
    "capm.via3_enclosure":   140,   # capm.4
    "capm.via3_space":       140,   # capm.5
    "capm.via2_space":       140,   # capm.8 - via2.4
    "capm.met3_space":      1340,   # capm.11 as checked by Magic

    # precision poly resistor
    "xres.slot_width":        190,   # licon.1b
    "xres.slot_length":      2000,   # licon.1c
    "xres.slot_space":        510,   # licon.2c
    "xres.slot_poly_end":      80,   # licon.8a
    "xres.slot_li_enclosure":  80,   # li.5
    "xres.space":             480,   # poly.9
    "xres.tap_space":         480,   # poly.9
    "xres.psdm_enclosure":    110,   # rpm.4
    "xres.npc_enclosure":      95,   # rpm.5, npc.5
    "xres.urpm_enclosure":    200,   # rpm.3
    "urpm.width":            1270,   # rpm.1a, checked on urpm as urpm.1a
}


def rule(name):
    return RULES[name]


def snap(value_nm):
    """Round a length in nanometres to the manufacturing grid."""
    return int(round(value_nm / GRID)) * GRID


def nm(value_um):
    return snap(value_um * 1000)


def um(value_nm):
    return round(value_nm * DBU_UM, 3)


def size_word(value_um):
    """A size as it appears in a cell name: 0.42 becomes 0p42."""
    return f"{value_um:g}".replace(".", "p")


# ------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------

@dataclass(frozen=True)
class MosKind:
    name:      str
    model:     str
    polarity:  str
    min_w_nm:  int
    max_w_nm:  int
    min_l_nm:  int
    max_l_nm:  int
    implant:   str
    threshold: str = ""


# Finger sizes are those the kit's models are binned for; ngspice finds
# no model outside them. The low-threshold pFET's bins start at an L of
# 0.35 um, which is also its shortest gate in the rules (poly.1b).
MOS_KINDS = {
    "nfet_01v8": MosKind(
        "nfet_01v8", "sky130_fd_pr__nfet_01v8", "n",
        420, 100000, 150, 20000, "nsdm"),
    "nfet_01v8_lvt": MosKind(
        "nfet_01v8_lvt", "sky130_fd_pr__nfet_01v8_lvt", "n",
        420, 100000, 150, 20000, "nsdm", "lvtn"),
    "pfet_01v8": MosKind(
        "pfet_01v8", "sky130_fd_pr__pfet_01v8", "p",
        420, 100000, 150, 20000, "psdm"),
    "pfet_01v8_lvt": MosKind(
        "pfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_lvt", "p",
        420, 100000, 350, 20000, "psdm", "lvtn"),
}

MIM_MODEL = "sky130_fd_pr__cap_mim_m3_1"
MIM_MIN_NM = 1000
MIM_MAX_NM = 30000

# Capacitance of cap_mim_m3_1 in the kit's model: an area density and
# a width correction added to each side (SkyWater SKY130 PDK
# documentation, section "MiM capacitor", nominal corner).
MIM_FF_PER_UM2 = 2.0
MIM_DW_UM = 0.15


def mim_capacitance_ff(w_um, l_um):
    return MIM_FF_PER_UM2 * (w_um + MIM_DW_UM) * (l_um + MIM_DW_UM)


# Widths of res_xhigh_po that the kit models and that Magic extracts
# under a model name of its own (rpm.1b to rpm.1f). Magic extracts any
# other width as the scalable sky130_fd_pr__res_xhigh_po.
XHIGH_PO_WIDTHS_NM = (350, 690, 1410, 2850, 5730)

# Body length of one segment. The shortest is that of the kit's device
# generators for Magic and KLayout. The kit sets no longest, so 100 um
# is the project's own bound.
XHIGH_PO_MIN_NM = 500
XHIGH_PO_MAX_NM = 100000

# Resistance of res_xhigh_po in the kit's model card (SkyWater SKY130
# PDK, SPICE model sky130_fd_pr__res_xhigh_po of the combined model
# library, nominal corner). The body is the sheet resistance times the
# squares of the effective length and width. A width under 0.69 um
# loses a further share to current crowding. Each of the two heads
# adds a resistance that falls with the effective width.
XHIGH_PO_SHEET_OHM   = 2000.0
XHIGH_PO_DL_UM       = 0.0592
XHIGH_PO_DW_UM       = 0.056
XHIGH_PO_NARROW_UM   = 0.69
XHIGH_PO_CROWDING    = 0.0672
XHIGH_PO_HEAD_OHM_UM = 188.2
XHIGH_PO_HEAD_UM     = 1.41


def xhigh_po_model(w_um):
    return f"sky130_fd_pr__res_xhigh_po_{size_word(w_um)}"


class ParameterError(ValueError):
    """A primitive was asked for a size or a device the kit does not offer."""


def mos_kind(name):
    if name not in MOS_KINDS:
        raise ParameterError(
            f"device {name!r} is not one of {', '.join(sorted(MOS_KINDS))}")
    return MOS_KINDS[name]


def check_count(parameter, value, what, low=1, high=None):
    """A count, once it is known to be a whole number in its range."""
    if isinstance(value, bool) or not isinstance(value, int) or value < low or (high is not None and value > high):
        span = f"from {low} to {high}" if high is not None else f"of at least {low}"
        raise ParameterError(f"{what}: {parameter} = {value!r} is not a whole number {span}")
    return value


def check_range(parameter, value_um, low_nm, high_nm, what):
    """The size in nanometres, once it is known to be legal."""
    if isinstance(value_um, bool) or not isinstance(value_um, (int, float)):
        raise ParameterError(f"{what}: {parameter} = {value_um!r} is not a number of um")
    exact = value_um * 1000
    if not low_nm <= exact <= high_nm:
        raise ParameterError(
            f"{what}: {parameter} = {value_um:g} um is outside "
            f"{um(low_nm):g} um to {um(high_nm):g} um")
    if abs(exact - snap(exact)) > 1e-6:
        raise ParameterError(
            f"{what}: {parameter} = {value_um:g} um is off the "
            f"{GRID} nm grid")
    return snap(exact)


# ------------------------------------------------------------------
# Threshold mismatch
# ------------------------------------------------------------------

# Matching constants of the kit's threshold from the SkyWater sky130
# model library, section "Matching constants", and the threshold shift
# of its sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8 models.
# Each finger draws its own shift of A_VT / sqrt(w l), with w and l in
# um, the same in every bin. The nfet model multiplies that shift by
# (a + b / l)(a + b / w)(a + b / (w l)), so its A_VT grows on narrow and
# short fingers. The pfet model adds its shift unscaled.

@dataclass(frozen=True)
class Matching:
    a_vt_mv_um: float
    scale_l:    tuple = (1.0, 0.0)
    scale_w:    tuple = (1.0, 0.0)
    scale_wl:   tuple = (1.0, 0.0)


VT_MATCHING = {
    "nfet_01v8": Matching(3.356, (0.992, 0.064), (0.965, 0.245), (0.999, 0.056)),
    "pfet_01v8": Matching(5.856),
}


def threshold_matching_mv_um(kind, w_um, l_um):
    """A_VT of one finger of w by l, in mV um."""
    device = mos_kind(kind)
    if kind not in VT_MATCHING:
        raise ParameterError(
            f"device {kind!r} has no matching constant; only {', '.join(sorted(VT_MATCHING))} have")
    check_range("w", w_um, device.min_w_nm, device.max_w_nm, f"{kind} finger")
    check_range("l", l_um, device.min_l_nm, device.max_l_nm, f"{kind} finger")
    matching = VT_MATCHING[kind]
    scale = 1.0
    for (a, b), x in ((matching.scale_l, l_um), (matching.scale_w, w_um), (matching.scale_wl, w_um * l_um)):
        scale *= a + b / x
    return matching.a_vt_mv_um * scale


def pair_offset_sigma_mv(kind, w_um, l_um, units):
    """Standard deviation of a pair's input offset in mV, each unit two fingers a side."""
    check_count("units", units, f"{kind} pair")
    matching = threshold_matching_mv_um(kind, w_um, l_um)
    side_area_um2 = units * 2 * w_um * l_um
    return math.sqrt(2) * matching / math.sqrt(side_area_um2)
