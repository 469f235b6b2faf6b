# ------------------------------------------------------------------------------
# bodpga_cmp.py : drawn offset comparator
# ------------------------------------------------------------------------------

import sys

from units import *


# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------
# Bands from the bottom up, about the axis x = 0:
#   p-tap rail, vss, with outp and outn side by side on the bottom edge
#   gate band: TGp and TGn at the axis over their pins, the enable logic
#     at the left, the clamps Kp and Kn at both ends
#   n-tap rail, vdd
#   gate lanes: inp, inn
#   input pair: one row of 16 fingers and 2 end dummies, ABBA BAAB by
#     pairs of fingers about the axis (A M1 on inp, B M2 on inn), so each
#     side's centroid is the axis and the row is its own mirror image with
#     the sides exchanged. The dummies have gate and both strips on tail.
#   hold capacitors Cp and Cn side by side over the pair, Cp on the left
#   drain lanes: tail, then xp and xn, which change lanes at the axis
#   latch: M3 | Mtail | M4 in a row of 8 um fingers, M5 and M6 over M3 and
#     M4 on their gate straps, the resets beside them, mirrored
#   side logic on the latch's gate channel: buffers and clock chain at the
#     left, buffers, SR latch and output inverter at the right
#   n-tap rail, vdd
# Matched nets see the same wiring: the gate lanes span mirror ranges, xp
# and xn each run half their length on either drain lane, and the lp and
# ln cross lanes lie between two clk_i lanes at equal distances.

CHANNEL_B = 3.3                  # gate band strap line
NTAP_B    = 6.55                 # gate band n-tap rail
PAIR_Y    = 8.4                  # input pair diff
PAIR_W    = 16.0
PAIR_L    = 0.5
CAP_Y     = 9.6                  # capm of both hold capacitors
GATE      = (7.0, 7.5)           # inp and inn lanes, exchanged at the axis
TAIL      = 24.9
DRAIN     = (25.4, 25.9)         # xp and xn lanes, exchanged at the axis
LI_RAIL   = 26.6                 # p-tap under the latch, li only
LATCH_Y   = 27.1                 # latch n row diff
CHANNEL_T = LATCH_Y + 8.0 + 0.365
TOP_RAIL  = CHANNEL_T + 0.365 + 4.0 + 0.805
SIDE_RAIL = CHANNEL_T - 0.365 - 2.0 - 0.6
LEFT      = -13.6
RIGHT     = 13.6
PITCH     = 1.2                  # logic column pitch
PATTERN   = "ABBABAAB"


def lane(levels, net, x):
    """Lane of a matched net at x: the p side takes the near lane left of
    the axis and the far one right of it, the n side the other way round."""
    near = (net in ("inp", "xp")) == (x < 0)
    return levels[0] if near else levels[1]


