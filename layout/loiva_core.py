# Loiva oscillator core and capacitor bank layout

import os

import klayout.db as db

OUTPUT = globals().get("output", "build/layout/loiva_core.gds")
STDCELLS = os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "M1": (8, 0), "M2": (10, 0), "M3": (30, 0), "M4": (50, 0), "M5": (67, 0), "TM1": (126, 0), "TM2": (134, 0),
    "Via1": (19, 0), "Via2": (29, 0), "Via3": (49, 0), "Via4": (66, 0), "TopVia1": (125, 0), "TopVia2": (133, 0),
}
METALS = ["M1", "M2", "M3", "M4", "M5", "TM1", "TM2"]
# cut layer, size, space, lower enclosure, upper enclosure (um)
CUTS = {
    "M1": ("Via1", 0.19, 0.29, 0.05, 0.05),
    "M2": ("Via2", 0.19, 0.29, 0.05, 0.05),
    "M3": ("Via3", 0.19, 0.29, 0.05, 0.05),
    "M4": ("Via4", 0.19, 0.29, 0.05, 0.05),
    "M5": ("TopVia1", 0.42, 0.42, 0.1, 0.42),
    "TM1": ("TopVia2", 0.9, 1.06, 0.5, 0.5),
}
GRID = 0.005


def nm(value):
    return int(round(value * 1000))


def snap(value):
    return round(round(value / GRID) * GRID, 3)


