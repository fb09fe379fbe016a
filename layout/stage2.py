# Stage 2 and discriminator layout

import os

import pya

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "m1": (8, 0), "m1pin": (8, 2), "m1text": (8, 25), "v1": (19, 0),
    "m2": (10, 0), "m2pin": (10, 2), "m2text": (10, 25), "v2": (29, 0),
    "m3": (30, 0), "v3": (49, 0), "m4": (50, 0), "v4": (66, 0), "m5": (67, 0),
    "tv1": (125, 0), "tm1": (126, 0),
}
METALS = ["m1", "m2", "m3", "m4", "m5"]
CUTS = ["v1", "v2", "v3", "v4"]

# The M13/M16 row of stage 2 and the M14 row of the discriminator sit at this height, so the
# two cells abut with their outb ports and rails in line.
MATCHED_Y = 5.78


def rect(cell, layer, x1, y1, x2, y2):
    layout = cell.layout()
    index = layout.layer(*LAYERS[layer])
    cell.shapes(index).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


class Device:
    """A kit PCell placed with its active area's lower left at (x, y)."""

    def __init__(self, cell, kind, x, y, w, l, ng=1):
        layout = cell.layout()
        pcell = layout.create_cell(kind, "SG13_dev", {"w": f"{w:.3f}u", "l": f"{l:.3f}u", "ng": ng})
        cell.insert(pya.DCellInstArray(pcell.cell_index(), pya.DTrans(x, y)))
        shift = pya.DTrans(x, y)

        def boxes(layer):
            found = set()
            for shape in pcell.shapes(layout.layer(*LAYERS[layer])).each():
                box = shape.dbbox().transformed(shift)
                found.add((box.left, box.bottom, box.right, box.top))
            return sorted(pya.DBox(*b) for b in found)

        self.stubs = sorted(boxes("m1"), key=lambda b: b.left)
        self.gates = sorted(boxes("poly"), key=lambda b: b.left)
        self.active = pcell.dbbox_per_layer(layout.layer(*LAYERS["activ"])).transformed(shift)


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


