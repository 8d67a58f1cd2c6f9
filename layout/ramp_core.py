# ----------------------------------------------------------------------------
# ramp_core.py  layout of the self-compensating ramp generator
# ----------------------------------------------------------------------------

import os
import sys

import klayout.db as db

# ----------------------------------------------------------------------------
# Device tables
# ----------------------------------------------------------------------------

# name: model, W, L, drain, gate, source
OA1_DEVICES = {
    **{f"XTAIL{i}": ("pfet", 2.0, 2.0, "tail1", "pbias", "AVDD") for i in range(1, 7)},
    "XLOADD":    ("nfet",     2.0, 6.0,  "n2",    "n2",    "AVSS"),
    "XLOADO":    ("nfet",     2.0, 6.0,  "n1",    "n2",    "AVSS"),
    "XDRIVE":    ("nfet",     4.0, 1.0,  "RAMP",  "n1",    "AVSS"),
    **{f"XSOURCE{i}": ("pfet", 2.0, 2.0, "RAMP", "pbias", "AVDD") for i in range(1, 23)},
    # XINP (A) and XINN (B): model, W of each, L, fingers, nets, dummy net
    "PAIR":      ("pfet_lvt", 40.0, 4.0, "ABBAABBA",
                  {"A": ("n1", "VREF_INIT", "tail1"), "B": ("n2", "sum", "tail1")}, "AVDD"),
    # L, segments, end nets
    "XRZ":       (105.0, 20, "n1", "nz"),
}

OA2_DEVICES = {
    **{f"XMP_TAIL{letter}": ("pfet", 2.0, 2.0, "tail2", "pbias", "AVDD") for letter in "ABCDEFGHIJ"},
    # XMP_INP (A) and XMP_INN (B), then XMN_DIODE (A) and XMN_OUT (B)
    "PAIR":      ("pfet_lvt", 80.0, 8.0,  "ABBAABBA",
                  {"A": ("diode", "G", "tail2"), "B": ("gate", "gate", "tail2")}, "AVDD"),
    "MIRROR":    ("nfet_lvt", 30.0, 10.0, "ABBA",
                  {"A": ("diode", "diode", "AVSS"), "B": ("gate", "diode", "AVSS")}, "AVSS"),
}

SOURCE_DEVICES = {
    "XMN_SINK":     ("nfet", 25.0, 8.0,  "drain",     "gate",      "AVSS"),
    "XMN_RAMP":     ("nfet", 2.5,  0.5,  "sum",       "gate_ramp", "drain"),
    "XMN_DUMP":     ("nfet", 2.5,  0.5,  "AVDD",      "gate_dump", "drain"),
    "XMN_SUMD":     ("nfet", 2.5,  0.15, "sum",       "gate_dump", "sum"),
    "XMN_RAMP_ON":  ("nfet", 0.5,  0.15, "gate_ramp", "ramp_on",   "vcasc"),
    "XMN_RAMP_OFF": ("nfet", 0.5,  0.15, "gate_ramp", "ramp_on_b", "AVSS"),
    "XMN_DUMP_ON":  ("nfet", 0.5,  0.15, "gate_dump", "ramp_on_b", "vcasc"),
    "XMN_DUMP_OFF": ("nfet", 0.5,  0.15, "gate_dump", "ramp_on",   "AVSS"),
    "XMN_RST":      ("nfet", 1.0,  0.15, "sum",       "ramp_rst",  "RAMP"),
    "XMN_RSTD":     ("nfet", 0.5,  0.15, "sum",       "ramp_rst_b", "sum"),
}

NETWORK_DEVICES = {
    "XMN_QT":   ("nfet", 1.0,  0.15, "Q",   "q_track",   "gate"),
    "XMN_QTD":  ("nfet", 0.5,  0.15, "Q",   "q_track_b", "Q"),
    "XMN_QS1":  ("nfet", 1.0,  0.15, "Q",   "q_share",   "mid"),
    "XMN_QS1D": ("nfet", 0.5,  0.15, "Q",   "q_share_b", "Q"),
    "XMN_QS1M": ("nfet", 0.5,  0.15, "mid", "q_share_b", "mid"),
    "XMN_QS2":  ("nfet", 0.42, 1.0,  "mid", "q_share",   "G"),
    "XMN_QS2D": ("nfet", 0.42, 0.5,  "G",   "q_share_b", "G"),
    "XMN_QS2M": ("nfet", 0.42, 0.3,  "mid", "q_share_b", "mid"),
    "XMN_QH":   ("nfet", 0.84, 0.15, "mid", "q_hold",    "gate"),
    "XMN_QHD":  ("nfet", 0.42, 0.15, "mid", "q_hold_b",  "mid"),
    "XMN_PS":   ("nfet", 1.0,  2.0,  "G",   "preset",    "VPRESET"),
    "XMN_PSD":  ("nfet", 0.5,  2.0,  "G",   "preset_b",  "G"),
    "XMN_PT":   ("nfet", 1.0,  0.15, "P",   "p_track",   "RAMP"),
    "XMP_PT":   ("pfet", 1.0,  0.15, "P",   "p_track_b", "RAMP"),
    "XMP_PR":   ("pfet", 1.0,  0.15, "P",   "p_ref_b",   "VREF_LAST"),
}


# ----------------------------------------------------------------------------
# Row order and lanes
# ----------------------------------------------------------------------------

