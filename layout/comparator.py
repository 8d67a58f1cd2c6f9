# ----------------------------------------------------------------------------
# comparator.py  layout of the auto-zeroed ramp comparator
# ----------------------------------------------------------------------------

import os
import sys

import klayout.db as db

from drawing import (LANE_PITCH, LAYER, MIM_SIDE, Canvas, Row, free_position, mim_unit, stack, via)

# ----------------------------------------------------------------------------
# Device tables
# ----------------------------------------------------------------------------

# name: model, W, L, drain, gate, source
INPUT_DEVICES = {
    "XMN_SAMPLE": ("nfet_lvt", 2.0, 0.15, "VIN",       "sample",     "s"),
    "XMP_SAMPLE": ("pfet_lvt", 4.0, 0.35, "VIN",       "sample_b",   "s"),
    "XMN_HOLD":   ("nfet",     2.0, 0.15, "VREF_INIT", "hold_ref",   "s"),
    "XMN_INIT":   ("nfet",     2.0, 0.15, "VREF_INIT", "sel_init",   "s"),
    "XMP_LAST":   ("pfet",     4.0, 0.15, "VREF_LAST", "sel_last_b", "s"),
}

STAGE1_DEVICES = {
    "XMN_FILTER": ("nfet",     0.5, 20.0, "pbias",        "AVDD",      "tail_gate"),
    **{f"XMP_TAIL{i}": ("pfet", 2.0, 2.0, "tail", "tail_gate", "AVDD") for i in range(1, 13)},
    # XMP_REF (A) and XMP_IN (B): model, W of each, L, fingers, nets, dummy net
    "PAIR":       ("pfet_lvt", 48.0, 1.0, "ABBAABBA",
                   {"A": ("mirror", "reference", "tail"), "B": ("stage1", "X_GATE", "tail")}, "AVDD"),
    "XMN_DIODE":  ("nfet_lvt", 2.0,  1.0,  "mirror",       "mirror",    "diode_source"),
    "XMN_RDIODE": ("nfet",     0.5,  20.0, "diode_source", "AVDD",      "AVSS"),
    "XMN_OUT":    ("nfet_lvt", 2.0,  1.0,  "stage1",       "mirror",    "out_source"),
    "XMN_ROUT":   ("nfet",     0.5,  20.0, "out_source",   "AVDD",      "AVSS"),
    "XMN_LOAD":   ("nfet",     0.7,  0.7,  "AVSS",         "stage1",    "AVSS"),
    "XMP_LOAD":   ("pfet_hvt", 0.7,  0.9,  "AVDD",         "stage1",    "AVDD"),
    "XMN_AZ":     ("nfet_lvt", 1.0,  0.15, "stage1",       "az1",       "X"),
    "XMP_AZ":     ("pfet_lvt", 1.0,  0.35, "stage1",       "az1_b",     "X"),
    "XMN_AZD":    ("nfet_lvt", 0.5,  0.15, "X",            "az1_b",     "X"),
    "XMP_AZD":    ("pfet_lvt", 0.5,  0.35, "X",            "az1",       "X"),
    "XMN_REFS":   ("nfet_lvt", 1.0,  0.15, "vcmp",         "az1",       "reference"),
    "XMP_REFS":   ("pfet_lvt", 1.0,  0.35, "vcmp",         "az1_b",     "reference"),
    "XMN_REFD":   ("nfet_lvt", 0.5,  0.15, "reference",    "az1_b",     "reference"),
    "XMP_REFD":   ("pfet_lvt", 0.5,  0.35, "reference",    "az1",       "reference"),
}

STAGE2_DEVICES = {
    **{f"XMP_AMP{i}": ("pfet", 0.5, 0.5, "stage2", "coupled", "AVDD") for i in range(1, 5)},
    **{f"XMN_SINK{i}": ("nfet", 0.5, 2.0, "stage2", "nbias", "AVSS") for i in range(1, 5)},
    "XMN_AZA":    ("nfet", 0.42, 0.5,  "middle",  "az2",       "coupled"),
    "XMN_AZB":    ("nfet", 0.42, 0.5,  "stage2",  "az2",       "middle"),
    "XMP_AZS":    ("pfet", 0.42, 0.5,  "middle",  "az2",       "AVDD"),
    **{f"XMP_THR{i}": ("pfet", 0.5, 0.5, "stage3", "stage2", "AVDD") for i in range(1, 3)},
    **{f"XMN_THR{i}": ("nfet", 0.5, 2.0, "stage3", "nbias", "AVSS") for i in range(1, 3)},
    "XMP_NA":     ("pfet", 1.0,  0.15, "stack",   "comp_en_b", "AVDD"),
    "XMP_NB":     ("pfet", 1.0,  0.15, "COMP",    "stage3",    "stack"),
    "XMN_NA":     ("nfet", 0.42, 0.15, "COMP",    "stage3",    "AVSS"),
    "XMN_NB":     ("nfet", 0.42, 0.15, "COMP",    "comp_en_b", "AVSS"),
}