def via(cell, x, y, lower="m1", upper="m2", pad=0.31):
    """Stack vias centered on (x, y) from one metal to another."""
    first, last = METALS.index(lower), METALS.index(upper)
    for level in range(first, last):
        rect(cell, CUTS[level], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    for level in range(first, last + 1):
        size = pad if level in (first, last) else max(pad, 0.38)
        rect(cell, METALS[level], x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def hwire(cell, layer, x1, x2, y, width=0.2):
    x1, x2 = min(x1, x2), max(x1, x2)
    rect(cell, layer, x1 - width / 2, y - width / 2, x2 + width / 2, y + width / 2)


def vwire(cell, layer, x, y1, y2, width=0.2):
    y1, y2 = min(y1, y2), max(y1, y2)
    rect(cell, layer, x - width / 2, y1 - width / 2, x + width / 2, y2 + width / 2)


def ptap(cell, x1, y1, x2, y2):
    tap(cell, x1, y1, x2, y2)
    rect(cell, "psd", x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)


def tap(cell, x1, y1, x2, y2):
    """Contacted active strip along its longer side; wells and implants are drawn by the caller."""
    rect(cell, "activ", x1, y1, x2, y2)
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


def draw_numpix_gain2(layout):
    cell = layout.create_cell("numpix_gain2")
    width = 12.45

    # lay the substrate rail
    ptap(cell, 0.3, 0.15, width - 0.3, 0.45)
    rect(cell, "m1", 0, 0.15, width, 0.45)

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

    # contact the shared vdb gate line
    left, _ = gate_contacts(cell, mis[-1].gates[0], bar)
    _, right = gate_contacts(cell, m17[-1].gates[0], bar)
    rect(cell, "m1", left, bar, right, bar + 0.16)
    via(cell, 4.0, bar + 0.08)
    rect(cell, "m2", 3.9, 0, 4.1, bar + 0.08)
    port(cell, "m2", "vdb", 3.9, 0, 4.1, 0.3)

    # return MLIM to vss on metal 2
    vss_x = mlim[0].stubs[1].center().x
    via(cell, vss_x, mlim[0].active.center().y)
    via(cell, vss_x, 0.3)
    vwire(cell, "m2", vss_x, 0.3, mlim[0].active.center().y)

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
    low = row - 0.34
    extend(cell, m21.stubs[1], low)
    extend(cell, restorer.stubs[1], low)
    extend(cell, restorer.stubs[3], low)
    rect(cell, "m1", m21.stubs[1].left, low, restorer.stubs[3].right, low + 0.16)
    extend(cell, restorer.stubs[7], low)
    _, pad_right = gate_contacts(cell, m12.gates[0], low, up=False)
    rect(cell, "m1", restorer.stubs[7].left, low, pad_right, low + 0.16)
    label(cell, "m1", "x", restorer.stubs[7].right + 0.1, low + 0.08)

    # stack the coupling capacitor over the input
    # TopMetal1 is widened to 1.64 um (TM1.a) where it leaves the MIM for the x via stack.
    plate_x, plate_y = 5.9, low + 0.16 - 0.155
    via(cell, plate_x, plate_y, "m1", "m5")
    rect(cell, "m5", plate_x - 0.31, plate_y - 0.31, plate_x + 0.31, plate_y + 0.31)
    rect(cell, "tv1", plate_x - 0.21, plate_y - 0.21, plate_x + 0.21, plate_y + 0.21)
    mim_y = plate_y + 0.31 + 0.24 + 0.6
    cap = layout.create_cell("cmim", "SG13_dev", {"w": "1.14u", "l": "1.15u"})
    cell.insert(pya.DCellInstArray(cap.cell_index(), pya.DTrans(plate_x - 0.57, mim_y)))
    rect(cell, "tm1", plate_x - 0.82, plate_y - 0.63, plate_x + 0.82, mim_y + 1.205)

    # bring outa down to the lower edge
    outa_x, outa_y = 4.95, mim_y + 1.0
    via(cell, outa_x, outa_y, "m2", "m5")
    rect(cell, "m2", outa_x - 0.1, 0, outa_x + 0.1, outa_y)
    port(cell, "m2", "outa", outa_x - 0.1, 0, outa_x + 0.1, 0.3)

    # hop s12 over outb to the current limit
    source = m12.stubs[0]
    via(cell, source.center().x, row + 0.27)
    via(cell, mlim[0].stubs[0].center().x, row + 0.27)
    hwire(cell, "m2", source.center().x, mlim[0].stubs[0].center().x, row + 0.27)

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
    outb = m12.stubs[1]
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
    vwire(cell, "m2", w2.center().x, row + 0.49, w2_y + 0.08)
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
    vwire(cell, "m2", gr_x, row + 0.54, gr_y)
    hwire(cell, "m2", drain.x, gr_x, gr_y)
    vwire(cell, "m2", drain.x, gr_y, drain.y)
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
    vwire(cell, "m2", w.center().x, w.center().y, w_y)
    via(cell, w.center().x, w_y)
    drain = m16.stubs[1]
    hwire(cell, "m1", drain.center().x, w.center().x, w_y, width=0.16)
    via(cell, drain.center().x, w_y)
    via(cell, drain.center().x, drain.center().y)
    vwire(cell, "m2", drain.center().x, drain.center().y, w_y)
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
    vwire(cell, "m2", riser, vdd_y + 0.08, tap_y + 0.15)

    # cover the pocket with one implant
    rect(cell, "psd", 0.17, matched - 0.3, 6.57, pair_y + 0.6)

    # place M20L and MPD on one pd gate line
    m20l = Device(cell, "pmos", 0.5, limit_y, 8.0, 0.5, ng=8)
    mpd = Device(cell, "pmos", m20l.active.right + 0.21, limit_y, 3.0, 0.5, ng=4)
    top = m20l.active.top + 0.18
    pads = [gate_contacts(cell, gate, top) for gate in m20l.gates + mpd.gates]
    rect(cell, "m1", pads[0][0], top, pads[-1][1], top + 0.16)
    via(cell, pd_x, top + 0.08)
    vwire(cell, "m2", pd_x, pd.center().y, top + 0.08)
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
    vwire(cell, "m2", source.center().x, n20_y, limit_y + 0.4)
    hwire(cell, "m2", m20l.stubs[1].center().x, m20l.stubs[-2].center().x, limit_y + 0.4, width=0.32)

    return cell


def draw_numpix_disc(layout):
    cell = layout.create_cell("numpix_disc")
    width = 9.5

    # lay the substrate rail
    ptap(cell, 0.3, 0.15, width - 0.3, 0.45)
    rect(cell, "m1", 0, 0.15, width, 0.45)

    # stack M15b, M15a and M15H on one vdb gate
    # Strips from the bottom: M15b twice (n15, vss), M15a (n15, outd), M15H twice (nh, outd).
    sinks = strips(cell, "nmos", 0.5, 0.82, 0.5, 8.0, 5)
    extend(cell, sinks[0].stubs[1], 0.3)
    join(cell, sinks[0].stubs[1], sinks[1].stubs[1])
    join(cell, sinks[2].stubs[1], sinks[4].stubs[1])
    join(cell, sinks[0].stubs[0], sinks[2].stubs[0])
    join(cell, sinks[3].stubs[0], sinks[4].stubs[0])

    # contact vdb clear of the nh and outd columns
    bar = sinks[-1].active.top + 0.18
    left, right = gate_contacts(cell, sinks[-1].gates[0], bar, limit=20)
    rect(cell, "m1", left, bar, right, bar + 0.16)
    via(cell, 4.5, bar + 0.08)
    rect(cell, "m2", 4.4, 0, 4.6, bar + 0.08)
    port(cell, "m2", "vdb", 4.4, 0, 4.6, 0.3)

    # place the hysteresis switch over nh
    nh = sinks[4].stubs[0]
    switch = Device(cell, "nmos", 0.5, bar + 0.56, 0.15, 0.13)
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
    rect(cell, "nwell", well, sinks[-1].active.top + 0.34, width, tap_y + 0.54)
    rect(cell, "psd", m14.active.left - 0.18, row - 0.3, dummy.active.right + 0.18, m14.active.top + 0.3)

    # bring outb in level with the stage 2 port
    contact_y = row - 0.34
    gate_contacts(cell, m14.gates[1], contact_y, up=False, limit=1)
    outb_x = m14.gates[1].center().x
    via(cell, outb_x, contact_y + 0.08)
    rect(cell, "m2", outb_x - 0.155, row - 0.575, width, row - 0.265)
    port(cell, "m2", "outb", width - 0.3, row - 0.575, width, row - 0.265)

    # join outd and take it to the left edge
    outd = sinks[4].stubs[1]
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


if __name__ == "__main__":
    for draw in (draw_numpix_gain2, draw_numpix_disc):
        layout = pya.Layout()
        layout.technology_name = "sg13g2"
        layout.dbu = 0.001
        top = draw(layout)
        os.makedirs("build/gds", exist_ok=True)
        path = f"build/gds/{top.name}.gds"
        layout.write(path)
        box = top.dbbox()
        print(f"wrote {path}: {box.width():.2f} x {box.height():.2f} um")
