# Mirror bank layout

import os
import pya

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "via1": (19, 0),
    "m2": (10, 0), "psd": (14, 0), "nwell": (31, 0), "m1text": (8, 25), "m2text": (10, 25),
    "via2": (29, 0), "m3": (30, 0), "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0),
    "topvia1": (125, 0), "tm1": (126, 0),
}

CONTACT_PITCH = 0.6
TIGHT_PITCH = 0.51
DUMMY_PITCH = 0.7


# placed PCell with its Metal1 pads and GatPoly gates, left to right, in cell units
class Device:
    def __init__(self, pads, gates, active):
        self.pads = pads
        self.gates = gates
        self.active = active


class Bank:
    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.index = {key: layout.layer(*value) for key, value in LAYERS.items()}
        self.masters = {}

    def rect(self, layer, x0, y0, x1, y1):
        self.cell.shapes(self.index[layer]).insert(
            pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def square(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def device(self, kind, w, l, x, y, ng=1):
        key = (kind, w, l, ng)
        if key not in self.masters:
            self.masters[key] = self.layout.create_cell(
                kind, "SG13_dev", {"w": f"{w}u", "l": f"{l}u", "ng": ng})
        master = self.masters[key]
        self.cell.insert(pya.DCellInstArray(master.cell_index(), pya.DTrans(x, y)))
        shift = pya.DVector(x, y)

        def boxes(layer):
            found = {(s.dbox.left, s.dbox.bottom, s.dbox.right, s.dbox.top)
                     for s in master.shapes(self.layout.layer(*LAYERS[layer])).each()}
            return sorted(pya.DBox(*b).moved(shift) for b in found)

        pads = sorted(boxes("m1"), key=lambda b: b.left)
        gates = sorted(boxes("poly"), key=lambda b: b.left)
        active = pya.DBox()
        for b in boxes("activ"):
            active += b

        # contact the pads of a finger narrower than the kit's contact rule allows
        if not boxes("cont"):
            for pad in pads:
                self.square("cont", pad.center().x, pad.bottom + 0.135, 0.16)
                self.square("m1", pad.center().x, pad.bottom + 0.135, 0.26)
        return Device(pads, gates, active)

    def via(self, x, y):
        self.square("via1", x, y, 0.19)
        self.rect("m1", x - 0.145, y - 0.165, x + 0.145, y + 0.165)
        self.square("m2", x, y, 0.29)

    def stack_to_m5(self, x, y):
        self.square("m2", x, y, 0.31)
        for cut, metal in (("via2", "m3"), ("via3", "m4"), ("via4", "m5")):
            self.square(cut, x, y, 0.19)
            self.square(metal, x, y, 0.38)

    def poly_contact(self, x, y):
        self.square("cont", x, y, 0.16)
        self.square("poly", x, y, 0.30)
        self.square("m1", x, y, 0.26)

    def wire(self, layer, points, width=None):
        width = width or (0.16 if layer == "m1" else 0.2)
        half = width / 2
        for (x0, y0), (x1, y1) in zip(points, points[1:]):
            self.rect(layer, min(x0, x1) - half, min(y0, y1) - half,
                      max(x0, x1) + half, max(y0, y1) + half)

    def stub(self, x0, y, x1):
        self.wire("m1", [(x0, y), (x1, y)], 0.26)

    def join(self, pads):
        self.rect("m1", pads[0].left, pads[0].bottom, pads[-1].right, pads[-1].top)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.index[layer + "text"]).insert(pya.DText(text, x, y))

    def ptap(self, x0, y0, x1, y1):
        self.rect("activ", x0, y0, x1, y1)
        self.rect("psd", x0 - 0.03, y0 - 0.03, x1 + 0.03, y1 + 0.03)
        self.rect("m1", x0, y0, x1, y1)
        self.contacts(x0, y0, x1, y1)

    def ntap(self, x0, y0, x1, y1):
        self.rect("activ", x0, y0, x1, y1)
        self.rect("m1", x0, y0, x1, y1)
        self.contacts(x0, y0, x1, y1)

    def contacts(self, x0, y0, x1, y1):
        # fill a tap with a contact array at 0.36 um pitch, centred
        nx = max(1, int((x1 - x0 - 0.14 + 0.2) / 0.36))
        ny = max(1, int((y1 - y0 - 0.14 + 0.2) / 0.36))
        cx = (x0 + x1) / 2 - (nx - 1) * 0.18
        cy = (y0 + y1) / 2 - (ny - 1) * 0.18
        for i in range(nx):
            for j in range(ny):
                self.square("cont", cx + 0.36 * i, cy + 0.36 * j, 0.16)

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
            self.rect("poly", gates[0].left, gates[0].bottom, gates[-1].right, gates[-1].top)
        bottom = top = None
        if dummies:
            bottom = self.dummy(kind, w, pieces, x, y, -1)
            top = self.dummy(kind, w, pieces, x, rows[-1][0].active.bottom + gap, 1)
        return rows, bottom, top

    def stripe(self, kind, w, pieces, x, y):
        row = []
        for length in pieces:
            device = self.device(kind, w, length, x, y)
            row.append(device)
            x = device.pads[-1].left - (device.pads[0].left - x)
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
                self.rect("poly", gate.left, centre - 0.15, gate.right, gate.bottom)
            else:
                self.rect("poly", gate.left, gate.top, gate.right, centre + 0.15)
            self.poly_contact(gate.center().x, centre)
        left = row[0].pads[0]
        right = row[-1].pads[-1]
        self.rect("m1", left.left, centre - 0.13, right.right, centre + 0.13)
        for device in row:
            for pad in device.pads:
                self.rect("m1", pad.left, centre, pad.right, pad.center().y)
        return row, centre


    def riser(self, x, y0, y1):
        self.via(x, y0)
        self.via(x, y1)
        self.wire("m2", [(x, y0), (x, y1)])

    def gate_below(self, device, x):
        centre = device.active.bottom - 0.22
        gates = device.gates
        self.rect("poly", gates[0].left, centre - 0.15, gates[-1].right, max(gates[0].bottom, centre + 0.15))
        self.poly_contact(x, centre)
        return centre

    def gate_above(self, device, x):
        centre = device.active.top + 0.22
        gates = device.gates
        self.rect("poly", gates[0].left, min(gates[0].top, centre - 0.15), gates[-1].right, centre + 0.15)
        self.poly_contact(x, centre)
        return centre

    def between(self, rows, k, x, column=0):
        lower = rows[k][column].gates[0]
        upper = rows[k + 1][column].gates[0]
        centre = (lower.top - 0.18 + upper.bottom + 0.18) / 2
        self.poly_contact(x, centre)
        return centre

    def pselect(self, x0, y0, x1, y1):
        self.rect("psd", x0, y0, x1, y1)


def pad(device, index):
    box = device.pads[index]
    return box.center().x, box.center().y


def draw_numpix_bias(layout):
    bank = Bank(layout, "numpix_bias")
    nmos, pmos = "nmos", "pmos"
    left_bus, right_bus = 0.7, 44.1
    well = 22.05

    # place the threshold reference diode along the bottom edge
    db = bank.device(nmos, 1, 8, 2.0, 0.4, ng=2)

    # stack the reset mirror on one gate_r column: dummy, NO1, NO2, NI1, NO3, NI2, NO4, NO5, dummy
    reset, reset_low, reset_high = bank.stack(nmos, 0.15, 40, 2.0, 1.6, 7, contact=3)
    no1, no2, ni1, no3, ni2, no4, no5 = (row[0] for row in reset)

    # stack the vb follower tail, MVS2 under MVS
    tail, _, _ = bank.stack(nmos, 0.15, 40, 2.0, 7.05, 2, contact=0, dummies=False)
    mvs2, mvs = (row[0] for row in tail)

    # place the reset follower row, MNS sharing the source of MNL
    row3 = 9.75
    nf = bank.stripe(nmos, 0.15, [0.13, 0.13, 0.13], 2.0, row3)
    nl = bank.device(nmos, 1.5, 2, 4.6, row3)
    ns = bank.device(nmos, 0.15, 20, nl.pads[1].left - 0.07, row3)
    ci = bank.device(nmos, 7.5, 1, 28.3, row3, ng=5)

    # stack the M7 copies, MCY beside the top stripe
    m7, m7_low, m7_high = bank.stack(nmos, 0.15, 1, 38.4, 9.95, 10, contact=2)
    cy = bank.device(nmos, 0.15, 1, 40.5, m7[-1][0].active.bottom)

    # place the capacitors, the IBIASN diode, its mirror pair and MVB
    row4 = 14.15
    cr = bank.device(nmos, 2, 4, 2.0, row4, ng=2)
    gn = bank.device(nmos, 1.5, 4, 11.6, row4)
    nb, nb_low, nb_high = bank.stack(nmos, 0.3, 4, 16.8, row4 - 0.4, 2, contact=0)
    cn = bank.device(nmos, 2, 3, 22.1, row4, ng=2)
    vbf = bank.device(nmos, 1.8, 1, 29.7, row4, ng=2)

    # place the vbn filter and the vfb amplifier load
    rn, _, _ = bank.stack(nmos, 0.15, 4, 2.0, 18.15, 2, dummies=False, pieces=[4] * 5)
    od, od_low, od_high = bank.stack(nmos, 0.15, 10, 25.5, 17.95, 2, contact=0)

    # place the vbp filter and the amplifier input pair between dummies
    row_a = well + 1.3
    rp, _, _ = bank.stack(pmos, 0.15, 2, 14.6, row_a, 2, dummies=False, pieces=[2] * 5)
    pair_low = bank.device(pmos, 0.3, 2, 29.0, row_a)
    moa, mob = bank.stripe(pmos, 0.3, [2, 2], 32.0, row_a)
    pair_high = bank.device(pmos, 0.3, 2, 37.4, row_a)

    # place the IBIAS pMOS mirror, the vbp capacitor, the vrst follower and its clamp
    row_b = well + 2.8
    gp = bank.device(pmos, 1.5, 2, 14.6, row_b)
    pb = bank.device(pmos, 0.175, 2, 17.7, row_b)
    cp = bank.device(pmos, 3, 3, 21.0, row_b, ng=2)
    ls = bank.device(pmos, 0.15, 10, 29.0, row_b)
    cl = bank.device(pmos, 0.3, 10, 29.0, well + 4.0)

    # stack M5 and M6 as self-cascode stripes beside them
    m56, m56_low, m56_high = bank.stack(pmos, 0.15, 10, 2.0, well + 1.2, 10, contact=4, pieces=[10, 0.5])

    # place MLB under the left end of MOT, joined on one bias_p gate
    mlb = bank.device(pmos, 0.15, 4, 2.0, well + 8.3)
    mot = bank.device(pmos, 0.15, 40, 2.0, well + 8.3 + CONTACT_PITCH)
    lower, upper = mlb.gates[0], mot.gates[0]
    bank.rect("poly", lower.left, lower.bottom, lower.right, upper.top)

    # tie the substrate under the vss buses and the n-well to vdd
    bank.ptap(0.4, 0.3, 1.0, well - 0.6)
    bank.ptap(43.8, 0.3, 44.4, well - 0.6)
    top = mot.active.top
    edge = top + 0.65
    bank.rect("nwell", 0.0, well, 44.8, edge)
    supply = well + 0.45
    bank.ntap(0.4, well + 0.25, 44.4, well + 0.65)
    bank.ntap(0.4, well + 0.65, 1.0, top + 0.4)
    bank.ntap(43.8, well + 0.65, 44.4, top + 0.4)
    bank.pselect(1.3, well + 0.96, 43.3, top + 0.3)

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
    bank.rect("m1", db.pads[2].left, db.pads[2].top, db.pads[2].right, reset_low[1])
    vss_low = 9.0
    bank.wire("m1", [(left_bus, vss_low), (right_bus, vss_low)], 0.3)
    shared = nl.pads[1]
    bank.rect("m1", shared.left, vss_low, shared.right, shared.bottom)
    centre = bank.gate_below(nl, nl.gates[0].center().x)
    bank.wire("m1", [(nl.gates[0].center().x, centre), (nl.gates[0].center().x, vss_low)])
    for _, level in (m7_low, m7_high):
        bank.stub(38.5, level, right_bus)
    vss_high = nb_high[1]
    bank.wire("m1", [(left_bus, vss_high), (36.0, vss_high)], 0.26)
    for box in cr.pads + cn.pads:
        bank.rect("m1", box.left, box.top, box.right, vss_high)
    x, y = pad(cr, 0)
    bank.stub(left_bus, y, x)
    bank.rect("m1", nb_low[0][0].pads[0].left, nb_low[1], nb_high[0][0].pads[0].right, vss_high)
    bank.rect("m1", od_low[0][0].pads[0].left, od_low[1], od_high[0][0].pads[0].right, od_high[1])
    vss_column = 25.62
    bank.riser(vss_column, vss_high, pad(od[0][0], 0)[1])

    # widen the series nodes to the minimum metal area
    bank.join([rn[0][0].pads[0], rn[1][0].pads[0]])
    bank.join([rp[0][-1].pads[1], rp[1][-1].pads[1]])
    for stripes in (rn, rp):
        for row in stripes:
            for device in row[1:]:
                x, y = pad(device, 0)
                bank.rect("m1", x - 0.18, y - 0.13, x + 0.18, y + 0.13)
    for device in nf[1:]:
        x, y = pad(device, 0)
        bank.rect("m1", x - 0.18, y - 0.13, x + 0.18, y + 0.13)
    bank.join([mvs2.pads[1], mvs.pads[1]])

    # connect the reset string nodes
    bank.join([no1.pads[1], no2.pads[1]])
    bank.join([no4.pads[0], no5.pads[0]])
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
    bank.poly_contact(26.6, gate_level)
    link = pad(nf[2], 1)[1]
    bank.stub(pad(nf[2], 1)[0], link, pad(nl, 0)[0])
    bank.riser(4.3, gate_level, link)
    centre = bank.gate_below(ns, 26.6)
    bank.riser(26.6, gate_level, centre)
    right = ns.pads[1]
    bank.rect("m1", 26.47, centre - 0.13, right.right, centre + 0.13)
    bank.rect("m1", right.left, centre, right.right, right.bottom)

    # route obr up the right edge to the M7 sources
    obr_column = 42.59
    x, y = pad(no5, 1)
    track_1 = 20.9
    bank.riser(obr_column, y, track_1)
    x7, y7 = pad(m7[0][0], 0)
    bank.via(x7, y7)
    bank.via(obr_column, y7)
    bank.wire("m2", [(obr_column, y7), (x7, y7)])
    bank.join([m7[0][0].pads[0], m7[-1][0].pads[0]])
    bank.join([m7[0][0].pads[1], m7[-1][0].pads[1]])

    # connect y7 to MCY
    x, y = pad(m7[-1][0], 1)
    bank.stub(x, y, pad(cy, 0)[0])

    rst_track, bias_track, vb_track = 12.05, 12.55, 13.05

    # route iref_rst: MNF gates, MCI drains, MCR gate
    # Lift the MNF gate contact clear of the widened series pads.
    x_rst = nf[1].gates[0].center().x
    centre = nf[0].active.top + 0.37
    bank.rect("poly", nf[0].gates[0].left, nf[0].gates[0].top, nf[2].gates[0].right, centre + 0.15)
    bank.poly_contact(x_rst, centre)
    bank.riser(x_rst, centre, rst_track)
    comb = row3 + 1.25
    for index in (1, 3, 5):
        bank.via(pad(ci, index)[0], comb)
    bank.wire("m2", [(pad(ci, 1)[0], comb), (pad(ci, 5)[0], comb)])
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
        box = vbf.pads[index]
        bank.rect("m1", box.left, box.top, box.right, level)
    bank.riser(pad(vbf, 0)[0], level, supply)

    # route vfb: MCI gates, M7 gates, MOD drain, MOB drain
    x_ci = 35.95
    centre = bank.gate_above(ci, x_ci)
    bank.rect("poly", ci.gates[-1].right - 0.1, centre - 0.15, x_ci, centre + 0.15)
    vfb_level = bank.between(m7, 2, m7[0][0].gates[0].center().x)
    bank.via(x_ci, centre)
    bank.via(m7[0][0].gates[0].center().x, vfb_level)
    bank.wire("m2", [(x_ci, centre), (x_ci, vfb_level), (m7[0][0].gates[0].center().x, vfb_level)])
    x_vfb = pad(mob, 1)[0]
    x, y = pad(od[1][0], 1)
    bank.stub(x, y, x_vfb)
    bank.via(x_vfb, vfb_level)
    bank.riser(x_vfb, y, pad(mob, 1)[1])
    bank.wire("m2", [(x_ci, vfb_level), (x_vfb, vfb_level), (x_vfb, y)])
    bank.via(x_vfb, y)

    # route da from the MOC diode to the MOA drain
    x_da = pad(moa, 0)[0]
    centre = bank.between(od, 0, x_da)
    x, y = pad(od[0][0], 1)
    bank.via(x, y)
    bank.via(x_da, centre)
    bank.wire("m2", [(x, y), (x, centre), (x_da, centre)], 0.29)
    bank.wire("m2", [(x_da, centre), (x_da, pad(moa, 0)[1])])
    bank.via(x_da, pad(moa, 0)[1])

    # route obr to the MOB gate
    x_mob = mob.gates[0].center().x
    bank.stub(x_mob, track_1, obr_column)
    centre = bank.gate_below(mob, x_mob)
    bank.riser(x_mob, track_1, centre)

    # route iref_bias: MGN diode, MRN gates, MCY gate
    bias_ref = 17.35
    x, y = pad(gn, 1)
    centre = bank.gate_above(gn, gn.gates[0].center().x)
    bank.rect("m1", gn.gates[0].center().x, centre - 0.13, gn.pads[1].right, centre + 0.13)
    bank.rect("m1", gn.pads[1].left, gn.pads[1].top, gn.pads[1].right, centre)
    bank.riser(x, y + 0.4, bias_ref)
    x_rn = rn[0][1].gates[0].center().x
    base = rn[0][0].active.bottom - 0.145
    bank.rect("poly", rn[0][0].gates[0].left, base - 0.15, rn[0][-1].gates[0].right, rn[0][0].gates[0].bottom)
    bank.poly_contact(x_rn, base)
    bank.riser(x_rn, bias_ref, base)
    centre = bank.gate_below(cy, cy.gates[0].center().x)
    x_turn = 37.5
    bank.via(cy.gates[0].center().x, centre)
    bank.via(x_turn, bias_ref)
    bank.wire("m2", [(cy.gates[0].center().x, centre), (x_turn, centre), (x_turn, bias_ref)])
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
    bank.rect("m1", gp.gates[0].center().x, centre - 0.13, gp.pads[1].right, centre + 0.13)
    bank.rect("m1", gp.pads[1].left, centre, gp.pads[1].right, gp.pads[1].bottom)
    x_rp = rp[0][1].gates[0].center().x
    base = rp[0][0].active.bottom - 0.145
    bank.rect("poly", rp[0][0].gates[0].left, base - 0.15, rp[0][-1].gates[0].right, rp[0][0].gates[0].bottom)
    bank.poly_contact(x_rp, base)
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
    bank.join([m56[0][1].pads[1], m56[-1][1].pads[1]])
    x_ls = 38.6
    centre = bank.gate_above(ls, x_ls)
    bank.riser(x_ls, track_3, centre)
    x, y = pad(cl, 1)
    bank.via(x, y)
    bank.wire("m2", [(x_ls, centre), (x_ls, y), (x, y)])

    # take vss to the MLS drain from the top M7 dummy
    x, y = pad(ls, 1)
    bank.stub(x, y, 41.0)
    bank.riser(41.0, m7_high[1], y)

    # join the M5 and M6 columns, tie their sources and dummies to vdd
    bank.join([m56[0][0].pads[0], m56[-1][0].pads[0]])
    bank.join([m56[0][0].pads[1], m56[-1][0].pads[1]])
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
        bank.via(point, vrst_level)
    x_up, vrst_track = 14.25, well + 6.0
    x, y = pad(mlb, 0)
    bank.via(x, y)
    bank.wire("m2", [(x, y), (x, vrst_level), (x_up, vrst_level), (x_up, vrst_track)])
    x_cl = pad(cl, 0)[0]
    centre = bank.gate_above(cl, 30.0)
    bank.rect("m1", cl.pads[0].left, centre - 0.13, 30.0, centre + 0.13)
    bank.rect("m1", ls.pads[0].left, ls.pads[0].bottom, cl.pads[0].right, centre)
    bank.via(x_up, vrst_track)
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
    for box in cp.pads:
        bank.rect("m1", box.left, box.top, box.right, level)
    bank.riser(pad(cp, 0)[0], level, supply)

    # route bias_p from MRP1 and MGP to the MPB diode and the load gates
    x, y = pad(rp[0][0], 0)
    x_pb = pad(pb, 0)[0]
    level = gp.active.top - 0.3
    bank.riser(x, y, level)
    bank.via(x_pb, pad(pb, 0)[1])
    bank.wire("m2", [(x, level), (x_pb, level)])
    centre = (mlb.active.top + mot.active.bottom) / 2
    bank.poly_contact(x_pb, centre)
    bank.riser(x_pb, pad(pb, 0)[1], centre)
    centre = bank.gate_above(pb, pb.gates[0].center().x)
    bank.rect("m1", pb.pads[0].left - 0.065, pb.pads[0].bottom, pb.gates[0].center().x + 0.13, centre + 0.13)
    box = pb.pads[1]
    bank.rect("m1", box.left, supply, box.right, box.bottom)

    # route ot from the pair to the MOT drain
    x, y = pad(moa, 1)
    x_ot, y_ot = pad(mot, 1)
    turn = mlb.active.bottom - 0.5
    bank.via(x, y)
    bank.via(x_ot, y_ot)
    bank.wire("m2", [(x, y), (x, turn), (x_ot, turn), (x_ot, y_ot)])

    # tie the load sources and the pair dummies to vdd
    x, y = pad(mot, 0)
    bank.stub(left_bus, y, x)
    x, y = pad(mlb, 1)
    bank.wire("m1", [(x, y), (x, top + 0.3), (left_bus, top + 0.3)])
    for device in (pair_low, pair_high):
        centre = bank.gate_below(device, device.gates[0].center().x)
        for box in device.pads:
            bank.rect("m1", box.left, supply, box.right, box.bottom)
        bank.rect("m1", device.pads[0].left, centre - 0.13, device.pads[1].right, centre + 0.13)

    # close the iref_db diode and take it to the bottom edge
    x, y = pad(db, 1)
    centre = bank.gate_below(db, x)
    bank.rect("m1", db.pads[1].left, centre, db.pads[1].right, db.pads[1].bottom)
    bank.via(x, y + 0.1)
    bank.wire("m2", [(x, y + 0.1), (x, 0.1)])

    # place the yr capacitor over the M7 copies, bottom plate to the vss strap
    x_cap, y_cap, island = 39.6, 18.2, (43.4, 21.0)
    mim = layout.create_cell("cmim", "SG13_dev", {"w": "2u", "l": "2u"})
    bank.cell.insert(pya.DCellInstArray(mim.cell_index(), pya.DTrans(x_cap, y_cap)))
    bank.stack_to_m5(right_bus, y_cap - 0.2)
    bank.rect("m5", x_cap + 2.0, y_cap - 0.5, right_bus + 0.19, y_cap + 0.1)

    # lift yr to the top plate through a Metal5 island on its riser
    bank.stack_to_m5(*island)
    bank.square("m5", *island, 0.62)
    bank.square("topvia1", *island, 0.42)
    bank.rect("tm1", x_cap + 0.37, y_cap + 0.37, island[0] + 0.82, island[1] + 0.82)

    # bring the signal ports to the bottom and top edges on metal 2
    bank.label("m2", "iref_db", x, 0.1)
    for name, column, level in (("iref_rst", 8.0, rst_track), ("iref_bias", 20.0, bias_ref)):
        bank.via(column, level)
        bank.wire("m2", [(column, level), (column, 0.1)])
        bank.label("m2", name, column, 0.1)
    bank.wire("m2", [(x_vbn, centre_vbn), (x_vbn, 0.1)])
    bank.label("m2", "vbn", x_vbn, 0.1)
    bank.wire("m2", [(x_vfb, vfb_level), (x_vfb, 0.1)])
    bank.label("m2", "vfb", x_vfb, 0.1)
    bank.via(20.0, track_2)
    bank.wire("m2", [(20.0, track_2), (20.0, edge - 0.1)])
    bank.label("m2", "vbp", 20.0, edge - 0.1)
    x, y = pad(mlb, 0)
    bank.wire("m2", [(x, y), (x, edge - 0.1)])
    bank.label("m2", "vrst", x, edge - 0.1)

    # strap the side ties on metal 2
    for column in (left_bus, right_bus):
        for low, high, name in ((0.3, well - 0.6, "vss"), (well + 0.65, top + 0.4, "vdd")):
            bank.rect("m2", column - 0.3, low, column + 0.3, high)
            level = low + 0.3
            while level < high - 0.2:
                bank.square("via1", column, level, 0.19)
                level += 1.0
            bank.label("m2", name, column, low + 0.2)

    return bank.cell


def main():
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    cell = draw_numpix_bias(layout)
    os.makedirs("build/gds", exist_ok=True)
    path = f"build/gds/{cell.name}.gds"
    layout.write(path)
    box = cell.dbbox()
    print(f"wrote {path}, {box.width():.2f} x {box.height():.2f} um from ({box.left:.2f}, {box.bottom:.2f})")


if __name__ == "__main__":
    main()
