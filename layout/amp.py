# Input amplifier, reset and injection cells

import os

import pya

# Rows of in and the cell height, shared so that in joins straight across the amplifier and reset cells
IN_Y, HEIGHT = 11.35, 11.94

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Metal1.pin": (8, 2), "Metal1.text": (8, 25),
    "Via1": (19, 0), "Metal2": (10, 0), "Metal2.pin": (10, 2), "Metal2.text": (10, 25),
    "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
    "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
}


def box(cell, layer, x1, y1, x2, y2):
    index = cell.layout().layer(*LAYERS[layer])
    cell.shapes(index).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def device(cell, kind, w, l, x, y, ng=1, upright=False):
    """Place an SG13_dev transistor with its first diffusion head's lower left corner at x, y.

    Upright devices are turned by 90 degrees, so the channel runs up from the head at x, y.
    """
    pcell = cell.layout().create_cell(kind, "SG13_dev", {"w": f"{w}u", "l": f"{l}u", "ng": ng})
    trans = pya.DTrans(pya.DTrans.R90, pya.DVector(x + max(w, 0.3), y)) if upright else pya.DTrans(x, y)
    cell.insert(pya.DCellInstArray(pcell.cell_index(), trans))


def contacts(cell, x1, y1, x2, y2):
    """Fill a region with 0.16 um contacts at 0.34 um pitch, centred."""
    columns = max(1, int((x2 - x1 - 0.16) / 0.34 + 1e-6) + 1)
    rows = max(1, int((y2 - y1 - 0.16) / 0.34 + 1e-6) + 1)
    x0 = (x1 + x2) / 2 - ((columns - 1) * 0.34 + 0.16) / 2
    y0 = (y1 + y2) / 2 - ((rows - 1) * 0.34 + 0.16) / 2
    for column in range(columns):
        for row in range(rows):
            x, y = x0 + column * 0.34, y0 + row * 0.34
            box(cell, "Cont", x, y, x + 0.16, y + 0.16)


def tap(cell, x1, y1, x2, y2, substrate):
    """Diffusion tie with contacts and Metal1; substrate ties get pSD."""
    box(cell, "Activ", x1, y1, x2, y2)
    box(cell, "Metal1", x1, y1, x2, y2)
    contacts(cell, x1 + 0.07, y1 + 0.07, x2 - 0.07, y2 - 0.07)
    if substrate:
        box(cell, "pSD", x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)


