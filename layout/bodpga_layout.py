# ------------------------------------------------------------------------------
# bodpga_layout.py : drawn input stage, second stage and load matrix
# ------------------------------------------------------------------------------

import math
import os
import sys

import klayout.db as db

GRID = 0.005

# ------------------------------------------------------------------------------
# Layers
# ------------------------------------------------------------------------------

LAYERS = {
    "nwell":  (64, 20),
    "diff":   (65, 20),
    "tap":    (65, 44),
    "poly":   (66, 20),
    "marker": (66, 13),      # poly resistor body
    "licon":  (66, 44),
    "li":     (67, 20),
    "li_txt": (67, 5),
    "mcon":   (67, 44),
    "met1":   (68, 20),
    "m1_txt": (68, 5),
    "via":    (68, 44),
    "met2":   (69, 20),
    "m2_txt": (69, 5),
    "via2":   (69, 44),
    "met3":   (70, 20),
    "m3_txt": (70, 5),
    "rpm":    (86, 20),
    "nsdm":   (93, 44),
    "psdm":   (94, 20),
    "npc":    (95, 20),
    "lvtn":   (125, 44),
}

# ------------------------------------------------------------------------------
# Rules used by the unit devices, in um
# ------------------------------------------------------------------------------

CONTACT       = 0.17     # licon and mcon
LICON_PITCH   = 0.34
MCON_PITCH    = 0.36
STRIP         = 0.29     # source or drain strip between gates
LICON_INSET   = 0.06     # licon inside diff, and from the gate
LI_END        = 0.08     # li past the last licon
M1_STRIP      = 0.26     # met1 on a strip, wide enough for a via
M1_END        = 0.06     # met1 past the last mcon
ENDCAP        = 0.13     # poly past the diff
STRAP_GAP     = 0.20     # diff to the gate strap
STRAP         = 0.33     # poly strap height, licon plus 0.08 each side
VIA           = 0.15
VIA_SIDE      = 0.055
VIA_END       = 0.085
VIA2          = 0.20
IMPLANT       = 0.125    # nsdm or psdm past diff
LVTN          = 0.18
WELL          = 0.18     # nwell past pdiff or n-tap
RES_HEAD      = 2.08     # poly past the resistor body at each end
RES_SLOT      = 2.00
RES_RPM       = 0.20
RES_PSDM      = 0.11
RES_NPC       = 0.095


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def fit(length, size, pitch, inset):
    """Count and first offset of cuts that fit in a length."""
    count = int((length - 2 * inset - size) // pitch + 1 + 1e-9)
    count = max(count, 1)
    span  = (count - 1) * pitch + size
    return count, snap((length - span) / 2)


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

class Drawing:
    """One cell with shape, label and bounding helpers."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell   = layout.create_cell(name)
        self.index  = {key: layout.layer(*number)
                       for key, number in LAYERS.items()}

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.shapes(self.index[layer]).insert(db.DBox(x0, y0, x1, y1))
        return (x0, y0, x1, y1)

    def label(self, metal, x, y, text):
        layer = {"li": "li_txt", "met1": "m1_txt", "met2": "m2_txt",
                 "met3": "m3_txt"}[metal]
        self.cell.shapes(self.index[layer]).insert(
            db.DText(text, db.DTrans(snap(x), snap(y))))

    def bounds(self, layer):
        region = db.Region(self.cell.begin_shapes_rec(self.index[layer]))
        return region.bbox().to_dtype(self.layout.dbu)


def row_of_cuts(drawing, layer, x0, y0, x1, y1, size, pitch, inset=0.0):
    """Square cuts centred in a box, in a row along its long side."""
    if x1 - x0 >= y1 - y0:
        count, start = fit(x1 - x0, size, pitch, inset)
        yc = (y0 + y1) / 2
        for k in range(count):
            x = x0 + start + k * pitch
            drawing.box(layer, x, yc - size / 2, x + size, yc + size / 2)
    else:
        count, start = fit(y1 - y0, size, pitch, inset)
        xc = (x0 + x1) / 2
        for k in range(count):
            y = y0 + start + k * pitch
            drawing.box(layer, xc - size / 2, y, xc + size / 2, y + size)


# ------------------------------------------------------------------------------
# Vias
# ------------------------------------------------------------------------------

def via1(drawing, x, y, along="x"):
    """met1 to met2 cut with its enclosures, long side along x or y."""
    half = VIA / 2
    side = half + VIA_SIDE
    end  = half + VIA_END
    drawing.box("via", x - half, y - half, x + half, y + half)
    if along == "x":
        drawing.box("met1", x - end, y - side, x + end, y + side)
        drawing.box("met2", x - end, y - side, x + end, y + side)
    else:
        drawing.box("met1", x - side, y - end, x + side, y + end)
        drawing.box("met2", x - side, y - end, x + side, y + end)


def via2(drawing, x, y, along="x"):
    """met2 to met3 cut with its enclosures."""
    half = VIA2 / 2
    drawing.box("via2", x - half, y - half, x + half, y + half)
    if along == "x":
        drawing.box("met2", x - half - 0.085, y - half - 0.04,
                    x + half + 0.085, y + half + 0.04)
    else:
        drawing.box("met2", x - half - 0.04, y - half - 0.085,
                    x + half + 0.04, y + half + 0.085)
    drawing.box("met3", x - half - 0.065, y - half - 0.065,
                x + half + 0.065, y + half + 0.065)


def li_via1(drawing, x, y):
    """mcon and via1 stacked on a vertical li strip."""
    drawing.box("mcon", x - CONTACT / 2, y - CONTACT / 2, x + CONTACT / 2,
                y + CONTACT / 2)
    via1(drawing, x, y, "y")


def li_stack(drawing, x0, y0, x1, y1):
    """mcons and met1 over an li box, for a contact row to met1."""
    row_of_cuts(drawing, "mcon", x0, y0, x1, y1, CONTACT, MCON_PITCH)
    if x1 - x0 >= y1 - y0:
        count, start = fit(x1 - x0, CONTACT, MCON_PITCH, 0)
        first = x0 + start
        last  = first + (count - 1) * MCON_PITCH + CONTACT
        yc    = (y0 + y1) / 2
        return drawing.box("met1", first - M1_END, yc - M1_STRIP / 2,
                           last + M1_END, yc + M1_STRIP / 2)
    count, start = fit(y1 - y0, CONTACT, MCON_PITCH, 0)
    first = y0 + start
    last  = first + (count - 1) * MCON_PITCH + CONTACT
    xc    = (x0 + x1) / 2
    return drawing.box("met1", xc - M1_STRIP / 2, first - M1_END,
                       xc + M1_STRIP / 2, last + M1_END)


# ------------------------------------------------------------------------------
# MOS unit
# ------------------------------------------------------------------------------

class Mos:
    """Where a drawn MOS unit can be reached from met1."""

    def __init__(self, strips, strip_y, gate_y, gate_x, box):
        self.strips  = strips      # x centre of each source or drain strip
        self.strip_y = strip_y     # (y0, y1) of the strip met1
        self.gate_y  = gate_y      # (y0, y1) of the gate strap met1
        self.gate_x  = gate_x      # (x0, x1) of the gate strap met1
        self.box     = box         # diff with implant, for spacing


def mos(drawing, x, y, kind, w, l, fingers, lvt=False, gate="top",
        metal=True):
    """Multi-finger MOS with diff along x and the gate strap above or
    below. Strip 0 is at the left; the caller assigns source and drain.
    Without metal the strips stop at li, and strip_y is the li extent."""
    pitch  = l + STRIP
    length = fingers * l + (fingers + 1) * STRIP
    drawing.box("diff", x, y, x + length, y + w)

    # Source and drain strips
    strips = []
    count, start = fit(w, CONTACT, LICON_PITCH, LICON_INSET)
    licon_y0 = y + start
    licon_y1 = licon_y0 + (count - 1) * LICON_PITCH + CONTACT
    li_y0, li_y1 = licon_y0 - LI_END, licon_y1 + LI_END
    strip_box = None
    for index in range(fingers + 1):
        xc = x + STRIP / 2 + index * pitch
        for k in range(count):
            ly = licon_y0 + k * LICON_PITCH
            drawing.box("licon", xc - CONTACT / 2, ly, xc + CONTACT / 2,
                        ly + CONTACT)
        strip_box = drawing.box("li", xc - CONTACT / 2, li_y0,
                                xc + CONTACT / 2, li_y1)
        if metal:
            strip_box = li_stack(drawing, xc - CONTACT / 2, li_y0,
                                 xc + CONTACT / 2, li_y1)
        strips.append(snap(xc))

    # Gates and strap
    first = x + STRIP
    last  = x + STRIP + (fingers - 1) * pitch + l
    xc    = (first + last) / 2
    sx0   = min(first, xc - (CONTACT / 2 + 0.05))
    sx1   = max(last, xc + (CONTACT / 2 + 0.05))
    if gate == "top":
        s0 = y + w + STRAP_GAP
        s1 = s0 + STRAP
        for index in range(fingers):
            gx = x + STRIP + index * pitch
            drawing.box("poly", gx, y - ENDCAP, gx + l, s1)
    else:
        s1 = y - STRAP_GAP
        s0 = s1 - STRAP
        for index in range(fingers):
            gx = x + STRIP + index * pitch
            drawing.box("poly", gx, s0, gx + l, y + w + ENDCAP)
    drawing.box("poly", sx0, s0, sx1, s1)

    licon_x0 = sx0 + 0.05
    licon_x1 = sx1 - 0.05
    count, offset = fit(licon_x1 - licon_x0, CONTACT, LICON_PITCH, 0)
    cy0 = s0 + 0.08
    for k in range(count):
        lx = licon_x0 + offset + k * LICON_PITCH
        drawing.box("licon", lx, cy0, lx + CONTACT, cy0 + CONTACT)
    cx0 = licon_x0 + offset
    cx1 = cx0 + (count - 1) * LICON_PITCH + CONTACT
    drawing.box("npc", cx0 - 0.1, cy0 - 0.1, cx1 + 0.1, cy0 + CONTACT + 0.1)
    drawing.box("li", cx0 - LI_END, cy0, cx1 + LI_END, cy0 + CONTACT)
    row_of_cuts(drawing, "mcon", cx0 - LI_END, cy0, cx1 + LI_END,
                cy0 + CONTACT, CONTACT, MCON_PITCH)
    mcount, moffset = fit(cx1 - cx0 + 2 * LI_END, CONTACT, MCON_PITCH, 0)
    m0 = cx0 - LI_END + moffset - M1_END
    m1 = m0 + (mcount - 1) * MCON_PITCH + CONTACT + 2 * M1_END
    g0 = cy0 + CONTACT / 2 - 0.145
    g1 = cy0 + CONTACT / 2 + 0.145
    drawing.box("met1", m0, g0, m1, g1)

    # Implants and wells
    implant = "nsdm" if kind == "n" else "psdm"
    box = drawing.box(implant, x - IMPLANT, y - IMPLANT, x + length + IMPLANT,
                      y + w + IMPLANT)
    if lvt:
        drawing.box("lvtn", x - LVTN, min(y, s0) - LVTN,
                    x + length + LVTN, max(y + w, s1) + LVTN)
    return Mos(strips, (strip_box[1], strip_box[3]), (snap(g0), snap(g1)),
               (snap(m0), snap(m1)), box)


def mos_width(l, fingers):
    return snap(fingers * l + (fingers + 1) * STRIP)


# ------------------------------------------------------------------------------
# Taps
# ------------------------------------------------------------------------------

def tap(drawing, x0, y0, x1, y1, kind):
    """Substrate (p) or n-well (n) tap with li and met1 over it."""
    x0, x1 = sorted((x0, x1))
    y0, y1 = sorted((y0, y1))
    drawing.box("tap", x0, y0, x1, y1)
    implant = "psdm" if kind == "p" else "nsdm"
    drawing.box(implant, x0 - IMPLANT, y0 - IMPLANT, x1 + IMPLANT,
                y1 + IMPLANT)
    if x1 - x0 >= y1 - y0:
        count, start = fit(x1 - x0, CONTACT, LICON_PITCH, LICON_INSET)
        yc = (y0 + y1) / 2
        lx0 = x0 + start
        lx1 = lx0 + (count - 1) * LICON_PITCH + CONTACT
        for k in range(count):
            lx = lx0 + k * LICON_PITCH
            drawing.box("licon", lx, yc - CONTACT / 2, lx + CONTACT,
                        yc + CONTACT / 2)
        drawing.box("li", lx0 - LI_END, yc - CONTACT / 2, lx1 + LI_END,
                    yc + CONTACT / 2)
        return li_stack(drawing, lx0 - LI_END, yc - CONTACT / 2,
                        lx1 + LI_END, yc + CONTACT / 2)
    count, start = fit(y1 - y0, CONTACT, LICON_PITCH, LICON_INSET)
    xc = (x0 + x1) / 2
    ly0 = y0 + start
    ly1 = ly0 + (count - 1) * LICON_PITCH + CONTACT
    for k in range(count):
        ly = ly0 + k * LICON_PITCH
        drawing.box("licon", xc - CONTACT / 2, ly, xc + CONTACT / 2,
                    ly + CONTACT)
    drawing.box("li", xc - CONTACT / 2, ly0 - LI_END, xc + CONTACT / 2,
                ly1 + LI_END)
    return li_stack(drawing, xc - CONTACT / 2, ly0 - LI_END,
                    xc + CONTACT / 2, ly1 + LI_END)


# ------------------------------------------------------------------------------
# res_high_po unit
# ------------------------------------------------------------------------------

class Resistor:
    """The two head pads of a drawn resistor, in met1."""

    def __init__(self, low, high, box):
        self.low  = low            # (x0, y0, x1, y1) met1 of the lower head
        self.high = high           # the same of the upper head
        self.box  = box            # poly outline


def resistor(drawing, x, y, l, w=1.0, implants=True):
    """Vertical res_high_po from (x, y), lower left of its poly."""
    top = y + l + 2 * RES_HEAD
    drawing.box("poly", x, y, x + w, top)
    drawing.box("marker", x, y + RES_HEAD, x + w, y + RES_HEAD + l)

    pads = []
    for head in (y, y + RES_HEAD + l):
        s0 = head + RES_HEAD - RES_SLOT if head == y else head
        s1 = s0 + RES_SLOT
        gap = max(0.17, w - 2 * 0.19 - 2 * 0.2)
        if w >= 2 * 0.19 + 0.17 + 2 * 0.08:
            left  = x + (w - 2 * 0.19 - gap) / 2
            slots = [left, left + 0.19 + gap]
        else:
            slots = [x + (w - 0.19) / 2]
        for sx in slots:
            drawing.box("licon", sx, s0, sx + 0.19, s1)
        lx0 = slots[0] - LI_END
        lx1 = slots[-1] + 0.19 + LI_END
        drawing.box("li", lx0, s0 - LI_END, lx1, s1 + LI_END)
        pads.append(li_stack(drawing, lx0, s0 - LI_END, lx1, s1 + LI_END))

    if implants:
        resistor_implants(drawing, x, y, x + w, top)
    return Resistor(pads[0], pads[1], (snap(x), snap(y), snap(x + w),
                                       snap(top)))


def resistor_implants(drawing, x0, y0, x1, y1):
    """rpm, psdm and npc over the poly of one or more resistors."""
    drawing.box("rpm", x0 - RES_RPM, y0 - RES_RPM, x1 + RES_RPM, y1 + RES_RPM)
    drawing.box("psdm", x0 - RES_PSDM, y0 - RES_PSDM, x1 + RES_PSDM,
                y1 + RES_PSDM)
    drawing.box("npc", x0 - RES_NPC, y0 - RES_NPC, x1 + RES_NPC, y1 + RES_NPC)


def resistor_length(l):
    return snap(l + 2 * RES_HEAD)


# ------------------------------------------------------------------------------
# Input stage
# ------------------------------------------------------------------------------

def draw_input(layout):
    """IB row over the M1 quad over the RS row, MS at the row's centre."""
    drawing = Drawing(layout, "bodpga_input")
    box     = drawing.box

    def bar(x0, x1, y, height=0.30):
        return box("met2", x0, y - height / 2, x1, y + height / 2)

    def trunk(x, y0, y1):
        return box("met3", x - 0.165, y0 - 0.165, x + 0.165, y1 + 0.165)

    def stack(x, y1, y2):
        """met1 to met3 at x, via1 at y1 and via2 at y2."""
        via1(drawing, x, y1, "y")
        box("met2", x - 0.13, min(y1, y2), x + 0.13, max(y1, y2))
        via2(drawing, x, y2)

    # --------------------------------------------------------------------------
    # Degeneration RS: one row, MS in a gap at its centre
    # --------------------------------------------------------------------------

    # (top head, bottom head) of each resistor, left to right
    order = [("vss", "vss"), ("m_2", "m_1"), ("s_p", "x_p"), ("m_0", "x_p"),
             ("m_0", "m_1"), ("m_3", "m_2"), ("m_3", "x_n"), ("s_n", "x_n"),
             ("m_3", "x_n"), ("vss", "vss")]
    pitch, gap = 1.4, 3.25
    xs = [-gap / 2 - 1.0 - pitch * (4 - i) for i in range(5)]
    xs += [-x - 1.0 for x in reversed(xs)]
    for x in xs:
        resistor(drawing, x, 0, 3.6, implants=False)
    top    = resistor_length(3.6)
    centre = [x + 0.5 for x in xs]
    for x0, x1 in ((xs[0], xs[4] + 1.0), (xs[5], xs[9] + 1.0)):
        resistor_implants(drawing, x0, 0, x1, top)

    # Bus levels over the bottom heads and the top heads
    b_m, b_xp, b_xn = 0.50, 1.30, 1.85
    t_m, t_s        = 6.10, 7.35

    # Adjacent heads of one net
    for i in range(9):
        for side, (y0, y1) in ((0, (6.60, 6.90)), (1, (0.90, 1.20))):
            if order[i][side] == order[i + 1][side] != "vss" and i != 4:
                box("met1", centre[i] - 0.13, y0, centre[i + 1] + 0.13, y1)

    # Dummies to p-taps at both ends
    # Keep each p-tap 0.7 from the poly, so that its psdm clears the row's.
    for index, sign in ((0, -1), (9, 1)):
        edge  = xs[index] + (0.0 if sign < 0 else 1.0)
        tap_x = edge + sign * (0.7 + 0.205)
        tap(drawing, tap_x - 0.205, 0, tap_x + 0.205, top, "p")
        drawing.label("met1", tap_x, top / 2, "vss")
        for y0, y1 in ((6.60, 6.90), (0.90, 1.20)):
            box("met1", min(tap_x, centre[index]) - 0.13, y0,
                max(tap_x, centre[index]) + 0.13, y1)

    # m_1, m_3 and the m_2 link over RM_3
    for i, level in ((1, b_m), (4, b_m), (6, t_m), (8, t_m), (1, t_m)):
        via1(drawing, centre[i], level, "y")
    bar(centre[1] - 0.13, centre[4] + 0.13, b_m)
    bar(centre[6] - 0.13, centre[8] + 0.13, t_m)
    bar(centre[1] - 0.13, centre[5] + 0.185, t_m)
    via2(drawing, centre[5], t_m)
    stack(centre[5], b_m, -0.10)
    trunk(centre[5], -0.10, t_m)

    # Switch MS, x_p and x_n on bars of equal length
    ms = mos(drawing, -mos_width(0.15, 4) / 2, 0.9, "n", 5, 0.15, 4,
             gate="bottom")
    via1(drawing, centre[3], b_xp, "y")
    via1(drawing, centre[6], b_xn, "y")
    bar(centre[3] - 0.13, ms.strips[4] + 0.13, b_xp)
    bar(ms.strips[0] - 0.13, centre[6] + 0.13, b_xn)
    for k, strip in enumerate(ms.strips):
        via1(drawing, strip, b_xn if k % 2 else b_xp, "y")

    # --------------------------------------------------------------------------
    # Inverter for degen_b, below MS
    # --------------------------------------------------------------------------

    y_inv = -3.0
    inv_n = mos(drawing, -0.585, y_inv, "n", 1, 0.15, 1, gate="bottom")
    inv_p = mos(drawing, 0.8, y_inv, "p", 2, 0.15, 1, gate="bottom")
    box("met1", inv_n.gate_x[0], inv_n.gate_y[0], inv_p.gate_x[1],
        inv_n.gate_y[1])
    drawing.label("met1", 0.4, sum(inv_n.gate_y) / 2, "degen")

    # Output up to the MS gate strap
    box("met1", -0.13, inv_n.strip_y[1] - 0.1, 0.13, sum(ms.gate_y) / 2)
    box("met1", -0.13, -0.90, inv_p.strips[0] + 0.13, -0.60)
    box("met1", inv_p.strips[0] - 0.13, inv_p.strip_y[1] - 0.1,
        inv_p.strips[0] + 0.13, -0.60)

    # p-tap for MIn, n-tap and n-well for MIp
    tap(drawing, -1.595, y_inv - 0.5, -1.185, y_inv + 1.5, "p")
    drawing.label("met1", -1.39, y_inv + 1.2, "vss")
    box("met1", -1.39, y_inv + 0.35, inv_n.strips[0], y_inv + 0.65)
    tap(drawing, 2.13, y_inv, 2.54, y_inv + 2, "n")
    box("met1", inv_p.strips[1], y_inv + 0.85, 2.335, y_inv + 1.15)
    box("nwell", 0.62, y_inv - 0.71, 2.72, y_inv + 2.18)

    # --------------------------------------------------------------------------
    # Input pair M1: ABBA over BAAB
    # --------------------------------------------------------------------------

    # One finger of 12.5 per unit keeps M1 in the model's W bin of Mc,
    # whose fingers are as wide, so that node d follows node S.
    finger  = 12.5
    width   = mos_width(0.5, 1)
    step    = width + 0.6
    left    = -(4 * width + 3 * 0.6) / 2
    y_low   = top + 1.0
    y_up    = y_low + finger + 2 * 0.51 + 1.3
    trunk_x = {"a_p": -5.7, "a_n": 5.7, "s_p": centre[2], "s_n": centre[7]}

    # Rows with their strap side and bus levels above the diff, p and n
    # levels swapped between the rows
    rows = (("ABBA", y_up, "bottom", {"a_p": 11.0, "a_n": 8.0, "s_p": 4.5,
                                      "s_n": 1.5}),
            ("BAAB", y_low, "top", {"a_n": 11.0, "a_p": 8.0, "s_n": 4.5,
                                    "s_p": 1.5}))

    # inp and inn buses in the channel between the two gate straps
    channel  = y_low + finger + 0.51
    gate_bus = {"A": channel + 0.9, "B": channel + 0.4}

    for pattern, y, gate, levels in rows:
        for col, side in enumerate(pattern):
            x    = left + col * step
            unit = mos(drawing, x, y, "n", finger, 0.5, 1, lvt=True,
                       gate=gate)
            end  = "p" if side == "A" else "n"
            for k, strip in enumerate(unit.strips):
                net = ("a_" if k == 1 else "s_") + end
                via1(drawing, strip, y + levels[net], "y")

            # Gate stub to its channel bus, mirrored about the centre
            shift = 0.4 if (col < 2) == (gate == "top") else -0.4
            stub  = x + width / 2 + shift
            level = gate_bus[side]
            strap = unit.gate_y[1] if gate == "bottom" else unit.gate_y[0]
            box("met1", stub - 0.13, level, stub + 0.13, strap)
            box("met1", min(stub - 0.13, unit.gate_x[0]), unit.gate_y[0],
                max(stub + 0.13, unit.gate_x[1]), unit.gate_y[1])
            via1(drawing, stub, level, "y")

        # Each bus from its trunk to the far end of the row
        last = unit.strips[-1]
        for net, level in levels.items():
            sign = -1 if net.endswith("p") else 1
            x0, x1 = sorted((trunk_x[net] + sign * 0.185,
                             -sign * (last + 0.13)))
            bar(x0, x1, y + level)
            via2(drawing, trunk_x[net], y + level)

    for side, name in (("A", "inp"), ("B", "inn")):
        bar(left, -left, gate_bus[side])
        drawing.label("met2", 0, gate_bus[side], name)

    # Shared implants and p-taps
    # Cover the quad with one nsdm and one lvtn, because the units' own
    # boxes leave gaps under the 0.38 spacing.
    quad_top = y_up + finger
    box("nsdm", left - IMPLANT, y_low - IMPLANT, -left + IMPLANT,
        quad_top + IMPLANT)
    box("lvtn", left - LVTN, y_low - LVTN, -left + LVTN, quad_top + LVTN)
    for sign in (-1, 1):
        x0 = 5.1 if sign > 0 else -5.51
        tap(drawing, x0, y_low, x0 + 0.41, quad_top, "p")
        drawing.label("met1", sign * 5.305, (y_low + quad_top) / 2, "vss")

    # Node S down to RAp and RAn
    for net, index in (("s_p", 2), ("s_n", 7)):
        stack(centre[index], t_s, t_s + 0.55)
        trunk(centre[index], t_s + 0.55, y_up + rows[0][3][net])
        drawing.label("met3", centre[index], y_low - 0.5, net)

    # --------------------------------------------------------------------------
    # IB sources: ABBAABBAAB, two fingers each, dummies at both ends
    # --------------------------------------------------------------------------

    y_ib   = quad_top + 1.6
    main   = mos_width(1.0, 20)
    ib     = mos(drawing, -main / 2, y_ib, "p", 4, 1.0, 20, lvt=True,
                 gate="bottom")
    drawing.label("met1", 0, sum(ib.gate_y) / 2, "vbp")
    edge   = main / 2 + 0.5 + mos_width(1.0, 1)
    y_tap  = y_ib + 4 + 0.6
    rail   = tap(drawing, -edge, y_tap, edge, y_tap + 0.41, "n")
    rail_y = (rail[1] + rail[3]) / 2
    drawing.label("met1", 0, rail_y, "vdd")

    # Dummies with the gate tied to an outer strip, sources up to the n-tap
    sources = ib.strips[0::2]
    for x0, outer in ((-edge, 0), (main / 2 + 0.5, 1)):
        dummy = mos(drawing, x0, y_ib, "p", 4, 1.0, 1, lvt=True,
                    gate="bottom")
        sources += dummy.strips
        strip = dummy.strips[outer]
        box("met1", strip - 0.13, dummy.gate_y[0], strip + 0.13,
            dummy.strip_y[0] + 0.1)
        box("met1", min(strip - 0.13, dummy.gate_x[0]), dummy.gate_y[0],
            max(strip + 0.13, dummy.gate_x[1]), dummy.gate_y[1])
    for strip in sources:
        box("met1", strip - 0.13, ib.strip_y[1] - 0.1, strip + 0.13, rail_y)

    # Drains on two buses, trunks down to the quad
    ib_levels = {"a_p": 1.4, "a_n": 2.6}
    for index, side in enumerate("ABBAABBAAB"):
        net = "a_p" if side == "A" else "a_n"
        via1(drawing, ib.strips[2 * index + 1], y_ib + ib_levels[net], "y")
    for net, level in ib_levels.items():
        bar(ib.strips[1] - 0.13, ib.strips[-2] + 0.13, y_ib + level)
        via2(drawing, trunk_x[net], y_ib + level)
        trunk(trunk_x[net], y_low + rows[1][3][net], y_ib + level)
        drawing.label("met3", trunk_x[net], y_up - 0.5, net)

    # Shared implants and n-well
    box("psdm", -edge - IMPLANT, y_ib - IMPLANT, edge + IMPLANT,
        y_ib + 4 + IMPLANT)
    box("lvtn", -edge - LVTN, y_ib - 0.53 - LVTN, edge + LVTN, y_ib + 4 + LVTN)
    box("nwell", -edge - WELL, y_ib - 0.71, edge + WELL, y_tap + 0.41 + WELL)

    # vdd down the right side to MIp
    vdd_x = 10.0
    via1(drawing, vdd_x, rail_y, "x")
    box("met2", vdd_x - 0.13, rail_y, vdd_x + 0.13, rail_y + 0.55)
    via2(drawing, vdd_x, rail_y + 0.55)
    trunk(vdd_x, y_inv + 1.6, rail_y + 0.55)
    via2(drawing, vdd_x, y_inv + 1.6)
    bar(2.335 - 0.13, vdd_x + 0.185, y_inv + 1.6)
    via1(drawing, 2.335, y_inv + 1.6, "y")
    return drawing


# ------------------------------------------------------------------------------
# Second stage
# ------------------------------------------------------------------------------

def draw_output(layout):
    """Second stage, from the bottom up: the M6 and M14 array, the Mc
    cascodes, the MP sources in their n-well, and the resistor row.
    met2 buses run along x over each row, met3 risers join the rows."""
    drawing = Drawing(layout, "bodpga_output")
    box     = drawing.box
    half    = M1_STRIP / 2
    centre  = 20.3                   # x centre of every row
    edge    = 2 * centre             # width of the p-tap rows

    def bus(x0, x1, y):
        box("met2", x0, y - 0.15, x1, y + 0.15)

    def stub(x, y_strap, y_bus):
        box("met1", x - half, y_strap, x + half, y_bus)
        via1(drawing, x, y_bus, along="y")

    def riser(x, *ys):
        for y in ys:
            via2(drawing, x, y)
        box("met3", x - 0.2, min(ys) - 0.2, x + 0.2, max(ys) + 0.2)

    def ptap(y):
        met1 = tap(drawing, 0, y, edge, y + 0.41, "p")
        return (met1[1] + met1[3]) / 2

    def implant(layer, x0, x1, y0, y1, margin):
        box(layer, x0 - margin, y0 - margin, x1 + margin, y1 + margin)

    # --------------------------------------------------------------------------
    # M6 and M14 array
    # --------------------------------------------------------------------------
    # Units of nfet_01v8 w=2x6 l=1, drain | vss | drain, at a 3.3 pitch:
    #   row 1   x C D D C B A C D D C x     gate strap below
    #   row 0   x C D D C A B C D D C x     gate strap above
    # A M6p, B M6n, C M14p, D M14n, x dummy. Row 1 is row 0 turned about
    # the centre, so all four groups share the array's centroid.
    m_rows  = ("xCDDCABCDDCx", "xCDDCBACDDCx")
    m_pitch = 3.3
    m_width = mos_width(1, 2)
    m_x0    = snap(centre - 6 * m_pitch + (m_pitch - m_width) / 2)
    m_x1    = m_x0 + 11 * m_pitch + m_width
    gate_of = {"A": "a_p", "B": "a_n", "C": "a_p", "D": "a_n"}
    net_of  = {"A": "s_p", "B": "s_n", "C": "d_p", "D": "d_n"}
    lane    = {"s_p": 0.9, "d_p": 2.3, "d_n": 3.7, "s_n": 5.1}
    y_row   = (0.71, 9.31)
    y_gate  = {"a_p": y_row[0] + 7.0, "a_n": y_row[0] + 7.7}
    taps    = (ptap(0), ptap(y_row[1] + 6.3))

    for r, pattern in enumerate(m_rows):
        y = y_row[r]
        for i, kind in enumerate(pattern):
            unit = mos(drawing, m_x0 + i * m_pitch, y, "n", 6, 1, 2,
                       gate=("top", "bottom")[r])
            strap = unit.gate_y[r]

            # Sources down or up to the p-tap
            for k in ((0, 1, 2) if kind == "x" else (1,)):
                xs = unit.strips[k]
                box("met1", xs - half, taps[r], xs + half, unit.strip_y[1 - r])
            if kind == "x":
                # Dummy gate on its source
                xs = unit.strips[1]
                box("met1", xs - half, unit.strip_y[r], xs + half,
                    unit.gate_y[1 - r])
                continue
            for k in (0, 2):
                via1(drawing, unit.strips[k], y + lane[net_of[kind]], "y")

            # Row 0 takes its gate stubs at the left of each unit and row 1
            # at the right, so that stubs of the two rows never meet.
            xs = unit.strips[0] + 0.55 if r == 0 else unit.strips[2] - 0.55
            stub(xs, strap, y_gate[gate_of[kind]])

        # Draw the implant over the whole row, because the units' own boxes
        # leave gaps under the nsdm spacing.
        implant("nsdm", m_x0, m_x1, y, y + 6, IMPLANT)
        for net, offset in lane.items():
            bus(m_x0 + m_pitch, m_x1 - m_pitch, y + offset)

    for net, y in y_gate.items():
        bus(m_x0 + m_pitch, m_x1 - m_pitch, y)
        drawing.label("met2", m_x0 + m_pitch + 0.2, y, net)
    for net in ("s_p", "s_n"):
        drawing.label("met2", m_x0 + m_pitch + 0.2, y_row[0] + lane[net], net)

    # --------------------------------------------------------------------------
    # Mc cascodes
    # --------------------------------------------------------------------------
    # Units of nfet_01v8_lvt w=2x12.5 l=0.5, d | out | d, interdigitated
    # as ABBAABBAABBAABBA (A side p, B side n) at a 2.475 pitch, so that
    # four units span three of the array's.
    c_pitch = 2.475
    c_width = mos_width(0.5, 2)
    c_x0    = snap(centre - 8 * c_pitch + (c_pitch - c_width) / 2)
    c_x1    = c_x0 + 15 * c_pitch + c_width
    y_c     = y_row[1] + 8.7
    c_lane  = {"d_p": 0.8, "d_n": 2.0, "outp": 10.5, "outn": 11.7}
    c_gate  = {"inn": y_c - 1.0, "inp": y_c - 1.7}

    for i, kind in enumerate("ABBAABBAABBAABBA"):
        side = "p" if kind == "A" else "n"
        unit = mos(drawing, c_x0 + i * c_pitch, y_c, "n", 12.5, 0.5, 2,
                   lvt=True, gate="bottom")

        # Sources, drain and gate
        for k in (0, 2):
            via1(drawing, unit.strips[k], y_c + c_lane["d_" + side], "y")
        via1(drawing, unit.strips[1], y_c + c_lane["out" + side], "y")
        stub(unit.strips[1], unit.gate_y[1], c_gate["in" + side])

    # Row implants
    implant("nsdm", c_x0, c_x1, y_c, y_c + 12.5, IMPLANT)
    implant("lvtn", c_x0, c_x1, y_c - 0.53, y_c + 12.5, LVTN)

    for net, offset in c_lane.items():
        bus(c_x0, c_x1, y_c + offset)
    for net, y in c_gate.items():
        bus(c_x0, c_x1, y)
        drawing.label("met2", c_x0 + 0.2, y, net)
    taps += (ptap(y_c + 12.8),)

    # --------------------------------------------------------------------------
    # MP sources in the n-well
    # --------------------------------------------------------------------------
    # Units of pfet_01v8_lvt w=2x5 l=0.5, sp | out | sp, as ABBAABBA at
    # the cascodes' pitch. The n-tap above them also takes the resistors'
    # vdd heads.
    p_x0    = snap(centre - 4 * c_pitch + (c_pitch - c_width) / 2)
    p_x1    = p_x0 + 7 * c_pitch + c_width
    y_p     = y_c + 13.9
    p_lane  = {"sp_p": 0.7, "sp_n": 1.9, "outp": 3.1, "outn": 4.3}

    straps  = []

    for i, kind in enumerate("ABBAABBA"):
        side = "p" if kind == "A" else "n"
        unit = mos(drawing, p_x0 + i * c_pitch, y_p, "p", 5, 0.5, 2,
                   lvt=True, gate="bottom")
        for k in (0, 2):
            via1(drawing, unit.strips[k], y_p + p_lane["sp_" + side], "y")
        via1(drawing, unit.strips[1], y_p + p_lane["out" + side], "y")
        straps.append(unit.gate_x)

    # One pgate strap through all units
    box("met1", straps[0][0], unit.gate_y[0], straps[-1][1], unit.gate_y[1])
    drawing.label("met1", straps[0][0] + 0.2, sum(unit.gate_y) / 2, "pgate")

    # Row implants, n-tap and n-well
    implant("psdm", p_x0, p_x1, y_p, y_p + 5, IMPLANT)
    implant("lvtn", p_x0, p_x1, y_p - 0.53, y_p + 5, LVTN)
    for net, offset in p_lane.items():
        bus(p_x0, p_x1, y_p + offset)
    y_n   = y_p + 5.35
    ntap  = tap(drawing, centre - 12.4, y_n, centre + 12.4, y_n + 0.41, "n")
    vdd_y = (ntap[1] + ntap[3]) / 2
    drawing.label("met1", centre, vdd_y, "vdd")
    box("nwell", centre - 12.4 - WELL, y_p - WELL, centre + 12.4 + WELL,
        y_n + 0.41 + WELL)

    # --------------------------------------------------------------------------
    # Resistor row
    # --------------------------------------------------------------------------
    # res_high_po w=1 l=3.6 at a 1.4 pitch:
    #   x P P x p n n p p n n p p n n p x N N x
    # P and N the RD pairs, p and n the RL units (common centroid), x dummy.
    # The k-th RL unit of a side in the row is chain unit order[k] of
    # vdd - 0 - 1 - 2 - 3 - (4 || 5) - out; the heads below and above
    # reach met2 tracks under and over the row.
    r_x0   = centre - 13.8
    y_r    = y_n + 3.6
    y_top  = y_r + resistor_length(3.6)
    rl     = (("vdd", "rl{}_0"), ("rl{}_1", "rl{}_0"), ("rl{}_1", "rl{}_2"),
              ("rl{}_3", "rl{}_2"), ("rl{}_3", "out{}"), ("rl{}_3", "out{}"))
    rd     = (("vdd", "rd{}_0"), ("sp_{}", "rd{}_0"))
    order  = {"p": (0, 1, 4, 5, 2, 3), "n": (0, 1, 4, 5, 2, 3),
              "P": (0, 1), "N": (1, 0)}
    below  = {"rlp_1": 0, "rln_1": 1, "rlp_3": 2, "rln_3": 3, "sp_p": 4,
              "sp_n": 4}
    above  = {"outp": 0, "outn": 1, "rlp_0": 2, "rlp_2": 2, "rln_0": 3,
              "rln_2": 3}
    track  = {net: y_r - 0.5 - 0.6 * k for net, k in below.items()}
    track.update({net: y_top + 0.5 + 0.6 * k for net, k in above.items()})
    reach  = {"outp": [centre - 2.475], "outn": [centre + 2.475],
              "sp_p": [centre - 7.425], "sp_n": [centre + 7.425]}
    taps  += (ptap(y_top + 2.55),)
    heads  = {}
    count  = dict.fromkeys(order, 0)

    for i, kind in enumerate("xPPxpnnppnnppnnpxNNx"):
        unit = resistor(drawing, r_x0 + i * 1.4, y_r, 3.6, implants=False)
        xc   = (unit.low[0] + unit.low[2]) / 2

        # Dummy heads on the p-tap above
        if kind == "x":
            box("met1", xc - half, unit.low[1], xc + half, taps[-1])
            continue

        # Heads to their tracks
        chain = rl if kind.islower() else rd
        nets  = chain[order[kind][count[kind]]]
        count[kind] += 1
        low, high = (net.format(kind.lower()) for net in nets)
        if low == "vdd":
            box("met1", xc - half, vdd_y, xc + half, unit.low[3])
        else:
            stub(xc, unit.low[3], track[low])
            reach.setdefault(low, []).append(xc)
        if high in track:
            stub(xc, unit.high[1], track[high])
            reach.setdefault(high, []).append(xc)
        heads.setdefault(high, []).append(unit.high)
    resistor_implants(drawing, r_x0, y_r, r_x0 + 19 * 1.4 + 1, y_top)

    # Tracks
    for net, xs in reach.items():
        bus(min(xs) - 0.25, max(xs) + 0.25, track[net])
    for net in ("outp", "outn"):
        drawing.label("met2", sum(reach[net]) / len(reach[net]), track[net],
                      net)

    # RD pairs, joined head to head in met1
    for net in ("rdp_0", "rdn_0"):
        left, right = heads[net]
        box("met1", left[0], left[3] - 0.3, right[2], left[3])

    # --------------------------------------------------------------------------
    # Risers
    # --------------------------------------------------------------------------
    y0, y1 = y_row
    riser(centre - 6.6, y0 + lane["s_p"], y1 + lane["s_p"])
    riser(centre + 6.6, y0 + lane["s_n"], y1 + lane["s_n"])
    riser(centre - 9.9, y0 + lane["d_p"], y1 + lane["d_p"], y_c + c_lane["d_p"])
    riser(centre + 9.9, y0 + lane["d_n"], y1 + lane["d_n"], y_c + c_lane["d_n"])
    for side, sign in (("p", -1), ("n", 1)):
        riser(centre + sign * 2.475, y_c + c_lane["out" + side],
              y_p + p_lane["out" + side], track["out" + side])
        riser(centre + sign * 7.425, y_p + p_lane["sp_" + side],
              track["sp_" + side])

    # vss joins every p-tap row at both ends
    for x in (0.4, edge - 0.4):
        for y in taps:
            via1(drawing, x, y)
        riser(x, *taps)
    drawing.label("met1", centre, taps[0], "vss")
    return drawing


# ------------------------------------------------------------------------------
# Load matrix
# ------------------------------------------------------------------------------

def draw_matrix(layout):
    """One band per shunt, stacked upwards: p-tap, TG with its inverter on
    the left, n-tap, resistor row. In a row the outp half takes the even
    slots and the outn half the odd ones, mirrored about the row centre:
    outp enters at the left end, outn at the right end, and each half runs
    in to the centre, then out to the far end and back in to its TG node."""
    drawing = Drawing(layout, "bodpga_matrix")

    # One half as node pairs in slot order (o output, t TG node, digits
    # inner nodes), TG fingers, nMOS and pMOS finger widths
    shunts = [
        ("o0 01 12 23 34 45 56 67 7t 78 8t", 2, 4.25, 1.2),
        ("o0 01 12 23 34 45 5t 5t",          3, 3.70, 1.2),
        ("o0 01 12 23 34 34 4t 4t 4t",       4, 3.75, 1.2),
        ("o0 01 12 23 3t 2t",                5, 4.00, 1.2),
    ]
    tg_l      = 0.35
    pitch     = 1.4      # resistor slot
    track     = 0.46     # met2 track pitch over a resistor head
    inv_gap   = 0.8      # inverter diff to TG diff
    tap_rise  = 0.95     # p-tap centre to nMOS diff
    np_gap    = 0.55     # nMOS diff to pMOS diff, across the n-well edge
    ntap_rise = 2.6      # pMOS diff to n-tap centre
    row_rise  = 1.5      # n-tap centre to resistor poly
    row_tap   = 0.9      # resistor poly to the next p-tap centre
    half      = M1_STRIP / 2
    slots     = max(len(units.split()) for units, *_ in shunts)
    edge      = (slots + 0.5) * pitch + 0.5
    x_vdd     = edge + 0.9
    x_out     = edge + 1.7

    def p_tap(yc):
        drawing.label("met1", 0, yc, "vss")
        return tap(drawing, -edge - 0.3, yc - 0.205, edge + 0.3, yc + 0.205,
                   "p")

    def free_track(ends, x0):
        """First track whose last segment ends 1 um before x0."""
        for k, end in enumerate(ends):
            if end + 1.0 <= x0:
                return k
        ends.append(None)
        return len(ends) - 1

    y       = 0.0
    tap_box = p_tap(y)
    ntaps   = []
    stubs   = {"p": [], "n": []}
    for bit, (units, fingers, wn, wp) in enumerate(shunts):
        units = units.split()
        n     = len(units)

        # ----------------------------------------------------------------------
        # TG and inverter
        # ----------------------------------------------------------------------

        y_n    = y + tap_rise
        y_p    = y_n + wn + np_gap
        x_tg   = -mos_width(tg_l, fingers) / 2
        x_inv  = x_tg - inv_gap - mos_width(0.15, 1)
        x_gate = x_tg - inv_gap / 2
        nmos   = mos(drawing, x_tg, y_n, "n", wn, tg_l, fingers, lvt=True,
                     gate="bottom", metal=False)
        pmos   = mos(drawing, x_tg, y_p, "p", wp, tg_l, fingers, gate="top",
                     metal=False)
        ninv   = mos(drawing, x_inv, y_n, "n", 1.0, 0.15, 1, gate="top")
        pinv   = mos(drawing, x_inv, y_p, "p", 2.0, 0.15, 1, gate="bottom")
        # The strips stay in li, since met1 along every strip doubled the
        # tg_p to tg_n coupling that an off TG puts on the output.
        for x in nmos.strips:
            drawing.box("li", x - CONTACT / 2, nmos.strip_y[1],
                        x + CONTACT / 2, pmos.strip_y[0])

        # TG nodes on two met2 buses, tg_p on the even strips
        bus = {}
        for parity, name in ((0, "p"), (1, "n")):
            yb = y_n + wn / 2 + (0.25 if name == "p" else -0.25)
            drawing.box("met2", nmos.strips[0] - half, yb - 0.15,
                        nmos.strips[-1] + half, yb + 0.15)
            for x in nmos.strips[parity::2]:
                li_via1(drawing, x, yb)
            bus[name] = (yb, nmos.strips[1 - parity::2])

        # loadK to the nMOS gate and the inverter input
        drawing.box("met1", x_gate - half, nmos.gate_y[0], nmos.gate_x[0],
                    nmos.gate_y[1])
        drawing.box("met1", x_gate - half, nmos.gate_y[0], x_gate + half,
                    ninv.gate_y[1])
        drawing.box("met1", min(ninv.gate_x[0], pinv.gate_x[0]),
                    ninv.gate_y[0], x_gate + half, pinv.gate_y[1])
        drawing.label("met1", 0, sum(nmos.gate_y) / 2, "load%d" % bit)

        # Inverter output to the pMOS gate
        drain = ninv.strips[1]
        y_bar = sum(pmos.gate_y) / 2
        y_low = sum(ninv.strip_y) / 2
        via1(drawing, drain, y_low, "y")
        via1(drawing, drain, y_bar, "y")
        drawing.box("met2", drain - half, y_low, drain + half, y_bar)
        drawing.box("met1", drain - half, pmos.gate_y[0], pmos.gate_x[0],
                    pmos.gate_y[1])

        # n-tap, n-well and inverter sources
        yc   = y_p + ntap_rise
        nbox = tap(drawing, x_inv - 0.3, yc - 0.205, -x_tg + 0.3, yc + 0.205,
                   "n")
        ntaps.append(yc)
        drawing.box("met1", -x_vdd, yc - half, x_vdd, yc + half)
        drawing.box("nwell", x_inv - 0.48, y_n + wn + 0.34, -x_tg + 0.48,
                    yc + 0.385)
        source = ninv.strips[0]
        drawing.box("met1", source - half, tap_box[3], source + half,
                    ninv.strip_y[0])
        drawing.box("met1", source - half, pinv.strip_y[1], source + half,
                    nbox[1])

        # ----------------------------------------------------------------------
        # Resistor row: dummy, both halves interdigitated, dummy
        # ----------------------------------------------------------------------

        def slot(s):
            return (s - n + 0.5) * pitch

        y_r   = yc + row_rise
        top   = y_r + resistor_length(3.6)
        y     = top + row_tap
        heads = [resistor(drawing, slot(s) - 0.5, y_r, 3.6, implants=False)
                 for s in range(-1, 2 * n + 1)]
        resistor_implants(drawing, slot(-1) - 0.5, y_r, slot(2 * n) + 0.5,
                          top)
        for s in (-1, 2 * n):
            drawing.box("met1", slot(s) - half, heads[0].low[1],
                        slot(s) + half, y)
        tap_box = p_tap(y)

        # Head side of each node (0 bottom, 1 top): a unit takes the side
        # its TG-ward node already has, so a 1 || 2 trim puts only one inner
        # node on both sides; then flip so the TG node is at the bottom
        side, first = {}, []
        for a, b in units:
            at = 1 - side[b] if b in side else side.get(a, 0)
            side.setdefault(a, at)
            side.setdefault(b, 1 - at)
            first.append(at)
        flip  = side["t"]
        order = list(range(0, n, 2)) + list(range(2 * n - 2, n - 1, -2))

        # Marks on each (side, net): heads, then the trunk, TG jumper or
        # link that the net needs; the outn half is the mirror image
        marks = {}
        for (a, b), at, s in zip(units, first, order):
            for node, where in ((a, at ^ flip), (b, 1 - at ^ flip)):
                for name, x in (("p", slot(s)), ("n", -slot(s))):
                    marks.setdefault((where, name + node), []).append(
                        ("head", x))
        links = []
        for name, sign in (("p", 1), ("n", -1)):
            for net in (name + node for node in side):
                bottom = marks.get((0, net))
                upper  = marks.get((1, net))
                if net[1] == "o":
                    (bottom or upper).append(("trunk", -sign * x_out))
                elif net[1] == "t":
                    near = min((x for _, x in bottom), key=abs) + \
                        sign * pitch / 2
                    bottom.append(("jumper", min(bus[name][1],
                                                 key=lambda x: abs(x - near))))
                elif bottom and upper:
                    u, v = min(((u, v) for _, u in bottom for _, v in upper),
                               key=lambda pair: abs(pair[0] - pair[1]))
                    near = min(u, v, key=abs)
                    gap  = near + math.copysign(pitch / 2, near)
                    bottom.append(("link", gap))
                    upper.append(("link", gap))
                    links.append((net, gap))

        # met2 tracks over the heads
        ys = {}
        for where in (0, 1):
            ends = []
            pad  = heads[0].high if where else heads[0].low
            for (at, net), items in sorted(marks.items(), key=lambda item:
                                           min(x for _, x in item[1])):
                if at != where:
                    continue
                xs = [x for _, x in items]
                k  = free_track(ends, min(xs))
                assert k < 4, "more tracks than a head holds"
                ends[k] = max(xs)
                yt = pad[3] - 0.16 - k * track if where else \
                    pad[1] + 0.16 + k * track
                ys[(where, net)] = yt
                drawing.box("met2", min(xs) - half, yt - 0.15, max(xs) + half,
                            yt + 0.15)
                for kind, x in items:
                    if kind in ("head", "link"):
                        via1(drawing, x, yt, "y")
                    elif kind == "trunk":
                        via2(drawing, x, yt)
                        stubs[net[0]].append(yt)
                    else:
                        yb = bus[net[0]][0]
                        via2(drawing, x, yt)
                        via2(drawing, x, yb)
                        drawing.box("met3", x - 0.165, yb, x + 0.165, yt)
        for net, gap in links:
            drawing.box("met1", gap - half, ys[(0, net)], gap + half,
                        ys[(1, net)])

    # --------------------------------------------------------------------------
    # Trunks
    # --------------------------------------------------------------------------

    for sign in (-1, 1):
        drawing.box("met1", sign * x_vdd - 0.2, ntaps[0] - half,
                    sign * x_vdd + 0.2, ntaps[-1] + half)
    drawing.label("met1", -x_vdd, ntaps[0], "vdd")
    for name, sign in (("p", -1), ("n", 1)):
        x = sign * x_out
        drawing.box("met3", x - 0.2, min(stubs[name]) - 0.2, x + 0.2,
                    max(stubs[name]) + 0.2)
        drawing.label("met3", x, min(stubs[name]), "out" + name)
    return drawing


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

BLOCKS = {"bodpga_input":  draw_input,
          "bodpga_output": draw_output,
          "bodpga_matrix": draw_matrix}


def main(folder):
    os.makedirs(folder, exist_ok=True)
    for name, draw in BLOCKS.items():
        layout     = db.Layout()
        layout.dbu = 0.001
        draw(layout)
        path = os.path.join(folder, f"{name}.gds")
        layout.write(path)
        print(f"{path}: {name}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: bodpga_layout.py GDS_FOLDER")
    main(sys.argv[1])