TAILS   = [f"XMP_TAIL{i}" for i in range(1, 13)]
AMPS    = [f"XMP_AMP{i}" for i in range(1, 5)] + ["XMP_THR1", "XMP_THR2"]
SINKS   = [f"XMN_SINK{i}" for i in range(1, 5)] + ["XMN_THR1", "XMN_THR2"]


# ----------------------------------------------------------------------------
# Rows, bottom first
# ----------------------------------------------------------------------------

# Stage 1 sits above stage 2 and its switches take the lowest row, so az1 and az1_b end
# below that row and no phase line reaches the rows of the pair, mirror and tail.

# name, groups (polarity, table, items), lanes above and below, nearest first
ROWS = [
    ("input",
     [("n", INPUT_DEVICES, [("mos", "XMN_INIT"), ("mos", "XMN_HOLD"), ("mos", "XMN_SAMPLE")]),
      ("p", INPUT_DEVICES, [("mos", "XMP_SAMPLE"), ("mos", "XMP_LAST")])],
     [["AVSS"], ["s"], ["VIN"], ["VREF_INIT"], ["VREF_LAST"], ["AVDD"]],
     [["sel_init"], ["hold_ref"], ["sample"], ["sample_b"], ["sel_last_b"]]),
    ("stage2_n",
     [("n", STAGE2_DEVICES, [("chain", ["XMN_AZA", "XMN_AZB"]), ("chain", SINKS),
                             ("mos", "XMN_NA"), ("mos", "XMN_NB")])],
     [["AVSS"], ["stage2"], ["stage3"], ["middle"], ["COMP"], ["AVDD"], ["coupled"]],
     [["nbias"], ["az2"], ["stage3"], ["comp_en_b"]]),
    ("stage2_p",
     [("p", STAGE2_DEVICES, [("chain", AMPS), ("mos", "XMP_AZS"), ("mos", "XMP_NA"), ("mos", "XMP_NB")])],
     [["AVDD"], ["stage2"], ["stage3"], ["middle"], ["stack"], ["COMP"]],
     [["AVSS"], ["stage2"], ["az2"], ["comp_en_b"], ["stage3"], ["AVDD"], ["coupled"]]),
    ("switch1",
     [("n", STAGE1_DEVICES, [("mos", "XMN_AZ"), ("mos", "XMN_AZD")]),
      ("p", STAGE1_DEVICES, [("mos", "XMP_AZ"), ("mos", "XMP_AZD")]),
      ("n", STAGE1_DEVICES, [("mos", "XMN_REFS"), ("mos", "XMN_REFD")]),
      ("p", STAGE1_DEVICES, [("mos", "XMP_REFS"), ("mos", "XMP_REFD")])],
     [["AVSS"], ["stage1"], ["reference"], ["AVDD"], ["vcmp"], ["X"]],
     [["az1"], ["az1_b"], ["AVSS"]]),
    ("stage1_p",
     [("p", STAGE1_DEVICES, [("pair", "PAIR")])],
     [["AVDD"], ["stage1"], ["mirror"], ["tail"]],
     [["reference"], ["X_GATE"]]),
    ("stage1_n",
     [("n", STAGE1_DEVICES, [("mos", "XMN_DIODE"), ("mos", "XMN_OUT"), ("mos", "XMN_LOAD")]),
      ("p", STAGE1_DEVICES, [("mos", "XMP_LOAD")])],
     [["AVSS"], ["AVDD"], ["mirror"], ["stage1"], ["diode_source"], ["out_source"]],
     [["mirror"], ["stage1"]]),
    ("long",
     [("n", STAGE1_DEVICES, [("stack", ["XMN_FILTER", "XMN_RDIODE", "XMN_ROUT"])])],
     [["AVSS"], ["pbias"], ["tail_gate"], ["diode_source"], ["out_source"]],
     [["AVDD"]]),
    ("tails_a",
     [("p", STAGE1_DEVICES, [("chain", TAILS[:6])])],
     [["tail"], ["AVDD"]],
     [["tail_gate"]]),
    ("tails_b",
     [("p", STAGE1_DEVICES, [("chain", TAILS[6:])])],
     [["tail"], ["AVDD"]],
     [["tail_gate"]]),
]

# left edge of a row, or "right" for a row against the right margin; others are centred
ROW_X = {"stage2_p": "right", "switch1": "right", "stage1_p": 4.6}

# nets that run from edge to edge, so that abutted columns share them
SHARED = ["RAMP", "VREF_INIT", "VREF_LAST", "pbias", "nbias", "vcmp", "AVDD", "AVSS"]