def poly_contact(cell, x, y):
    """Contact centred at x, y on a 0.3 um poly pad, Metal1 0.16 x 0.26 um over it."""
    box(cell, "GatPoly", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    box(cell, "Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    box(cell, "Metal1", x - 0.08, y - 0.13, x + 0.08, y + 0.13)


def via1(cell, x, y):
    box(cell, "Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box(cell, "Metal1", x - 0.155, y - 0.155, x + 0.155, y + 0.155)
    box(cell, "Metal2", x - 0.145, y - 0.145, x + 0.145, y + 0.145)


def via_stack(cell, x, y, top):
    """Vias from Metal2 up to Metal3, Metal4 or Metal5 centred at x, y, with pads of minimum area."""
    levels = [("Via2", "Metal3"), ("Via3", "Metal4"), ("Via4", "Metal5")][:top - 2]
    box(cell, "Metal2", x - 0.155, y - 0.155, x + 0.155, y + 0.155)
    for via, metal in levels:
        box(cell, via, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        box(cell, metal, x - 0.19, y - 0.19, x + 0.19, y + 0.19)


def wire(cell, layer, points, width):
    """Manhattan path through the points, square ends half a width past the first and last."""
    index = cell.layout().layer(*LAYERS[layer])
    path = pya.DPath([pya.DPoint(x, y) for x, y in points], width, width / 2, width / 2)
    cell.shapes(index).insert(path.polygon())


def pin(cell, layer, net, x1, y1, x2, y2):
    box(cell, layer + ".pin", x1, y1, x2, y2)
    index = cell.layout().layer(*LAYERS[layer + ".pin"])
    cell.shapes(index).insert(pya.DText(net, pya.DTrans((x1 + x2) / 2, (y1 + y2) / 2)))


def label(cell, layer, net, x, y):
    index = cell.layout().layer(*LAYERS[layer + ".text"])
    cell.shapes(index).insert(pya.DText(net, pya.DTrans(x, y)))


def draw_numpix_amp(layout):
    cell = layout.create_cell("numpix_amp")
    width = 10.7

    # Draw MIB as two rows of four 0.2/2 um fingers on one vbp poly bar
    row_a, row_b, head = 0.97, 1.71, 0.31
    box(cell, "NWell", 0, 0, width, 2.98)
    tap(cell, 0.24, 0.24, width - 0.24, 0.54, substrate=False)
    tap(cell, 0.24, 2.44, width - 0.24, 2.74, substrate=False)
    box(cell, "Metal1", 0, 0.24, width, 0.54)
    box(cell, "Metal1", 0, 2.44, width, 2.74)
    device(cell, "pmos", 0.8, 2, head, row_a, ng=4)
    device(cell, "pmos", 0.8, 2, head, row_b, ng=4)
    box(cell, "GatPoly", head + 0.37, row_a + 0.37, head + 9.69, row_b - 0.07)
    for finger in range(5):
        x = head + finger * 2.44 + 0.07
        if finger % 2 == 0:
            box(cell, "Metal1", x, 0.54, x + 0.16, 2.44)
        else:
            box(cell, "Metal1", x, row_a + 0.02, x + 0.16, row_b + 0.28)
            via1(cell, x + 0.08, row_a + 0.52)
    poly_contact(cell, head + 1.37, row_a + 0.52)
    via1(cell, head + 1.37, row_a + 0.52)
    wire(cell, "Metal2", [(0.145, row_a + 0.52), (head + 1.37, row_a + 0.52)], 0.29)
    wire(cell, "Metal2", [(head + 2.59, row_a + 0.52), (width - 0.25, row_a + 0.52)], 0.29)

    # Place the M3 and M2 stack as one row of same-orientation strips with end dummies
    left, rail_bottom = 0.3, 3.22
    centres = [rail_bottom + 0.815 + 0.78 * strip for strip in range(6)]
    centres.append(centres[-1] + 0.9)
    lengths = [8, 8, 8, 8, 8, 9, 9]
    rail_top = centres[-1] + 0.515
    tap(cell, 0.2, rail_bottom, width - 0.2, rail_bottom + 0.3, substrate=True)
    tap(cell, 0.2, rail_top, width - 0.2, rail_top + 0.3, substrate=True)
    box(cell, "Metal1", 0, rail_bottom, width, rail_bottom + 0.3)
    box(cell, "Metal1", 0, rail_top, width, rail_top + 0.3)
    box(cell, "Metal1", 0, rail_bottom, 0.19, rail_top + 0.3)
    for centre, length in zip(centres, lengths):
        device(cell, "nmos", 0.15, length, left, centre - 0.15)

    # Join the stack gates into one s1 plate, contacted above M2
    box(cell, "GatPoly", left + 0.37, centres[1] - 0.255, left + 8.37, centres[5] + 0.455)
    for x in (1.0, 3.0, 5.0, 7.0):
        box(cell, "Cont", left + x, centres[5] + 0.225, left + x + 0.16, centres[5] + 0.385)
    box(cell, "Metal1", left + 0.6, centres[5] + 0.225, left + 8.5, centres[5] + 0.385)
    bar = centres[5] + 0.305

    # Tie the dummies to vss
    x_mid = left + 4.5
    poly_contact(cell, x_mid, centres[0] - 0.295)
    box(cell, "Metal1", x_mid - 0.08, rail_bottom + 0.3, x_mid + 0.08, centres[0] - 0.2)
    poly_contact(cell, x_mid, centres[6] + 0.295)
    box(cell, "Metal1", x_mid - 0.08, centres[6] + 0.2, x_mid + 0.08, rail_top)
    for x, span in ((left + 0.07, centres[1]), (left + 8.51, centres[0])):
        box(cell, "Metal1", x, rail_bottom + 0.3, x + 0.16, span)
    for x in (left + 0.07, left + 9.51):
        box(cell, "Metal1", x, centres[6], x + 0.16, rail_top)

    # Link each drain to the next source along the gap above it
    for strip in range(1, 5):
        c = centres[strip]
        box(cell, "Metal1", left + 0.07, c + 0.31, left + 8.67, c + 0.47)
        box(cell, "Metal1", left + 0.07, c + 0.31, left + 0.23, c + 0.78)
        box(cell, "Metal1", left + 8.51, c, left + 8.67, c + 0.47)
    m_x, m_y = 5.9, centres[4] + 0.39
    via1(cell, m_x, m_y)

    # Drop the s1 bar to the MIB drains
    via1(cell, head + 2.59, bar)
    wire(cell, "Metal2", [(head + 2.59, row_a + 0.52), (head + 2.59, bar)], 0.29)

    # Place M1 and M4 in their own s1 well. The well stops 0.66 um short of the right edge, so the
    # reset cell's vdd well can sit 1.14 um inside its own edge and keep the 1.8 um between the wells.
    y_dev, x_m4 = rail_top + 0.85, 6.4
    x_m1 = x_m4 + 2.25
    y_m1 = y_dev + 0.1
    top = y_m1 + 1.64
    box(cell, "NWell", x_m4 - 0.31, rail_top + 0.54, x_m1 + 1.39, top)
    device(cell, "pmos", 2, 0.4, x_m4, y_dev, upright=True)
    device(cell, "pmos", 0.5, 0.3, x_m1, y_m1)
    tap(cell, x_m1 + 0.85, y_m1 + 0.98, x_m1 + 1.15, y_m1 + 1.4, substrate=False)

    # Contact M4's gate (m) at its left end
    gate_y = y_dev + 0.54
    box(cell, "GatPoly", x_m4 - 0.37, gate_y - 0.2, x_m4 - 0.07, gate_y + 0.2)
    box(cell, "Cont", x_m4 - 0.3, gate_y - 0.08, x_m4 - 0.14, gate_y + 0.08)
    box(cell, "Metal1", x_m4 - 0.655, gate_y - 0.14, x_m4 - 0.09, gate_y + 0.08)
    via1(cell, m_x, gate_y - 0.14)
    wire(cell, "Metal2", [(m_x, m_y), (m_x, gate_y - 0.14)], 0.29)

    # Route d from M2's drain to M4's lower head and M1's left head
    d_x = left + 9.59
    via1(cell, d_x, centres[5])
    box(cell, "Metal1", x_m4 + 1.9, y_dev - 0.005, x_m1 + 0.23, y_dev + 0.305)
    via1(cell, x_m4 + 2.1, y_dev + 0.15)
    wire(cell, "Metal2", [(d_x, centres[5]), (d_x, rail_top + 0.55), (x_m4 + 2.1, rail_top + 0.55),
                          (x_m4 + 2.1, y_dev + 0.15)], 0.29)

    # Take M1's gate (in) out to the right edge
    box(cell, "GatPoly", x_m1 + 0.34, y_m1 + 0.5, x_m1 + 0.64, y_m1 + 0.87)
    box(cell, "Cont", x_m1 + 0.41, y_m1 + 0.64, x_m1 + 0.57, y_m1 + 0.80)
    box(cell, "Metal1", x_m1 + 0.41, y_m1 + 0.59, x_m1 + 0.57, y_m1 + 1.0)
    in_y = y_m1 + 1.05
    assert abs(in_y - IN_Y) < 1e-6 and abs(top - HEIGHT) < 1e-6
    via1(cell, x_m1 + 0.49, in_y)
    wire(cell, "Metal2", [(x_m1 + 0.49, in_y), (width - 0.1, in_y)], 0.2)

    # Tie M1's source to the well tap and down the right side to the MIB drains
    trunk_x = width - 0.25
    box(cell, "Metal1", x_m1 + 0.75, y_m1, x_m1 + 1.15, y_m1 + 0.5)
    box(cell, "Metal1", x_m1 + 0.9, y_m1, x_m1 + 1.15, y_m1 + 1.4)
    via1(cell, x_m1 + 1.0, y_m1 + 0.25)
    wire(cell, "Metal2", [(trunk_x, row_a + 0.52), (trunk_x, y_m1 + 0.25), (x_m1 + 1.0, y_m1 + 0.25)], 0.29)

    # Place M8 level with M4's upper head and join their drains (outa)
    x_m8, y_m8 = 0.9, y_dev + 0.78
    device(cell, "nmos", 0.3, 4, x_m8, y_m8)
    box(cell, "Metal1", x_m8 + 0.07, rail_top + 0.3, x_m8 + 0.23, y_m8 + 0.3)
    box(cell, "GatPoly", x_m8 + 2.19, y_m8 - 0.37, x_m8 + 2.49, y_m8 - 0.07)
    box(cell, "Cont", x_m8 + 2.26, y_m8 - 0.30, x_m8 + 2.42, y_m8 - 0.14)
    via1(cell, x_m8 + 2.34, y_m8 - 0.22)
    wire(cell, "Metal2", [(0.145, y_m8 - 0.22), (x_m8 + 2.34, y_m8 - 0.22)], 0.29)
    outa_y = y_m8 + 0.15
    box(cell, "Metal1", x_m8 + 4.45, outa_y - 0.08, x_m4 + 0.2, outa_y + 0.08)
    via1(cell, x_m8 + 4.53, outa_y)
    wire(cell, "Metal2", [(x_m8 + 4.53, outa_y), (x_m8 + 4.53, top - 0.145)], 0.29)

    # Ports and probed nets
    pin(cell, "Metal1", "vdd", 0, 0.24, 0.3, 0.54)
    pin(cell, "Metal1", "vss", 0, rail_bottom, 0.3, rail_bottom + 0.3)
    pin(cell, "Metal2", "vbp", 0, row_a + 0.375, 0.29, row_a + 0.665)
    pin(cell, "Metal2", "vbn", 0, y_m8 - 0.365, 0.29, y_m8 - 0.075)
    pin(cell, "Metal2", "outa", x_m8 + 4.385, top - 0.29, x_m8 + 4.675, top)
    pin(cell, "Metal2", "in", width - 0.2, in_y - 0.1, width, in_y + 0.1)
    label(cell, "Metal2", "s1", trunk_x, 5.0)
    label(cell, "Metal2", "d", d_x, centres[6])
    label(cell, "Metal2", "m", m_x, centres[5])
    return cell


def draw_numpix_rst(layout):
    cell = layout.create_cell("numpix_rst")
    in_y, top = IN_Y, HEIGHT

    # Stand M5 up from the vdd tie and put M6 beside its upper end, drain on the in row
    x_p, y_m5 = 1.45, 0.31
    x_m6, y_m6 = x_p + 0.69, in_y - 1.09
    width = x_p + 1.42
    box(cell, "NWell", x_p - 0.31, 0, width, top)
    device(cell, "pmos", 0.15, 10, x_p, y_m5, upright=True)
    device(cell, "pmos", 0.15, 0.5, x_m6, y_m6, upright=True)
    tap(cell, x_p + 0.71, 0.24, x_p + 1.01, 0.69, substrate=False)
    box(cell, "Metal1", 0, 0.24, width, 0.54)
    box(cell, "Metal1", x_p + 0.02, y_m5 + 10.51, x_m6 + 0.28, y_m5 + 10.67)
    box(cell, "Metal1", x_m6 + 0.02, y_m6 + 0.07, x_m6 + 0.28, y_m5 + 10.67)

    # Join both gates round M6's source and take vrst down to the bottom edge
    box(cell, "GatPoly", x_m6 + 0.37, y_m6 - 0.36, x_m6 + 0.57, y_m6 + 0.87)
    box(cell, "GatPoly", x_p + 0.25, y_m6 - 0.36, x_m6 + 0.57, y_m6 - 0.16)
    box(cell, "GatPoly", x_p + 0.3, 1.45, x_p + 0.6, 1.75)
    box(cell, "Cont", x_p + 0.37, 1.52, x_p + 0.53, 1.68)
    via1(cell, x_p + 0.45, 1.6)
    wire(cell, "Metal2", [(x_p + 0.45, 1.6), (x_p + 0.45, 0.145)], 0.29)

    # Stand M7 between the cell edge and the well, drain on the in row
    x_m7, y_m7 = 0.5, in_y - 1.59
    device(cell, "nmos", 0.15, 1, x_m7, y_m7, upright=True)
    tap(cell, 0.2, 3.22, 0.85, 3.67, substrate=True)
    box(cell, "Metal1", 0, 3.22, 0.85, 3.52)

    # Take M7's gate (vfb) down to the bottom edge
    gate_y = y_m7 + 0.6
    box(cell, "GatPoly", x_m7 + 0.295, gate_y - 0.15, x_m7 + 0.595, gate_y + 0.15)
    box(cell, "Cont", x_m7 + 0.365, gate_y - 0.08, x_m7 + 0.525, gate_y + 0.08)
    box(cell, "Metal1", x_m7 + 0.315, gate_y - 0.08, x_m7 + 0.78, gate_y + 0.08)
    box(cell, "Metal1", x_m7 + 0.545, gate_y - 0.41, x_m7 + 0.78, gate_y + 0.08)
    via1(cell, x_m7 + 0.7, gate_y - 0.41)
    wire(cell, "Metal2", [(x_m7 + 0.7, gate_y - 0.41), (x_m7 + 0.7, 0.145)], 0.29)

    # Run in straight from the left edge over M7's drain to M6's drain
    via1(cell, x_m7 + 0.15, in_y)
    via1(cell, x_m6 + 0.15, in_y)
    wire(cell, "Metal2", [(0.1, in_y), (x_m6 + 0.15, in_y)], 0.2)

    # Run outa 0.7 um under in and up past in's end. Magic extracts 0.25 fF between the two, which is
    # the drawn form of the schematic's CF, so move this offset only with the extraction at hand.
    outa_x, outa_y = width - 0.115, in_y - 0.7
    via1(cell, x_m7 + 0.15, y_m7 + 0.15)
    wire(cell, "Metal2", [(x_m7 + 0.15, y_m7 + 0.15), (x_m7 + 0.15, outa_y), (outa_x, outa_y), (outa_x, top - 0.1)], 0.2)

    # Ports
    pin(cell, "Metal2", "in", 0, in_y - 0.1, 0.2, in_y + 0.1)
    pin(cell, "Metal2", "outa", outa_x - 0.1, top - 0.2, outa_x + 0.1, top)
    pin(cell, "Metal2", "vfb", x_m7 + 0.555, 0, x_m7 + 0.845, 0.29)
    pin(cell, "Metal2", "vrst", x_p + 0.305, 0, x_p + 0.595, 0.29)
    pin(cell, "Metal1", "vdd", 0, 0.24, 0.3, 0.54)
    pin(cell, "Metal1", "vss", 0, 3.22, 0.3, 3.52)
    return cell


def draw_numpix_inj(layout):
    cell = layout.create_cell("numpix_inj")

    # Bring the top plate (in) down to Metal2 at the bottom edge through a Metal5 island
    centre, island = 1.17, 0.63
    plate = island + 0.31 + 0.21
    box(cell, "TopMetal1", centre - 0.82, 0, centre + 0.82, plate + 1.805)
    box(cell, "TopVia1", centre - 0.21, island - 0.21, centre + 0.21, island + 0.21)
    box(cell, "Metal5", centre - 0.31, island - 0.31, centre + 0.31, island + 0.31)
    via_stack(cell, centre, island, 5)
    wire(cell, "Metal2", [(centre, island), (centre, 0.1)], 0.2)

    # Place the capacitor with its bottom plate (Metal5) on inj
    capacitor = layout.create_cell("cmim", "SG13_dev", {"w": "1.14u", "l": "1.15u"})
    cell.insert(pya.DCellInstArray(capacitor.cell_index(), pya.DTrans(centre - 0.57, plate + 0.6)))
    via_stack(cell, 2.04, plate + 1.175, 5)
    box(cell, "Metal2", 1.85, plate + 0.985, 2.34, plate + 1.365)

    pin(cell, "Metal2", "in", centre - 0.1, 0, centre + 0.1, 0.2)
    pin(cell, "Metal2", "inj", 2.34 - 0.29, plate + 1.03, 2.34, plate + 1.32)
    return cell


def write(cell, folder="build/gds"):
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, cell.name + ".gds")
    cell.write(path)
    extent = cell.dbbox()
    print(f"{path}: {extent.width():.2f} x {extent.height():.2f} um, lower left {extent.left:.2f} {extent.bottom:.2f}")


if __name__ == "__main__":
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    for draw in (draw_numpix_amp, draw_numpix_rst, draw_numpix_inj):
        write(draw(layout))
