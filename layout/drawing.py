# ----------------------------------------------------------------------------
# drawing.py  shapes, devices and device rows shared by the layouts
# ----------------------------------------------------------------------------

import klayout.db as db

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
    "hvtp":    (78, 44),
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


def mosfet(canvas, x0, y0, width, length, fingers, polarity, lvt=False, common_gate=False, hvt=False):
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
    if hvt:
        canvas.rect("hvtp", x0 - LVT_ENC, y0 - LVT_ENC, x_end + LVT_ENC, y0 + width + LVT_ENC)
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


def mim_unit(canvas, x, y, side=MIM_SIDE, plate=None, pad=None):
    """Capm on a met3 plate, top plate taken to a met4 pad, at the centre unless pad is given.

    plate holds the met3 margins beyond the capm (left, bottom, right, top)."""
    canvas.rect("capm", x, y, x + side, y + side)
    left, bottom, right, top = plate or (PLATE_EDGE,) * 4
    canvas.rect("met3", x - left, y - bottom, x + side + right, y + side + top)
    centre_x, centre_y = pad or (x + side / 2, y + side / 2)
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

DEVICE_GAP     = 1.0
GROUP_GAP      = 3.0
RING_SIDE      = 0.6
RING_BELOW     = 1.3
LANE_PITCH     = 0.6
LANE_WIDTH     = 0.32
STACK_PITCH    = 1.2
JOG_PITCH      = 0.45


def free_position(x, used, bounds, space=0.9):
    """The position nearest x, inside bounds, at least space from every used one."""
    low, high = bounds
    steps = int((high - low) / 0.05) + 1
    for step in sorted(range(-steps, steps + 1), key=abs):
        trial = round(x + step * 0.05, 3)
        if low <= trial <= high and all(abs(trial - other) >= space for other in used):
            return trial
    raise SystemExit(f"no free riser position near {x}")


def chain_columns(terminals):
    """Diffusion nets of a chain of fingers, each given as its (drain, source)."""
    def extend(columns):
        if len(columns) == len(terminals) + 1:
            return columns
        first, second = terminals[len(columns) - 1]
        for left, right in ((first, second), (second, first)):
            if left == columns[-1]:
                found = extend(columns + [right])
                if found:
                    return found
        return None

    for start in dict.fromkeys(terminals[0]):
        found = extend([start])
        if found:
            return found
    raise SystemExit(f"no shared diffusion for {terminals}")