# met3 risers between rows: net, stops as (row, channel); "bottom" is a port
LINKS = [
    ("tail",         [("stage1_p", "up"), ("tails_a", "up"), ("tails_b", "up")]),
    ("stage1",       [("switch1", "up"), ("stage1_p", "up"), ("stage1_n", "down"), ("stage1_n", "up")]),
    ("mirror",       [("stage1_p", "up"), ("stage1_n", "down"), ("stage1_n", "up")]),
    ("diode_source", [("stage1_n", "up"), ("long", "up")]),
    ("out_source",   [("stage1_n", "up"), ("long", "up")]),
    ("stage2",       [("stage2_n", "up"), ("stage2_p", "up"), ("stage2_p", "down")]),
    ("stage3",       [("stage2_n", "up"), ("stage2_n", "down"), ("stage2_p", "up"), ("stage2_p", "down")]),
    ("middle",       [("stage2_n", "up"), ("stage2_p", "up")]),
    ("COMP",         [("bottom", None), ("stage2_n", "up"), ("stage2_p", "up")]),
    ("comp_en_b",    [("bottom", None), ("stage2_n", "down"), ("stage2_p", "down")]),
    ("az2",          [("bottom", None), ("stage2_n", "down"), ("stage2_p", "down")]),
    ("az1",          [("bottom", None), ("switch1", "down")]),
    ("az1_b",        [("bottom", None), ("switch1", "down")]),
    ("sample",       [("bottom", None), ("input", "down")]),
    ("sample_b",     [("bottom", None), ("input", "down")]),
    ("hold_ref",     [("bottom", None), ("input", "down")]),
    ("sel_init",     [("bottom", None), ("input", "down")]),
    ("sel_last_b",   [("bottom", None), ("input", "down")]),
]

# ports that the schematic leaves open, each with a pad of its own at the bottom
OPEN_PORTS = ["hold_ref_b", "sel_init_b", "sel_last", "az2_b", "comp_en"]

PORTS = ["VIN", "VREF_INIT", "VREF_LAST", "RAMP", "COMP", "X", "X_GATE", "sample", "sample_b",
         "hold_ref", "hold_ref_b", "sel_init", "sel_init_b", "sel_last", "sel_last_b", "az1", "az1_b",
         "az2", "az2_b", "comp_en", "comp_en_b", "pbias", "nbias", "vcmp", "AVDD", "AVSS"]


# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

WIDTH         = 25.0
PORT_TOP      = 1.5
DEVICE_GAP    = 0.5
GROUP_GAP     = 1.5
ROW_SPACE     = 0.6
DOWN_OFFSET   = 2.1
RISER_PITCH   = 0.8
RISERS        = (1.0, 23.6)
PACK_SPACE    = 1.0

# nets kept on a lane of their own when lanes are shared
APART         = ["X", "coupled"]

# held nets, and the nets whose risers keep clear of their lanes because they move once
# the net is held; az1 opens and COMP is gated low while az2 is still closed
KEEP_OUT      = {"coupled": [("stage2_n", "up"), ("stage2_p", "down")]}
KEEP_CLEAR    = ["stage2", "stage3", "middle", "az2", "comp_en_b"]

# half the minimum spacing of each layer, kept from the left and right edges
EDGE = {"nwell": 0.635, "diff": 0.135, "tap": 0.135, "poly": 0.105, "licon": 0.09, "li": 0.085,
        "mcon": 0.095, "met1": 0.07, "via1": 0.085, "met2": 0.07, "via2": 0.1, "met3": 0.15,
        "via3": 0.1, "met4": 0.15, "capm": 0.42, "nsdm": 0.19, "psdm": 0.19, "npc": 0.135,
        "lvtn": 0.19, "hvtp": 0.19}

# capacitor columns: unit pitch across, C1/C2 pitch, CREF and filter pitch
COLUMN_X      = (1.25, 13.75)
SIGNAL_PITCH  = 12.5
SHEET_PITCH   = 11.0
JUNCTION      = 3.5

# C1/C2 column, bottom first: A is C1 (X over s), B is C2 (X over RAMP), D a dummy
SIGNAL_UNITS  = "D A B B A A B B A A B D"
REFERENCE     = 10
FILTER        = 5

# wiring of the capacitor columns
SPINE_WIDTH   = 1.0
S_X           = 0.85
RAMP_X        = 11.65
VIN_X         = 15.0
TAIL_GATE_X   = 21.5
TOP_AVSS_X    = 22.5
AVSS_SPINE_X  = 13.45
AVDD_SPINE_X  = 24.2

# risers that pass the stage 1 rows beside them, left and right of the pair, and the
# shield risers beside VIN and tail_gate
VIN_RISER_X   = 1.65
X_RISER_X     = 3.25
X_GATE_X      = 4.05
REFERENCE_X   = 23.3
SHIELD_X      = {"VIN": 2.45, "tail_gate": 22.4}