# guard-ring groups from left to right: device polarity, table, items; gaps in um
GROUPS = [
    ("p", OA2_DEVICES, [("mos", f"XMP_TAIL{letter}") for letter in "ABCDE"] + [("pair", "PAIR")]
                       + [("mos", f"XMP_TAIL{letter}") for letter in "FGHIJ"]),
    ("n", OA2_DEVICES, [("pair", "MIRROR")]),
    ("n", NETWORK_DEVICES, [("mos", "XMN_PSD"), ("mos", "XMN_PS"), ("mos", "XMN_QS2D"),
                            ("mos", "XMN_QS2"), ("mos", "XMN_QS2M"), ("mos", "XMN_QS1M"),
                            ("mos", "XMN_QS1"), ("mos", "XMN_QS1D"), ("mos", "XMN_QTD"),
                            ("mos", "XMN_QT"), ("mos", "XMN_QH"), ("mos", "XMN_QHD"), ("mos", "XMN_PT")]),
    ("p", NETWORK_DEVICES, [("mos", "XMP_PT"), ("mos", "XMP_PR")]),
    ("gap", 6.0, None),
    ("n", SOURCE_DEVICES, [("mos", "XMN_SINK")]),
    ("gap", 3.0, None),
    ("n", SOURCE_DEVICES, [("mos", "XMN_RAMP"), ("mos", "XMN_DUMP"), ("mos", "XMN_SUMD"), ("mos", "XMN_RAMP_ON"),
                           ("mos", "XMN_RAMP_OFF"), ("mos", "XMN_DUMP_OFF"), ("mos", "XMN_DUMP_ON"),
                           ("mos", "XMN_RSTD"), ("mos", "XMN_RST")]),
    ("n", OA1_DEVICES, [("mos", "XLOADD"), ("mos", "XLOADO"), ("mos", "XDRIVE")]),
    ("p", OA1_DEVICES, [("dummy", "XSOURCE1")] + [("mos", f"XSOURCE{i}") for i in range(1, 12)]
                       + [("mos", f"XTAIL{i}") for i in range(1, 4)] + [("pair", "PAIR")]
                       + [("mos", f"XTAIL{i}") for i in range(4, 7)]
                       + [("mos", f"XSOURCE{i}") for i in range(12, 23)] + [("dummy", "XSOURCE22")]),
    ("n", OA1_DEVICES, [("res", "XRZ")]),
]

# lanes above the row, nearest first; nets in one lane must not overlap
UP_LANES = [
    ["AVSS"],
    ["tail2", "Q", "drain", "tail1"],
    ["diode", "G", "sum", "n1"],
    ["gate", "n2"],
    ["P", "mid", "nz"],
    ["VREF_LAST", "gate_ramp"],
    ["VPRESET", "gate_dump"],
    ["RAMP"],
    ["AVDD"],
    ["vcasc"],
]

# lanes below the row, nearest first; the AVSS lane shields the phase lines
DOWN_LANES = [
    ["G", "n1"],
    ["gate", "sum"],
    ["diode", "gate_ramp", "VREF_INIT"],
    ["gate_dump", "n2"],
    ["AVSS"],
    ["p_track", "ramp_on", "ramp_rst"],
    ["p_track_b", "ramp_on_b", "ramp_rst_b"],
    ["q_track"],
    ["q_track_b"],
    ["p_ref_b"],
    ["q_share"],
    ["q_share_b"],
    ["q_hold"],
    ["q_hold_b"],
    ["preset"],
    ["preset_b"],
    ["pbias"],
]


# ----------------------------------------------------------------------------
# Capacitor array
# ----------------------------------------------------------------------------

# inner 11 x 11 units, top row first: R is CR (sum over RAMP), F is Cf (Q over
# P), g is Cg (G over AVSS); a ring of dummies tied to AVSS surrounds them
ARRAY_MAP = """
R g g g g R g g g g R
g g g R g g g g R g g
g R g g g g R g g g g
g g g g R g g g g R g
g g R g g F g R g g g
R g g g F g F g g g R
g g g R g F g g R g g
g R g g g g R g g g g
g g g g R g g g g R g
g g R g g g g R g g g
R g g g g R g g g g R
"""

UNIT_PITCH    = 12.5
UNIT_GAP      = 2.5
ARRAY_Y       = 34.0
MILLER_SIDE   = 14.0
RESERVOIR     = 4

# top-plate wiring
G_WIDTH       = 1.0
Q_WIDTH       = 0.6
SUM_WIDTH     = 1.6
METAL_SPACE   = 0.3
PAD_CLEARANCE = 2.5

# exit columns of G and Q through the bottom dummy row, counted from the centre
G_EXIT        = -2
Q_EXIT        = -1


# ----------------------------------------------------------------------------
# Layers
# ----------------------------------------------------------------------------

LAYER = {
    "nwell":   (64, 20),
    "diff":    (65, 20),
    "tap":     (65, 44),
    "poly":    (66, 20),
    "polyres": (66, 13),
    "licon":   (66, 44),
    "li":      (67, 20),
    "mcon":    (67, 44),
    "met1":    (68, 20),
    "via1":    (68, 44),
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
    "rpm":     (86, 20),
    "lvtn":    (125, 44),
}

LABEL = {
    "li":   (67, 5),
    "met1": (68, 5),
    "met2": (69, 5),
    "met3": (70, 5),
    "met4": (71, 5),
    "met5": (72, 5),
}

GRID = 0.005


# ----------------------------------------------------------------------------
# Drawing primitives
# ----------------------------------------------------------------------------


def snap(value):
    return int(round(value / GRID)) * 5


class Canvas:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.index = {key: self.layout.layer(*spec) for key, spec in LAYER.items()}
        self.text_index = {key: self.layout.layer(*spec) for key, spec in LABEL.items()}

    def rect(self, layer, x1, y1, x2, y2):
        box = db.Box(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        self.cell.shapes(self.index[layer]).insert(box)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.text_index[layer]).insert(db.Text(text, db.Trans(snap(x), snap(y))))

    def hwire(self, layer, x1, x2, y, width):
        self.rect(layer, x1, y - width / 2, x2, y + width / 2)

    def vwire(self, layer, x, y1, y2, width):
        self.rect(layer, x - width / 2, y1, x + width / 2, y2)

    def write(self, path):
        self.layout.write(path)


def path(canvas, layer, points, width):
    for box in wire_boxes(points, width):
        canvas.rect(layer, *box)


def wire_boxes(points, width):
    """Rectangles of an orthogonal wire through points, with square ends."""
    half = width / 2
    return [(min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)
            for (x1, y1), (x2, y2) in zip(points, points[1:])]


def overlaps(first, second, margin):
    return (first[0] < second[2] + margin and second[0] < first[2] + margin
            and first[1] < second[3] + margin and second[1] < first[3] + margin)


def cut_array(canvas, layer, x1, y1, x2, y2, size, space, border):
    """Fill a box with square cuts, centred, keeping border to its edges."""
    pitch = size + space
    count_x = max(1, int((x2 - x1 - 2 * border - size) / pitch + 1e-6) + 1)
    count_y = max(1, int((y2 - y1 - 2 * border - size) / pitch + 1e-6) + 1)
    start_x = (x1 + x2) / 2 - ((count_x - 1) * pitch + size) / 2
    start_y = (y1 + y2) / 2 - ((count_y - 1) * pitch + size) / 2
    for i in range(count_x):
        for j in range(count_y):
            x = start_x + i * pitch
            y = start_y + j * pitch
            canvas.rect(layer, x, y, x + size, y + size)


