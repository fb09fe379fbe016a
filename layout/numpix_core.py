# numpix front-end core layout

import os

import pya

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "m1": (8, 0), "m1pin": (8, 2), "m1text": (8, 25), "v1": (19, 0),
    "m2": (10, 0), "m2pin": (10, 2), "m2text": (10, 25), "v2": (29, 0),
    "m3": (30, 0), "m3pin": (30, 2), "m3text": (30, 25), "v3": (49, 0), "m4": (50, 0), "v4": (66, 0),
    "m5": (67, 0), "tv1": (125, 0), "tm1": (126, 0),
}
METALS = ["m1", "m2", "m3", "m4", "m5"]
CUTS = ["v1", "v2", "v3", "v4"]

# Rows of in and the cell height, shared so that in joins straight across the amplifier and reset cells
IN_Y, HEIGHT = 11.35, 11.94

# The M13/M16 row of stage 2 and the M14 row of the discriminator sit at this height, so the
# two cells abut with their outb ports and rails in line.
MATCHED_Y = 5.78

# Stripe pitches in the bank's stacks: beside a gate contact, between plain stripes, to a dummy
CONTACT_PITCH, TIGHT_PITCH, DUMMY_PITCH = 0.6, 0.51, 0.7


def rect(cell, layer, x1, y1, x2, y2):
    layout = cell.layout()
    index = layout.layer(*LAYERS[layer])
    cell.shapes(index).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(cell, layer, x, y, size):
    rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