# heights above the top lane of the rows: VIN step and the X and reference jogs
VIN_STEP      = 1.1
X_JOG         = 0.5
REFERENCE_JOG = 1.5

# stage 2 capacitors, left of the stage 2 PMOS ring, CY on top against stage 1
SMALL_SIDE    = 4.0
SMALL_X       = 4.1
STRAP_X       = 2.6
SMALL_GAP     = 0.7


# ----------------------------------------------------------------------------
# Capacitor columns
# ----------------------------------------------------------------------------


def signal_column(canvas, y0):
    """C1 and C2 in one column, X on a met4 spine down the middle."""
    x = COLUMN_X[0]
    centre = x + MIM_SIDE / 2
    units = SIGNAL_UNITS.split()
    pads = {"A": [], "B": []}
    for j, kind in enumerate(units):
        y = y0 + j * SIGNAL_PITCH
        if kind == "D":
            # the top plate is tied to the plate on the left margin, off the X spine
            pad = (x + 1.8, y + MIM_SIDE / 2)
            mim_unit(canvas, x, y, pad=pad)
            via(canvas, "via3", x - 0.35, pad[1])
            canvas.rect("met4", x - 0.6, pad[1] - 0.5, pad[0], pad[1] + 0.5)
            continue
        if kind == "A":
            mim_unit(canvas, x, y, plate=(0.7, 0.6, 0.14, 0.6))
            for y_via in (y + 1.5, y + 8.5):
                via(canvas, "via2", S_X, y_via)
        else:
            mim_unit(canvas, x, y, plate=(0.14, 0.6, 0.7, 0.6))
            for y_via in (y + 1.5, y + 8.5):
                via(canvas, "via2", RAMP_X, y_via)
        pads[kind].append(y + MIM_SIDE / 2)

    a_rows = [j for j, kind in enumerate(units) if kind == "A"]
    b_rows = [j for j, kind in enumerate(units) if kind == "B"]
    top_s = y0 + max(a_rows) * SIGNAL_PITCH + 8.5
    top_ramp = y0 + max(b_rows) * SIGNAL_PITCH + 8.5
    canvas.vwire("met2", S_X, y0 + 0.3, top_s + 0.2, 0.4)
    canvas.vwire("met2", RAMP_X, y0 + 0.3, top_ramp + 0.2, 0.4)

    # X spine over every C1 and C2 pad and on over the top dummy, so that the spine
    # passes as many C1 as C2 plate edges and the fringe keeps the C1/C2 ratio
    top = y0 + (len(units) - 1) * SIGNAL_PITCH
    canvas.vwire("met4", centre, y0 - 0.5, top + MIM_SIDE + 0.6, SPINE_WIDTH)

    centroid = {kind: sum(ys) / len(ys) for kind, ys in pads.items()}
    return {"x": centre, "top_dummy": top, "centroid": centroid}


def sheet_column(canvas, y0):
    """CREF over one AVSS sheet, the tail filter above it over one AVDD sheet."""
    x = COLUMN_X[1]
    centre = x + MIM_SIDE / 2
    reference = [mim_unit(canvas, x, y0 + j * SHEET_PITCH)[1] for j in range(REFERENCE)]
    reference_top = y0 + (REFERENCE - 1) * SHEET_PITCH + MIM_SIDE
    filter_y0 = reference_top + JUNCTION
    filters = [mim_unit(canvas, x, filter_y0 + k * SHEET_PITCH)[1] for k in range(FILTER)]
    filter_top = filter_y0 + (FILTER - 1) * SHEET_PITCH + MIM_SIDE

    # reference spine, down to the stage 1 rows
    canvas.vwire("met4", centre, y0 - 0.5, reference[-1] + 0.5, SPINE_WIDTH)

    # tail_gate spine, down to the junction, then on met2 under the AVSS sheet
    junction = reference_top + JUNCTION / 2
    canvas.vwire("met4", centre, junction - 0.5, filters[-1] + 0.5, SPINE_WIDTH)
    stack(canvas, centre, junction, "met2", "met4")
    canvas.hwire("met2", centre, TAIL_GATE_X + 0.2, junction, 0.4)
    canvas.vwire("met2", TAIL_GATE_X, y0 + 0.3, junction + 0.2, 0.4)

    # AVSS sheet to its spine on the left margin, AVDD sheet to its spine on the right
    for y in (y0 + 1.5, y0 + 8.5):
        via(canvas, "via3", AVSS_SPINE_X, y)
    canvas.vwire("met4", AVSS_SPINE_X, y0 - 0.5, y0 + 8.75, 0.5)
    for k in range(FILTER):
        via(canvas, "via3", AVDD_SPINE_X - 0.1, filter_y0 + k * SHEET_PITCH + 5.0)
    return {"x": centre, "reference_top": reference_top, "top": filter_top, "filter_y0": filter_y0}