class Row:
    def __init__(self, canvas, y=0.0, up_base=12.2, down_base=-2.6, x=0.0, device_gap=DEVICE_GAP,
                 group_gap=GROUP_GAP):
        self.canvas = canvas
        self.x = x
        self.y = y
        self.up_base = up_base
        self.down_base = down_base
        self.device_gap = device_gap
        self.group_gap = group_gap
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
        shape = mosfet(self.canvas, x, self.y, width, length, 1, polarity, lvt="lvt" in model,
                       hvt="hvt" in model)
        self.attach("up", drain, shape["columns"][0], self.y + width / 2)
        self.attach("up", source, shape["columns"][1], self.y + width / 2)
        self.attach("down", gate, shape["gates"][0], shape["gate_y"])
        self.devices[name] = shape
        return shape["x_end"]

    def pair(self, spec, x):
        """Interdigitated pair, one diffusion, with a shorted dummy at each end."""
        model, width, length, pattern, nets, supply = spec
        polarity = model[0]
        lvt = "lvt" in model
        finger_width = width / (len(pattern) // 2)
        dummy = mosfet(self.canvas, x, self.y, finger_width, length, 1, polarity, lvt=lvt)
        self.tie_dummy(dummy, supply)
        x = dummy["x_end"] + self.device_gap
        shape = mosfet(self.canvas, x, self.y, finger_width, length, len(pattern), polarity, lvt=lvt)
        drains = []
        for i in range(len(pattern) + 1):
            if i % 2 == 1:
                drains.append(nets[pattern[i]][2])
            else:
                drains.append(nets[pattern[max(i - 1, 0)]][0])
        for column, net in zip(shape["columns"], drains):
            self.attach("up", net, column, self.y + finger_width / 2)
        for centre, letter in zip(shape["gates"], pattern):
            self.attach("down", nets[letter][1], centre, shape["gate_y"])
        x = shape["x_end"] + self.device_gap
        dummy = mosfet(self.canvas, x, self.y, finger_width, length, 1, polarity, lvt=lvt)
        self.tie_dummy(dummy, supply)
        return dummy["x_end"]

    def tie_dummy(self, shape, supply):
        for column in shape["columns"]:
            self.attach("up", supply, column, self.y + 1.0)
        self.ties.append((shape["gates"][0], shape["gate_y"]))

    def chain(self, names, table, x):
        """Devices of one size in series or parallel on one diffusion, each finger its own gate."""
        specs = [table[name] for name in names]
        model, width, length = specs[0][:3]
        assert all(spec[:3] == (model, width, length) for spec in specs), names
        columns = chain_columns([(spec[3], spec[5]) for spec in specs])
        shape = mosfet(self.canvas, x, self.y, width, length, len(specs), model[0], lvt="lvt" in model,
                       hvt="hvt" in model)
        for column, net in zip(shape["columns"], columns):
            self.attach("up", net, column, self.y + width / 2)
        for centre, spec in zip(shape["gates"], specs):
            self.attach("down", spec[4], centre, shape["gate_y"])
        for name in names:
            self.devices[name] = shape
        return shape["x_end"]

    def stack(self, names, table, x):
        """Long devices with one gate, stacked on strips of diffusion under a single poly.

        Each strip's ends step out on li to a met1 riser of their own, the lowest
        strip furthest out, so the risers pass the strips above without a crossing."""
        specs = [table[name] for name in names]
        model, width, length, gate = specs[0][:3] + (specs[0][4],)
        assert all(spec[:3] == (model, width, length) and spec[4] == gate for spec in specs), names
        count = len(specs)
        polarity = model[0]
        margin = max(0.0, JOG_PITCH * (count - 1) - 0.3)
        x0 = x + margin
        shape = mosfet(self.canvas, x0, self.y, width, length, 1, polarity, lvt="lvt" in model)
        left, right = shape["columns"]
        top = self.y + (count - 1) * STACK_PITCH + width
        self.canvas.rect("poly", x0 + END_DIFF, self.y, x0 + END_DIFF + length, top + GATE_EXTEND)
        implant = "nsdm" if polarity == "n" else "psdm"
        self.canvas.rect(implant, x0 - IMPLANT_ENC, self.y - IMPLANT_ENC, shape["x_end"] + IMPLANT_ENC,
                         top + IMPLANT_ENC)
        for k, spec in enumerate(specs):
            y = self.y + k * STACK_PITCH
            if k > 0:
                self.canvas.rect("diff", x0, y, shape["x_end"], y + width)
                for column in (left, right):
                    contact_column(self.canvas, column, y, y + width)
            middle = y + width / 2
            step = JOG_PITCH * (count - 1 - k)
            for column, net, side in ((left, spec[3], -1), (right, spec[5], 1)):
                riser = column + side * step
                if step > 0:
                    self.canvas.rect("li", min(column, riser) - 0.085, middle - 0.085,
                                     max(column, riser) + 0.085, middle + 0.085)
                    self.canvas.rect("met1", column - 0.115, middle - 0.185, column + 0.115, middle + 0.185)
                    mcon(self.canvas, riser, middle)
                self.attach("up", net, riser, middle)
            self.devices[names[k]] = shape
        self.attach("down", gate, shape["gates"][0], shape["gate_y"])
        return shape["x_end"] + margin

    def resistor(self, spec, x):
        length, segments, first, second = spec
        ends, x_end, top = poly_resistor(self.canvas, x, self.y, length, segments)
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
            spec = tables[name] if isinstance(name, str) else None
            if kind == "chain":
                x = self.chain(name, tables, x)
                height = max(height, tables[name[0]][1])
            elif kind == "stack":
                x = self.stack(name, tables, x)
                height = max(height, (len(name) - 1) * STACK_PITCH + tables[name[0]][1])
            elif kind == "mos":
                x = self.device(name, spec, x)
                height = max(height, spec[1])
            elif kind == "dummy":
                model, width, length = spec[:3]
                shape = mosfet(self.canvas, x, self.y, width, length, 1, model[0], lvt="lvt" in model,
                               hvt="hvt" in model)
                self.tie_dummy(shape, supply)
                x = shape["x_end"]
                height = max(height, width)
            elif kind == "pair":
                x = self.pair(spec, x)
                height = max(height, spec[1] / (len(spec[3]) // 2))
            else:
                x = self.resistor(spec, x)
                height = max(height, spec[0] / spec[1] + 4.16)
            x += self.device_gap
        x_end = x - self.device_gap
        ring_polarity = "p" if polarity == "n" else "n"
        box = (x_start - RING_SIDE, self.y - RING_BELOW, x_end + RING_SIDE, self.y + height + RING_SIDE)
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
        if box[3] + TAP_WIDTH < self.up_base - 0.5:
            corner_y = box[3] + TAP_WIDTH / 2
            mcon(self.canvas, corner_x, corner_y)
            self.attach("up", supply, corner_x, corner_y)
        else:
            self.taps.append((supply, corner_x))
        self.x = box[2] + TAP_WIDTH + self.group_gap
        return box


    def lane_heights(self, up_lanes, down_lanes):
        """The height of each net's lane: up lanes climb from up_base, down
        lanes fall from down_base, one lane pitch apart."""
        lane_y = {"up": {}, "down": {}}
        for index, nets in enumerate(up_lanes):
            for net in nets:
                lane_y["up"][net] = self.up_base + index * LANE_PITCH
        for index, nets in enumerate(down_lanes):
            for net in nets:
                lane_y["down"][net] = self.down_base - index * LANE_PITCH
        return lane_y

    def channels(self, up_lanes, down_lanes, fixed, linked=(), bounds=None):
        """Lanes of met2 above and below the row, joined by met3 risers.

        Nets in linked get no riser here, because a longer riser drawn by the
        caller joins them. Risers stay between bounds when these are given."""
        canvas = self.canvas
        lane_y = self.lane_heights(up_lanes, down_lanes)

        for supply, x in self.taps:
            y = lane_y["up"][supply]
            mcon(canvas, x, y)
            self.attach("up", supply, x, y)

        # risers where a net is in both channels
        used = list(fixed)
        spans = {"up": {}, "down": {}}
        self.risers = {}
        for net in sorted(set(self.points["up"]) & set(self.points["down"]) - set(linked)):
            up = [x for x, y in self.points["up"][net]]
            down = [x for x, y in self.points["down"][net]] or up
            x = round(min(max(sum(down) / len(down), min(up)), max(up)), 2)
            if bounds:
                x = free_position(x, used, bounds)
            else:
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