def draw_cmp(layout):
    drawing = Drawing(layout, "bodpga_cmp")
    box     = drawing.box
    half    = M1_STRIP / 2

    def hbar(layer, x0, x1, y, width=0.3):
        x0, x1 = sorted((x0, x1))
        return box(layer, x0 - width / 2, y - width / 2, x1 + width / 2,
                   y + width / 2)

    def vbar(layer, x, y0, y1, width=0.26):
        y0, y1 = sorted((y0, y1))
        return box(layer, x - width / 2, y0, x + width / 2, y1)

    def up2(x, y):
        """met1 to met2 at (x, y), met2 then free in x."""
        via1(drawing, x, y, "y")

    def up3(x, y):
        """met2 to met3 at (x, y)."""
        via2(drawing, x, y)

    def riser(x, y0, y1):
        """met2 from a pad via to a via2, as wide as the via2 landing."""
        vbar("met2", x, y0, y1, 0.37)

    def stack(x, y1, y2):
        """met1 at y1 up to met3 at y2, one x."""
        via1(drawing, x, y1, "y")
        vbar("met2", x, y1, y2)
        via2(drawing, x, y2)

    def column(gx, yc, n=None, p=None, lvt=False):
        """nMOS under and pMOS over one gate strap centred on (gx, yc)."""
        units = {}
        if n:
            w, l = n
            units["n"] = mos(drawing, gx - STRIP - l / 2, yc - 0.365 - w,
                             "n", w, l, 1, lvt=lvt, gate="top")
        if p:
            w, l = p
            units["p"] = mos(drawing, gx - STRIP - l / 2, yc + 0.365, "p", w,
                             l, 1, lvt=lvt, gate="bottom")
        return units

    def pad_via(gx, yc, x):
        """Gate pad of a column carried in met1 along its channel to a
        via1 at x."""
        box("met1", min(gx, x) - 0.145, yc - 0.145, max(gx, x) + 0.145,
            yc + 0.145)
        via1(drawing, x, yc, "x")

    def strip_via(unit, index, y=None):
        """via1 on a strip of a drawn unit, at its middle by default."""
        x = unit.strips[index]
        if y is None:
            y = sum(unit.strip_y) / 2
        via1(drawing, x, y, "y")
        return x, y

    def to_rail(unit, index, y_rail):
        """A source strip in met1 to a rail above or below."""
        x = unit.strips[index]
        if y_rail < unit.strip_y[0]:
            vbar("met1", x, y_rail, unit.strip_y[0] + 0.1)
        else:
            vbar("met1", x, unit.strip_y[1] - 0.1, y_rail)

    def cross_lanes(levels, reach_p, reach_n):
        """Both lanes of a matched pair from their outermost reaches. The
        n side stays in met2 and changes level at the axis; the p side
        crosses over it in met3 between -0.6 and 0.6, and its met2 runs
        0.6 further out at both ends to match the n side's length."""
        left_p  = min(x for x in reach_p if x < 0)
        right_p = max(x for x in reach_p if x > 0)
        left_n  = min(x for x in reach_n if x < 0)
        right_n = max(x for x in reach_n if x > 0)
        hbar("met2", left_p - 0.6, -0.6, levels[0])
        hbar("met2", 0.6, right_p + 0.6, levels[1])
        hbar("met2", left_n, 0.0, levels[1])
        hbar("met2", 0.0, right_n, levels[0])
        vbar("met2", 0.0, levels[0], levels[1], 0.3)
        via2(drawing, -0.6, levels[0])
        via2(drawing, 0.6, levels[1])
        hbar("met3", -0.6, 0.6, levels[0], 0.33)
        vbar("met3", 0.6, levels[0], levels[1], 0.33)

    def drain(unit_n, unit_p, index_n, index_p, extend=()):
        """met2 from an n strip to a p strip, optionally extended."""
        xn, yn = strip_via(unit_n, index_n, unit_n.strip_y[1] - 0.16)
        xp, yp = strip_via(unit_p, index_p, unit_p.strip_y[0] + 0.16)
        ys = [yn, yp] + list(extend)
        box("met2", min(xn, xp) - 0.13, min(ys) - 0.16, max(xn, xp) + 0.13,
            max(ys) + 0.16)
        return xn

    # --------------------------------------------------------------------------
    # Input pair
    # --------------------------------------------------------------------------

    step  = PAIR_L + STRIP
    x0    = -9 * step - STRIP / 2
    strip = [snap(x0 + STRIP / 2 + k * step) for k in range(19)]
    pairs = []
    for k, side in enumerate(PATTERN):
        unit = mos(drawing, x0 + (1 + 2 * k) * step, PAIR_Y, "n", PAIR_W,
                   PAIR_L, 2, gate="bottom")
        pairs.append((side, unit))
    dummies = [mos(drawing, x0, PAIR_Y, "n", PAIR_W, PAIR_L, 1,
                   gate="bottom"),
               mos(drawing, x0 + 17 * step, PAIR_Y, "n", PAIR_W, PAIR_L, 1,
                   gate="bottom")]
    pad_y = sum(pairs[0][1].gate_y) / 2
    box("npc", x0 + STRIP - 0.05, pad_y - 0.185, -x0 - STRIP + 0.05,
        pad_y + 0.185)

    # Dummy gates on their outer strips, which are tail
    for unit, outer in ((dummies[0], 0), (dummies[1], 1)):
        x = unit.strips[outer]
        box("met1", x - half, unit.gate_y[0], x + half, unit.strip_y[0] + 0.1)
        box("met1", min(x - half, unit.gate_x[0]), unit.gate_y[0],
            max(x + half, unit.gate_x[1]), unit.gate_y[1])

    # Gates down to their lanes, A to inp and B to inn
    reach = {"inp": [], "inn": []}
    for side, unit in pairs:
        net = "inp" if side == "A" else "inn"
        x   = unit.strips[1]
        y   = lane(GATE, net, x)
        vbar("met1", x, y - 0.16, unit.gate_y[1])
        via1(drawing, x, y, "y")
        reach[net].append(x)

    # Strips up to the drain lanes
    nets = ["tail"] * 19
    for k, (side, unit) in enumerate(pairs):
        nets[2 + 2 * k] = "xp" if side == "A" else "xn"
    top = pairs[0][1].strip_y[1]
    drains = {"xp": [], "xn": []}
    for x, net in zip(strip, nets):
        y = TAIL if net == "tail" else lane(DRAIN, net, x)
        vbar("met1", x, top - 0.1, y + 0.16)
        via1(drawing, x, y, "y")
        if net != "tail":
            drains[net].append(x)
    hbar("met2", strip[0], strip[-1], TAIL)
    cross_lanes(DRAIN, drains["xp"], drains["xn"])

    # p-tap columns beside the row, down to the bottom rail on the right
    tap_x = -x0 + 0.34 + 0.205
    # Their contacts stop 0.4 short of the rail they meet, whose contact
    # pitch is its own, and bare tap, li and met1 join them.
    for sign in (-1, 1):
        x = sign * tap_x
        tap(drawing, x - 0.205, PAIR_Y, x + 0.205, LI_RAIL - 0.6, "p")
        box("tap", x - 0.205, PAIR_Y, x + 0.205, LI_RAIL)
        box("psdm", x - 0.205 - IMPLANT, PAIR_Y, x + 0.205 + IMPLANT, LI_RAIL)
        vbar("li", x, PAIR_Y, LI_RAIL, CONTACT)
        vbar("met1", x, PAIR_Y, SIDE_RAIL)
        drawing.label("met1", x, PAIR_Y + PAIR_W / 2, "vss")

    # --------------------------------------------------------------------------
    # Hold capacitors
    # --------------------------------------------------------------------------
    # The top plates reach their gate lanes through met4 straps and met3
    # islands kept 1.34 from the capm, as Magic asks of unrelated met3.
    caps = {"inp": mim(drawing, -12.5, CAP_Y, 12, 12),
            "inn": mim(drawing, 0.5, CAP_Y, 12, 12)}
    box("met3", -12.5 - MIM_BOTTOM, CAP_Y - MIM_BOTTOM, 12.5 + MIM_BOTTOM,
        CAP_Y + 12 + MIM_BOTTOM)
    island_x = {"inp": -4.5, "inn": 4.5}
    for net, x in island_x.items():
        y = lane(GATE, net, x)
        via2(drawing, x, y)
        box("met3", x - 0.2, y - 0.2, x + 0.2, 8.2)
        box("via3", x - 0.1, 7.8, x + 0.1, 8.0)
        box("met4", x - 0.25, 7.65, x + 0.25, caps[net].top[1] + 0.5)
        reach[net].append(x)

    # Bottom plates to the vss trunk at the right edge through a met3 tab
    x_vss = RIGHT - 0.5
    tab_y = CAP_Y + 6.0
    box("met3", 12.5, tab_y - 0.3, x_vss + 0.2, tab_y + 0.3)
    via2(drawing, x_vss, tab_y)
    via1(drawing, x_vss, tab_y - 0.4, "y")
    vbar("met2", x_vss, tab_y - 0.4, tab_y)

    # --------------------------------------------------------------------------
    # Gate band
    # --------------------------------------------------------------------------

    yb  = CHANNEL_B
    gxs = {"Kp": -8.2, "S": -7.0, "E2": -5.8, "E1": -4.6, "F": -3.4,
           "Kn": 8.2}
    small = (0.42, 0.15)
    s_col  = column(gxs["S"], yb, n=small, p=(0.84, 0.15))
    e2_col = column(gxs["E2"], yb, n=small, p=(1.68, 0.15))
    e1_col = column(gxs["E1"], yb, n=small, p=(1.68, 0.15))
    f_col  = column(gxs["F"], yb, n=small, p=(0.84, 0.15))
    kp     = column(gxs["Kp"], yb, n=small)["n"]
    kn     = column(gxs["Kn"], yb, n=small)["n"]

    # Transmission gates, straps outward and strips in li, since metal
    # along the strips would add to the load that an open gate puts on
    # outp and outn. They stand 1.6 from the axis, so that their risers to
    # the gate lanes clear the lanes' crossing.
    tg = {}
    for name, gx in (("p", -1.6), ("n", 1.6)):
        n_unit = mos(drawing, gx - STRIP - 0.075, yb - 0.365 - 2.0, "n", 2.0,
                     0.15, 1, lvt=True, gate="bottom", metal=False)
        p_unit = mos(drawing, gx - STRIP - 0.175, yb + 0.365, "p", 2.0, 0.35,
                     1, lvt=True, gate="top", metal=False)
        for a, b in zip(n_unit.strips, p_unit.strips):
            box("li", a - CONTACT / 2, n_unit.strip_y[1] - 0.1,
                a + CONTACT / 2, yb + CONTACT / 2)
            box("li", b - CONTACT / 2, yb - CONTACT / 2, b + CONTACT / 2,
                p_unit.strip_y[0] + 0.1)
            box("li", min(a, b) - CONTACT / 2, yb - CONTACT / 2,
                max(a, b) + CONTACT / 2, yb + CONTACT / 2)
        box("lvtn", gx - 0.645, n_unit.gate_y[0] - 0.2, gx + 0.645,
            p_unit.gate_y[1] + 0.2)
        tg[name] = (n_unit, p_unit)

    # Sources to the rails
    for unit in (s_col["n"], e2_col["n"], e1_col["n"], f_col["n"]):
        to_rail(unit, 1, 0.0)
    to_rail(kp, 0, 0.0)
    to_rail(kn, 1, 0.0)
    for unit in (s_col["p"], e1_col["p"], f_col["p"]):
        to_rail(unit, 1, NTAP_B)

    # sense in from the bottom edge, sense_b out on met3 to E1 and to the
    # clamps at both ends
    pad_via(gxs["S"], yb, gxs["S"] + 0.5)
    vbar("met2", gxs["S"] + 0.5, -0.4, yb)
    drawing.label("met2", gxs["S"] + 0.5, -0.25, "sense")
    x_sb = drain(s_col["n"], s_col["p"], 0, 0)
    y_sb = yb - 0.35
    up3(x_sb, y_sb)
    for gx, x in ((gxs["E1"], gxs["E1"] + 0.5), (gxs["Kp"], gxs["Kp"] - 0.5),
                  (gxs["Kn"], gxs["Kn"] + 0.5)):
        pad_via(gx, yb, x)
        riser(x, y_sb, yb)
        up3(x, y_sb)
    hbar("met3", gxs["Kp"] - 0.5, gxs["Kn"] + 0.5, y_sb)

    # NOR: E2 and E1 nMOS in parallel on en, pMOS in series through en_s
    y_en = 0.57
    x_en = drain(e2_col["n"], e2_col["p"], 0, 0, extend=(y_en,))
    strip_via(e1_col["n"], 0)
    vbar("met2", e1_col["n"].strips[0], y_en, sum(e1_col["n"].strip_y) / 2)
    y_s = sum(e1_col["p"].strip_y) / 2
    box("met1", e2_col["p"].strips[1] - half, y_s - 0.15,
        e1_col["p"].strips[0] + half, y_s + 0.15)

    # clk from the left edge on met3 under the band into E2
    y_clk = 1.1
    pad_via(gxs["E2"], yb, gxs["E2"] + 0.5)
    riser(gxs["E2"] + 0.5, y_clk, yb)
    up3(gxs["E2"] + 0.5, y_clk)
    x_clk = -12.3
    hbar("met3", x_clk, gxs["E2"] + 0.5, y_clk)
    up3(x_clk, y_clk)

    # en and en_b: met2 lines on both TG gate pads, drawn as far right of
    # the axis as their feeds come from the left
    n_p, p_p = tg["p"]
    y_enb = sum(p_p.gate_y) / 2
    x_enb = drain(f_col["n"], f_col["p"], 0, 0, extend=(y_enb,))
    pad_via(gxs["F"], yb, gxs["F"] + 0.5)
    vbar("met2", gxs["F"] + 0.5, y_en, yb)
    hbar("met2", x_en, -x_en, y_en)
    hbar("met2", x_enb, -x_enb, y_enb)
    for name in ("p", "n"):
        n_unit, p_unit = tg[name]
        for unit in (n_unit, p_unit):
            via1(drawing, sum(unit.gate_x) / 2, sum(unit.gate_y) / 2, "x")

    # outp and outn: the outer strips down to the bottom edge in met3,
    # under which en passes in met2
    for name, index, net in (("p", 0, "outp"), ("n", 1, "outn")):
        unit = tg[name][0]
        x    = unit.strips[index]
        li_via1(drawing, x, 1.2)
        vbar("met2", x, 1.2, 1.6)
        via2(drawing, x, 1.6)
        vbar("met3", x, -0.4, 1.6, 0.33)
        drawing.label("met3", x, -0.25, net)

    # inp and inn: the inner strips and the clamps up to their lanes
    for name, index, clamp, k_index, net in (("p", 1, kp, 1, "inp"),
                                             ("n", 0, kn, 0, "inn")):
        unit = tg[name][1]
        x    = unit.strips[index]
        y    = lane(GATE, net, x)
        li_via1(drawing, x, 4.8)
        vbar("met2", x, 4.8, 5.2)
        via2(drawing, x, 5.2)
        vbar("met3", x, 5.2, y, 0.33)
        via2(drawing, x, y)
        reach[net].append(x)
        xk, yk = strip_via(clamp, k_index)
        y = lane(GATE, net, xk)
        vbar("met2", xk, yk, 4.5)
        via2(drawing, xk, 4.5)
        vbar("met3", xk, 4.5, y, 0.33)
        via2(drawing, xk, y)
        reach[net].append(xk)
    cross_lanes(GATE, reach["inp"], reach["inn"])

    # Rails, n-well and implants of the band, the n-tap rail over both
    # clamps alike
    tap(drawing, LEFT + 0.3, -0.205, RIGHT - 0.3, 0.205, "p")
    drawing.label("met1", -10.0, 0.0, "vss")
    box("met1", x_vss - 0.2, 0.0, x_vss + 0.2, SIDE_RAIL)
    tap(drawing, LEFT + 0.3, NTAP_B - 0.205, 8.6, NTAP_B + 0.205, "n")

    # A met2 copy of the n-tap rail under the gate lanes shields them from
    # the enable logic, which would otherwise couple to the nearer lane
    hbar("met2", -8.6, 8.6, NTAP_B)
    for k in range(9):
        via1(drawing, -8.4 + 2.1 * k, NTAP_B, "x")
    box("nwell", LEFT + 0.1, yb + 0.1, 8.8, NTAP_B + 0.385)
    box("nsdm", gxs["Kp"] - 0.49, yb - 0.365 - 0.42 - IMPLANT,
        gxs["F"] + 0.49, yb - 0.365 + IMPLANT)
    box("psdm", gxs["S"] - 0.49, yb + 0.365 - IMPLANT, gxs["F"] + 0.49,
        yb + 0.365 + 2.0 + IMPLANT)

    # --------------------------------------------------------------------------
    # Latch
    # --------------------------------------------------------------------------

    yc = CHANNEL_T
    m3    = mos(drawing, -1.975 - STRIP - 0.25, LATCH_Y, "n", 8, 0.5, 1,
                gate="top")
    m4    = mos(drawing, 1.975 - STRIP - 0.25, LATCH_Y, "n", 8, 0.5, 1,
                gate="top")
    mtail = mos(drawing, -0.395 - STRIP - 0.25, LATCH_Y, "n", 8, 0.5, 1,
                gate="top")
    m5 = mos(drawing, -1.975 - STRIP - 0.075, yc + 0.365, "p", 2, 0.15, 1,
             gate="bottom")
    m6 = mos(drawing, 1.975 - STRIP - 0.075, yc + 0.365, "p", 2, 0.15, 1,
             gate="bottom")
    resets = {}
    for name, gx in (("R3", -3.975), ("R1", -2.975), ("R2", 2.975),
                     ("R4", 3.975)):
        resets[name] = mos(drawing, gx - STRIP - 0.075, yc + 0.365, "p",
                           0.42, 0.15, 1, gate="bottom")

    # Drain lanes: xp and xn up to M3 and M4, tail up to Mtail
    for unit, index, net in ((m3, 1, "xp"), (m4, 0, "xn"),
                             (mtail, 1, "tail")):
        x = unit.strips[index]
        y = TAIL if net == "tail" else lane(DRAIN, net, x)
        vbar("met1", x, y - 0.16, unit.strip_y[0] + 0.1)
        via1(drawing, x, y, "y")

    # li p-tap rail under the latch, contacted at the Mtail source and the
    # columns
    box("tap", -tap_x, LI_RAIL - 0.205, tap_x, LI_RAIL + 0.205)
    box("psdm", -tap_x - 0.205 - IMPLANT, LI_RAIL - 0.205 - IMPLANT,
        tap_x + 0.205 + IMPLANT, LI_RAIL + 0.205 + IMPLANT)
    row_of_cuts(drawing, "licon", -tap_x + 0.4, LI_RAIL - CONTACT / 2,
                tap_x - 0.4, LI_RAIL + CONTACT / 2, CONTACT, LICON_PITCH,
                LICON_INSET)
    box("li", -tap_x - CONTACT / 2, LI_RAIL - CONTACT / 2,
        tap_x + CONTACT / 2, LI_RAIL + CONTACT / 2)
    x_src = mtail.strips[0]
    box("mcon", x_src - CONTACT / 2, LI_RAIL - CONTACT / 2,
        x_src + CONTACT / 2, LI_RAIL + CONTACT / 2)
    vbar("met1", x_src, LI_RAIL - 0.145, mtail.strip_y[0] + 0.1)

    # A vss line mirrors Mtail's source strip about the axis, so that M4's
    # xn strip has the neighbour that M3's xp strip has
    box("mcon", -x_src - CONTACT / 2, LI_RAIL - CONTACT / 2,
        -x_src + CONTACT / 2, LI_RAIL + CONTACT / 2)
    vbar("met1", -x_src, LI_RAIL - 0.145, mtail.strip_y[1])

    # lp and ln: drains of each side in a met2 block, crossed in met3
    lp_x = drain(m3, m5, 0, 0)
    ln_x = drain(m4, m6, 1, 1)
    y_lp, y_ln = yc - 0.35, yc + 0.35
    via2(drawing, -2.28, y_lp)
    via2(drawing, 2.28, y_ln)
    hbar("met3", -2.28, 1.1, y_lp)
    hbar("met3", -1.1, 2.28, y_ln)
    for gx, x, y in ((-1.975, -1.1, y_ln), (1.975, 1.1, y_lp)):
        pad_via(gx, yc, x)
        riser(x, yc, y)
        via2(drawing, x, y)

    # lp and ln resets share the drain side with M5 and M6
    y_r = sum(resets["R1"].strip_y) / 2
    box("met1", resets["R1"].strips[1] - half, y_r - 0.14, m5.strips[0] + half,
        y_r + 0.14)
    box("met1", m6.strips[1] - half, y_r - 0.14, resets["R2"].strips[0] + half,
        y_r + 0.14)

    # xp and xn resets down to their lanes in met3
    for name, index, net in (("R3", 0, "xp"), ("R4", 1, "xn")):
        unit = resets[name]
        x, y = strip_via(unit, index)
        vbar("met2", x, yc + 0.035, y)
        via2(drawing, x, yc + 0.035)
        vbar("met3", x, lane(DRAIN, net, x), yc + 0.035, 0.33)
        via2(drawing, x, lane(DRAIN, net, x))

    # clk_i on two met3 lanes, over and under the cross lanes at equal
    # distances and joined at both ends, so that it couples to lp and ln
    # alike. Mtail's gate takes it from both.
    y_ck, y_ck_low = yc + 1.15, yc - 1.15
    box("met1", -4.12, yc - 0.145, -2.83, yc + 0.145)
    box("met1", 2.83, yc - 0.145, 4.12, yc + 0.145)
    for x in (-2.975, 2.975):
        via1(drawing, x, yc, "y")
        vbar("met2", x, yc, y_ck)
        via2(drawing, x, y_ck)
        vbar("met3", x, y_ck_low, y_ck, 0.33)
    via1(drawing, -0.395, yc, "y")
    vbar("met2", -0.395, y_ck_low, y_ck)
    via2(drawing, -0.395, y_ck)
    via2(drawing, -0.395, y_ck_low)
    hbar("met3", -2.975, 2.975, y_ck_low)

    # Sources
    for unit, index in ((m5, 1), (m6, 0), (resets["R1"], 0),
                        (resets["R3"], 1), (resets["R2"], 1),
                        (resets["R4"], 0)):
        to_rail(unit, index, TOP_RAIL)

    # --------------------------------------------------------------------------
    # Side logic on the latch channel
    # --------------------------------------------------------------------------

    def logic(gx, n, p):
        return column(gx, yc, n=n, p=p)

    d1p = logic(-5.3, small, (0.84, 0.15))
    d2p = logic(-6.5, small, (0.84, 0.15))
    d1n = logic(5.3, small, (0.84, 0.15))
    d2n = logic(6.5, small, (0.84, 0.15))
    c3  = logic(-7.7, (2.0, 0.15), (4.0, 0.15))
    c2  = logic(-8.9, (0.84, 0.15), (1.68, 0.15))
    c1  = logic(-10.1, small, (0.84, 0.15))
    c0  = logic(-11.3, small, (0.84, 0.15))
    a1  = logic(7.7, (1.0, 0.15), (1.0, 0.15))
    a2  = logic(8.9, (1.0, 0.15), (1.0, 0.15))
    b2  = logic(10.1, (1.0, 0.15), (1.0, 0.15))
    b1  = logic(11.6, (1.0, 0.15), (1.0, 0.15))
    o   = logic(12.8, (0.65, 0.15), (1.3, 0.15))

    # Buffers: lp and ln in met2 under the channel, outputs at the outer
    # strips of D1p and D2p and their mirror images
    y_in = m3.strip_y[1] - 0.16
    for sign, d1, d2, x_from in ((-1, d1p, d2p, -2.37), (1, d1n, d2n, 2.37)):
        index_out = 0 if sign < 0 else 1
        index_src = 1 - index_out
        x_in = sign * 4.8
        hbar("met2", x_from, x_in, y_in)
        vbar("met2", x_in, y_in, yc)
        pad_via(sign * 5.3, yc, x_in)
        x1 = drain(d1["n"], d1["p"], index_out, index_out)
        x_in2 = sign * 6.0
        pad_via(sign * 6.5, yc, x_in2)
        hbar("met2", x1, x_in2, yc, 0.26)
        for unit in (d1, d2):
            to_rail(unit["n"], index_src, SIDE_RAIL)
            to_rail(unit["p"], index_src, TOP_RAIL)

    # Clock chain from clk at the left edge to clk_i on its met3 lane
    chain = [c0, c1, c2, c3]
    gx_chain = [-11.3, -10.1, -8.9, -7.7]
    for unit in chain:
        to_rail(unit["n"], 0, SIDE_RAIL)
        to_rail(unit["p"], 0, TOP_RAIL)
    x_in = gx_chain[0] - 0.5
    pad_via(gx_chain[0], yc, x_in)
    hbar("met2", LEFT, x_in, yc, 0.26)
    drawing.label("met2", LEFT + 0.2, yc, "clk")
    vbar("met2", x_clk, y_clk, yc)
    for k in range(3):
        x_out = drain(chain[k]["n"], chain[k]["p"], 1, 1)
        x_in  = gx_chain[k + 1] - 0.5
        pad_via(gx_chain[k + 1], yc, x_in)
        hbar("met2", x_out, x_in, yc, 0.26)
    x_ck = drain(c3["n"], c3["p"], 1, 1, extend=(y_ck,))
    via2(drawing, x_ck, y_ck)
    hbar("met3", x_ck, 2.975, y_ck)

    # SR latch: q = NAND(set_n, qb) from A1 and A2, qb = NAND(reset_n, q)
    # from B1 and B2, each nMOS pair in series through a_s or b_s
    y_q, y_reset, y_set = TOP_RAIL - 3.5, TOP_RAIL - 2.8, TOP_RAIL - 2.1
    y_qb = SIDE_RAIL + 1.0
    x_q = drain(a1["n"], a1["p"], 0, 0, extend=(y_q,))
    up3(x_q, y_q)
    xa, ya = strip_via(a2["p"], 1, a2["p"].strip_y[0] + 0.16)
    vbar("met2", xa, ya, y_q)
    up3(xa, y_q)
    pad_via(10.1, yc, 10.6)
    vbar("met2", 10.6, yc, y_q)
    up3(10.6, y_q)
    hbar("met3", x_q, 10.6, y_q)
    for left, right in ((a1["n"], a2["n"]), (b2["n"], b1["n"])):
        y = sum(left.strip_y) / 2
        box("met1", left.strips[1] - half, y - 0.14, right.strips[0] + half,
            y + 0.14)

    x_qb = drain(b1["n"], b1["p"], 1, 1, extend=(y_qb,))
    xb, yb2 = strip_via(b2["p"], 0, b2["p"].strip_y[1] - 0.16)
    vbar("met2", xb, y_qb, yb2)
    pad_via(8.9, yc, 8.9)
    vbar("met2", 8.9, y_qb, yc)
    hbar("met2", 8.9, x_qb, y_qb)
    pad_via(12.8, yc, 12.3)
    hbar("met2", x_qb, 12.3, yc, 0.26)

    # set_n across the top to A1, reset_n to B1
    x_set = drain(d2p["n"], d2p["p"], 0, 0, extend=(y_set,))
    up3(x_set, y_set)
    pad_via(7.7, yc, 8.2)
    vbar("met2", 8.2, yc, y_set)
    up3(8.2, y_set)
    hbar("met3", x_set, 8.2, y_set)
    x_reset = drain(d2n["n"], d2n["p"], 1, 1, extend=(y_reset,))
    up3(x_reset, y_reset)
    pad_via(11.6, yc, 11.1)
    vbar("met2", 11.1, yc, y_reset)
    up3(11.1, y_reset)
    hbar("met3", x_reset, 11.1, y_reset)

    for unit, index in ((a2["n"], 1), (b2["n"], 0), (o["n"], 0)):
        to_rail(unit, index, SIDE_RAIL)
    for unit, index in ((a1["p"], 1), (a2["p"], 0), (b2["p"], 1),
                        (b1["p"], 0), (o["p"], 0)):
        to_rail(unit, index, TOP_RAIL)

    # Implants merged over each row, since neighbouring columns stand
    # closer than the implant spacing
    n_top = yc - 0.365 + IMPLANT
    box("nsdm", -2.64, LATCH_Y - IMPLANT, 2.64, n_top)
    box("nsdm", -11.79, yc - 0.365 - 2.0 - IMPLANT, -4.81, n_top)
    box("nsdm", 4.81, yc - 0.365 - 1.0 - IMPLANT, 13.29, n_top)
    box("psdm", -11.79, yc + 0.365 - IMPLANT, 13.29, yc + 0.365 + 4.0 + IMPLANT)

    # out to the right edge
    x_out = drain(o["n"], o["p"], 1, 1)
    y_out = sum(o["n"].strip_y) / 2
    hbar("met2", x_out, RIGHT, y_out, 0.26)
    drawing.label("met2", RIGHT - 0.2, y_out, "out")

    # --------------------------------------------------------------------------
    # Supplies
    # --------------------------------------------------------------------------

    for x0_, x1_ in ((LEFT + 0.8, -4.6), (4.6, RIGHT - 0.8)):
        tap(drawing, x0_, SIDE_RAIL - 0.205, x1_, SIDE_RAIL + 0.205, "p")
    box("met1", RIGHT - 1.2, SIDE_RAIL - 0.13, x_vss + 0.2, SIDE_RAIL + 0.13)
    tap(drawing, LEFT + 0.3, TOP_RAIL - 0.205, RIGHT - 0.5,
        TOP_RAIL + 0.205, "n")
    drawing.label("met1", 0.0, TOP_RAIL, "vdd")
    box("nwell", LEFT + 0.1, yc + 0.035, RIGHT - 0.2, TOP_RAIL + 0.385)

    # vdd trunk at the left edge, from the gate band's rail to the top
    box("met1", LEFT + 0.1, NTAP_B - 0.13, LEFT + 0.5, TOP_RAIL + 0.13)
    return drawing


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: bodpga_cmp.py GDS_FOLDER")
    write(draw_cmp, "bodpga_cmp", sys.argv[1])