def columns(canvas, y0):
    signal = signal_column(canvas, y0)
    sheet = sheet_column(canvas, y0)

    # top dummy to the AVSS sheet, on met2 under the AVDD sheet
    y = signal["top_dummy"] + MIM_SIDE + 0.3
    via(canvas, "via2", COLUMN_X[0] + 6.0, y)
    canvas.hwire("met2", COLUMN_X[0] + 5.8, TOP_AVSS_X + 0.2, y, 0.4)
    canvas.vwire("met2", TOP_AVSS_X, sheet["reference_top"] + 0.1, y + 0.2, 0.4)
    via(canvas, "via2", TOP_AVSS_X, sheet["reference_top"] + 0.3)

    # bottom dummy and AVSS sheet onto the AVSS lane under their margins
    for x in (COLUMN_X[0] + 6.0, 16.5, 19.5, 23.0):
        via(canvas, "via2", x, y0 - 0.3)
    return signal, sheet


# ----------------------------------------------------------------------------
# Stage 2 capacitors
# ----------------------------------------------------------------------------


def small_caps(canvas, row, lanes, top):
    """CATT (coupled over AVSS) under CY (coupled over stage1), their top below top."""
    lane_y = lanes["stage2_p"]
    x = SMALL_X
    margin = (0.14, 0.14, 0.6, 0.14)
    cy_y = top - 0.14 - SMALL_SIDE
    catt_y = cy_y - 1.5 - SMALL_SIDE  # bottom plates 1.2 um apart
    cy = mim_unit(canvas, x, cy_y, SMALL_SIDE, plate=margin)
    catt = mim_unit(canvas, x, catt_y, SMALL_SIDE, plate=margin)

    # AVSS plate of CATT onto a full-width AVSS lane under it
    side = x + SMALL_SIDE + 0.3
    avss_y = max(y for name in lanes for channel in ("up", "down") for net, y in lanes[name][channel].items()
                 if net == "AVSS" and catt_y + 0.15 < y < catt_y + SMALL_SIDE - 0.15)
    via(canvas, "via2", side, avss_y)

    # top plates to the coupled lane, clear of the plates
    exit_x = x + SMALL_SIDE + 1.34 + 0.6
    coupled_y = lane_y["down"]["coupled"]
    canvas.vwire("met4", cy[0], min(catt[1], coupled_y), cy[1], 1.0)
    canvas.hwire("met4", cy[0], exit_x + 0.25, coupled_y, 0.5)
    stack(canvas, exit_x, coupled_y, "met2", "met4")
    row.extra.setdefault(("down", "coupled"), []).append(exit_x)
    return exit_x, (min(catt_y, coupled_y) - 1.5, top + 0.5), top


# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------


def row_height(groups):
    """Device height of a row, from a scratch drawing."""
    scratch = Row(Canvas("scratch"), device_gap=DEVICE_GAP, group_gap=GROUP_GAP)
    boxes = [scratch.group(polarity, items, table) for polarity, table, items in groups]
    return max(box[3] for box in boxes) - 0.6, boxes[-1][2] + 0.41 - (boxes[0][0] - 0.41)


def place_rows(canvas, plan):
    rows, spans = {}, {}
    top = PORT_TOP - LANE_PITCH
    for name, groups, up, down in ROWS:
        up_lanes, down_lanes = plan[name]
        height, width = row_height(groups)
        y = top + ROW_SPACE + DOWN_OFFSET + LANE_PITCH * (len(down_lanes) - 1)
        up_base = y + height + 1.7
        x = ROW_X.get(name, (WIDTH - width) / 2)
        if x == "right":
            x = WIDTH - 0.9 - width
        row = Row(canvas, y, up_base, y - DOWN_OFFSET, x=x, device_gap=DEVICE_GAP, group_gap=GROUP_GAP)
        for polarity, table, items in groups:
            row.group(polarity, items, table)
        top = up_base + LANE_PITCH * (len(up_lanes) - 1)
        rows[name] = row
        spans[name] = (y - DOWN_OFFSET - LANE_PITCH * (len(down_lanes) - 1), top)
    return rows, spans, top