# ----------------------------------------------------------------------------
# Vias
# ----------------------------------------------------------------------------

# cut, size, space, lower enclosure, upper enclosure
VIA = {
    "via1": ("met1", "met2", 0.15, 0.17, 0.085, 0.085),
    "via2": ("met2", "met3", 0.20, 0.20, 0.085, 0.15),
    "via3": ("met3", "met4", 0.20, 0.20, 0.15, 0.15),
    "via4": ("met4", "met5", 0.80, 0.80, 0.20, 0.40),
}

STACK = ["li", "met1", "met2", "met3", "met4", "met5"]


def via(canvas, cut, x, y, columns=1, rows=1):
    """A via array centred on (x, y) with its landing pads."""
    lower, upper, size, space, lower_enclosure, upper_enclosure = VIA[cut]
    pitch = size + space
    width = columns * size + (columns - 1) * space
    height = rows * size + (rows - 1) * space
    x1, y1 = x - width / 2, y - height / 2
    for i in range(columns):
        for j in range(rows):
            canvas.rect(cut, x1 + i * pitch, y1 + j * pitch, x1 + i * pitch + size, y1 + j * pitch + size)
    canvas.rect(lower, x1 - lower_enclosure, y1 - lower_enclosure,
                x1 + width + lower_enclosure, y1 + height + lower_enclosure)
    canvas.rect(upper, x1 - upper_enclosure, y1 - upper_enclosure,
                x1 + width + upper_enclosure, y1 + height + upper_enclosure)


