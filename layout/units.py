# ------------------------------------------------------------------------------
# units.py : unit devices shared by every drawn block
# ------------------------------------------------------------------------------

import os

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
    "via3":   (70, 44),
    "met4":   (71, 20),
    "m4_txt": (71, 5),
    "capm":   (89, 44),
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
MIM_BOTTOM    = 0.14     # met3 past capm
MIM_TOP       = 0.30     # met4 inside capm
MIM_VIA       = 0.20     # via3 cut
MIM_VIA_PITCH = 0.40
MIM_VIA_INSET = 0.50     # via3 inside capm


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
                 "met3": "m3_txt", "met4": "m4_txt"}[metal]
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
# cap_mim_m3_1 unit
# ------------------------------------------------------------------------------

class Capacitor:
    """The two plates of a drawn MIM capacitor."""

    def __init__(self, bottom, top):
        self.bottom = bottom       # met3 plate
        self.top    = top          # met4 plate, the first terminal


def mim(drawing, x, y, w, l):
    """cap_mim_m3_1 of w by l from (x, y), lower left of its capm."""
    drawing.box("capm", x, y, x + w, y + l)
    bottom = drawing.box("met3", x - MIM_BOTTOM, y - MIM_BOTTOM,
                         x + w + MIM_BOTTOM, y + l + MIM_BOTTOM)
    top    = drawing.box("met4", x + MIM_TOP, y + MIM_TOP, x + w - MIM_TOP,
                         y + l - MIM_TOP)
    nx, ox = fit(w, MIM_VIA, MIM_VIA_PITCH, MIM_VIA_INSET)
    ny, oy = fit(l, MIM_VIA, MIM_VIA_PITCH, MIM_VIA_INSET)
    for i in range(nx):
        for j in range(ny):
            vx = x + ox + i * MIM_VIA_PITCH
            vy = y + oy + j * MIM_VIA_PITCH
            drawing.box("via3", vx, vy, vx + MIM_VIA, vy + MIM_VIA)
    return Capacitor(bottom, top)


# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

def write(draw, name, folder):
    """Draw one block as its own top cell and write its GDS."""
    os.makedirs(folder, exist_ok=True)
    layout     = db.Layout()
    layout.dbu = 0.001
    draw(layout)
    path = os.path.join(folder, f"{name}.gds")
    layout.write(path)
    print(f"{path}: {name}")