def pack_lanes(rows, plan):
    """Nets that do not overlap along x share a lane, nearest lanes first; a net in
    APART keeps a lane of its own where it is listed."""
    packed = {}
    for name, (up_lanes, down_lanes) in plan.items():
        result = []
        for channel, lanes in (("up", up_lanes), ("down", down_lanes)):
            tracks = rows[name].tracks[channel]
            order = [net for nets in lanes for net in nets if net in tracks]
            filled = []
            for net in order:
                x1, x2, y = tracks[net]
                alone = (x1 <= 0.0 and x2 >= WIDTH) or net in APART
                for lane in filled:
                    if alone or lane["alone"]:
                        continue
                    if all(x1 > b + PACK_SPACE or a > x2 + PACK_SPACE for a, b in lane["spans"]):
                        lane["nets"].append(net)
                        lane["spans"].append((x1, x2))
                        break
                else:
                    filled.append({"nets": [net], "spans": [(x1, x2)], "alone": alone})
            result.append([lane["nets"] for lane in filled])
        packed[name] = tuple(result)
    return packed


def main():
    plan = {name: (up, down) for name, groups, up, down in ROWS}
    for attempt in range(6):
        canvas, rows, signal, shared_y = build(plan)
        packed = pack_lanes(rows, plan)
        if packed == plan:
            break
        plan = packed
    else:
        raise SystemExit("lane packing did not settle")

    close_implants(canvas)
    check_edges(canvas, shared_y)
    check_labels(canvas)
    report(canvas, signal)
    path = sys.argv[1] if len(sys.argv) > 1 else "build/gds/comparator.gds"
    os.makedirs(os.path.dirname(path), exist_ok=True)
    canvas.write(path)


