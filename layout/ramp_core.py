# ----------------------------------------------------------------------------
# ramp_core.py  layout of the self-compensating ramp generator
# ----------------------------------------------------------------------------

import os
import sys

from drawing import (GROUP_GAP, LANE_PITCH, MIM_SIDE, Canvas, Row, mim_unit, overlaps, path, stack,
                     via, wire_boxes)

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
    # L, segments, end nets; the contact ends of 20 segments add 19 kOhm, so
    # 86.6 um of poly gives the 105 kOhm of the design
    "XRZ":       (86.6, 20, "n1", "nz"),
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
    # OA1's pair sits next to its load ring and Rz, which keeps n1 short
    ("p", OA1_DEVICES, [("dummy", "XSOURCE1")] + [("mos", f"XSOURCE{i}") for i in range(1, 23)]
                       + [("mos", f"XTAIL{i}") for i in range(1, 7)] + [("pair", "PAIR")]),
    ("n", OA1_DEVICES, [("mos", "XLOADD"), ("mos", "XLOADO"), ("mos", "XDRIVE")]),
    ("n", OA1_DEVICES, [("res", "XRZ")]),
]

# lanes above the row, nearest first; nets in one lane must not overlap
UP_LANES = [
    ["AVSS"],
    ["tail2", "Q", "drain", "tail1"],
    ["diode", "G", "sum"],
    ["gate", "n1"],
    ["P", "mid", "nz"],
    # n2 two lanes above n1, and nothing beside n1 over its length
    ["VREF_LAST", "gate_ramp", "n2"],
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
    # Miller cap over Rz, its nz exit beside Rz's nz end
    nz_end = row.points["up"]["nz"][0][0]
    miller_x = nz_end - 1.5 - MILLER_SIDE - 2.5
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
            y = row.down_base - len(DOWN_LANES) * LANE_PITCH - 1.0
            canvas.rect("met2", x, y - 0.5, x + 1.0, y + 0.5)
            canvas.label("met2", net, x + 0.5, y)

    path = sys.argv[1] if len(sys.argv) > 1 else "build/gds/ramp_core.gds"
    os.makedirs(os.path.dirname(path), exist_ok=True)
    canvas.write(path)


if __name__ == "__main__":
    main()