class Device:
    """A kit PCell placed with its active area's lower left at (x, y), and its Metal1 stubs,
    gates and active area in the cell's frame, left to right.

    Upright devices are turned by 90 degrees, so the channel runs up from the head at x, y.
    """

    def __init__(self, cell, kind, x, y, w, l, ng=1, upright=False):
        layout = cell.layout()
        pcell = layout.create_cell(kind, "SG13_dev", {"w": f"{w:.3f}u", "l": f"{l:.3f}u", "ng": ng})
        shift = pya.DTrans(pya.DTrans.R90, pya.DVector(x + max(w, 0.3), y)) if upright else pya.DTrans(x, y)
        cell.insert(pya.DCellInstArray(pcell.cell_index(), shift))

        def boxes(layer):
            found = set()
            for shape in pcell.shapes(layout.layer(*LAYERS[layer])).each():
                box = shape.dbbox().transformed(shift)
                found.add((box.left, box.bottom, box.right, box.top))
            return sorted(pya.DBox(*b) for b in found)

        self.stubs = sorted(boxes("m1"), key=lambda b: b.left)
        self.gates = sorted(boxes("poly"), key=lambda b: b.left)
        self.active = pcell.dbbox_per_layer(layout.layer(*LAYERS["activ"])).transformed(shift)

        # contact the stubs of a finger narrower than the kit's contact rule allows
        if not boxes("cont"):
            for stub in self.stubs:
                x, y = stub.center().x, stub.bottom + 0.135
                rect(cell, "cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
                rect(cell, "m1", x - 0.13, y - 0.13, x + 0.13, y + 0.13)


def strips(cell, kind, x, y, w, l, count, ng=1):
    """Rows of equal devices stacked upward so that their gates merge into one poly."""
    pitch = w / ng + 0.21
    return [Device(cell, kind, x, y + i * pitch, w, l, ng) for i in range(count)]


def gate_contacts(cell, gate, y, up=True, limit=None, at=None):
    """Contact a gate on its top (up) or bottom end with the contact's lower edge at y."""
    if gate.width() >= 0.30:
        count = int((gate.width() - 0.14 + 0.18) / 0.34 + 1e-6)
        count = min(count, limit or count)
        span = count * 0.34 - 0.18
        left = (at if at is not None else gate.center().x) - span / 2
        for i in range(count):
            rect(cell, "cont", left + i * 0.34, y, left + i * 0.34 + 0.16, y + 0.16)
        x1, x2 = (left - 0.07, left + span + 0.07) if limit else (gate.left, gate.right)
        if up:
            rect(cell, "poly", x1, gate.top, x2, y + 0.23)
        else:
            rect(cell, "poly", x1, y - 0.07, x2, gate.bottom)
        return left - 0.05, left + span + 0.05
    center = gate.center().x
    rect(cell, "cont", center - 0.08, y, center + 0.08, y + 0.16)
    rect(cell, "poly", center - 0.15, y - 0.07, center + 0.15, y + 0.23)
    if up:
        rect(cell, "poly", gate.left, gate.top, gate.right, y)
    else:
        rect(cell, "poly", gate.left, y + 0.16, gate.right, gate.bottom)
    return center - 0.13, center + 0.13


def via(cell, x, y, lower="m1", upper="m2", pad=0.31, top_pad=None):
    """Stack vias centered on (x, y) from one metal to another."""
    first, last = METALS.index(lower), METALS.index(upper)
    for level in range(first, last):
        rect(cell, CUTS[level], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    for level in range(first, last + 1):
        size = pad if level in (first, last) else max(pad, 0.38)
        if level == last and top_pad:
            size = top_pad
        rect(cell, METALS[level], x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def tap(cell, x1, y1, x2, y2, substrate=False):
    """Contacted active strip along its longer side. Substrate ties get pSD, wells are drawn by the caller."""
    rect(cell, "activ", x1, y1, x2, y2)
    if substrate:
        rect(cell, "psd", x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)
    rect(cell, "m1", x1, y1, x2, y2)
    horizontal = x2 - x1 >= y2 - y1
    length = (x2 - x1) if horizontal else (y2 - y1)
    count = int((length - 0.14 + 0.18) / 0.34 + 1e-6)
    start = ((x1 if horizontal else y1) + (length - (count * 0.34 - 0.18)) / 2)
    for i in range(count):
        along = start + i * 0.34
        if horizontal:
            cy = (y1 + y2) / 2
            rect(cell, "cont", along, cy - 0.08, along + 0.16, cy + 0.08)
        else:
            cx = (x1 + x2) / 2
            rect(cell, "cont", cx - 0.08, along, cx + 0.08, along + 0.16)


def port(cell, layer, name, x1, y1, x2, y2):
    """Label a port on a pin shape that the wire under it already covers."""
    rect(cell, layer + "pin", x1, y1, x2, y2)
    layout = cell.layout()
    text = pya.DText(name, pya.DTrans((x1 + x2) / 2, (y1 + y2) / 2))
    text.size = 0.1
    cell.shapes(layout.layer(*LAYERS[layer + "pin"])).insert(text)


def text_position(cell, layer, name):
    """Position of a text on one of the LAYERS (a port's pin or a net label) in its cell."""
    layout = cell.layout()
    for shape in cell.shapes(layout.layer(*LAYERS[layer])).each():
        if shape.is_text() and shape.text_string == name:
            position = shape.dtext.trans.disp
            return position.x, position.y
    raise ValueError(f"{cell.name} has no text {name} on {layer}")


def label(cell, layer, name, x, y):
    layout = cell.layout()
    text = pya.DText(name, pya.DTrans(x, y))
    text.size = 0.1
    cell.shapes(layout.layer(*LAYERS[layer + "text"])).insert(text)


def join(cell, lower, upper):
    """Join two stubs in one column with a bar the width of the lower one."""
    rect(cell, "m1", lower.left, lower.bottom, lower.right, upper.top)


def extend(cell, stub, y):
    """Stretch a stub vertically to y."""
    rect(cell, "m1", stub.left, min(stub.bottom, y), stub.right, max(stub.top, y))


def poly_contact(cell, x, y, width=0.16):
    """Contact centred at x, y on a 0.3 um poly pad, Metal1 of the given width and 0.26 um high over it."""
    rect(cell, "poly", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    rect(cell, "cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    rect(cell, "m1", x - width / 2, y - 0.13, x + width / 2, y + 0.13)


def wire(cell, layer, points, width=None):
    """Manhattan path through the points, square ends half a width past the first and last."""
    width = width or (0.16 if layer == "m1" else 0.2)
    index = cell.layout().layer(*LAYERS[layer])
    path = pya.DPath([pya.DPoint(x, y) for x, y in points], width, width / 2, width / 2)
    cell.shapes(index).insert(path.polygon())


class Bank:
    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)

    def stub(self, x0, y, x1):
        wire(self.cell, "m1", [(x0, y), (x1, y)], 0.26)

    def stack(self, kind, w, l, x, y, count, contact=None, dummies=True, pieces=None):
        # The gap above stripe number contact is widened to take a gate contact. pieces
        # lists the lengths abutted along each stripe (a self-cascode), one gate column each.
        pieces = pieces or [l]
        gap = max(DUMMY_PITCH, w + 0.55)
        rows = []
        level = y + (gap if dummies else 0)
        for k in range(count):
            rows.append(self.stripe(kind, w, pieces, x, level))
            level += max(CONTACT_PITCH, w + 0.45) if k == contact else TIGHT_PITCH
        for column in range(len(pieces)):
            gates = [row[column].gates[0] for row in rows]
            rect(self.cell, "poly", gates[0].left, gates[0].bottom, gates[-1].right, gates[-1].top)
        bottom = top = None
        if dummies:
            bottom = self.dummy(kind, w, pieces, x, y, -1)
            top = self.dummy(kind, w, pieces, x, rows[-1][0].active.bottom + gap, 1)
        return rows, bottom, top

    def stripe(self, kind, w, pieces, x, y):
        row = []
        for length in pieces:
            device = Device(self.cell, kind, x, y, w, length)
            row.append(device)
            x = device.stubs[-1].left - (device.stubs[0].left - x)
        return row

    def dummy(self, kind, w, pieces, x, y, side):
        # tie gates and pads on a bar outside the stack
        row = self.stripe(kind, w, pieces, x, y)
        channel = row[0].gates[0]
        bottom_edge = channel.bottom + 0.18
        top_edge = channel.top - 0.18
        if side < 0:
            centre = bottom_edge - 0.22
        else:
            centre = top_edge + 0.22
        for device in row:
            gate = device.gates[0]
            if side < 0:
                rect(self.cell, "poly", gate.left, centre - 0.15, gate.right, gate.bottom)
            else:
                rect(self.cell, "poly", gate.left, gate.top, gate.right, centre + 0.15)
            poly_contact(self.cell, gate.center().x, centre, 0.26)
        left = row[0].stubs[0]
        right = row[-1].stubs[-1]
        rect(self.cell, "m1", left.left, centre - 0.13, right.right, centre + 0.13)
        for device in row:
            for pad in device.stubs:
                rect(self.cell, "m1", pad.left, centre, pad.right, pad.center().y)
        return row, centre


    def riser(self, x, y0, y1):
        via(self.cell, x, y0, top_pad=0.29)
        via(self.cell, x, y1, top_pad=0.29)
        wire(self.cell, "m2", [(x, y0), (x, y1)])

    def gate_below(self, device, x):
        centre = device.active.bottom - 0.22
        gates = device.gates
        rect(self.cell, "poly", gates[0].left, centre - 0.15, gates[-1].right,
             max(gates[0].bottom, centre + 0.15))
        poly_contact(self.cell, x, centre, 0.26)
        return centre

    def gate_above(self, device, x):
        centre = device.active.top + 0.22
        gates = device.gates
        rect(self.cell, "poly", gates[0].left, min(gates[0].top, centre - 0.15), gates[-1].right,
             centre + 0.15)
        poly_contact(self.cell, x, centre, 0.26)
        return centre

    def between(self, rows, k, x, column=0):
        lower = rows[k][column].gates[0]
        upper = rows[k + 1][column].gates[0]
        centre = (lower.top - 0.18 + upper.bottom + 0.18) / 2
        poly_contact(self.cell, x, centre, 0.26)
        return centre


def pad(device, index):
    box = device.stubs[index]
    return box.center().x, box.center().y


def draw_numpix_bias(layout):
    bank = Bank(layout, "numpix_bias")
    nmos, pmos = "nmos", "pmos"
    left_bus, right_bus = 0.7, 44.1
    well = 22.05

    # place the stage-2 and threshold reference diodes along the bottom edge
    db = Device(bank.cell, nmos, 2.0, 0.4, 1, 8, ng=2)
    th = Device(bank.cell, nmos, 21.0, 0.4, 1, 8, ng=2)

    # stack the reset mirror on one gate_r column: dummy, NO1, NO2, NI1, NO3, NI2, NO4, NO5, dummy
    reset, reset_low, reset_high = bank.stack(nmos, 0.15, 40, 2.0, 1.6, 7, contact=3)
    no1, no2, ni1, no3, ni2, no4, no5 = (row[0] for row in reset)

    # stack the vb follower tail, MVS2 under MVS
    tail, _, _ = bank.stack(nmos, 0.15, 40, 2.0, 7.05, 2, contact=0, dummies=False)
    mvs2, mvs = (row[0] for row in tail)

    # place the reset follower row, MNS sharing the source of MNL
    row3 = 9.75
    nf = bank.stripe(nmos, 0.15, [0.13, 0.13, 0.13], 2.0, row3)
    nl = Device(bank.cell, nmos, 4.6, row3, 1.5, 2)
    ns = Device(bank.cell, nmos, nl.stubs[1].left - 0.07, row3, 0.15, 20)
    ci = Device(bank.cell, nmos, 28.3, row3, 7.5, 1, ng=5)

    # stack the M7 copies, MCY beside the top stripe
    m7, m7_low, m7_high = bank.stack(nmos, 0.15, 1, 38.4, 9.95, 10, contact=2)
    cy = Device(bank.cell, nmos, 40.5, m7[-1][0].active.bottom, 0.15, 1)

    # place the capacitors, the IBIASN diode, its mirror pair and MVB
    row4 = 14.15
    cr = Device(bank.cell, nmos, 2.0, row4, 2, 4, ng=2)
    gn = Device(bank.cell, nmos, 11.6, row4, 1.5, 4)
    nb, nb_low, nb_high = bank.stack(nmos, 0.3, 4, 16.8, row4 - 0.4, 2, contact=0)
    cn = Device(bank.cell, nmos, 22.1, row4, 2, 3, ng=2)
    vbf = Device(bank.cell, nmos, 29.7, row4, 1.8, 1, ng=2)

    # place the vbn filter and the vfb amplifier load
    rn, _, _ = bank.stack(nmos, 0.15, 4, 2.0, 18.15, 2, dummies=False, pieces=[4] * 5)
    od, od_low, od_high = bank.stack(nmos, 0.15, 10, 25.5, 17.95, 2, contact=0)

    # place the vbp filter and the amplifier input pair between dummies
    row_a = well + 1.3
    rp, _, _ = bank.stack(pmos, 0.15, 2, 14.6, row_a, 2, dummies=False, pieces=[2] * 5)
    pair_low = Device(bank.cell, pmos, 29.0, row_a, 0.3, 2)
    moa, mob = bank.stripe(pmos, 0.3, [2, 2], 32.0, row_a)
    pair_high = Device(bank.cell, pmos, 37.4, row_a, 0.3, 2)

    # place the IBIAS pMOS mirror, the vbp capacitor, the vrst follower and its clamp
    row_b = well + 2.8
    gp = Device(bank.cell, pmos, 14.6, row_b, 1.5, 2)
    pb = Device(bank.cell, pmos, 17.7, row_b, 0.175, 2)
    cp = Device(bank.cell, pmos, 21.0, row_b, 3, 3, ng=2)
    ls = Device(bank.cell, pmos, 29.0, row_b, 0.15, 10)
    cl = Device(bank.cell, pmos, 29.0, well + 4.0, 0.3, 10)

    # stack M5 and M6 as self-cascode stripes beside them
    m56, m56_low, m56_high = bank.stack(pmos, 0.15, 10, 2.0, well + 1.2, 10, contact=4, pieces=[10, 0.5])

    # place MLB under the left end of MOT, joined on one bias_p gate
    mlb = Device(bank.cell, pmos, 2.0, well + 8.3, 0.15, 4)
    mot = Device(bank.cell, pmos, 2.0, well + 8.3 + CONTACT_PITCH, 0.15, 40)
    lower, upper = mlb.gates[0], mot.gates[0]
    rect(bank.cell, "poly", lower.left, lower.bottom, lower.right, upper.top)

    # tie the substrate under the vss buses and the n-well to vdd
    tap(bank.cell, 0.4, 0.3, 1.0, well - 0.6, substrate=True)
    tap(bank.cell, 43.8, 0.3, 44.4, well - 0.6, substrate=True)
    top = mot.active.top
    edge = top + 0.65
    rect(bank.cell, "nwell", 0.0, well, 44.8, edge)
    supply = well + 0.45
    tap(bank.cell, 0.4, well + 0.25, 44.4, well + 0.65)
    tap(bank.cell, 0.4, well + 0.65, 1.0, top + 0.4)
    tap(bank.cell, 43.8, well + 0.65, 44.4, top + 0.4)
    rect(bank.cell, "psd", 1.3, well + 0.96, 43.3, top + 0.3)

    # connect vss
    for _, level in (reset_low, reset_high):
        bank.stub(left_bus, level, right_bus)
    for device in (no1, mvs2):
        x, y = pad(device, 0)
        bank.stub(left_bus, y, x)
    for device in (ni1, ni2):
        x, y = pad(device, 1)
        bank.stub(x, y, right_bus)
    x, y = pad(db, 0)
    bank.stub(left_bus, y, x)
    rect(bank.cell, "m1", db.stubs[2].left, db.stubs[2].top, db.stubs[2].right, reset_low[1])
    for box in (th.stubs[0], th.stubs[2]):
        rect(bank.cell, "m1", box.left, box.top, box.right, reset_low[1])
    vss_low = 9.0
    wire(bank.cell, "m1", [(left_bus, vss_low), (right_bus, vss_low)], 0.3)
    # tie the substrate under vss_low from side tie to side tie: the side ties alone leave the middle of the
    # 40 um rows 21.4 um from a tie, and this row brings every nMOS part within 11.1 um of one, inside the
    # 20 um latch-up bound
    tap(bank.cell, 1.0, vss_low - 0.15, 43.8, vss_low + 0.15, substrate=True)
    shared = nl.stubs[1]
    rect(bank.cell, "m1", shared.left, vss_low, shared.right, shared.bottom)
    centre = bank.gate_below(nl, nl.gates[0].center().x)
    wire(bank.cell, "m1", [(nl.gates[0].center().x, centre), (nl.gates[0].center().x, vss_low)])
    for _, level in (m7_low, m7_high):
        bank.stub(38.5, level, right_bus)
    vss_high = nb_high[1]
    wire(bank.cell, "m1", [(left_bus, vss_high), (36.0, vss_high)], 0.26)
    for box in cr.stubs + cn.stubs:
        rect(bank.cell, "m1", box.left, box.top, box.right, vss_high)
    x, y = pad(cr, 0)
    bank.stub(left_bus, y, x)
    rect(bank.cell, "m1", nb_low[0][0].stubs[0].left, nb_low[1], nb_high[0][0].stubs[0].right, vss_high)
    rect(bank.cell, "m1", od_low[0][0].stubs[0].left, od_low[1], od_high[0][0].stubs[0].right, od_high[1])
    vss_column = 25.62
    bank.riser(vss_column, vss_high, pad(od[0][0], 0)[1])

    # widen the series nodes to the minimum metal area
    join(bank.cell, rn[0][0].stubs[0], rn[1][0].stubs[0])
    join(bank.cell, rp[0][-1].stubs[1], rp[1][-1].stubs[1])
    for stripes in (rn, rp):
        for row in stripes:
            for device in row[1:]:
                x, y = pad(device, 0)
                rect(bank.cell, "m1", x - 0.18, y - 0.13, x + 0.18, y + 0.13)
    for device in nf[1:]:
        x, y = pad(device, 0)
        rect(bank.cell, "m1", x - 0.18, y - 0.13, x + 0.18, y + 0.13)
    join(bank.cell, mvs2.stubs[1], mvs.stubs[1])

    # connect the reset string nodes
    join(bank.cell, no1.stubs[1], no2.stubs[1])
    join(bank.cell, no4.stubs[0], no5.stubs[0])
    for first, second, side in ((no2, no3, 0), (no3, no4, 1)):
        x, y0 = pad(first, side)
        _, y1 = pad(second, side)
        bank.riser(x, y0, y1)

    # route xi to the MCI sources
    xi_column, xi_track = 1.55, 8.4
    for device in (ni1, ni2):
        x, y = pad(device, 0)
        bank.stub(xi_column, y, x)
    bank.riser(xi_column, pad(ni2, 0)[1], pad(ni1, 0)[1])
    bank.riser(xi_column, pad(ni1, 0)[1], xi_track)
    bank.stub(xi_column, xi_track, pad(ci, 4)[0])
    for index in (0, 2, 4):
        x, _ = pad(ci, index)
        bank.riser(x, xi_track, row3 + 0.25)

    # route gate_r to MNF1, MNL and MNS
    gate_level = bank.between(reset, 3, 4.3)
    poly_contact(bank.cell, 26.6, gate_level, 0.26)
    link = pad(nf[2], 1)[1]
    bank.stub(pad(nf[2], 1)[0], link, pad(nl, 0)[0])
    bank.riser(4.3, gate_level, link)
    centre = bank.gate_below(ns, 26.6)
    bank.riser(26.6, gate_level, centre)
    right = ns.stubs[1]
    rect(bank.cell, "m1", 26.47, centre - 0.13, right.right, centre + 0.13)
    rect(bank.cell, "m1", right.left, centre, right.right, right.bottom)

    # route obr up the right edge to the M7 sources
    obr_column = 42.59
    x, y = pad(no5, 1)
    track_1 = 20.9
    bank.riser(obr_column, y, track_1)
    x7, y7 = pad(m7[0][0], 0)
    via(bank.cell, x7, y7, top_pad=0.29)
    via(bank.cell, obr_column, y7, top_pad=0.29)
    wire(bank.cell, "m2", [(obr_column, y7), (x7, y7)])
    join(bank.cell, m7[0][0].stubs[0], m7[-1][0].stubs[0])
    join(bank.cell, m7[0][0].stubs[1], m7[-1][0].stubs[1])

    # connect y7 to MCY
    x, y = pad(m7[-1][0], 1)
    bank.stub(x, y, pad(cy, 0)[0])

    rst_track, bias_track, vb_track = 12.05, 12.55, 13.05

    # route iref_rst: MNF gates, MCI drains, MCR gate
    # Lift the MNF gate contact clear of the widened series pads.
    x_rst = nf[1].gates[0].center().x
    centre = nf[0].active.top + 0.37
    rect(bank.cell, "poly", nf[0].gates[0].left, nf[0].gates[0].top, nf[2].gates[0].right, centre + 0.15)
    poly_contact(bank.cell, x_rst, centre, 0.26)
    bank.riser(x_rst, centre, rst_track)
    comb = row3 + 1.25
    for index in (1, 3, 5):
        via(bank.cell, pad(ci, index)[0], comb, top_pad=0.29)
    wire(bank.cell, "m2", [(pad(ci, 1)[0], comb), (pad(ci, 5)[0], comb)])
    bank.riser(pad(ci, 1)[0], comb, rst_track)
    centre = bank.gate_below(cr, cr.gates[0].center().x)
    bank.riser(cr.gates[0].center().x, rst_track, centre)
    bank.stub(x_rst, rst_track, pad(ci, 1)[0])

    # route bias_n: tail gates, MGN source, NB diode, NB2 gate, MVB gate, MRN1 source
    x_bias = 6.5
    centre = bank.between(tail, 0, x_bias)
    bank.riser(x_bias, centre, bias_track)
    bank.riser(pad(gn, 0)[0], bias_track, row4 + 0.2)
    x, y = pad(nb[0][0], 1)
    bank.riser(x, bias_track, y)
    centre = bank.between(nb, 0, nb[0][0].gates[0].center().x)
    bank.riser(nb[0][0].gates[0].center().x, bias_track, centre)
    x_gate = vbf.gates[0].center().x
    centre = bank.gate_below(vbf, x_gate)
    bank.riser(x_gate, bias_track, centre)
    x, y = pad(rn[0][-1], 1)
    bank.riser(x, bias_track, y)
    bank.stub(x_bias, bias_track, x_gate)

    # route vb to the MVB source and the MOA gate
    x, y = pad(mvs, 0)
    bank.riser(x, y, vb_track)
    x_vb = pad(vbf, 1)[0]
    bank.stub(x, vb_track, x_vb)
    bank.riser(x_vb, vb_track, row4 + 0.3)
    bank.riser(x_vb, row4 + 0.3, track_1)
    x_moa = moa.gates[0].center().x
    bank.stub(x_vb, track_1, x_moa)
    centre = bank.gate_below(moa, x_moa)
    bank.riser(x_moa, track_1, centre)

    # take the MNF3 and MVB drains up to vdd
    x, y = pad(nf[0], 0)
    bank.stub(1.55, y, x)
    bank.riser(1.55, y, supply)
    level = vbf.active.top + 0.35
    bank.stub(pad(vbf, 0)[0], level, pad(vbf, 2)[0])
    for index in (0, 2):
        box = vbf.stubs[index]
        rect(bank.cell, "m1", box.left, box.top, box.right, level)
    bank.riser(pad(vbf, 0)[0], level, supply)

    # route vfb: MCI gates, M7 gates, MOD drain, MOB drain
    x_ci = 35.95
    centre = bank.gate_above(ci, x_ci)
    rect(bank.cell, "poly", ci.gates[-1].right - 0.1, centre - 0.15, x_ci, centre + 0.15)
    vfb_level = bank.between(m7, 2, m7[0][0].gates[0].center().x)
    via(bank.cell, x_ci, centre, top_pad=0.29)
    via(bank.cell, m7[0][0].gates[0].center().x, vfb_level, top_pad=0.29)
    wire(bank.cell, "m2", [(x_ci, centre), (x_ci, vfb_level), (m7[0][0].gates[0].center().x, vfb_level)])
    x_vfb = pad(mob, 1)[0]
    x, y = pad(od[1][0], 1)
    bank.stub(x, y, x_vfb)
    via(bank.cell, x_vfb, vfb_level, top_pad=0.29)
    bank.riser(x_vfb, y, pad(mob, 1)[1])
    wire(bank.cell, "m2", [(x_ci, vfb_level), (x_vfb, vfb_level), (x_vfb, y)])
    via(bank.cell, x_vfb, y, top_pad=0.29)

    # route da from the MOC diode to the MOA drain
    x_da = pad(moa, 0)[0]
    centre = bank.between(od, 0, x_da)
    x, y = pad(od[0][0], 1)
    via(bank.cell, x, y, top_pad=0.29)
    via(bank.cell, x_da, centre, top_pad=0.29)
    wire(bank.cell, "m2", [(x, y), (x, centre), (x_da, centre)], 0.29)
    wire(bank.cell, "m2", [(x_da, centre), (x_da, pad(moa, 0)[1])])
    via(bank.cell, x_da, pad(moa, 0)[1], top_pad=0.29)

    # route obr to the MOB gate
    x_mob = mob.gates[0].center().x
    bank.stub(x_mob, track_1, obr_column)
    centre = bank.gate_below(mob, x_mob)
    bank.riser(x_mob, track_1, centre)

    # route iref_bias: MGN diode, MRN gates, MCY gate
    bias_ref = 17.35
    x, y = pad(gn, 1)
    centre = bank.gate_above(gn, gn.gates[0].center().x)
    rect(bank.cell, "m1", gn.gates[0].center().x, centre - 0.13, gn.stubs[1].right, centre + 0.13)
    rect(bank.cell, "m1", gn.stubs[1].left, gn.stubs[1].top, gn.stubs[1].right, centre)
    bank.riser(x, y + 0.4, bias_ref)
    x_rn = rn[0][1].gates[0].center().x
    base = rn[0][0].active.bottom - 0.145
    rect(bank.cell, "poly", rn[0][0].gates[0].left, base - 0.15, rn[0][-1].gates[0].right,
         rn[0][0].gates[0].bottom)
    poly_contact(bank.cell, x_rn, base, 0.26)
    bank.riser(x_rn, bias_ref, base)
    centre = bank.gate_below(cy, cy.gates[0].center().x)
    x_turn = 37.5
    via(bank.cell, cy.gates[0].center().x, centre, top_pad=0.29)
    via(bank.cell, x_turn, bias_ref, top_pad=0.29)
    wire(bank.cell, "m2", [(cy.gates[0].center().x, centre), (x_turn, centre), (x_turn, bias_ref)])
    bank.stub(x_rn, bias_ref, x_turn)

    # route vbn to the MCN gate
    x, y = pad(rn[1][-1], 1)
    x_vbn = 24.9
    bank.stub(x, y, x_vbn)
    centre_vbn = bank.gate_below(cn, x_vbn)
    bank.riser(x_vbn, centre_vbn, y)

    # route gate_p to the MGP diode and the MRP gates
    x, y = pad(nb[1][0], 1)
    bank.riser(x, y, track_1)
    x_gp = pad(gp, 1)[0]
    bank.riser(x_gp, track_1, gp.active.bottom + 0.5)
    centre = bank.gate_below(gp, gp.gates[0].center().x)
    rect(bank.cell, "m1", gp.gates[0].center().x, centre - 0.13, gp.stubs[1].right, centre + 0.13)
    rect(bank.cell, "m1", gp.stubs[1].left, centre, gp.stubs[1].right, gp.stubs[1].bottom)
    x_rp = rp[0][1].gates[0].center().x
    base = rp[0][0].active.bottom - 0.145
    rect(bank.cell, "poly", rp[0][0].gates[0].left, base - 0.15, rp[0][-1].gates[0].right,
         rp[0][0].gates[0].bottom)
    poly_contact(bank.cell, x_rp, base, 0.26)
    bank.riser(x_rp, track_1, base)
    bank.stub(x_gp, track_1, x)

    # route yr to the M6 drains, the MLS gate and the MCL source
    track_3 = 21.9
    x, y = pad(cy, 1)
    bank.stub(x, y, 43.4)
    bank.riser(43.4, y, track_3)
    x_m6 = pad(m56[0][1], 1)[0]
    bank.stub(x_m6, track_3, 43.4)
    bank.riser(x_m6, track_3, pad(m56[0][1], 1)[1])
    join(bank.cell, m56[0][1].stubs[1], m56[-1][1].stubs[1])
    x_ls = 38.6
    centre = bank.gate_above(ls, x_ls)
    bank.riser(x_ls, track_3, centre)
    x, y = pad(cl, 1)
    via(bank.cell, x, y, top_pad=0.29)
    wire(bank.cell, "m2", [(x_ls, centre), (x_ls, y), (x, y)])

    # take vss to the MLS drain from the top M7 dummy
    x, y = pad(ls, 1)
    bank.stub(x, y, 41.0)
    bank.riser(41.0, m7_high[1], y)

    # join the M5 and M6 columns, tie their sources and dummies to vdd
    join(bank.cell, m56[0][0].stubs[0], m56[-1][0].stubs[0])
    join(bank.cell, m56[0][0].stubs[1], m56[-1][0].stubs[1])
    for _, level in (m56_low, m56_high):
        bank.stub(left_bus, level, 2.2)
    x, y = pad(m56[4][0], 0)
    bank.stub(left_bus, y, x)

    # route vrst: M5 and M6 gates, MLB drain, MCL diode and MLS source
    x5 = m56[0][0].gates[0].center().x
    x6 = m56[0][1].gates[0].center().x
    vrst_level = bank.between(m56, 4, x5)
    bank.between(m56, 4, x6, column=1)
    for point in (x5, x6):
        via(bank.cell, point, vrst_level, top_pad=0.29)
    x_up, vrst_track = 14.25, well + 6.0
    x, y = pad(mlb, 0)
    via(bank.cell, x, y, top_pad=0.29)
    wire(bank.cell, "m2", [(x, y), (x, vrst_level), (x_up, vrst_level), (x_up, vrst_track)])
    x_cl = pad(cl, 0)[0]
    centre = bank.gate_above(cl, 30.0)
    rect(bank.cell, "m1", cl.stubs[0].left, centre - 0.13, 30.0, centre + 0.13)
    rect(bank.cell, "m1", ls.stubs[0].left, ls.stubs[0].bottom, cl.stubs[0].right, centre)
    via(bank.cell, x_up, vrst_track, top_pad=0.29)
    bank.stub(x_up, vrst_track, x_cl)
    bank.riser(x_cl, vrst_track, centre)

    # route vbp from MRP10 to the MCP gate
    track_2 = 21.4
    x, y = pad(rp[1][0], 0)
    x_vbp = 14.1
    bank.stub(x_vbp, y, x)
    bank.riser(x_vbp, y, track_2)
    x_cp = cp.gates[1].center().x + 1.2
    bank.stub(x_vbp, track_2, x_cp)
    centre = bank.gate_below(cp, x_cp)
    bank.riser(x_cp, track_2, centre)

    # tie the MCP plates to vdd
    level = cp.active.top + 0.25
    bank.stub(pad(cp, 0)[0], level, pad(cp, 2)[0])
    for box in cp.stubs:
        rect(bank.cell, "m1", box.left, box.top, box.right, level)
    bank.riser(pad(cp, 0)[0], level, supply)

    # route bias_p from MRP1 and MGP to the MPB diode and the load gates
    x, y = pad(rp[0][0], 0)
    x_pb = pad(pb, 0)[0]
    level = gp.active.top - 0.3
    bank.riser(x, y, level)
    via(bank.cell, x_pb, pad(pb, 0)[1], top_pad=0.29)
    wire(bank.cell, "m2", [(x, level), (x_pb, level)])
    centre = (mlb.active.top + mot.active.bottom) / 2
    poly_contact(bank.cell, x_pb, centre, 0.26)
    bank.riser(x_pb, pad(pb, 0)[1], centre)
    centre = bank.gate_above(pb, pb.gates[0].center().x)
    rect(bank.cell, "m1", pb.stubs[0].left - 0.065, pb.stubs[0].bottom, pb.gates[0].center().x + 0.13,
         centre + 0.13)
    box = pb.stubs[1]
    rect(bank.cell, "m1", box.left, supply, box.right, box.bottom)

    # route ot from the pair to the MOT drain
    x, y = pad(moa, 1)
    x_ot, y_ot = pad(mot, 1)
    turn = mlb.active.bottom - 0.5
    via(bank.cell, x, y, top_pad=0.29)
    via(bank.cell, x_ot, y_ot, top_pad=0.29)
    wire(bank.cell, "m2", [(x, y), (x, turn), (x_ot, turn), (x_ot, y_ot)])

    # tie the load sources and the pair dummies to vdd
    x, y = pad(mot, 0)
    bank.stub(left_bus, y, x)
    x, y = pad(mlb, 1)
    wire(bank.cell, "m1", [(x, y), (x, top + 0.3), (left_bus, top + 0.3)])
    for device in (pair_low, pair_high):
        centre = bank.gate_below(device, device.gates[0].center().x)
        for box in device.stubs:
            rect(bank.cell, "m1", box.left, supply, box.right, box.bottom)
        rect(bank.cell, "m1", device.stubs[0].left, centre - 0.13, device.stubs[1].right, centre + 0.13)

    # close the iref_db diode and take it to the bottom edge
    x, y = pad(db, 1)
    centre = bank.gate_below(db, x)
    rect(bank.cell, "m1", db.stubs[1].left, centre, db.stubs[1].right, db.stubs[1].bottom)
    via(bank.cell, x, y + 0.1, top_pad=0.29)
    wire(bank.cell, "m2", [(x, y + 0.1), (x, 0.1)])

    # close the iref_thr diode and take it to the bottom edge
    x_th, y_th = pad(th, 1)
    centre = bank.gate_below(th, x_th)
    rect(bank.cell, "m1", th.stubs[1].left, centre, th.stubs[1].right, th.stubs[1].bottom)
    via(bank.cell, x_th, y_th + 0.1, top_pad=0.29)
    wire(bank.cell, "m2", [(x_th, y_th + 0.1), (x_th, 0.1)])
    label(bank.cell, "m2", "iref_thr", x_th, 0.1)

    # place the yr capacitor over the M7 copies, bottom plate to the vss strap
    x_cap, y_cap, island = 39.6, 18.2, (43.4, 21.0)
    mim = layout.create_cell("cmim", "SG13_dev", {"w": "2u", "l": "2u"})
    bank.cell.insert(pya.DCellInstArray(mim.cell_index(), pya.DTrans(x_cap, y_cap)))
    via(bank.cell, right_bus, y_cap - 0.2, "m2", "m5")
    rect(bank.cell, "m5", x_cap + 2.0, y_cap - 0.5, right_bus + 0.19, y_cap + 0.1)

    # lift yr to the top plate through a Metal5 island on its riser
    via(bank.cell, *island, "m2", "m5")
    square(bank.cell, "m5", *island, 0.62)
    square(bank.cell, "tv1", *island, 0.42)
    rect(bank.cell, "tm1", x_cap + 0.37, y_cap + 0.37, island[0] + 0.82, island[1] + 0.82)

    # bring the signal ports to the bottom and top edges on metal 2
    label(bank.cell, "m2", "iref_db", x, 0.1)
    for name, column, level in (("iref_rst", 8.0, rst_track), ("iref_bias", 20.0, bias_ref)):
        via(bank.cell, column, level, top_pad=0.29)
        wire(bank.cell, "m2", [(column, level), (column, 0.1)])
        label(bank.cell, "m2", name, column, 0.1)
    wire(bank.cell, "m2", [(x_vbn, centre_vbn), (x_vbn, 0.1)])
    label(bank.cell, "m2", "vbn", x_vbn, 0.1)
    wire(bank.cell, "m2", [(x_vfb, vfb_level), (x_vfb, 0.1)])
    label(bank.cell, "m2", "vfb", x_vfb, 0.1)
    via(bank.cell, 20.0, track_2, top_pad=0.29)
    wire(bank.cell, "m2", [(20.0, track_2), (20.0, edge - 0.1)])
    label(bank.cell, "m2", "vbp", 20.0, edge - 0.1)
    x, y = pad(mlb, 0)
    wire(bank.cell, "m2", [(x, y), (x, edge - 0.1)])
    label(bank.cell, "m2", "vrst", x, edge - 0.1)

    # strap the side ties on metal 2
    for column in (left_bus, right_bus):
        for low, high, name in ((0.3, well - 0.6, "vss"), (well + 0.65, top + 0.4, "vdd")):
            rect(bank.cell, "m2", column - 0.3, low, column + 0.3, high)
            level = low + 0.3
            while level < high - 0.2:
                square(bank.cell, "v1", column, level, 0.19)
                level += 1.0
            label(bank.cell, "m2", name, column, low + 0.2)

    return bank.cell


def draw_numpix_amp(layout):
    cell = layout.create_cell("numpix_amp")
    width = 10.7

    # Draw MIB as two rows of four 0.2/2 um fingers on one vbp poly bar
    row_a, row_b, head = 0.97, 1.71, 0.31
    rect(cell, "nwell", 0, 0, width, 2.98)
    tap(cell, 0.24, 0.24, width - 0.24, 0.54)
    tap(cell, 0.24, 2.44, width - 0.24, 2.74)
    rect(cell, "m1", 0, 0.24, width, 0.54)
    rect(cell, "m1", 0, 2.44, width, 2.74)
    Device(cell, "pmos", head, row_a, 0.8, 2, ng=4)
    Device(cell, "pmos", head, row_b, 0.8, 2, ng=4)
    rect(cell, "poly", head + 0.37, row_a + 0.37, head + 9.69, row_b - 0.07)
    for finger in range(5):
        x = head + finger * 2.44 + 0.07
        if finger % 2 == 0:
            rect(cell, "m1", x, 0.54, x + 0.16, 2.44)
        else:
            rect(cell, "m1", x, row_a + 0.02, x + 0.16, row_b + 0.28)
            via(cell, x + 0.08, row_a + 0.52, top_pad=0.29)
    poly_contact(cell, head + 1.37, row_a + 0.52)
    via(cell, head + 1.37, row_a + 0.52, top_pad=0.29)
    wire(cell, "m2", [(0.145, row_a + 0.52), (head + 1.37, row_a + 0.52)], 0.29)
    wire(cell, "m2", [(head + 2.59, row_a + 0.52), (width - 0.25, row_a + 0.52)], 0.29)

    # Place the M3 and M2 stack as one row of same-orientation strips with end dummies
    left, rail_bottom = 0.3, 3.22
    centres = [rail_bottom + 0.815 + 0.78 * strip for strip in range(6)]
    centres.append(centres[-1] + 0.9)
    lengths = [8, 8, 8, 8, 8, 9, 9]
    rail_top = centres[-1] + 0.515
    tap(cell, 0.2, rail_bottom, width - 0.2, rail_bottom + 0.3, substrate=True)
    tap(cell, 0.2, rail_top, width - 0.2, rail_top + 0.3, substrate=True)
    rect(cell, "m1", 0, rail_bottom, width, rail_bottom + 0.3)
    rect(cell, "m1", 0, rail_top, width, rail_top + 0.3)
    rect(cell, "m1", 0, rail_bottom, 0.19, rail_top + 0.3)
    for centre, length in zip(centres, lengths):
        Device(cell, "nmos", left, centre - 0.15, 0.15, length)

    # Join the stack gates into one s1 plate, contacted above M2
    rect(cell, "poly", left + 0.37, centres[1] - 0.255, left + 8.37, centres[5] + 0.455)
    for x in (1.0, 3.0, 5.0, 7.0):
        rect(cell, "cont", left + x, centres[5] + 0.225, left + x + 0.16, centres[5] + 0.385)
    rect(cell, "m1", left + 0.6, centres[5] + 0.225, left + 8.5, centres[5] + 0.385)
    bar = centres[5] + 0.305

    # Tie the dummies to vss
    x_mid = left + 4.5
    poly_contact(cell, x_mid, centres[0] - 0.295)
    rect(cell, "m1", x_mid - 0.08, rail_bottom + 0.3, x_mid + 0.08, centres[0] - 0.2)
    poly_contact(cell, x_mid, centres[6] + 0.295)
    rect(cell, "m1", x_mid - 0.08, centres[6] + 0.2, x_mid + 0.08, rail_top)
    for x, span in ((left + 0.07, centres[1]), (left + 8.51, centres[0])):
        rect(cell, "m1", x, rail_bottom + 0.3, x + 0.16, span)
    for x in (left + 0.07, left + 9.51):
        rect(cell, "m1", x, centres[6], x + 0.16, rail_top)

    # Link each drain to the next source along the gap above it
    for strip in range(1, 5):
        c = centres[strip]
        rect(cell, "m1", left + 0.07, c + 0.31, left + 8.67, c + 0.47)
        rect(cell, "m1", left + 0.07, c + 0.31, left + 0.23, c + 0.78)
        rect(cell, "m1", left + 8.51, c, left + 8.67, c + 0.47)
    m_x, m_y = 5.9, centres[4] + 0.39
    via(cell, m_x, m_y, top_pad=0.29)

    # Drop the s1 bar to the MIB drains
    via(cell, head + 2.59, bar, top_pad=0.29)
    wire(cell, "m2", [(head + 2.59, row_a + 0.52), (head + 2.59, bar)], 0.29)

    # Place M1 and M4 in their own s1 well. The well stops 0.66 um short of the right edge, so the
    # reset cell's vdd well can sit 1.14 um inside its own edge and keep the 1.8 um between the wells.
    y_dev, x_m4 = rail_top + 0.85, 6.4
    x_m1 = x_m4 + 2.25
    y_m1 = y_dev + 0.1
    top = y_m1 + 1.64
    rect(cell, "nwell", x_m4 - 0.31, rail_top + 0.54, x_m1 + 1.39, top)
    Device(cell, "pmos", x_m4, y_dev, 2, 0.4, upright=True)
    Device(cell, "pmos", x_m1, y_m1, 0.5, 0.3)
    tap(cell, x_m1 + 0.85, y_m1 + 0.98, x_m1 + 1.15, y_m1 + 1.4)

    # Contact M4's gate (m) at its left end
    gate_y = y_dev + 0.54
    rect(cell, "poly", x_m4 - 0.37, gate_y - 0.2, x_m4 - 0.07, gate_y + 0.2)
    rect(cell, "cont", x_m4 - 0.3, gate_y - 0.08, x_m4 - 0.14, gate_y + 0.08)
    rect(cell, "m1", x_m4 - 0.655, gate_y - 0.14, x_m4 - 0.09, gate_y + 0.08)
    via(cell, m_x, gate_y - 0.14, top_pad=0.29)
    wire(cell, "m2", [(m_x, m_y), (m_x, gate_y - 0.14)], 0.29)

    # Route d from M2's drain to M4's lower head and M1's left head
    d_x = left + 9.59
    via(cell, d_x, centres[5], top_pad=0.29)
    rect(cell, "m1", x_m4 + 1.9, y_dev - 0.005, x_m1 + 0.23, y_dev + 0.305)
    via(cell, x_m4 + 2.1, y_dev + 0.15, top_pad=0.29)
    wire(cell, "m2", [(d_x, centres[5]), (d_x, rail_top + 0.55), (x_m4 + 2.1, rail_top + 0.55),
                          (x_m4 + 2.1, y_dev + 0.15)], 0.29)

    # Take M1's gate (in) out to the right edge
    rect(cell, "poly", x_m1 + 0.34, y_m1 + 0.5, x_m1 + 0.64, y_m1 + 0.87)
    rect(cell, "cont", x_m1 + 0.41, y_m1 + 0.64, x_m1 + 0.57, y_m1 + 0.80)
    rect(cell, "m1", x_m1 + 0.41, y_m1 + 0.59, x_m1 + 0.57, y_m1 + 1.0)
    in_y = y_m1 + 1.05
    assert abs(in_y - IN_Y) < 1e-6 and abs(top - HEIGHT) < 1e-6
    via(cell, x_m1 + 0.49, in_y, top_pad=0.29)
    wire(cell, "m2", [(x_m1 + 0.49, in_y), (width - 0.1, in_y)], 0.2)

    # Tie M1's source to the well tap and down the right side to the MIB drains
    trunk_x = width - 0.25
    rect(cell, "m1", x_m1 + 0.75, y_m1, x_m1 + 1.15, y_m1 + 0.5)
    rect(cell, "m1", x_m1 + 0.9, y_m1, x_m1 + 1.15, y_m1 + 1.4)
    via(cell, x_m1 + 1.0, y_m1 + 0.25, top_pad=0.29)
    wire(cell, "m2", [(trunk_x, row_a + 0.52), (trunk_x, y_m1 + 0.25), (x_m1 + 1.0, y_m1 + 0.25)], 0.29)

    # Place M8 level with M4's upper head and join their drains (outa)
    x_m8, y_m8 = 0.9, y_dev + 0.78
    Device(cell, "nmos", x_m8, y_m8, 0.3, 4)
    rect(cell, "m1", x_m8 + 0.07, rail_top + 0.3, x_m8 + 0.23, y_m8 + 0.3)
    rect(cell, "poly", x_m8 + 2.19, y_m8 - 0.37, x_m8 + 2.49, y_m8 - 0.07)
    rect(cell, "cont", x_m8 + 2.26, y_m8 - 0.30, x_m8 + 2.42, y_m8 - 0.14)
    via(cell, x_m8 + 2.34, y_m8 - 0.22, top_pad=0.29)
    wire(cell, "m2", [(0.145, y_m8 - 0.22), (x_m8 + 2.34, y_m8 - 0.22)], 0.29)
    outa_y = y_m8 + 0.15
    rect(cell, "m1", x_m8 + 4.45, outa_y - 0.08, x_m4 + 0.2, outa_y + 0.08)
    via(cell, x_m8 + 4.53, outa_y, top_pad=0.29)
    wire(cell, "m2", [(x_m8 + 4.53, outa_y), (x_m8 + 4.53, top - 0.145)], 0.29)

    # Ports and probed nets
    port(cell, "m1", "vdd", 0, 0.24, 0.3, 0.54)
    port(cell, "m1", "vss", 0, rail_bottom, 0.3, rail_bottom + 0.3)
    port(cell, "m2", "vbp", 0, row_a + 0.375, 0.29, row_a + 0.665)
    port(cell, "m2", "vbn", 0, y_m8 - 0.365, 0.29, y_m8 - 0.075)
    port(cell, "m2", "outa", x_m8 + 4.385, top - 0.29, x_m8 + 4.675, top)
    port(cell, "m2", "in", width - 0.2, in_y - 0.1, width, in_y + 0.1)
    label(cell, "m2", "s1", trunk_x, 5.0)
    label(cell, "m2", "d", d_x, centres[6])
    label(cell, "m2", "m", m_x, centres[5])
    return cell


def draw_numpix_rst(layout):
    cell = layout.create_cell("numpix_rst")
    in_y, top = IN_Y, HEIGHT

    # Stand M5 up from the vdd tie and put M6 beside its upper end, drain on the in row
    x_p, y_m5 = 1.45, 0.31
    x_m6, y_m6 = x_p + 0.69, in_y - 1.09
    width = x_p + 1.42
    rect(cell, "nwell", x_p - 0.31, 0, width, top)
    Device(cell, "pmos", x_p, y_m5, 0.15, 10, upright=True)
    Device(cell, "pmos", x_m6, y_m6, 0.15, 0.5, upright=True)
    tap(cell, x_p + 0.71, 0.24, x_p + 1.01, 0.69)
    rect(cell, "m1", 0, 0.24, width, 0.54)
    rect(cell, "m1", x_p + 0.02, y_m5 + 10.51, x_m6 + 0.28, y_m5 + 10.67)
    rect(cell, "m1", x_m6 + 0.02, y_m6 + 0.07, x_m6 + 0.28, y_m5 + 10.67)

    # Join both gates round M6's source and take vrst down to the bottom edge
    rect(cell, "poly", x_m6 + 0.37, y_m6 - 0.36, x_m6 + 0.57, y_m6 + 0.87)
    rect(cell, "poly", x_p + 0.25, y_m6 - 0.36, x_m6 + 0.57, y_m6 - 0.16)
    rect(cell, "poly", x_p + 0.3, 1.45, x_p + 0.6, 1.75)
    rect(cell, "cont", x_p + 0.37, 1.52, x_p + 0.53, 1.68)
    via(cell, x_p + 0.45, 1.6, top_pad=0.29)
    wire(cell, "m2", [(x_p + 0.45, 1.6), (x_p + 0.45, 0.145)], 0.29)

    # Stand M7 between the cell edge and the well, drain on the in row
    x_m7, y_m7 = 0.5, in_y - 1.59
    Device(cell, "nmos", x_m7, y_m7, 0.15, 1, upright=True)
    tap(cell, 0.2, 3.22, 0.85, 3.67, substrate=True)
    rect(cell, "m1", 0, 3.22, 0.85, 3.52)

    # Take M7's gate (vfb) down to the bottom edge
    gate_y = y_m7 + 0.6
    rect(cell, "poly", x_m7 + 0.295, gate_y - 0.15, x_m7 + 0.595, gate_y + 0.15)
    rect(cell, "cont", x_m7 + 0.365, gate_y - 0.08, x_m7 + 0.525, gate_y + 0.08)
    rect(cell, "m1", x_m7 + 0.315, gate_y - 0.08, x_m7 + 0.78, gate_y + 0.08)
    rect(cell, "m1", x_m7 + 0.545, gate_y - 0.41, x_m7 + 0.78, gate_y + 0.08)
    via(cell, x_m7 + 0.7, gate_y - 0.41, top_pad=0.29)
    wire(cell, "m2", [(x_m7 + 0.7, gate_y - 0.41), (x_m7 + 0.7, 0.145)], 0.29)

    # Run in straight from the left edge over M7's drain to M6's drain
    via(cell, x_m7 + 0.15, in_y, top_pad=0.29)
    via(cell, x_m6 + 0.15, in_y, top_pad=0.29)
    wire(cell, "m2", [(0.1, in_y), (x_m6 + 0.15, in_y)], 0.2)

    # Run outa on metal 3 under in and up past in's end, where a metal 2 riser coupled most to in.
    # The gap to in sets the drawn coupling, which is the schematic's CF, so move outa_y only with
    # the extraction of the whole core at hand.
    outa_x, outa_y = width - 0.16, in_y - 0.2
    via(cell, x_m7 + 0.15, y_m7 + 0.15, "m1", "m3")
    wire(cell, "m3", [(x_m7 + 0.15, y_m7 + 0.15), (x_m7 + 0.15, outa_y)], 0.31)
    wire(cell, "m3", [(x_m7 + 0.15, outa_y), (outa_x, outa_y), (outa_x, top - 0.1)], 0.2)

    # Ports
    port(cell, "m2", "in", 0, in_y - 0.1, 0.2, in_y + 0.1)
    port(cell, "m3", "outa", outa_x - 0.1, top - 0.2, outa_x + 0.1, top)
    port(cell, "m2", "vfb", x_m7 + 0.555, 0, x_m7 + 0.845, 0.29)
    port(cell, "m2", "vrst", x_p + 0.305, 0, x_p + 0.595, 0.29)
    port(cell, "m1", "vdd", 0, 0.24, 0.3, 0.54)
    port(cell, "m1", "vss", 0, 3.22, 0.3, 3.52)
    return cell


def draw_numpix_inj(layout):
    cell = layout.create_cell("numpix_inj")

    # Bring the top plate (in) down to Metal2 at the bottom edge through a Metal5 island
    centre, island = 1.17, 0.63
    plate = island + 0.31 + 0.21
    rect(cell, "tm1", centre - 0.82, 0, centre + 0.82, plate + 1.805)
    rect(cell, "tv1", centre - 0.21, island - 0.21, centre + 0.21, island + 0.21)
    rect(cell, "m5", centre - 0.31, island - 0.31, centre + 0.31, island + 0.31)
    via(cell, centre, island, "m2", "m5")
    wire(cell, "m2", [(centre, island), (centre, 0.1)], 0.2)

    # Place the capacitor with its bottom plate (Metal5) on inj
    capacitor = layout.create_cell("cmim", "SG13_dev", {"w": "1.14u", "l": "1.15u"})
    cell.insert(pya.DCellInstArray(capacitor.cell_index(), pya.DTrans(centre - 0.57, plate + 0.6)))
    via(cell, 2.04, plate + 1.175, "m2", "m5")
    rect(cell, "m2", 1.85, plate + 0.985, 2.34, plate + 1.365)

    port(cell, "m2", "in", centre - 0.1, 0, centre + 0.1, 0.2)
    port(cell, "m2", "inj", 2.34 - 0.29, plate + 1.03, 2.34, plate + 1.32)
    return cell


def substrate_rail(cell, width):
    """The vss rail along a stage-2 cell's bottom edge, with its substrate tap."""
    tap(cell, 0.3, 0.15, width - 0.3, 0.45, substrate=True)
    rect(cell, "m1", 0, 0.15, width, 0.45)


def draw_numpix_gain2(layout):
    cell = layout.create_cell("numpix_gain2")
    width = 12.45

    substrate_rail(cell, width)

    # stack the restorer bias sink MIS
    mis = strips(cell, "nmos", 0.5, 0.82, 0.5, 8.0, 4)
    extend(cell, mis[0].stubs[1], 0.3)
    join(cell, mis[0].stubs[0], mis[1].stubs[0])
    join(cell, mis[1].stubs[1], mis[2].stubs[1])
    join(cell, mis[2].stubs[0], mis[3].stubs[0])

    # stack the rest-current sink M17
    m17 = strips(cell, "nmos", mis[0].active.right + 0.36, 0.82, 0.5, 2.0, 4)
    extend(cell, m17[0].stubs[1], 0.3)
    join(cell, m17[0].stubs[0], m17[1].stubs[0])
    join(cell, m17[1].stubs[1], m17[2].stubs[1])
    join(cell, m17[2].stubs[0], m17[3].stubs[0])

    # stack the current limit over the sinks
    bar = mis[-1].active.top + 0.18
    mlim = strips(cell, "nmos", 7.04, bar + 0.34, 0.5, 4.0, 6)
    join(cell, mlim[0].stubs[0], mlim[-1].stubs[0])
    join(cell, mlim[0].stubs[1], mlim[-1].stubs[1])

    # contact vdb at the left end and join the other gates on a poly strip at the right
    # A Metal1 bar along the whole row coupled vdb to x and outa.
    vdb_x = 1.5
    first, last = mis[-1].gates[0], m17[-1].gates[0]
    rect(cell, "poly", mlim[0].gates[0].left, first.top, last.right, bar + 0.23)
    left, right = gate_contacts(cell, first, bar, limit=3, at=vdb_x)
    rect(cell, "m1", left, bar, right, bar + 0.16)
    via(cell, vdb_x, bar + 0.08)
    rect(cell, "m2", vdb_x - 0.1, 0, vdb_x + 0.1, bar + 0.08)
    port(cell, "m2", "vdb", vdb_x - 0.1, 0, vdb_x + 0.1, 0.3)

    # return MLIM to vss on metal 2
    vss_x = mlim[0].stubs[1].center().x
    via(cell, vss_x, mlim[0].active.center().y)
    via(cell, vss_x, 0.3)
    wire(cell, "m2", [(vss_x, 0.3), (vss_x, mlim[0].active.center().y)], 0.2)

    # place M21, the restorer string and M12
    row = bar + 0.83
    m21 = Device(cell, "nmos", 0.5, row, 0.3, 0.13)
    restorer = Device(cell, "nmos", 1.52, row, 1.05, 0.13, ng=7)
    m12 = Device(cell, "nmos", 6.02, row, 0.3, 0.13)

    # wire the M21 diode
    top = row + 0.3 + 0.18
    pad_left, _ = gate_contacts(cell, m21.gates[0], top)
    rect(cell, "m1", pad_left, top, m21.stubs[1].right, top + 0.16)
    extend(cell, m21.stubs[1], top + 0.16)
    source = m21.stubs[0]
    rect(cell, "m1", 0.1, source.bottom, source.right, source.top)
    rect(cell, "m1", 0.1, 0.15, 0.3, source.top)

    # tie the restorer gates to gr
    # Diffusions from the left are gr w2 gr w2 r3 r2 r1 x. The gates are joined by a poly comb
    # and gr's metal stops at the second gate, to keep it short alongside outb.
    # The inner diffusions r3, r2 and r1 carry no wire, so their metal is widened for M1.d.
    top = restorer.stubs[0].top + 0.18
    for gate in restorer.gates[:2]:
        gate_contacts(cell, gate, top)
    rect(cell, "poly", restorer.gates[0].left, row + 0.37, restorer.gates[-1].right, row + 0.57)
    rect(cell, "m1", restorer.stubs[0].left, top, restorer.stubs[2].right, top + 0.16)
    extend(cell, restorer.stubs[0], top + 0.16)
    extend(cell, restorer.stubs[2], top + 0.16)
    for stub in restorer.stubs[4:7]:
        rect(cell, "m1", stub.center().x - 0.18, row, stub.center().x + 0.18, stub.top)

    # run w2 and x under the row
    # M12's source is on its right and its gate is contacted under its drain, so x stays short.
    low = row - 0.34
    extend(cell, m21.stubs[1], low)
    extend(cell, restorer.stubs[1], low)
    extend(cell, restorer.stubs[3], low)
    rect(cell, "m1", m21.stubs[1].left, low, restorer.stubs[3].right, low + 0.16)
    drain, gate = restorer.stubs[7], m12.gates[0]
    contact_x = m12.stubs[0].center().x + 0.1
    extend(cell, drain, low)
    rect(cell, "cont", contact_x - 0.08, low, contact_x + 0.08, low + 0.16)
    rect(cell, "poly", contact_x - 0.15, low - 0.07, gate.right, low + 0.23)
    rect(cell, "poly", gate.left, low + 0.23, gate.right, gate.bottom)
    rect(cell, "m1", drain.left, low, contact_x + 0.13, low + 0.16)
    label(cell, "m1", "x", drain.right + 0.1, low + 0.08)

    # join s12 to the current limit beside M12
    source = m12.stubs[1]
    rect(cell, "m1", source.left, source.bottom, mlim[0].stubs[0].right, source.top)

    # stack the coupling capacitor over x
    # TopMetal1 is widened to 1.64 um (TM1.a) where it leaves the MIM for the x via stack.
    plate_x, plate_y = drain.center().x + 0.25, low + 0.005
    via(cell, plate_x, plate_y, "m1", "m5")
    rect(cell, "m5", plate_x - 0.31, plate_y - 0.31, plate_x + 0.31, plate_y + 0.31)
    rect(cell, "tv1", plate_x - 0.21, plate_y - 0.21, plate_x + 0.21, plate_y + 0.21)
    side = 1.3
    mim_y = plate_y + 0.31 + 0.24 + 0.6
    cap = layout.create_cell("cmim", "SG13_dev", {"w": f"{side}u", "l": f"{side}u"})
    cell.insert(pya.DCellInstArray(cap.cell_index(), pya.DTrans(plate_x - side / 2, mim_y)))
    rect(cell, "tm1", plate_x - 0.82, plate_y - 0.63, plate_x + 0.82, mim_y + side + 0.055)

    # ring the x island with the bottom plate's Metal5
    # TopMetal1's edges off the MIM then face outa rather than the substrate.
    ring_bottom, ring_side = plate_y - 0.93, side / 2 + 0.6
    rect(cell, "m5", plate_x - ring_side, ring_bottom, plate_x - 0.52, mim_y - 0.6)
    rect(cell, "m5", plate_x + 0.52, ring_bottom, plate_x + ring_side, mim_y - 0.6)
    rect(cell, "m5", plate_x - ring_side, ring_bottom, plate_x + ring_side, plate_y - 0.52)

    # shield the vdb gates from outa and x with vss plates over MIS and MLIM
    rect(cell, "m1", right + 0.33, 0.15, mis[0].stubs[1].left - 0.26, bar - 0.03)
    rect(cell, "m1", mlim[0].stubs[0].right + 0.22, mlim[0].active.bottom, mlim[0].stubs[1].left,
         mlim[-1].active.top - 0.1)

    # bring outa down to the lower edge
    outa_x, outa_y = 4.95, ring_bottom + 0.2
    via(cell, outa_x, outa_y, "m2", "m5")
    rect(cell, "m2", outa_x - 0.1, 0, outa_x + 0.1, outa_y)
    port(cell, "m2", "outa", outa_x - 0.1, 0, outa_x + 0.1, 0.3)

    # open an n-well pocket over the restorer
    well = mlim[-1].active.top + 0.31
    mpr_y = well + 0.35
    rect(cell, "nwell", 0, row + 0.61, 6.73, well)
    matched, pair_y = MATCHED_Y, row + 2.54

    # place the matched row: dummy, M13, M16, dummy
    # M13 and M16 conduct left to right, as M14 does in the discriminator.
    m13 = Device(cell, "pmos", 0.35, matched, 0.6, 0.6, ng=2)
    m16 = Device(cell, "pmos", m13.active.right + 0.21, matched, 0.5, 1.0)
    dummy = Device(cell, "pmos", m16.active.right + 0.21, matched, 0.5, 1.0)

    # join outb under the row
    contact_y = matched - 0.34
    gate_contacts(cell, m13.gates[1], contact_y, up=False, limit=1)
    _, outb_right = gate_contacts(cell, m16.gates[0], contact_y, up=False, limit=1)
    outb = m12.stubs[0]
    rect(cell, "m1", outb.left, outb.bottom, outb.right, contact_y + 0.16)
    rect(cell, "m1", 0.145, contact_y, outb.right, contact_y + 0.16)
    extend(cell, m13.stubs[2], contact_y)
    via(cell, 0.3, contact_y - 0.08)
    rect(cell, "m2", 0, contact_y - 0.235, 0.5, contact_y + 0.075)
    port(cell, "m2", "outb", 0, contact_y - 0.18, 0.3, contact_y + 0.02)

    # tie the dummies and sources to vdd
    vdd_y = m16.active.top + 0.18
    for device in (m13, dummy):
        gate_contacts(cell, device.gates[0], vdd_y)
    rect(cell, "m1", m13.stubs[0].left, vdd_y, dummy.stubs[1].right, vdd_y + 0.16)
    for stub in (m13.stubs[0], m13.stubs[1], m16.stubs[0], dummy.stubs[0], dummy.stubs[1]):
        extend(cell, stub, vdd_y + 0.16)

    # place M20F and M20 on a shared w2 drain
    pair = Device(cell, "pmos", 2.2, pair_y, 0.3, 1.0, ng=2)
    floor_gate, inverter_gate = pair.gates
    extend(cell, pair.stubs[0], vdd_y)
    w2_y = pair.stubs[1].top + 0.29
    w2 = m21.stubs[1]
    via(cell, w2.center().x, row + 0.49)
    wire(cell, "m2", [(w2.center().x, row + 0.49), (w2.center().x, w2_y + 0.08)], 0.2)
    via(cell, w2.center().x, w2_y + 0.08)
    extend(cell, pair.stubs[1], w2_y + 0.16)
    rect(cell, "m1", w2.center().x - 0.155, w2_y, pair.stubs[1].right, w2_y + 0.16)

    # place MPR and bring gr up to it
    # M20F's gate poly runs up into MPR's, which carries pd.
    gr_x = restorer.stubs[0].center().x + 0.03
    mpr = Device(cell, "pmos", 0.5, mpr_y, 0.15, 10.0)
    gr_y = well - 0.05
    drain = mpr.stubs[0].center()
    via(cell, gr_x, row + 0.54)
    wire(cell, "m2", [(gr_x, row + 0.54), (gr_x, gr_y)], 0.2)
    wire(cell, "m2", [(drain.x, gr_y), (gr_x, gr_y)], 0.2)
    wire(cell, "m2", [(drain.x, gr_y), (drain.x, drain.y)], 0.2)
    via(cell, drain.x, drain.y)
    rect(cell, "poly", floor_gate.left, floor_gate.top - 0.05, floor_gate.right, mpr.gates[0].bottom + 0.05)

    # run pd up from MIS
    pd = mis[-1].stubs[1]
    pd_x = pd.center().x
    via(cell, pd_x, pd.center().y)
    contact_y = mpr.stubs[0].top + 0.18
    gate_contacts(cell, mpr.gates[0], contact_y, limit=1, at=pd_x)
    via(cell, pd_x, contact_y + 0.08)

    # route w over the current limit
    w = m17[-1].stubs[1]
    w_y = mlim[-1].active.top + 0.26
    via(cell, w.center().x, w.center().y)
    wire(cell, "m2", [(w.center().x, w.center().y), (w.center().x, w_y)], 0.2)
    via(cell, w.center().x, w_y)
    drain = m16.stubs[1]
    wire(cell, "m1", [(drain.center().x, w_y), (w.center().x, w_y)], 0.16)
    via(cell, drain.center().x, w_y)
    via(cell, drain.center().x, drain.center().y)
    wire(cell, "m2", [(drain.center().x, drain.center().y), (drain.center().x, w_y)], 0.2)
    top = pair.stubs[0].top + 0.18
    gate_contacts(cell, inverter_gate, top, limit=1)
    via(cell, drain.center().x, top + 0.08)
    rect(cell, "m1", drain.center().x, top, inverter_gate.center().x + 0.13, top + 0.16)

    # lay the well tie and the vdd line
    tap_y = contact_y + 0.44
    limit_y = tap_y + 0.65
    rect(cell, "nwell", 0, well, width, limit_y + 1.35)
    tap(cell, 0.5, tap_y, width - 0.5, tap_y + 0.3)
    rect(cell, "m1", 0, tap_y, width, tap_y + 0.3)
    port(cell, "m1", "vdd", width - 0.3, tap_y, width, tap_y + 0.3)
    port(cell, "m1", "vss", width - 0.3, 0.15, width, 0.45)
    extend(cell, mpr.stubs[1], tap_y)
    riser = 6.1
    via(cell, riser, vdd_y + 0.08)
    via(cell, riser, tap_y + 0.15)
    wire(cell, "m2", [(riser, vdd_y + 0.08), (riser, tap_y + 0.15)], 0.2)

    # cover the pocket with one implant
    rect(cell, "psd", 0.17, matched - 0.3, 6.57, pair_y + 0.6)

    # place M20L and MPD on one pd gate line
    m20l = Device(cell, "pmos", 0.5, limit_y, 8.0, 0.5, ng=8)
    mpd = Device(cell, "pmos", m20l.active.right + 0.21, limit_y, 3.0, 0.5, ng=4)
    top = m20l.active.top + 0.18
    pads = [gate_contacts(cell, gate, top) for gate in m20l.gates + mpd.gates]
    rect(cell, "m1", pads[0][0], top, pads[-1][1], top + 0.16)
    via(cell, pd_x, top + 0.08)
    wire(cell, "m2", [(pd_x, pd.center().y), (pd_x, top + 0.08)], 0.2)
    for stub in mpd.stubs[1::2]:
        extend(cell, stub, top + 0.16)
    for stub in m20l.stubs[0::2] + mpd.stubs[0::2]:
        extend(cell, stub, tap_y + 0.3)

    # join n20
    source = pair.stubs[2]
    n20_y = pair.stubs[2].center().y + 0.1
    via(cell, source.center().x, n20_y)
    for stub in m20l.stubs[1::2]:
        via(cell, stub.center().x, limit_y + 0.4)
    wire(cell, "m2", [(source.center().x, n20_y), (source.center().x, limit_y + 0.4)], 0.2)
    wire(cell, "m2", [(m20l.stubs[1].center().x, limit_y + 0.4), (m20l.stubs[-2].center().x, limit_y + 0.4)],
         0.32)

    return cell


def draw_numpix_disc(layout):
    cell = layout.create_cell("numpix_disc")
    width = 9.5

    substrate_rail(cell, width)

    # stack M15b and M15a on one vdb gate
    # Strips from the bottom: M15b twice (n15, vss), M15a (n15, outd).
    sinks = strips(cell, "nmos", 0.5, 0.82, 0.5, 8.0, 3)
    extend(cell, sinks[0].stubs[1], 0.3)
    join(cell, sinks[0].stubs[1], sinks[1].stubs[1])
    join(cell, sinks[0].stubs[0], sinks[2].stubs[0])

    # contact vdb above M15a
    low_bar = sinks[-1].active.top + 0.18
    left, right = gate_contacts(cell, sinks[-1].gates[0], low_bar, limit=3, at=4.5)
    rect(cell, "m1", left, low_bar, right, low_bar + 0.16)
    via(cell, 4.5, low_bar + 0.08)
    rect(cell, "m2", 4.4, 0, 4.6, low_bar + 0.08)
    port(cell, "m2", "vdb", 4.4, 0, 4.6, 0.3)

    # place M15H on its own vthr gate above, clear of the vdb poly
    trip = Device(cell, "nmos", 0.5, low_bar + 0.61, 1.0, 8.0)
    join(cell, sinks[2].stubs[1], trip.stubs[1])

    # contact vthr at the left, clear of the outd bar and the M14 gate
    bar = trip.active.top + 0.18
    left, right = gate_contacts(cell, trip.gates[0], bar, limit=3, at=2.5)
    rect(cell, "m1", left, bar, right, bar + 0.16)
    via(cell, 2.5, bar + 0.08)
    rect(cell, "m2", 2.4, 0, 2.6, bar + 0.08)
    port(cell, "m2", "vthr", 2.4, 0, 2.6, 0.3)

    # place the hysteresis switch over nh
    nh = trip.stubs[0]
    switch = Device(cell, "nmos", 0.5, bar + 0.4, 0.15, 0.13)
    extend(cell, nh, switch.stubs[0].top)
    vss = switch.stubs[1]
    rect(cell, "m1", vss.left, 0.3, vss.right, vss.top)
    top = switch.stubs[0].top + 0.18
    gate_contacts(cell, switch.gates[0], top)
    hitb_x, hitb_y = switch.gates[0].center().x, top + 0.16
    rect(cell, "m1", hitb_x - 0.13, top, hitb_x + 0.13, hitb_y)
    via(cell, hitb_x, hitb_y)
    rect(cell, "m2", 0, hitb_y - 0.1, hitb_x, hitb_y + 0.1)
    port(cell, "m2", "hitb", 0, hitb_y - 0.1, 0.3, hitb_y + 0.1)

    # place M14 between dummies on the edge facing stage 2
    row = MATCHED_Y
    dummy = Device(cell, "pmos", width - 0.35 - 1.68, row, 0.5, 1.0)
    m14 = Device(cell, "pmos", dummy.active.left - 0.21 - 3.06, row, 1.0, 1.0, ng=2)
    well = m14.active.left - 0.35
    tap_y = row + 1.0
    rect(cell, "nwell", well, trip.active.top + 0.34, width, tap_y + 0.54)
    rect(cell, "psd", m14.active.left - 0.18, row - 0.3, dummy.active.right + 0.18, m14.active.top + 0.3)

    # bring outb in level with the stage 2 port
    contact_y = row - 0.34
    gate_contacts(cell, m14.gates[1], contact_y, up=False, limit=1)
    outb_x = m14.gates[1].center().x
    via(cell, outb_x, contact_y + 0.08)
    rect(cell, "m2", outb_x - 0.155, row - 0.575, width, row - 0.265)
    port(cell, "m2", "outb", width - 0.3, row - 0.575, width, row - 0.265)

    # join outd and take it to the left edge
    outd = trip.stubs[1]
    drain = m14.stubs[2]
    outd_y = bar + 0.34
    extend(cell, outd, outd_y + 0.16)
    extend(cell, drain, outd_y)
    rect(cell, "m1", drain.left, outd_y, outd.right, outd_y + 0.16)
    extend(cell, drain, row + 0.73)
    via(cell, drain.center().x, row + 0.575)
    rect(cell, "m2", 0, row + 0.475, drain.center().x, row + 0.675)
    port(cell, "m2", "outd", 0, row + 0.475, 0.3, row + 0.675)

    # lay the well tie and tie the dummies to vdd
    tap(cell, well + 0.24, tap_y, width - 0.5, tap_y + 0.3)
    rect(cell, "m1", 0, tap_y, width, tap_y + 0.3)
    port(cell, "m1", "vdd", width - 0.3, tap_y, width, tap_y + 0.3)
    port(cell, "m1", "vss", width - 0.3, 0.15, width, 0.45)
    for stub in (m14.stubs[0], m14.stubs[1], dummy.stubs[0], dummy.stubs[1]):
        extend(cell, stub, tap_y)
    top = row + 0.5 + 0.18
    gate_contacts(cell, m14.gates[0], top)
    rect(cell, "m1", m14.stubs[0].left, top, m14.stubs[1].right, tap_y)
    gate_contacts(cell, dummy.gates[0], top)
    rect(cell, "m1", dummy.stubs[0].left, top, dummy.stubs[1].right, tap_y)

    return cell


BLOCKS = (draw_numpix_bias, draw_numpix_amp, draw_numpix_rst, draw_numpix_inj,
          draw_numpix_gain2, draw_numpix_disc)


def load_inverter(layout):
    """Copy the kit's sg13g2_inv_1 layout into this layout."""
    library = pya.Layout()
    library.read(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "gds",
                              "sg13g2_stdcell.gds"))
    cell = layout.create_cell("sg13g2_inv_1")
    cell.copy_tree(library.cell("sg13g2_inv_1"))
    return cell


def draw_numpix_core(layout):
    cell = layout.create_cell("numpix_core")
    blocks = {draw.__name__[len("draw_numpix_"):]: draw(layout) for draw in BLOCKS}
    inverter = load_inverter(layout)

    def put(block, x, y):
        cell.insert(pya.DCellInstArray(block.cell_index(), pya.DTrans(x, y)))

    # set the floorplan
    # The bank sits on the left. The pixel cluster has the amplifier and reset cells in its lower
    # row and the discriminator and stage 2 above them, high enough for the injection cell to fit
    # under stage 2's right end. Bias lines run on metal 3 over the bank's top and bottom rows and
    # on metal 4 down the gap between the bank and the cluster.
    vdd_x, vss_x = 45.0, 45.65
    vbp_x, vrst_x, vbn_x, vdb_x = 45.2, 45.75, 46.3, 46.85
    disc_x = 46.0
    gain2_x = disc_x + 9.5
    amp_x = gain2_x - 1.12
    rst_x = amp_x + 10.7
    upper = HEIGHT + 4.06
    inv1_x, inv_y = disc_x + 0.3, upper + 7.6
    inv2_x = inv1_x + 1.44

    # place the blocks and the output inverters
    put(blocks["bias"], 0, 0)
    put(blocks["amp"], amp_x, 0)
    put(blocks["rst"], rst_x, 0)
    put(blocks["inj"], rst_x, HEIGHT)
    put(blocks["disc"], disc_x, upper)
    put(blocks["gain2"], gain2_x, upper)
    put(inverter, inv2_x, inv_y)
    put(inverter, inv1_x, inv_y)

    # join in to the injection capacitor
    wire(cell, "m2", [(rst_x + 1.17, IN_Y), (rst_x + 1.17, HEIGHT + 0.1)], 0.2)

    # join outa from the amplifier to stage 2
    outa_y = 12.5
    gain2_outa, amp_outa, rst_outa = gain2_x + 4.95, amp_x + 5.43, rst_x + 2.71
    for x in (gain2_outa, amp_outa):
        via(cell, x, outa_y, "m2", "m3")
    wire(cell, "m3", [(gain2_outa, outa_y), (amp_outa, outa_y)], 0.2)
    wire(cell, "m2", [(gain2_outa, outa_y), (gain2_outa, upper + 0.1)], 0.2)
    wire(cell, "m2", [(amp_outa, HEIGHT - 0.1), (amp_outa, outa_y)], 0.2)

    # take the reset cell's outa up past the injection cell and over it to stage 2's outa line
    # This keeps outa from crossing in anywhere outside the reset cell, whose drawn coupling is C_f.
    over_y = upper - 0.3
    via(cell, rst_outa, HEIGHT, "m2", "m3")
    wire(cell, "m2", [(rst_outa, HEIGHT - 0.1), (rst_outa, over_y)], 0.2)
    via(cell, rst_outa - 0.05, over_y, "m2", "m3")
    via(cell, gain2_outa, over_y, "m2", "m3")
    wire(cell, "m3", [(rst_outa - 0.05, over_y), (gain2_outa, over_y)], 0.2)

    # bring vbp from the bank's top row down the gap to the amplifier
    amp_edge = amp_x + 0.2
    via(cell, 20.0, 31.0, "m2", "m3")
    wire(cell, "m3", [(20.0, 31.0), (vbp_x, 31.0)], 0.2)
    via(cell, vbp_x, 31.0, "m3", "m4")
    wire(cell, "m4", [(vbp_x, 31.0), (vbp_x, 1.49)], 0.2)
    via(cell, vbp_x, 1.49, "m3", "m4")
    wire(cell, "m3", [(vbp_x, 1.49), (amp_edge, 1.49)], 0.2)
    via(cell, amp_edge, 1.49, "m2", "m3")

    # bring vrst from the bank's top row to the reset cell's bottom edge
    wire(cell, "m3", [(2.15, 31.6), (vrst_x, 31.6)], 0.2)
    via(cell, 2.15, 31.6, "m2", "m3")
    via(cell, vrst_x, 31.6, "m3", "m4")
    wire(cell, "m4", [(vrst_x, 31.6), (vrst_x, 0.9)], 0.2)
    via(cell, vrst_x, 0.9, "m3", "m4")
    wire(cell, "m3", [(vrst_x, 0.9), (rst_x + 1.9, 0.9)], 0.2)
    via(cell, rst_x + 1.9, 0.9, "m2", "m3")

    # bring vbn from the bank's bottom row to the amplifier
    via(cell, 24.9, 2.1, "m2", "m3")
    wire(cell, "m3", [(24.9, 2.1), (vbn_x, 2.1)], 0.2)
    via(cell, vbn_x, 2.1, "m3", "m4")
    wire(cell, "m4", [(vbn_x, 2.1), (vbn_x, 10.76)], 0.2)
    via(cell, vbn_x, 10.76, "m3", "m4")
    wire(cell, "m3", [(vbn_x, 10.76), (amp_edge, 10.76)], 0.2)
    via(cell, amp_edge, 10.76, "m2", "m3")

    # bring vfb over the amplifier's bottom row to the reset cell
    via(cell, 36.91, 0.3, "m2", "m3")
    wire(cell, "m3", [(36.91, 0.3), (rst_x + 1.2, 0.3)], 0.2)
    via(cell, rst_x + 1.2, 0.3, "m2", "m3")

    # bring iref_db to the threshold inputs of the discriminator and stage 2
    vdb_y = outa_y + 1.0
    db_x = text_position(blocks["bias"], "m2text", "iref_db")[0]
    via(cell, db_x, 0.5, "m2", "m3")
    wire(cell, "m3", [(db_x, 0.5), (db_x, 2.7), (vdb_x, 2.7)], 0.2)
    via(cell, vdb_x, 2.7, "m3", "m4")
    wire(cell, "m4", [(vdb_x, 2.7), (vdb_x, vdb_y)], 0.2)
    via(cell, vdb_x, vdb_y, "m3", "m4")
    wire(cell, "m3", [(vdb_x, vdb_y), (gain2_x + 1.5, vdb_y)], 0.2)
    for x in (disc_x + 4.5, gain2_x + 1.5):
        via(cell, x, vdb_y, "m2", "m3")
        wire(cell, "m2", [(x, vdb_y), (x, upper + 0.1)], 0.2)

    # bring iref_thr from the bank's bottom row up the bank's right edge to the discriminator
    th_x, th_y, trunk_x = text_position(blocks["bias"], "m2text", "iref_thr")[0], 1.1, 44.6
    disc_thr_x, disc_thr_y = disc_x + text_position(blocks["disc"], "m2pin", "vthr")[0], outa_y + 1.6
    rect(cell, "m2", th_x - 0.155, 0.6, th_x + 0.155, th_y + 0.155)
    via(cell, th_x, th_y, "m2", "m3")
    wire(cell, "m3", [(th_x, th_y), (trunk_x, th_y)], 0.2)
    via(cell, trunk_x, th_y, "m3", "m4")
    wire(cell, "m4", [(trunk_x, th_y), (trunk_x, disc_thr_y)], 0.2)
    via(cell, trunk_x, disc_thr_y, "m3", "m4")
    wire(cell, "m3", [(trunk_x, disc_thr_y), (disc_thr_x, disc_thr_y)], 0.2)
    via(cell, disc_thr_x, disc_thr_y, "m2", "m3")
    wire(cell, "m2", [(disc_thr_x, disc_thr_y), (disc_thr_x, upper + 0.1)], 0.2)

    # wire outd and hitb up to the inverters over the discriminator's left end
    # hitb leaves on metal 3 because outd's row lies between its port and the inverters.
    outd_x, hitb_x = inv1_x + 0.47, inv1_x + 0.97
    pin_y, hop_y = inv_y + 1.685, inv_y + 0.9
    via(cell, outd_x, upper + 6.355)
    wire(cell, "m2", [(outd_x, upper + 6.355), (outd_x, pin_y)], 0.2)
    via(cell, outd_x, pin_y)
    hitb_y = upper + text_position(blocks["disc"], "m2pin", "hitb")[1]
    via(cell, disc_x + 0.15, hitb_y, "m2", "m3")
    wire(cell, "m3", [(disc_x + 0.15, hitb_y), (disc_x + 0.15, hop_y), (inv2_x + 0.47, hop_y),
                      (inv2_x + 0.47, pin_y)], 0.2)
    via(cell, hitb_x, hop_y, "m1", "m3")
    via(cell, inv2_x + 0.47, pin_y, "m1", "m3")

    # tie the vss rails to the bank's side tie
    # The inverters' rail lies level with the bank's vdd tie, so it drops to the discriminator's rail on metal 3.
    rect(cell, "m1", 44.2, 3.22, amp_x, 3.52)
    rect(cell, "m1", 44.2, upper + 0.15, disc_x, upper + 0.45)
    rect(cell, "m1", vss_x - 0.155, inv_y - 0.22, inv1_x, inv_y + 0.22)
    via(cell, vss_x, upper + 0.3, "m1", "m3")
    via(cell, vss_x, inv_y, "m1", "m3")
    wire(cell, "m3", [(vss_x, upper + 0.3), (vss_x, inv_y)], 0.2)

    # tie vdd to the bank's side tie along the inverters' rail
    # A trunk brings up the amplifier rail, and a jumper over the discriminator joins its rail and stage 2's.
    jumper_x = disc_x + 3.6
    rect(cell, "m1", vdd_x - 0.155, 0.24, amp_x, 0.54)
    rect(cell, "m1", 44.2, inv_y + 3.56, jumper_x + 0.155, inv_y + 4.0)
    rect(cell, "m1", jumper_x - 0.155, upper + 9.58, gain2_x, upper + 9.88)
    for y in (0.39, inv_y + 3.78):
        via(cell, vdd_x, y)
    wire(cell, "m2", [(vdd_x, 0.39), (vdd_x, inv_y + 3.78)], 0.3)
    for y in (upper + 6.93, upper + 9.73, inv_y + 3.78):
        via(cell, jumper_x, y)
    wire(cell, "m2", [(jumper_x, upper + 6.93), (jumper_x, inv_y + 3.78)], 0.3)

    # label the ports and the nets between blocks
    for layer, name, x, y in (
            ("m2", "vdd", vdd_x, 20.0), ("m1", "vss", 45.0, 3.37),
            ("m2", "in", rst_x + 1.0, IN_Y), ("m2", "inj", rst_x + 2.195, HEIGHT + 2.325),
            ("m1", "hit", inv2_x + 0.97, inv_y + 2.0), ("m2", "iref_bias", 20.0, 0.1),
            ("m2", "iref_rst", 8.0, 0.1), ("m2", "iref_db", db_x, 0.3),
            ("m2", "iref_thr", th_x, 0.3)):
        rect(cell, layer, x - 0.05, y - 0.05, x + 0.05, y + 0.05)
        port(cell, layer, name, x - 0.05, y - 0.05, x + 0.05, y + 0.05)
    for layer, name, x, y in (
            ("m2", "outa", amp_outa, outa_y - 0.3), ("m2", "outb", gain2_x, upper + 5.36),
            ("m2", "outd", outd_x, upper + 8.0), ("m3", "hitb", disc_x + 0.15, upper + 7.0),
            ("m2", "vbp", 20.0, 30.5), ("m2", "vbn", 24.9, 1.0),
            ("m2", "vfb", 36.91, 1.0), ("m2", "vrst", 2.15, 31.2)):
        label(cell, layer, name, x, y)
    return cell


if __name__ == "__main__":
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    draw_numpix_core(layout)
    os.makedirs("build/gds", exist_ok=True)
    for name in ["numpix_core"] + [draw.__name__[len("draw_"):] for draw in BLOCKS]:
        cell = layout.cell(name)
        path = f"build/gds/{name}.gds"
        cell.write(path)
        box = cell.dbbox()
        print(f"wrote {path}: {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.1f} um2")