def build(plan):
    canvas = Canvas("comparator")
    rows, spans, rows_top = place_rows(canvas, plan)
    lanes = {name: rows[name].lane_heights(*plan[name]) for name in plan}

    # capacitor columns above the rows, with the AVSS and RAMP lanes under their margins
    y0 = rows_top + 3.1
    avss_y, ramp_y, step_y = y0 - 0.3, y0 - 0.9, y0 - 1.9
    signal, sheet = columns(canvas, y0)
    canvas.hwire("met2", 0.0, WIDTH, avss_y, 0.4)
    canvas.hwire("met2", 0.0, WIDTH, ramp_y, 0.4)
    canvas.label("met2", "RAMP", WIDTH / 2, ramp_y)

    # RAMP column onto its lane, across the AVSS lane on met1
    via(canvas, "via1", RAMP_X, y0 + 0.3)
    canvas.vwire("met1", RAMP_X, ramp_y, y0 + 0.3, 0.3)
    via(canvas, "via1", RAMP_X, ramp_y)

    # s and tail_gate cross both lanes on met1 and go on down on met3
    via(canvas, "via1", S_X, y0 + 0.3)
    via(canvas, "via1", TAIL_GATE_X, y0 + 0.3)
    for x in (S_X, TAIL_GATE_X):
        canvas.vwire("met1", x, step_y, y0 + 0.3, 0.3)
        stack(canvas, x, step_y, "met1", "met3")

    # VIN from its pad at the top down the sheet column on met1, then on met2 over to
    # its riser on the left margin, so that it passes the stage 1 rows away from them
    top_y = sheet["top"] + 2.0
    vin_y = rows_top + VIN_STEP
    canvas.vwire("met1", VIN_X, vin_y, top_y, 0.3)
    via(canvas, "via1", VIN_X, vin_y)
    canvas.hwire("met2", VIN_RISER_X, VIN_X, vin_y, 0.32)
    via(canvas, "via2", VIN_RISER_X, vin_y)
    stack(canvas, VIN_X, top_y, "met1", "met3")
    canvas.rect("met3", VIN_X - 0.5, top_y - 0.5, VIN_X + 0.5, top_y + 0.5)
    canvas.label("met3", "VIN", VIN_X, top_y)

    # X and reference spines come down to a met4 jog onto their risers beside the pair
    x_spine, reference_spine = signal["x"], sheet["x"]
    jogs = {"X": (X_RISER_X, x_spine, rows_top + X_JOG),
            "reference": (REFERENCE_X, reference_spine, rows_top + REFERENCE_JOG)}
    for net, (riser, spine, y) in jogs.items():
        stack(canvas, riser, y, "met3", "met4")
        canvas.hwire("met4", riser, spine, y, 0.5)
        canvas.vwire("met4", spine, y - 0.25, y0, SPINE_WIDTH)

    # long risers
    long_links = {
        "s":         (S_X, [("input", "up")], step_y),
        "VIN":       (VIN_RISER_X, [("input", "up")], vin_y),
        "tail_gate": (TAIL_GATE_X, [("long", "up"), ("tails_a", "down"), ("tails_b", "down")], step_y),
        "X":         (X_RISER_X, [("switch1", "up")], jogs["X"][2]),
        "reference": (REFERENCE_X, [("switch1", "up"), ("stage1_p", "down")], jogs["reference"][2]),
    }

    # X_GATE port on its lane beside the X riser
    gate_y = lanes["stage1_p"]["down"]["X_GATE"]
    rows["stage1_p"].extra.setdefault(("down", "X_GATE"), []).append(X_GATE_X)

    # supply spines, stacked onto every supply lane
    supply_spines = {"AVSS": AVSS_SPINE_X, "AVDD": AVDD_SPINE_X}
    for name in plan:
        for channel in ("up", "down"):
            for net in lanes[name][channel]:
                if net in supply_spines:
                    rows[name].extra.setdefault((channel, net), []).append(supply_spines[net])
    canvas.vwire("met4", AVDD_SPINE_X, PORT_TOP, sheet["top"], 0.5)
    canvas.vwire("met4", AVSS_SPINE_X, PORT_TOP, y0, 0.5)

    # full-width tracks of the shared nets
    for name in plan:
        for channel in ("up", "down"):
            for net in lanes[name][channel]:
                if net in SHARED:
                    rows[name].extra.setdefault((channel, net), []).extend([0.2, WIDTH - 0.2])

    # stage 2 capacitors, CY strapped on met1 up to the stage1 lane over the switch row;
    # met3 would count as bottom plate and would have to keep 1.2 um from the shield
    switch_low = min(lanes["switch1"]["down"].values())
    coupled_exit, small_zone, cy_top = small_caps(canvas, rows["stage2_p"], lanes,
                                                  switch_low - SMALL_GAP)
    small_bounds = (coupled_exit + 0.05, RISERS[1])
    strap_y = lanes["switch1"]["up"]["stage1"]
    plate_y = cy_top - 0.6
    via(canvas, "via2", SMALL_X + SMALL_SIDE + 0.3, plate_y)
    canvas.hwire("met2", STRAP_X, SMALL_X + SMALL_SIDE + 0.3, plate_y, 0.32)
    via(canvas, "via1", STRAP_X, plate_y)
    canvas.vwire("met1", STRAP_X, plate_y, strap_y, 0.3)
    via(canvas, "via1", STRAP_X, strap_y)
    rows["switch1"].extra.setdefault(("up", "stage1"), []).append(STRAP_X)

    # riser positions: long ones first, each clear of those it overlaps in height
    placed = []
    for net, (x, stops, high) in long_links.items():
        ys = [lanes[name][channel][net] for name, channel in stops] + [high]
        placed.append((net, x, min(ys), max(ys), stops))
    coupled_stops = KEEP_OUT["coupled"]
    coupled_ys = [lanes[name][channel]["coupled"] for name, channel in coupled_stops]
    placed.append(("coupled", coupled_exit, min(coupled_ys), max(coupled_ys), coupled_stops))
    fixed = [(AVSS_SPINE_X, 0, y0), (AVDD_SPINE_X, 0, y0), (coupled_exit, *small_zone)]
    fixed += [(x, low, high) for net, x, low, high, stops in placed]

    # points along the lanes of stage 2's held input, which the risers that must keep
    # clear of it treat as taken
    blocked = []
    for net, stops in KEEP_OUT.items():
        for name, channel in stops:
            xs = [px for px, py in rows[name].points[channel].get(net, [])] + [coupled_exit]
            y = lanes[name][channel][net]
            span = max(xs) - min(xs) + 0.4
            count = int(span / 0.4) + 1
            blocked += [(net, min(xs) - 0.2 + k * span / (count - 1), y) for k in range(count)]

    # shield risers on every supply lane they cross
    shields = {"VIN": ("AVSS", small_zone[0], rows_top + X_JOG),
               "tail_gate": ("AVDD", lanes["long"]["up"]["tail_gate"] - 0.6, step_y)}
    for victim, (net, low, high) in shields.items():
        x = SHIELD_X[victim]
        canvas.vwire("met3", x, low, high, 0.4)
        for name in plan:
            for channel in ("up", "down"):
                y = lanes[name][channel].get(net)
                if y is not None and low < y < high:
                    via(canvas, "via2", x, y)
        fixed.append((x, low, high))

    for net, stops in sorted(LINKS, key=lambda link: -len(link[1])):
        ys, points = [], []
        for name, channel in stops:
            if name == "bottom":
                ys.append(0.0)
                continue
            ys.append(lanes[name][channel][net])
            points += [px for px, py in rows[name].points[channel].get(net, [])]
        low, high = min(ys), max(ys)
        wish = sum(points) / len(points)
        bounds = RISERS
        if low < small_zone[1] and small_zone[0] < high:
            bounds = small_bounds
        wish = min(max(wish, bounds[0]), bounds[1])
        used = [x for x, a, b in fixed if a < high + 0.6 and low - 0.6 < b]
        if net in KEEP_CLEAR:
            used += [x for other, x, y in blocked if low < y < high]
        x = free_position(wish, used, bounds, RISER_PITCH)
        fixed.append((x, low, high))
        placed.append((net, x, low, high, stops))

    # lanes, with every riser that crosses a row kept clear
    for name, (up, down) in plan.items():
        row = rows[name]
        low, high = spans[name]
        linked = set()
        for net, x, a, b, stops in placed:
            touched = [channel for row_name, channel in stops if row_name == name]
            for channel in touched:
                row.extra.setdefault((channel, net), []).append(x)
            if set(touched) == {"up", "down"}:
                linked.add(net)
        crossing = [x for x, a, b in fixed if a < high + 0.6 and low - 0.6 < b]
        bounds = small_bounds if low < small_zone[1] and small_zone[0] < high else RISERS
        row.channels(up, down, crossing, linked=linked, bounds=bounds)

    # risers, with a via onto every lane they serve
    for net, x, low, high, stops in placed:
        canvas.vwire("met3", x, low, high, 0.5 if high - low < 1.0 else 0.4)
        for name, channel in stops:
            if name != "bottom":
                via(canvas, "via2", x, lanes[name][channel][net])
        if low == 0.0:
            canvas.rect("met3", x - 0.2, 0.0, x + 0.2, 0.6)
            canvas.label("met3", net, x, 0.3)

    # supply spines onto their lanes
    for name in plan:
        for channel in ("up", "down"):
            for net, y in lanes[name][channel].items():
                if net in supply_spines:
                    stack(canvas, supply_spines[net], y, "met2", "met4")

    # X and X_GATE ports side by side, the X pad clear of the via at the foot of its riser
    stack(canvas, X_GATE_X, gate_y, "met2", "met4")
    stack(canvas, X_RISER_X, gate_y + LANE_PITCH, "met3", "met4")
    canvas.label("met4", "X_GATE", X_GATE_X, gate_y)
    canvas.label("met4", "X", X_RISER_X, gate_y + LANE_PITCH)

    # open ports, each on a pad of its own at the bottom
    bottom_used = [x for net, x, low, high, stops in placed if low == 0.0]
    x = RISERS[0]
    for net in OPEN_PORTS:
        x = free_position(x, bottom_used, RISERS, RISER_PITCH)
        bottom_used.append(x)
        canvas.rect("met3", x - 0.2, 0.0, x + 0.2, 0.6)
        canvas.label("met3", net, x, 0.3)

    # labels of the shared nets on their tracks
    for net in ["VREF_INIT", "VREF_LAST", "pbias", "nbias", "vcmp", "AVDD", "AVSS"]:
        for name in plan:
            track = rows[name].tracks["up"].get(net) or rows[name].tracks["down"].get(net)
            if track:
                canvas.label("met2", net, WIDTH / 2, track[2])
                break

    shared_y = [avss_y, ramp_y] + [track[2] for row in rows.values() for channel in ("up", "down")
                                   for net, track in row.tracks[channel].items() if net in SHARED]
    return canvas, rows, signal, shared_y