def mcon(canvas, x, y):
    canvas.rect("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    canvas.rect("li", x - 0.085, y - 0.175, x + 0.085, y + 0.175)
    canvas.rect("met1", x - 0.145, y - 0.175, x + 0.145, y + 0.175)


def stack(canvas, x, y, lower, upper, columns=1, rows=1):
    """Vias from one metal to another at one point."""
    cuts = {("li", "met1"): None, ("met1", "met2"): "via1", ("met2", "met3"): "via2",
            ("met3", "met4"): "via3", ("met4", "met5"): "via4"}
    for level in range(STACK.index(lower), STACK.index(upper)):
        cut = cuts[(STACK[level], STACK[level + 1])]
        if cut is None:
            mcon(canvas, x, y)
        else:
            via(canvas, cut, x, y, columns, rows)


# ----------------------------------------------------------------------------
# MOSFET
# ----------------------------------------------------------------------------

END_DIFF     = 0.29
INNER_DIFF   = 0.30
GATE_EXTEND  = 0.13
HEAD_GAP     = 0.33
IMPLANT_ENC  = 0.125
LVT_ENC      = 0.18


def contact_column(canvas, x, y1, y2):
    """Licon, li and met1 over one source or drain column."""
    count = max(1, int((y2 - y1 - 0.12 - 0.17) / 0.34 + 1e-6) + 1)
    span = (count - 1) * 0.34 + 0.17
    first = (y1 + y2) / 2 - span / 2
    for j in range(count):
        y = first + j * 0.34
        canvas.rect("licon", x - 0.085, y, x + 0.085, y + 0.17)
    li_low, li_high = first - 0.08, first + span + 0.08
    canvas.rect("li", x - 0.085, li_low, x + 0.085, li_high)
    count = max(1, int((li_high - li_low - 0.17) / 0.36 + 1e-6) + 1)
    span = (count - 1) * 0.36 + 0.17
    first = (li_low + li_high) / 2 - span / 2
    for j in range(count):
        y = first + j * 0.36
        canvas.rect("mcon", x - 0.085, y, x + 0.085, y + 0.17)
    canvas.rect("met1", x - 0.115, first - 0.06, x + 0.115, first + span + 0.06)
    return first - 0.06, first + span + 0.06


def gate_head(canvas, x1, x2, y_top):
    """Poly head with contacts below a gate, from x1 to x2 along the gate."""
    width = max(x2 - x1, 0.33)
    centre = (x1 + x2) / 2
    head_x1, head_x2 = centre - width / 2, centre + width / 2
    licon_y1 = y_top - HEAD_GAP - 0.17
    canvas.rect("poly", head_x1, licon_y1 - 0.05, head_x2, y_top)
    count = max(1, int((width - 0.16 - 0.17) / 0.34 + 1e-6) + 1)
    span = (count - 1) * 0.34 + 0.17
    first = centre - span / 2
    for i in range(count):
        canvas.rect("licon", first + i * 0.34, licon_y1, first + i * 0.34 + 0.17, licon_y1 + 0.17)
    canvas.rect("li", first - 0.08, licon_y1 - 0.08, first + span + 0.08, licon_y1 + 0.25)
    y = licon_y1 + 0.085
    mcon(canvas, centre, y)
    return centre, y


def mosfet(canvas, x0, y0, width, length, fingers, polarity, lvt=False, common_gate=False):
    """Fingers along x, gate heads below the diffusion.

    Returns the x of every source or drain column, the x of every gate head,
    the y of the gate heads and the top and bottom of the column metal."""
    columns, gates = [], []
    x = x0
    for finger in range(fingers + 1):
        region = END_DIFF if finger in (0, fingers) else INNER_DIFF
        columns.append(x + (0.14 if finger == fingers else 0.15))
        x += region
        if finger < fingers:
            gates.append(x + length / 2)
            x += length
    x_end = x
    canvas.rect("diff", x0, y0, x_end, y0 + width)

    for centre in gates:
        canvas.rect("poly", centre - length / 2, y0 - HEAD_GAP, centre + length / 2, y0 + width + GATE_EXTEND)
    metal = [contact_column(canvas, centre, y0, y0 + width) for centre in columns]

    if common_gate:
        canvas.rect("poly", gates[0] - length / 2, y0 - HEAD_GAP - 0.22, gates[-1] + length / 2, y0 - HEAD_GAP)
    heads = [gate_head(canvas, centre - length / 2, centre + length / 2, y0 - 0.2) for centre in gates]
    half = max(length, 0.33) / 2
    canvas.rect("npc", gates[0] - half - 0.1, heads[0][1] - 0.235, gates[-1] + half + 0.1, heads[0][1] + 0.185)

    implant = "nsdm" if polarity == "n" else "psdm"
    canvas.rect(implant, x0 - IMPLANT_ENC, y0 - IMPLANT_ENC, x_end + IMPLANT_ENC, y0 + width + IMPLANT_ENC)
    if lvt:
        canvas.rect("lvtn", x0 - LVT_ENC, y0 - LVT_ENC, x_end + LVT_ENC, y0 + width + LVT_ENC)
    return {"columns": columns, "gates": [head[0] for head in heads], "gate_y": heads[0][1],
            "metal": metal, "x_end": x_end, "top": y0 + width}


# ----------------------------------------------------------------------------
# Taps and guard rings
# ----------------------------------------------------------------------------

TAP_WIDTH = 0.41


def tap_strip(canvas, x1, y1, x2, y2, polarity):
    """Substrate (p) or well (n) tap with licon and li along its length."""
    canvas.rect("tap", x1, y1, x2, y2)
    canvas.rect("li", x1, y1, x2, y2)
    cut_array(canvas, "licon", x1, y1, x2, y2, 0.17, 0.17, 0.12)
    implant = "psdm" if polarity == "p" else "nsdm"
    canvas.rect(implant, x1 - IMPLANT_ENC, y1 - IMPLANT_ENC, x2 + IMPLANT_ENC, y2 + IMPLANT_ENC)


def guard_ring(canvas, x1, y1, x2, y2, polarity):
    """Tap ring outside the box (x1, y1)-(x2, y2); an n ring gets its n-well."""
    w = TAP_WIDTH
    tap_strip(canvas, x1 - w, y1 - w, x2 + w, y1, polarity)
    tap_strip(canvas, x1 - w, y2, x2 + w, y2 + w, polarity)
    tap_strip(canvas, x1 - w, y1, x1, y2, polarity)
    tap_strip(canvas, x2, y1, x2 + w, y2, polarity)
    if polarity == "n":
        canvas.rect("nwell", x1 - w - 0.18, y1 - w - 0.18, x2 + w + 0.18, y2 + w + 0.18)


# ----------------------------------------------------------------------------
# MIM unit and poly resistor
# ----------------------------------------------------------------------------

MIM_SIDE   = 10.0
PLATE_EDGE = 0.6


def mim_unit(canvas, x, y, side=MIM_SIDE):
    """Capm on a met3 plate, top plate taken to a met4 pad at the centre."""
    canvas.rect("capm", x, y, x + side, y + side)
    canvas.rect("met3", x - PLATE_EDGE, y - PLATE_EDGE, x + side + PLATE_EDGE, y + side + PLATE_EDGE)
    centre_x, centre_y = x + side / 2, y + side / 2
    cut_array(canvas, "via3", centre_x - 0.8, centre_y - 0.8, centre_x + 0.8, centre_y + 0.8, 0.2, 0.2, 0.1)
    canvas.rect("met4", centre_x - 1.0, centre_y - 1.0, centre_x + 1.0, centre_y + 1.0)
    return centre_x, centre_y


RES_WIDTH = 0.35
RES_HEAD  = 2.16


def poly_resistor(canvas, x0, y0, length, segments, pitch=1.2):
    """High-resistance poly in series segments joined by li at alternate ends.

    Magic extracts each segment as its marked length plus 0.16, which the
    marker length already includes, so the segments add up to length. An even
    count puts both ends at the top. Returns the li heads of the two ends."""
    segment = length / segments
    total = segment + 2 * (RES_HEAD - 0.08)
    top_head = y0 + total - RES_HEAD
    for i in range(segments):
        x = x0 + i * pitch
        canvas.rect("poly", x, y0, x + RES_WIDTH, y0 + total)
        canvas.rect("polyres", x, y0 + RES_HEAD - 0.08, x + RES_WIDTH, top_head + 0.08)
        for head in (y0, top_head):
            canvas.rect("licon", x + 0.08, head + 0.08, x + 0.27, head + 2.08)
            canvas.rect("li", x, head, x + RES_WIDTH, head + RES_HEAD)
        if i < segments - 1:
            if i % 2 == 0:
                canvas.rect("li", x, y0, x + pitch + RES_WIDTH, y0 + 0.6)
            else:
                canvas.rect("li", x, top_head + RES_HEAD - 0.6, x + pitch + RES_WIDTH, top_head + RES_HEAD)
    last = x0 + (segments - 1) * pitch
    x1, x2 = x0, last + RES_WIDTH
    canvas.rect("rpm", x1 - 0.2, y0 - 0.2, x2 + 0.2, y0 + total + 0.2)
    canvas.rect("psdm", x1 - 0.2, y0 - 0.2, x2 + 0.2, y0 + total + 0.2)
    canvas.rect("npc", x1 - 0.1, y0 - 0.1, x2 + 0.1, y0 + total + 0.1)
    return [(x0 + RES_WIDTH / 2, top_head + 1.08), (last + RES_WIDTH / 2, top_head + 1.08)], x2, y0 + total


# ----------------------------------------------------------------------------
# Device row with its two channels
# ----------------------------------------------------------------------------

ROW_Y          = 0.0
DEVICE_GAP     = 1.0
GROUP_GAP      = 3.0
RING_SIDE      = 0.6
RING_BELOW     = 1.3
LANE_PITCH     = 0.6
LANE_WIDTH     = 0.32
UP_BASE        = 12.2
DOWN_BASE      = -2.6


class Row:
    def __init__(self, canvas):
        self.canvas = canvas
        self.x = 0.0
        self.points = {"up": {}, "down": {}}
        self.devices = {}
        self.taps = []
        self.ties = []
        self.extra = {}

    def attach(self, channel, net, x, y):
        self.points[channel].setdefault(net, []).append((x, y))

    def device(self, name, spec, x):
        model, width, length, drain, gate, source = spec
        polarity = model[0]
        shape = mosfet(self.canvas, x, ROW_Y, width, length, 1, polarity, lvt="lvt" in model)
        self.attach("up", drain, shape["columns"][0], ROW_Y + width / 2)
        self.attach("up", source, shape["columns"][1], ROW_Y + width / 2)
        self.attach("down", gate, shape["gates"][0], shape["gate_y"])
        self.devices[name] = shape
        return shape["x_end"]

    def pair(self, spec, x):
        """Interdigitated pair, one diffusion, with a shorted dummy at each end."""
        model, width, length, pattern, nets, supply = spec
        polarity = model[0]
        lvt = "lvt" in model
        finger_width = width / (len(pattern) // 2)
        dummy = mosfet(self.canvas, x, ROW_Y, finger_width, length, 1, polarity, lvt=lvt)
        self.tie_dummy(dummy, supply)
        x = dummy["x_end"] + DEVICE_GAP
        shape = mosfet(self.canvas, x, ROW_Y, finger_width, length, len(pattern), polarity, lvt=lvt)
        drains = []
        for i in range(len(pattern) + 1):
            if i % 2 == 1:
                drains.append(nets[pattern[i]][2])
            else:
                drains.append(nets[pattern[max(i - 1, 0)]][0])
        for column, net in zip(shape["columns"], drains):
            self.attach("up", net, column, ROW_Y + finger_width / 2)
        for centre, letter in zip(shape["gates"], pattern):
            self.attach("down", nets[letter][1], centre, shape["gate_y"])
        x = shape["x_end"] + DEVICE_GAP
        dummy = mosfet(self.canvas, x, ROW_Y, finger_width, length, 1, polarity, lvt=lvt)
        self.tie_dummy(dummy, supply)
        return dummy["x_end"]

    def tie_dummy(self, shape, supply):
        for column in shape["columns"]:
            self.attach("up", supply, column, ROW_Y + 1.0)
        self.ties.append((shape["gates"][0], shape["gate_y"]))

    def resistor(self, spec, x):
        length, segments, first, second = spec
        ends, x_end, top = poly_resistor(self.canvas, x, ROW_Y, length, segments)
        for (end_x, end_y), net in zip(ends, (first, second)):
            mcon(self.canvas, end_x, end_y)
            self.attach("up", net, end_x, end_y)
        return x_end

    def group(self, polarity, items, tables):
        """Devices in one guard ring: p ring (AVSS) or n ring in n-well (AVDD)."""
        self.ties = []
        supply = "AVSS" if polarity == "n" else "AVDD"
        x_start = self.x + RING_SIDE + TAP_WIDTH
        x = x_start
        height = 0.0
        for kind, name in items:
            spec = tables[name]
            if kind == "mos":
                x = self.device(name, spec, x)
                height = max(height, spec[1])
            elif kind == "dummy":
                model, width, length = spec[:3]
                shape = mosfet(self.canvas, x, ROW_Y, width, length, 1, model[0], lvt="lvt" in model)
                self.tie_dummy(shape, supply)
                x = shape["x_end"]
                height = max(height, width)
            elif kind == "pair":
                x = self.pair(spec, x)
                height = max(height, spec[1] / (len(spec[3]) // 2))
            else:
                x = self.resistor(spec, x)
                height = max(height, spec[0] / spec[1] + 4.16)
            x += DEVICE_GAP
        x_end = x - DEVICE_GAP
        ring_polarity = "p" if polarity == "n" else "n"
        box = (x_start - RING_SIDE, ROW_Y - RING_BELOW, x_end + RING_SIDE, ROW_Y + height + RING_SIDE)
        guard_ring(self.canvas, *box, ring_polarity)
        if items[0][0] == "res":
            self.canvas.rect("psdm", *box)

        # dummy gates to the ring below them
        ring_y = box[1] - TAP_WIDTH / 2
        for gate_x, gate_y in self.ties:
            self.canvas.vwire("met1", gate_x, ring_y, gate_y, 0.29)
            mcon(self.canvas, gate_x, ring_y)

        # ring to its supply lane, at the top left corner or where the lane crosses
        corner_x = box[0] - TAP_WIDTH / 2
        if box[3] + TAP_WIDTH < UP_BASE - 0.5:
            corner_y = box[3] + TAP_WIDTH / 2
            mcon(self.canvas, corner_x, corner_y)
            self.attach("up", supply, corner_x, corner_y)
        else:
            self.taps.append((supply, corner_x))
        self.x = box[2] + TAP_WIDTH + GROUP_GAP
        return box


    def channels(self, up_lanes, down_lanes, fixed):
        """Lanes of met2 above and below the row, joined by met3 risers."""
        canvas = self.canvas
        lane_y = {"up": {}, "down": {}}
        for index, nets in enumerate(up_lanes):
            for net in nets:
                lane_y["up"][net] = UP_BASE + index * LANE_PITCH
        for index, nets in enumerate(down_lanes):
            for net in nets:
                lane_y["down"][net] = DOWN_BASE - index * LANE_PITCH

        for supply, x in self.taps:
            y = lane_y["up"][supply]
            mcon(canvas, x, y)
            self.attach("up", supply, x, y)

        # risers where a net is in both channels
        used = list(fixed)
        spans = {"up": {}, "down": {}}
        self.risers = {}
        for net in sorted(set(self.points["up"]) & set(self.points["down"])):
            up = [x for x, y in self.points["up"][net]]
            down = [x for x, y in self.points["down"][net]] or up
            x = round(min(max(sum(down) / len(down), min(up)), max(up)), 2)
            while any(abs(x - other) < 0.9 for other in used):
                x += 0.9
            used.append(x)
            self.risers[net] = x
            low, high = lane_y["down"][net], lane_y["up"][net]
            via(canvas, "via2", x, low)
            via(canvas, "via2", x, high)
            canvas.vwire("met3", x, low, high, 0.4)
            for channel in ("up", "down"):
                spans[channel].setdefault(net, []).append(x)

        for channel in ("up", "down"):
            for net, points in self.points[channel].items():
                if net not in lane_y[channel]:
                    raise SystemExit(f"{net} has no {channel} lane")
                y = lane_y[channel][net]
                for x, y_from in points:
                    width = 0.23 if channel == "up" else 0.29
                    canvas.vwire("met1", x, min(y, y_from), max(y, y_from), width)
                    via(canvas, "via1", x, y)
                    spans[channel].setdefault(net, []).append(x)
                xs = sorted(x for x, y_from in points)
                for left, right in zip(xs, xs[1:]):
                    if right - left < 0.8:
                        canvas.hwire("met1", left, right, y, 0.32)

        # tracks, with a check that nets sharing a lane do not overlap
        self.tracks = {"up": {}, "down": {}}
        for channel, lanes in (("up", up_lanes), ("down", down_lanes)):
            for nets in lanes:
                extents = []
                for net in nets:
                    xs = spans[channel].get(net, []) + self.extra.get((channel, net), [])
                    if not xs:
                        continue
                    x1, x2 = min(xs) - 0.2, max(xs) + 0.2
                    for other, o1, o2 in extents:
                        if x1 < o2 + 0.5 and o1 < x2 + 0.5:
                            raise SystemExit(f"{net} and {other} overlap in one {channel} lane")
                    extents.append((net, x1, x2))
                    y = lane_y[channel][net]
                    canvas.hwire("met2", x1, x2, y, LANE_WIDTH)
                    self.tracks[channel][net] = (x1, x2, y)
        return lane_y


# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------


def unit_grid():
    """Unit kinds, bottom row first, with the dummy ring added."""
    inner = [line.split() for line in ARRAY_MAP.strip().splitlines()][::-1]
    size = len(inner) + 2
    grid = [["d"] * size for _ in range(size)]
    for j, line in enumerate(inner):
        for i, kind in enumerate(line):
            grid[j + 1][i + 1] = kind
    return grid


class Array:
    """Unit placement, plates and the routing of every net inside the array.

    G is held for the whole ramp, so its met4 stays over Cg units, whose AVSS
    plates shield it from the RAMP wiring below. The sum tracks run on met5 in
    the gaps and cross the G tree as seldom as the placement allows."""

    def __init__(self, canvas, x0, y0):
        self.canvas = canvas
        self.x0, self.y0 = x0, y0
        self.grid = unit_grid()
        self.size = len(self.grid)
        self.middle = self.size // 2
        self.width = (self.size - 1) * UNIT_PITCH + MIM_SIDE
        self.left_bus = x0 - 2.5
        self.sum_bus = x0 + self.width + 2.5
        self.centre = self.centre_x(self.middle)
        self.g_exit_x = self.centre_x(self.middle + G_EXIT) + PAD_CLEARANCE
        self.q_exit_x = self.centre_x(self.middle + Q_EXIT) + PAD_CLEARANCE

    def column_x(self, i):
        return self.x0 + i * UNIT_PITCH

    def row_y(self, j):
        return self.y0 + j * UNIT_PITCH

    def centre_x(self, i):
        return self.column_x(i) + MIM_SIDE / 2

    def centre_y(self, j):
        return self.row_y(j) + MIM_SIDE / 2

    def pad(self, i, j):
        return self.centre_x(i), self.centre_y(j)

    def kind(self, i, j):
        return self.grid[j][i]

    def q_paths(self, bottom):
        """Cf top plates joined by a C of met4 around the centre Cg unit, then taken down to the exit."""
        m = self.middle
        x, y = self.centre_x, self.centre_y
        left_gap = self.column_x(m - 1) + UNIT_PITCH - UNIT_GAP / 2
        right_gap = self.column_x(m) + UNIT_PITCH - UNIT_GAP / 2
        jog_y = self.row_y(2) + 2.0
        for i, j in ((m, m - 1), (m - 1, m), (m + 1, m), (m, m + 1)):
            assert self.kind(i, j) == "F"
        for i, j in [(m, k) for k in range(2, m - 1)] + [(m - 1, 1)]:
            assert self.kind(i, j) == "g"
        return [
            [(x(m), y(m - 1)), (left_gap, y(m - 1)), (left_gap, y(m + 1)), (x(m), y(m + 1))],
            [(left_gap, y(m)), (x(m - 1), y(m))],
            [(x(m), y(m + 1)), (right_gap, y(m + 1)), (right_gap, y(m)), (x(m + 1), y(m))],
            [(x(m), y(m - 1)), (x(m) + PAD_CLEARANCE, y(m - 1)), (x(m) + PAD_CLEARANCE, jog_y),
             (self.q_exit_x, jog_y), (self.q_exit_x, bottom)],
        ]

    def g_escape(self):
        """The centre Cg unit, ringed by Cf, leaves through the open corner of the C."""
        m = self.middle
        right_gap = self.column_x(m) + UNIT_PITCH - UNIT_GAP / 2
        low = self.row_y(m) + 2.0
        assert self.kind(m + 1, m - 1) == "g"
        return [self.pad(m, m), (self.centre_x(m), low), (right_gap, low),
                (right_gap, self.centre_y(m - 1)), self.pad(m + 1, m - 1)]

    def sum_rows(self):
        """Column indices of the CR units in each row."""
        rows = {}
        for j, line in enumerate(self.grid):
            for i, kind in enumerate(line):
                if kind == "R":
                    rows.setdefault(j, []).append(i)
        return rows

    def track_y(self, gap):
        """Centre of the gap between rows gap and gap + 1."""
        return self.row_y(gap) + UNIT_PITCH - UNIT_GAP / 2

    def sum_plan(self, below):
        """Stubs and met5 tracks of sum for a choice of gap (above or below) per CR row.

        Every CR unit takes its track to the nearer of the two buses, which keeps
        the middle of each gap free for the G tree. The top gap joins the buses."""
        left_bus, right_bus = self.left_bus, self.sum_bus
        stubs, reach = [], {}
        for j, columns in self.sum_rows().items():
            gap = j - 1 if j in below else j
            for i in columns:
                x = self.centre_x(i)
                stubs.append((x, self.centre_y(j), self.track_y(gap)))
                side = "left" if i < self.middle else "right"
                ends = reach.setdefault(gap, {})
                far = max if side == "left" else min
                ends[side] = far(ends.get(side, x), x)
        top = reach.setdefault(self.size - 2, {})
        top["left"] = right_bus
        top.pop("right", None)
        half = SUM_WIDTH / 2
        tracks = []
        for gap, ends in reach.items():
            y = self.track_y(gap)
            if "left" in ends:
                tracks.append((left_bus - half, y - half, ends["left"] + half, y + half))
            if "right" in ends:
                tracks.append((ends["right"] - half, y - half, right_bus + half, y + half))
        return stubs, tracks

    def g_links(self, keep_out, sum_boxes):
        """Met4 tree over the Cg units, kept off the Cf wiring and crossing few sum tracks."""
        nodes = {(i, j) for j, line in enumerate(self.grid) for i, kind in enumerate(line) if kind == "g"}
        edges = []
        for i, j in sorted(nodes):
            for step_i, step_j in ((1, 0), (0, 1)):
                other = (i + step_i, j + step_j)
                if other not in nodes:
                    continue
                points = [self.pad(i, j), self.pad(*other)]
                box = wire_boxes(points, G_WIDTH)[0]
                if any(overlaps(box, shape, METAL_SPACE) for shape in keep_out):
                    continue
                crossings = sum(overlaps(box, shape, 0.0) for shape in sum_boxes)
                edges.append((100 * crossings + 1 + step_j, points, (i, j), other))
        m = self.middle
        edges.append((0, self.g_escape(), (m, m), (m + 1, m - 1)))

        parent = {node: node for node in nodes}

        def root(node):
            while parent[node] != node:
                parent[node] = parent[parent[node]]
                node = parent[node]
            return node

        chosen = []
        for weight, points, first, second in sorted(edges):
            a, b = root(first), root(second)
            if a != b:
                parent[a] = b
                chosen.append((weight, points))
        assert len({root(node) for node in nodes}) == 1, "Cg units not all joined"
        return chosen

    def draw(self, exits):
        canvas = self.canvas
        avss_top, ramp_low = {}, {}
        p_pads = []
        for j, line in enumerate(self.grid):
            for i, kind in enumerate(line):
                x, y = self.column_x(i), self.row_y(j)
                centre_x, centre_y = mim_unit(canvas, x, y)
                if kind == "d":
                    via(canvas, "via3", x - 0.25, centre_y)
                    canvas.rect("met4", x - 0.5, centre_y - 0.5, centre_x, centre_y + 0.5)
                if kind in "dg":
                    for y_via in (y + 1.5, y + 8.5):
                        via(canvas, "via2", x - 0.3, y_via)
                    avss_top[i] = y + 8.5
                if kind == "R":
                    for y_via in (y + 1.5, y + 8.5):
                        via(canvas, "via2", x + MIM_SIDE + 0.3, y_via)
                    ramp_low.setdefault(i, y + 1.5)
                if kind == "F":
                    via(canvas, "via2", centre_x, y - 0.3, columns=3)
                    canvas.rect("met2", centre_x - 0.6, y - 0.5, centre_x + 2.25, y - 0.1)
                    via(canvas, "via1", centre_x + 2.0, y - 0.3)
                    p_pads.append((centre_x + 2.0, y - 0.3))

        # Cf top plates on met4
        q_x, q_y = exits["Q"]
        keep_out = []
        for points in self.q_paths(q_y):
            path(canvas, "met4", points, Q_WIDTH)
            keep_out += wire_boxes(points, Q_WIDTH)
        stack(canvas, q_x, q_y, "met3", "met4")

        # gap of each CR row
        g_x, g_y = exits["G"]
        exit_points = [self.pad(self.middle + G_EXIT, 1), (g_x, self.centre_y(1)), (g_x, g_y)]
        assert self.kind(self.middle + G_EXIT, 1) == "g"
        exit_box = wire_boxes(exit_points, G_WIDTH)

        def crossings(below):
            stubs, tracks = self.sum_plan(below)
            count = sum(overlaps(box, track, 0.0) for box in exit_box for track in tracks)
            return count + sum(weight // 100 for weight, points in self.g_links(keep_out, tracks))

        below = set()
        best = crossings(below)
        for sweep in range(3):
            for j in sorted(self.sum_rows()):
                if j == self.size - 2:
                    continue
                trial = below ^ {j}
                count = crossings(trial)
                if count < best:
                    below, best = trial, count

        # sum stubs, tracks and buses
        stubs, tracks = self.sum_plan(below)
        for x, y, track in stubs:
            path(canvas, "met4", [(x, y), (x, track)], G_WIDTH)
            via(canvas, "via4", x, track)
        for box in tracks:
            canvas.rect("met5", *box)
        sum_x, sum_y = exits["sum"]
        top = self.track_y(self.size - 2) + SUM_WIDTH / 2
        left_low = min(box[1] for box in tracks if box[0] < self.x0)
        canvas.vwire("met5", self.left_bus, left_low, top, SUM_WIDTH)
        canvas.vwire("met5", self.sum_bus, sum_y - SUM_WIDTH / 2, top, SUM_WIDTH)
        canvas.hwire("met5", min(sum_x, self.sum_bus), max(sum_x, self.sum_bus), sum_y, SUM_WIDTH)
        stack(canvas, sum_x, sum_y, "met3", "met5")

        # G tree and its exit
        for weight, points in self.g_links(keep_out, tracks):
            path(canvas, "met4", points, G_WIDTH)
        path(canvas, "met4", exit_points, G_WIDTH)
        stack(canvas, g_x, g_y, "met3", "met4")

        # bottom plates: AVSS columns down to a bus, RAMP columns up to a bus
        avss_y = self.y0 - 2.05
        ramp_y = self.row_y(self.size - 1) + MIM_SIDE + 2.05
        for i, top in avss_top.items():
            canvas.vwire("met2", self.column_x(i) - 0.3, avss_y, top + 0.2, 0.5)
        for i, low in ramp_low.items():
            canvas.vwire("met2", self.column_x(i) + MIM_SIDE + 0.3, low - 0.2, ramp_y, 0.5)
        canvas.hwire("met2", self.column_x(0) - 0.55, self.column_x(self.size - 1) - 0.05, avss_y, 0.5)
        ramp_x = exits["RAMP"][0]
        canvas.hwire("met2", self.column_x(min(ramp_low)) + MIM_SIDE + 0.05, ramp_x + 0.2, ramp_y, 0.5)
        via(canvas, "via2", ramp_x, ramp_y)
        for x in exits["AVSS"]:
            via(canvas, "via2", x, avss_y)

        # Cf bottom plates: P on met1 below the plates
        p_x, p_y = exits["P"]
        pad_ys = sorted(set(y for x, y in p_pads))
        canvas.vwire("met1", p_x, p_y, pad_ys[-1] + 0.16, 0.4)
        middle = [x for x, y in p_pads if y == pad_ys[1]]
        canvas.hwire("met1", min(middle) - 0.2, max(middle) + 0.2, pad_ys[1], 0.4)
        stack(canvas, p_x, p_y, "met1", "met3")


def miller_cap(canvas, x, y, exits):
    """OA1's compensation cap: nz on top, RAMP on the plate."""
    centre_x, centre_y = mim_unit(canvas, x, y, MILLER_SIDE)
    ramp_x, ramp_y = exits["RAMP"]
    via(canvas, "via2", x - 0.3, ramp_y, rows=3)
    canvas.hwire("met2", ramp_x - 0.2, x - 0.1, ramp_y, 0.5)
    via(canvas, "via2", ramp_x, ramp_y)
    nz_x, nz_y = exits["nz"]
    canvas.hwire("met4", centre_x, nz_x + 0.2, centre_y, 1.0)
    stack(canvas, nz_x, nz_y, "met3", "met4")


def reservoir(canvas, x0, y0, exits):
    """vcasc reservoir units in a line: vcasc on top, AVSS on the plate."""
    centres = [mim_unit(canvas, x0 + k * UNIT_PITCH, y0) for k in range(RESERVOIR)]
    vcasc_x, vcasc_y = exits["vcasc"]
    canvas.hwire("met4", centres[0][0], vcasc_x + 0.2, centres[0][1], 1.0)
    stack(canvas, vcasc_x, vcasc_y, "met3", "met4")
    avss_x, avss_y = exits["AVSS"]
    for k in range(RESERVOIR):
        x = x0 + k * UNIT_PITCH - 0.3
        for y_via in (y0 + 1.5, y0 + 8.5):
            via(canvas, "via2", x, y_via)
        canvas.vwire("met2", x, avss_y, y0 + 8.7, 0.5)
    canvas.hwire("met2", avss_x - 0.2, x0 + (RESERVOIR - 1) * UNIT_PITCH - 0.05, avss_y, 0.5)
    via(canvas, "via2", avss_x, avss_y)


def build_row(canvas):
    row = Row(canvas)
    for polarity, table, items in GROUPS:
        if polarity == "gap":
            row.x += table
        else:
            row.group(polarity, items, table)
    row.points["down"].setdefault("AVSS", [])
    row.extra[("down", "AVSS")] = [0.0, row.x - GROUP_GAP]
    return row


PORTS = ["VREF_INIT", "VREF_LAST", "VPRESET", "RAMP", "ramp_on", "ramp_on_b", "ramp_rst",
         "ramp_rst_b", "p_track", "p_track_b", "q_track", "q_track_b", "p_ref", "p_ref_b",
         "q_share", "q_share_b", "q_hold", "q_hold_b", "preset", "preset_b", "pbias",
         "vcasc", "AVDD", "AVSS"]


def main():
    canvas = Canvas("ramp_core")
    row = build_row(canvas)

    # array above the error network, its G exit over the G-side switches
    g_device = row.devices["XMN_QS2D"]["columns"][0]
    array_x = g_device - (len(unit_grid()) // 2 + G_EXIT) * UNIT_PITCH - MIM_SIDE / 2 - PAD_CLEARANCE
    array = Array(canvas, array_x, ARRAY_Y)
    y0 = ARRAY_Y
    drops = {
        "Q":    (array.q_exit_x, y0 - 7.0),
        "P":    (array.centre + 2.0, y0 - 7.0),
        "G":    (array.g_exit_x, y0 - 4.0),
        "sum":  (row.devices["XMN_RAMP"]["columns"][0], y0 - 5.5),
        "RAMP": (array.sum_bus + 4.0, array.row_y(array.size - 1) + MIM_SIDE + 2.05),
    }
    avss_drops = [array.column_x(1) - 0.3, array.column_x(array.size - 2) - 0.3]
    miller_x = row.devices["XSOURCE16"]["x_end"] + 6.0
    miller = {"RAMP": (miller_x - 3.0, y0 + 3.0), "nz": (miller_x + MILLER_SIDE + 2.5, y0 + 7.0)}
    reservoir_x = array.sum_bus + 10.0
    tank = {"AVSS": (reservoir_x - 3.0, y0 - 2.05),
            "vcasc": (reservoir_x + (RESERVOIR - 1) * UNIT_PITCH + MIM_SIDE + 2.5, y0 + 5.0)}

    fixed = ([x for x, y in drops.values()] + avss_drops + [x for x, y in miller.values()]
             + [x for x, y in tank.values()])
    for net, (x, y) in tank.items():
        row.extra.setdefault(("up", net), []).append(x)
    for net, (x, y) in drops.items():
        row.extra[("up", net)] = [x]
    for x in avss_drops:
        row.extra.setdefault(("up", "AVSS"), []).append(x)
    for net, (x, y) in miller.items():
        row.extra.setdefault(("up", net), []).append(x)
    lane_y = row.channels(UP_LANES, DOWN_LANES, fixed)

    exits = dict(drops)
    exits["AVSS"] = avss_drops
    array.draw(exits)
    miller_cap(canvas, miller_x, y0, miller)
    reservoir(canvas, reservoir_x, y0, tank)
    links = (list(drops.items()) + [("AVSS", (x, y0 - 2.05)) for x in avss_drops]
             + list(miller.items()) + list(tank.items()))
    for net, (x, y) in links:
        lane = lane_y["up"][net]
        via(canvas, "via2", x, lane)
        canvas.vwire("met3", x, lane, y, 0.4)

    # port labels on the lane tracks
    for net in PORTS:
        for channel in ("up", "down"):
            if net in row.tracks[channel]:
                x1, x2, y = row.tracks[channel][net]
                canvas.label("met2", net, (x1 + x2) / 2, y)
                break
        else:
            # ports that the schematic leaves unconnected get a pad of their own
            x = 2.0 * PORTS.index(net)
            y = DOWN_BASE - len(DOWN_LANES) * LANE_PITCH - 1.0
            canvas.rect("met2", x, y - 0.5, x + 1.0, y + 0.5)
            canvas.label("met2", net, x + 0.5, y)

    path = sys.argv[1] if len(sys.argv) > 1 else "build/gds/ramp_core.gds"
    os.makedirs(os.path.dirname(path), exist_ok=True)
    canvas.write(path)


if __name__ == "__main__":
    main()