class Sheet:
    """One cell under construction, in um."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.variants = {}

    def rect(self, layer, x1, y1, x2, y2):
        box = db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2)))
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(box)

    def cuts(self, layer, size, space, x1, y1, x2, y2):
        """A centred array of square cuts inside the box."""
        columns = int((x2 - x1 - size + 1e-6) // (size + space)) + 1
        rows = int((y2 - y1 - size + 1e-6) // (size + space)) + 1
        if columns < 1 or rows < 1:
            raise ValueError(f"no room for {layer} in ({x1}, {y1}, {x2}, {y2})")
        left = snap((x1 + x2 - columns * size - (columns - 1) * space) / 2)
        bottom = snap((y1 + y2 - rows * size - (rows - 1) * space) / 2)
        for column in range(columns):
            for row in range(rows):
                x = left + column * (size + space)
                y = bottom + row * (size + space)
                self.rect(layer, x, y, x + size, y + size)

    def stack(self, lower, upper, x1, y1, x2, y2):
        """Metal from lower to upper over the box, with cut arrays between each pair."""
        first, last = METALS.index(lower), METALS.index(upper)
        for metal in METALS[first:last + 1]:
            self.rect(metal, x1, y1, x2, y2)
        for metal in METALS[first:last]:
            cut, size, space, below, above = CUTS[metal]
            inset = max(below, above)
            self.cuts(cut, size, space, x1 + inset, y1 + inset, x2 - inset, y2 - inset)

    def label(self, layer, text, x, y, x1=None, y1=None, x2=None, y2=None):
        number = LAYERS[layer][0]
        self.cell.shapes(self.layout.layer(number, 25)).insert(db.Text(text, nm(x), nm(y)))
        if x1 is not None:
            self.cell.shapes(self.layout.layer(number, 2)).insert(db.Box(nm(x1), nm(y1), nm(x2), nm(y2)))

    def device(self, name, params, x, y, mirror=False):
        key = (name, tuple(sorted(params.items())))
        if key not in self.variants:
            self.variants[key] = self.layout.create_cell(name, "SG13_dev", params)
        variant = self.variants[key]
        trans = db.Trans(db.Trans.M90 if mirror else db.Trans.R0, nm(x), nm(y))
        self.cell.insert(db.CellInstArray(variant.cell_index(), trans))
        return variant

    def ptap(self, x1, y1, x2, y2):
        self.rect("Activ", x1, y1, x2, y2)
        self.rect("pSD", x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)
        self.cuts("Cont", 0.16, 0.2, x1 + 0.07, y1 + 0.07, x2 - 0.07, y2 - 0.07)
        self.rect("M1", x1, y1, x2, y2)

    def ntap(self, x1, y1, x2, y2):
        self.rect("Activ", x1, y1, x2, y2)
        self.cuts("Cont", 0.16, 0.2, x1 + 0.07, y1 + 0.07, x2 - 0.07, y2 - 0.07)
        self.rect("M1", x1, y1, x2, y2)


class Mos:
    """A kit nmos or pmos PCell with its own wiring: source and drain
    stripes tied by Metal2 straps across the device, and a poly bar over the gate ends with a Metal1 and a Metal2
    bar on it. Even stripes are the source."""

    def __init__(self, sheet, kind, w, l, ng, x, y, source=(0.1, 0.4), drain=(0.6, 0.9)):
        self.finger = snap(w / ng)
        params = {"w": f"{w:g}u", "l": f"{l:g}u", "ng": ng}
        variant = sheet.device(kind, params, x, y)
        layout = sheet.layout
        stripes = sorted({(box.left + box.right) / 2000 for box in
                          (shape.bbox() for shape in variant.shapes(layout.layer(8, 0)).each())})
        gates = sorted({(box.left / 1000, box.right / 1000) for box in
                        (shape.bbox() for shape in variant.shapes(layout.layer(5, 0)).each())})
        if len(stripes) != ng + 1 or len(gates) != ng:
            raise ValueError(f"{kind} {params}: {len(stripes)} stripes and {len(gates)} gates")
        f = self.finger
        self.stripes = [snap(x + value) for value in stripes]
        self.left, self.right = self.stripes[0] - 0.105, self.stripes[-1] + 0.105
        self.bottom, self.top = y, y + f

        # source and drain straps
        self.straps = {}
        for parity, (low, high) in enumerate((source, drain)):
            y1, y2 = snap(y + low * f), snap(y + high * f)
            sheet.rect("M2", self.left, y1, self.right, y2)
            for index, centre in enumerate(self.stripes):
                if index % 2 == parity:
                    # Metal1 is widened for Via1 only under its own strap.
                    sheet.rect("M1", centre - 0.105, y1, centre + 0.105, y2)
                    sheet.cuts("Via1", 0.19, 0.22, centre - 0.095, y1 + 0.05, centre + 0.095, y2 - 0.05)
            self.straps["sd"[parity]] = (y1, y2)

        # gate bar
        first, last = x + gates[0][0] - 0.1, x + gates[-1][1] + 0.1
        if last - first < 0.6:
            first, last = snap((first + last) / 2 - 0.3), snap((first + last) / 2 + 0.3)
        sheet.rect("GatPoly", first, y + f + 0.12, last, y + f + 0.48)
        sheet.rect("M1", first, y + f + 0.2, last, y + f + 0.46)
        sheet.rect("M2", first, y + f + 0.23, last, y + f + 0.43)
        for left, right in gates:
            centre = snap(x + (left + right) / 2)
            sheet.rect("Cont", centre - 0.08, y + f + 0.22, centre + 0.08, y + f + 0.38)
            sheet.rect("Via1", centre - 0.095, y + f + 0.235, centre + 0.095, y + f + 0.425)
        if kind == "pmos":
            sheet.rect("pSD", self.left - 0.3, y + f, self.right + 0.3, y + f + 0.6)
        self.gate = (snap(y + f + 0.23), snap(y + f + 0.43))
        self.gate_span = (snap(first), snap(last))
        self.gate_poly_top = snap(y + f + 0.48)


def strap_via2(sheet, y1, y2, x1, x2):
    """Via2 from a Metal2 strap or bar onto Metal3 over x1 to x2."""
    sheet.rect("M3", x1, y1 - 0.045 if y2 - y1 < 0.3 else y1, x2, y2 + 0.045 if y2 - y1 < 0.3 else y2)
    if y2 - y1 < 0.3:
        sheet.cuts("Via2", 0.19, 0.29, x1 + 0.05, y1 + 0.005, x2 - 0.05, y2 - 0.005)
    else:
        sheet.cuts("Via2", 0.19, 0.29, x1 + 0.05, y1 + 0.05, x2 - 0.05, y2 - 0.05)


# oscillator core

PAIR_FINGERS = 12
PAIR_WIDTH = 60.0
INSTANCE_GAP = 1.0


def draw_osc(layout):
    sheet = Sheet(layout, "loiva_osc")

    # cross-coupled pair, A B B A in one row
    # xm1 (A: drain outp, gate outn) and xm2 (B: drain outn, gate outp) each split in two halves, placed
    # A B B A about x = 0, so both have one centroid and the row is mirrored about the centre.
    width = 0.3 + PAIR_FINGERS * 0.51
    total = 4 * width + 3 * INSTANCE_GAP
    halves = []
    for index, role in enumerate("ABBA"):
        x = snap(-total / 2 + index * (width + INSTANCE_GAP))
        halves.append((role, Mos(sheet, "nmos", PAIR_WIDTH, 0.13, PAIR_FINGERS, x, 0.0,
                                 source=(0.8, 0.98), drain=(0.02, 0.2))))
    pair_left, pair_right = halves[0][1].left, halves[-1][1].right
    source = halves[0][1].straps["s"]

    # sources: one Metal2 strap over the row, onto the substrate ties at both ends
    tie = 1.0
    sheet.rect("M2", pair_left - 1.6, source[0], pair_right + 1.6, source[1])
    for side in (-1, 1):
        edge = pair_right + 0.6 if side > 0 else pair_left - 0.6 - tie
        sheet.ptap(edge, -5.5, edge + tie, 9.3)
        sheet.cuts("Via1", 0.19, 0.29, edge + 0.05, source[0] + 0.05, edge + tie - 0.05, source[1] - 0.05)
    sheet.ptap(pair_left - 0.6 - tie, -7.2, pair_right + 0.6 + tie, -6.2)
    sheet.ptap(pair_left - 0.6 - tie, 10.0, pair_right + 0.6 + tie, 11.0)
    sheet.rect("M1", pair_left - 0.6 - tie, -7.2, pair_left - 0.6, 11.0)
    sheet.rect("M1", pair_right + 0.6, -7.2, pair_right + 0.6 + tie, 11.0)

    # tank buses on Metal4
    # Drains go down to two buses below the row and gates up to two above it. Each tank node takes the near
    # bus on one side and the far bus on the other, so outp and outn have equal lengths, and they close on
    # mirrored side straps: outp on the left, outn on the right.
    bus = 1.0
    levels = {"low_near": -2.5, "low_far": -5.0, "high_near": 6.5, "high_far": 9.0}
    owner = {"low_near": "outn", "low_far": "outp", "high_near": "outp", "high_far": "outn"}
    side = pair_right + 3.0
    for level, y in levels.items():
        if owner[level] == "outp":
            sheet.rect("M4", -side - bus, y, pair_right - 0.5, y + bus)
        else:
            sheet.rect("M4", pair_left + 0.5, y, side + bus, y + bus)
    low, high = levels["low_far"], levels["high_far"] + bus
    sheet.rect("M4", -side - bus, low, -side, high)
    sheet.rect("M4", side, low, side + bus, high)
    sheet.label("M4", "outp", -side - bus / 2, (low + high) / 2, -side - bus, low, -side, high)
    sheet.label("M4", "outn", side + bus / 2, (low + high) / 2, side, low, side + bus, high)

    # risers from drains and gates
    for role, device in halves:
        centre = snap((device.left + device.right) / 2)
        x1, x2 = centre - 0.6, centre + 0.6
        drain_level = "low_far" if role == "A" else "low_near"
        gate_level = "high_far" if role == "A" else "high_near"
        y1, y2 = device.straps["d"]
        strap_via2(sheet, y1, y2, x1, x2)
        target = levels[drain_level]
        sheet.rect("M3", x1, target, x2, y2)
        sheet.cuts("Via3", 0.19, 0.29, x1 + 0.05, target + 0.05, x2 - 0.05, target + bus - 0.05)
        g1, g2 = device.gate
        strap_via2(sheet, g1, g2, x1, x2)
        target = levels[gate_level]
        sheet.rect("M3", x1, g1 - 0.045, x2, target + bus)
        sheet.cuts("Via3", 0.19, 0.29, x1 + 0.05, target + 0.05, x2 - 0.05, target + bus - 0.05)
    sheet.label("M2", "vss", pair_left - 1.0, (source[0] + source[1]) / 2,
                pair_left - 1.6, source[0], pair_left - 0.6, source[1])

    draw_tail(sheet, top=12.5)
    return sheet.cell


TAIL_FINGERS = 25
FILTER_FINGERS = 8
GATE_FILTER_FINGERS = 3
CENTRE_GAP = 2.5


def draw_tail(sheet, top):
    """PMOS tail source, its filters and the enable devices, in one NWell above the pair."""
    rows = []
    y = top + 1.6
    # tail source xm3 (600u in four parts), centre-tap filter xm4 (80u in two), gate filter xm7 (180u in six)
    plan = [("tail", 150.0, 0.5, TAIL_FINGERS), ("tail", 150.0, 0.5, TAIL_FINGERS),
            ("ct_filter", 40.0, 2.0, FILTER_FINGERS)]
    plan += [("gate_filter", 30.0, 10.0, GATE_FILTER_FINGERS)] * 3
    taps = [snap(y - 1.2)]
    devices = []
    for role, w, l, ng in plan:
        pitch = l + 0.38
        width = 0.3 + ng * pitch
        for side in (-1, 1):
            # each row is mirrored about x = 0
            x = snap(CENTRE_GAP) if side > 0 else snap(-CENTRE_GAP - width)
            devices.append((role, side, Mos(sheet, "pmos", w, l, ng, x, y, source=(0.03, 0.47), drain=(0.53, 0.97))))
        f = devices[-1][2].finger
        y = snap(y + f + 0.48 + 2.4)
        taps.append(snap(y - 1.2))
    reach = max(max(abs(device.left), abs(device.right)) for _, _, device in devices)
    outer = snap(reach + 1.5)

    # enable: xm6 holds the tail gate at vdd, xm5 passes vbp
    hold = Mos(sheet, "pmos", 1.0, 0.13, 1, 2.5, y, source=(0.03, 0.4), drain=(0.62, 0.97))
    y_enable = snap(y + 1.0 + 0.48 + 2.4)
    taps.append(snap(y_enable - 1.2))
    nwell_top = snap(y_enable - 1.2 + 0.6 + 0.4)
    sheet.rect("NWell", -outer - 1.2, top, outer + 1.2, nwell_top)
    for tap in taps:
        sheet.ntap(-outer - 0.5, tap, outer + 0.5, tap + 0.6)
    pass_y = snap(nwell_top + 1.5)
    passer = Mos(sheet, "nmos", 2.0, 0.13, 1, 2.5, pass_y, source=(0.05, 0.4), drain=(0.6, 0.95))
    sheet.ptap(-2.0, pass_y + 3.2, 6.0, pass_y + 3.8)

    # supply trunks on Metal3 at both sides, over the vertical ends of the well ties
    trunk = 1.0
    for side in (-1, 1):
        x1 = outer - 0.5 if side > 0 else -outer - 0.5
        for tap in taps:
            sheet.stack("M1", "M3", x1, tap, x1 + trunk, tap + 0.6)
        sheet.rect("M3", x1, taps[0], x1 + trunk, taps[-1] + 0.6)
    sheet.label("M3", "vdd", outer, taps[0] + 0.3, outer - 0.5, taps[0], outer + 0.5, taps[0] + 0.6)

    # centre trunks: ct on the left of x = 0, tail gate on the right
    ct = (-1.6, -0.6)
    tail = (0.6, 1.6)
    for role, side, device in devices:
        s1, s2 = device.straps["s"]
        d1, d2 = device.straps["d"]
        g1, g2 = device.gate
        outward = (-outer - 0.5, device.left) if side < 0 else (device.right, outer + 0.5)
        supply = (-outer - 0.5, -outer + 0.5) if side < 0 else (outer - 0.5, outer + 0.5)
        sheet.rect("M2", outward[0], s1, outward[1], s2)
        strap_via2(sheet, s1, s2, *supply)
        if role == "tail":
            inward = (device.right, ct[1]) if side < 0 else (ct[0], device.left)
            sheet.rect("M2", inward[0], d1, inward[1], d2)
            strap_via2(sheet, d1, d2, *ct)
            gate_net = tail
        else:
            sheet.rect("M2", outward[0], d1, outward[1], d2)
            strap_via2(sheet, d1, d2, *supply)
            gate_net = ct if role == "ct_filter" else tail
        inward = (device.gate_span[1], tail[1]) if side < 0 else (ct[0], device.gate_span[0])
        sheet.rect("M2", inward[0], g1, inward[1], g2)
        strap_via2(sheet, g1, g2, *gate_net)
    first = devices[0][2]
    ct_rows = [device for role, _, device in devices if role in ("tail", "ct_filter")]
    sheet.rect("M3", ct[0], first.bottom, ct[1], max(device.gate[1] for device in ct_rows) + 0.045)
    sheet.label("M3", "ct", (ct[0] + ct[1]) / 2, first.bottom + 0.5, ct[0], first.bottom, ct[1], first.bottom + 1.0)

    # enable devices: xm6 source to vdd, drain to the tail gate; xm5 drain to the tail gate, source vbp
    s1, s2 = hold.straps["s"]
    d1, d2 = hold.straps["d"]
    sheet.rect("M2", hold.right, s1, outer + 0.5, s2)
    strap_via2(sheet, s1, s2, outer - 0.5, outer + 0.5)
    sheet.rect("M2", tail[0], d1, hold.left, d2)
    strap_via2(sheet, d1, d2, *tail)
    p1, p2 = passer.straps["d"]
    sheet.rect("M2", tail[0], p1, passer.left, p2)
    strap_via2(sheet, p1, p2, *tail)
    sheet.rect("M3", tail[0], first.bottom, tail[1], p2)
    v1, v2 = passer.straps["s"]
    sheet.rect("M2", passer.right, v1, passer.right + 3.0, v2)
    sheet.label("M2", "vbp", passer.right + 2.5, (v1 + v2) / 2, passer.right + 2.0, v1, passer.right + 3.0, v2)

    # enable gate: both gate bars to one Metal3 line on the right
    enable = (hold.right + 1.0, hold.right + 1.6)
    for device in (hold, passer):
        g1, g2 = device.gate
        sheet.rect("M2", device.gate_span[0], g1, enable[1], g2)
        strap_via2(sheet, g1, g2, *enable)
    sheet.rect("M3", enable[0], hold.gate[0] - 0.045, enable[1], passer.gate[1] + 1.5)
    sheet.label("M3", "osc_en", (enable[0] + enable[1]) / 2, passer.gate[1] + 1.2,
                enable[0], passer.gate[1] + 0.9, enable[1], passer.gate[1] + 1.5)


# capacitor bank

BITS = [  # MIM side (um), switch width (um), fingers, gate MIM side (um)
    (4.05, 10.4, 4, 9.1),
    (5.59, 20.8, 8, 12.9),
    (7.9, 41.6, 16, 18.3),
    (11.17, 83.2, 32, 25.8),
]
FIXED = 9.4
SWITCH_FINGER = 2.6
BIAS_LENGTH = 8.0
GATE_LENGTH = 34.0
LINE_PITCH = 0.8
LINE_WIDTH = 0.3


def resistor(sheet, length, x, y):
    """A kit rhigh with its body from (x, y) up; returns the centres of its bottom and top heads."""
    sheet.device("rhigh", {"w": "0.5u", "l": f"{length:g}u"}, x, y)
    return (snap(x + 0.25), snap(y - 0.28)), (snap(x + 0.25), snap(y + length + 0.28))


def head_up(sheet, head, upper="M2"):
    """Via from a resistor head onto a Metal2 pad, and on to Metal3 if asked."""
    x, y = head
    sheet.rect("M2", x - 0.23, y - 0.2, x + 0.23, y + 0.2)
    sheet.rect("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    if upper == "M3":
        sheet.rect("M3", x - 0.23, y - 0.2, x + 0.23, y + 0.2)
        sheet.rect("Via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def mim(sheet, side, x, y):
    """A kit cmim whose MIM sits at (x, y) to (x + side, y + side)."""
    sheet.device("cmim", {"w": f"{side:g}u", "l": f"{side:g}u"}, x, y)


def draw_bank(layout):
    sheet = Sheet(layout, "loiva_bank")
    nets = [f"{kind}{bit}" for bit in range(4) for kind in ("gate", "bias")]
    lines = {net: snap(-LINE_PITCH * (len(nets) - 1) / 2 + index * LINE_PITCH) for index, net in enumerate(nets)}
    centre = max(abs(x) for x in lines.values()) + 0.6

    # bit-line inverters, gate resistors and gate MIMs in columns below the bit rows
    # The inverter row is flipped so that its vss rail faces the columns.
    inverter = layout.cell("sg13g2_inv_1")
    rail = 0.0
    order = [(3, -1), (0, -1), (1, 1), (2, 1)]
    columns = {}
    x_left, x_right = -centre - 1.0, centre + 1.0
    for bit, side in order:
        gate_side = BITS[bit][3]
        width = 2.0 + gate_side + 1.2 + 1.5 + 0.5 + 2.0
        if side < 0:
            x_left -= width
            columns[bit] = x_left
        else:
            columns[bit] = x_right
            x_right += width
    risers = {}
    for bit, origin in columns.items():
        gate_side = BITS[bit][3]
        sheet.cell.insert(db.CellInstArray(inverter.cell_index(), db.Trans(db.Trans.M0, nm(origin), nm(rail))))

        # gate MIM, bottom plate onto the tie strip
        plate = snap(origin + 2.0)
        mim(sheet, gate_side, plate + 0.6, rail + 3.1)
        sheet.stack("M1", "M5", plate, rail + 0.6, plate + 1.5, rail + 1.6)
        sheet.rect("M5", plate, rail + 0.6, plate + 1.5, rail + 3.0)

        # gate resistor
        body = snap(plate + gate_side + 1.2 + 1.5)
        bottom, top = resistor(sheet, GATE_LENGTH, body, rail + 3.0)
        head_up(sheet, bottom)
        head_up(sheet, top, "M3")

        # gate MIM top plate up to Metal3 beside the resistor's top
        middle = snap(plate + 0.6 + gate_side / 2)
        plate_top = rail + 3.1 + gate_side + 0.6
        sheet.rect("TM1", middle - 1.0, rail + 3.1 + gate_side - 1.0, middle + 1.0, plate_top + 3.0)
        sheet.stack("M3", "TM1", middle - 1.0, plate_top + 1.0, middle + 1.0, plate_top + 3.0)
        sheet.rect("M3", middle - 1.0, plate_top + 1.5, top[0] + 0.23, plate_top + 2.5)
        sheet.rect("M3", top[0] - 0.23, plate_top + 1.5, top[0] + 0.23, top[1] + 0.2)
        risers[f"gate{bit}"] = (top[0] - 0.15, top[1])

        # bit line: inverter input to the resistor's bottom head
        a_x, a_y = snap(origin + 0.47), rail - 1.685
        sheet.rect("Via1", a_x - 0.095, a_y - 0.095, a_x + 0.095, a_y + 0.095)
        sheet.rect("M2", a_x - 0.1, a_y - 0.435, a_x + 0.1, a_y + 0.315)
        sheet.rect("M2", a_x - 0.1, a_y - 0.2, bottom[0] + 0.2, a_y + 0.2)
        sheet.rect("M2", bottom[0] - 0.2, a_y - 0.2, bottom[0] + 0.2, bottom[1] + 0.2)
        sheet.label("M2", f"b{bit}", bottom[0], a_y, bottom[0] - 0.2, a_y - 0.2, bottom[0] + 0.2, a_y + 0.2)

        # bias: inverter output up on Metal3
        y_x, y_y = snap(origin + 0.97), rail - 2.725
        sheet.rect("Via1", y_x - 0.095, y_y - 0.095, y_x + 0.095, y_y + 0.095)
        sheet.rect("Via2", y_x - 0.095, y_y - 0.095, y_x + 0.095, y_y + 0.095)
        sheet.rect("M2", y_x - 0.1, y_y - 0.375, y_x + 0.1, y_y + 0.375)
        sheet.rect("M3", y_x - 0.15, y_y - 0.375, y_x + 0.15, y_y + 0.375)
        risers[f"bias{bit}"] = (y_x - 0.15, y_y)

    # rails, tie strip and well across the inverter row
    first, last = x_left, x_right
    sheet.rect("M1", first, rail - 4.0, last, rail - 3.56)
    sheet.rect("NWell", first - 0.24, rail - 4.17, last + 0.24, rail - 1.75)
    sheet.ptap(first, rail + 0.6, last, rail + 1.6)
    sheet.rect("M1", first, rail - 0.22, last, rail + 0.6)
    sheet.label("M1", "vdd", first + 0.5, rail - 3.78, first, rail - 4.0, first + 1.0, rail - 3.56)
    sheet.label("M1", "vss", first + 0.5, rail + 1.1, first, rail + 0.6, first + 1.0, rail + 1.6)

    # channel: one Metal4 track a net from its riser to its line at the centre
    channel = snap(max(y for _, y in risers.values()) + 1.5)
    tracks = {net: snap(channel + index * 1.0) for index, net in enumerate(nets)}
    for net, (x, y) in risers.items():
        track = tracks[net]
        sheet.rect("M3", x, y, x + LINE_WIDTH, track + 0.5)
        sheet.rect("Via3", x + 0.055, track + 0.155, x + 0.245, track + 0.345)
        line = lines[net]
        sheet.rect("M4", min(x, line - LINE_WIDTH / 2) - 0.05, track, max(x + LINE_WIDTH, line + LINE_WIDTH / 2) + 0.05,
                   track + 0.5)
        sheet.rect("Via3", line - 0.095, track + 0.155, line + 0.095, track + 0.345)
    base = snap(channel + len(nets) * 1.0 + 1.0)

    # bit rows, bit 0 nearest the channel
    # Each row is mirrored about x = 0: the p MIM, its bias resistor and the switch's source on the left, the n
    # MIM, its resistor and the drain on the right, so each MIM of a pair sees the same wiring.
    ends = {}
    bus = 0.0
    rows = []
    for bit, (side, width, fingers, _) in enumerate(BITS):
        pitch_width = 0.3 + fingers * 0.51
        switch = Mos(sheet, "nmos", width, 0.13, fingers, snap(-pitch_width / 2), snap(base + 10.0),
                     source=(0.03, 0.2), drain=(0.8, 0.97))
        half = max(switch.right, centre) + 0.3
        rows.append((bit, switch, half, base))
        s1, s2 = switch.straps["s"]
        d1, d2 = switch.straps["d"]
        middle = snap(switch.bottom + SWITCH_FINGER / 2)

        # switch straps out to the resistors and the MIM tabs
        sheet.rect("M2", -half - 4.5, s1, switch.left, s2)
        sheet.rect("M2", switch.right, d1, half + 4.5, d2)
        for sign, (y1, y2) in ((-1, (s1, s2)), (1, (d1, d2))):
            inner, outer = sorted((sign * (half + 3.5), sign * (half + 4.5)))
            sheet.stack("M2", "M5", inner, y1, outer, y2)
            tab = sorted((sign * (half + 3.5), sign * (half + 5.0)))
            sheet.rect("M5", tab[0], y1, tab[1], y2)
            mim(sheet, side, -(half + 5.6 + side) if sign < 0 else half + 5.6, snap(middle - side / 2))
        bus = max(bus, half + 5.6 + side + 0.6 + 1.0)

        # bias resistors, their bottom heads joined under the switch
        heads = []
        for sign, (y1, y2) in ((-1, (s1, s2)), (1, (d1, d2))):
            x = -(half + 2.0) if sign < 0 else half + 1.5
            bottom, top = resistor(sheet, BIAS_LENGTH, x, snap((y1 + y2) / 2 - BIAS_LENGTH - 0.28))
            sheet.rect("Via1", top[0] - 0.095, top[1] - 0.095, top[0] + 0.095, top[1] + 0.095)
            heads.append(bottom)
        low = snap(min(y for _, y in heads) - 1.0)
        for x, y in heads:
            sheet.rect("M1", x - 0.23, low - 0.1, x + 0.23, y)
            sheet.rect("Via1", x - 0.095, low + 0.055, x + 0.095, low + 0.245)
        sheet.rect("M2", heads[0][0] - 0.23, low, heads[1][0] + 0.23, low + 0.3)
        line = lines[f"bias{bit}"]
        sheet.rect("Via2", line - 0.095, low + 0.055, line + 0.095, low + 0.245)
        ends[f"bias{bit}"] = low + 0.3

        # gate bar out to its line
        g1, g2 = switch.gate
        line = lines[f"gate{bit}"]
        sheet.rect("M2", min(line - 0.2, switch.gate_span[0]), g1, max(line + 0.2, switch.gate_span[1]), g2)
        sheet.rect("Via2", line - 0.095, g1 + 0.005, line + 0.095, g2 - 0.005)
        ends[f"gate{bit}"] = g2 + 0.045

        # substrate ties above the switch
        sheet.ptap(-half, switch.gate_poly_top + 0.8, half, switch.gate_poly_top + 1.4)
        top_edge = max(switch.gate_poly_top + 2.4, middle + side / 2 + 0.6 + 0.8)
        base = snap(top_edge)

    # lines from the channel to the rows
    for net, line in lines.items():
        sheet.rect("M3", line - LINE_WIDTH / 2, tracks[net], line + LINE_WIDTH / 2, ends[net])

    # fixed MIMs: xcfixa (top outp) on the left, xcfixb (top outn) on the right
    # Each bottom plate reaches the far bus on its own Metal5 strip, outp's below the pair and outn's above it.
    plate = FIXED + 1.2
    bus = max(bus, 1.5 + plate + 1.0)
    y0 = base
    mim(sheet, FIXED, -1.5 - plate + 0.6, y0 + 1.8 + 0.6)
    mim(sheet, FIXED, 1.5 + 0.6, y0 + 1.8 + 0.6)
    sheet.rect("M5", -bus - 1.5, y0, 1.5 + plate, y0 + 1.0)
    sheet.rect("M5", 1.5, y0 + 1.0, 1.5 + plate, y0 + 1.8)
    sheet.rect("M5", -1.5 - plate, y0 + 1.8 + plate + 0.8, bus + 1.5, y0 + 1.8 + plate + 1.8)
    sheet.rect("M5", -1.5 - plate, y0 + 1.8 + plate, -1.5, y0 + 1.8 + plate + 0.8)
    sheet.stack("M5", "TM1", -bus - 3.0, y0 - 0.4, -bus, y0 + 1.4)
    sheet.stack("M5", "TM1", bus, y0 + 1.8 + plate + 0.4, bus + 3.0, y0 + 1.8 + plate + 2.2)
    centre_y = y0 + 1.8 + plate / 2
    sheet.rect("TM1", -bus, centre_y - 2.0, -1.5 - plate + 0.6 + 1.0, centre_y + 2.0)
    sheet.rect("TM1", 1.5 + 0.6 + FIXED - 1.0, centre_y - 2.0, bus, centre_y + 2.0)
    top = y0 + 1.8 + plate + 2.2

    # tank buses on TopMetal1, one a side, with a stub to each MIM's top plate
    bottom = rows[0][3]
    sheet.rect("TM1", -bus - 3.0, bottom, -bus, top)
    sheet.rect("TM1", bus, bottom, bus + 3.0, top)
    for bit, switch, half, _ in rows:
        side = BITS[bit][0]
        middle = snap(switch.bottom + SWITCH_FINGER / 2)
        stub = min(side - 0.4, 4.0) / 2
        sheet.rect("TM1", -bus, middle - stub, -(half + 5.6) - 1.0, middle + stub)
        sheet.rect("TM1", half + 5.6 + 1.0, middle - stub, bus, middle + stub)
    sheet.label("TM1", "outp", -bus - 1.5, (bottom + top) / 2, -bus - 3.0, bottom, -bus, bottom + 3.0)
    sheet.label("TM1", "outn", bus + 1.5, (bottom + top) / 2, bus, bottom, bus + 3.0, bottom + 3.0)
    return sheet.cell


def main():
    layout = db.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    kit = db.Layout()
    kit.read(STDCELLS)
    inverter = layout.create_cell("sg13g2_inv_1")
    inverter.copy_tree(kit.cell("sg13g2_inv_1"))
    draw_osc(layout)
    draw_bank(layout)
    os.makedirs(os.path.dirname(OUTPUT) or ".", exist_ok=True)
    layout.write(OUTPUT)
    print(f"wrote {OUTPUT}")


main()