def close_implants(canvas):
    """Implant and threshold layers of neighbouring devices merged across gaps under their spacing."""
    for name in ("nsdm", "psdm", "lvtn", "hvtp"):
        shapes = canvas.cell.shapes(canvas.index[name])
        region = db.Region(shapes).merged()
        half = int(round(EDGE[name] * 1000))
        shapes.clear()
        shapes.insert(region.sized(half).sized(-half))


def check_edges(canvas, shared_y):
    """Only the shared tracks reach the side edges; everything else keeps half a spacing."""
    layout, cell = canvas.layout, canvas.cell
    width = int(round(WIDTH * 1000))
    for name, spec in LAYER.items():
        margin = int(round(EDGE.get(name, 0.1) * 1000))
        for shape in cell.shapes(layout.layer(*spec)).each():
            box = shape.bbox()
            if box.left <= 0 and box.right >= width and name == "met2":
                if not any(abs(box.center().y - round(y * 1000)) <= 5 for y in shared_y):
                    raise SystemExit(f"met2 track at {box} reaches both edges but is no shared net")
                continue
            if box.left < margin or box.right > width - margin:
                raise SystemExit(f"{name} shape {box} is within {EDGE.get(name, 0.1)} um of a side edge")


def check_labels(canvas):
    """Every port of the schematic has exactly one label."""
    names = sorted(text.string for name in canvas.text_index.values()
                   for text in db.Texts(canvas.cell.shapes(name)).each())
    if names != sorted(PORTS):
        raise SystemExit(f"port labels differ from the schematic: {sorted(set(names) ^ set(PORTS))}")


def report(canvas, signal):
    box = canvas.cell.dbbox()
    centroid = signal["centroid"]
    print(f"comparator: {box.width():.2f} x {box.height():.2f} um, "
          f"C1/C2 centroids {abs(centroid['A'] - centroid['B']):.2f} um apart")


if __name__ == "__main__":
    main()
