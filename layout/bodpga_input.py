# ------------------------------------------------------------------------------
# bodpga_input.py : drawn input stage
# ------------------------------------------------------------------------------

import sys

from units import *


# ------------------------------------------------------------------------------
# Input stage
# ------------------------------------------------------------------------------

def draw_input(layout):
    """IB row over the M1 quad over the two RA rows over the RM row, MS at
    the RM row's centre."""
    drawing = Drawing(layout, "bodpga_input")
    box     = drawing.box

    def bar(x0, x1, y, height=0.30):
        return box("met2", x0, y - height / 2, x1, y + height / 2)

    def trunk(x, y0, y1):
        return box("met3", x - 0.165, y0 - 0.165, x + 0.165, y1 + 0.165)

    # --------------------------------------------------------------------------
    # Degeneration RM: one row, MS in a gap at its centre
    # --------------------------------------------------------------------------

    # (top head, bottom head) of each resistor, left to right
    order = [("vss", "vss"), ("m_2", "m_1"), ("m_0", "m_1"), ("m_0", "x_p"),
             ("m_3", "x_n"), ("m_3", "x_n"), ("m_3", "m_2"), ("vss", "vss")]
    pitch, gap, row_gap = 1.4, 3.25, 0.4
    xs = [-gap / 2 - 1.0 - pitch * (3 - i) for i in range(4)]
    xs += [-x - 1.0 for x in reversed(xs)]
    for x in xs:
        resistor(drawing, x, 0, 3.6, implants=False)
    top     = resistor_length(3.6)
    centre  = [x + 0.5 for x in xs]
    y_lower = top + row_gap

    # Run the implants up to the RA rows, since a gap between theirs and
    # these would be under the psdm and npc spacing.
    for x0, x1 in ((xs[0], xs[3] + 1.0), (xs[4], xs[7] + 1.0)):
        resistor_implants(drawing, x0, 0, x1, y_lower)

    # Bus levels over the bottom heads and the top heads
    b_m, b_xp, b_xn = 0.50, 1.30, 1.85
    t_m             = 6.10

    # Adjacent heads of one net
    for i in range(7):
        for side, (y0, y1) in ((0, (6.60, 6.90)), (1, (0.90, 1.20))):
            if order[i][side] == order[i + 1][side] != "vss" and i != 3:
                box("met1", centre[i] - 0.13, y0, centre[i + 1] + 0.13, y1)

    # Dummies to p-taps at both ends
    # Keep each p-tap 0.7 from the poly, so that its psdm clears the row's,
    # and end it 0.7 below the RA rows for the same reason.
    for index, sign in ((0, -1), (7, 1)):
        edge  = xs[index] + (0.0 if sign < 0 else 1.0)
        tap_x = edge + sign * (0.7 + 0.205)
        tap(drawing, tap_x - 0.205, 0, tap_x + 0.205, y_lower - 0.7, "p")
        drawing.label("met1", tap_x, top / 2, "vss")
        for y0, y1 in ((6.60, 6.90), (0.90, 1.20)):
            box("met1", min(tap_x, centre[index]) - 0.13, y0,
                max(tap_x, centre[index]) + 0.13, y1)

    # m_2 from the top of RM_2 to the bottom of RM_3
    via1(drawing, centre[1], t_m, "y")
    via1(drawing, centre[6], b_m, "y")
    bar(centre[1] - 0.13, centre[6] + 0.13, t_m)
    box("met2", centre[6] - 0.13, b_m, centre[6] + 0.13, t_m)

    # Switch MS, x_p and x_n on bars of equal length
    ms = mos(drawing, -mos_width(0.15, 4) / 2, 0.9, "n", 5, 0.15, 4,
             gate="bottom")
    via1(drawing, centre[3], b_xp, "y")
    via1(drawing, centre[4], b_xn, "y")
    bar(centre[3] - 0.13, ms.strips[4] + 0.13, b_xp)
    bar(ms.strips[0] - 0.13, centre[4] + 0.13, b_xn)
    for k, strip in enumerate(ms.strips):
        via1(drawing, strip, b_xn if k % 2 else b_xp, "y")

    # --------------------------------------------------------------------------
    # Degeneration RA: two rows over the RM row, RAp and RAn interdigitated
    # --------------------------------------------------------------------------
    # Both rows, left to right:
    #   x n p p n p n n p n p p n p n n p x
    # p RAp, n RAn, x dummy. An s column holds step 0 of its side over
    # step 3, an m column step 1 over step 2, so that s and x meet in the
    # gap between the rows and each m column joins its middle node there.
    # The columns mirror about the centre with p and n swapped, and each
    # kind of column of each side has the array's centroid.

    # (top head, bottom head) in the upper and the lower row of each kind
    kinds   = {"ps": (("rap_0", "s_p"),   ("x_p",   "rap_2")),
               "pm": (("rap_0", "rap_1"), ("rap_1", "rap_2")),
               "ns": (("ran_2", "s_n"),   ("x_n",   "ran_0")),
               "nm": (("ran_2", "ran_1"), ("ran_1", "ran_0"))}
    columns = ["nm", "pm", "pm", "nm", "ps", "ns", "ns", "ps",
               "ns", "ps", "ps", "ns", "pm", "nm", "nm", "pm"]
    y_upper = y_lower + top + row_gap
    ra_top  = y_upper + top
    ra_x    = [pitch * (k - 7.5) for k in range(16)]

    # Bar of each net over the heads that reach it, p and n mirrored about
    # the gap between the rows
    bars = {"rap_0": y_upper + 6.16, "ran_2": y_upper + 6.71,
            "s_p":   y_upper + 1.60, "s_n":   y_upper + 1.05,
            "rap_1": y_upper + 0.50, "ran_1": y_lower + 7.26,
            "x_n":   y_lower + 6.71, "x_p":   y_lower + 6.16,
            "ran_0": y_lower + 1.05, "rap_2": y_lower + 1.60}

    # Units, with a via down from each bar to the heads under it
    via_x = {net: [] for net in bars}
    for x, kind in zip(ra_x, columns):
        for y, heads in zip((y_upper, y_lower), kinds[kind]):
            unit = resistor(drawing, x - 0.5, y, 3.6, implants=False)
            for pad, net in zip((unit.high, unit.low), heads):
                if pad[1] < bars[net] < pad[3]:
                    via1(drawing, x, bars[net], "y")
                    via_x[net].append(x)

        # Middle node of an m column
        if kinds[kind][0][1] == kinds[kind][1][0]:
            box("met1", x - 0.13, y_lower + top - 0.2, x + 0.13,
                y_upper + 0.2)
    for net, level in bars.items():
        bar(min(via_x[net]) - 0.13, max(via_x[net]) + 0.13, level)

    # Dummies to p-taps at both ends
    for sign in (-1, 1):
        x     = sign * pitch * 8.5
        tap_x = x + sign * (0.5 + 0.7 + 0.205)
        tap(drawing, tap_x - 0.205, y_lower, tap_x + 0.205, ra_top, "p")
        drawing.label("met1", tap_x, y_upper - row_gap / 2, "vss")
        for y in (y_lower, y_upper):
            resistor(drawing, x - 0.5, y, 3.6, implants=False)
            for y0, y1 in ((6.60, 6.90), (0.90, 1.20)):
                box("met1", min(tap_x, x) - 0.13, y + y0,
                    max(tap_x, x) + 0.13, y + y1)
    resistor_implants(drawing, -pitch * 8.5 - 0.5, y_lower,
                      pitch * 8.5 + 0.5, ra_top)

    # x_p and x_n down to the MS bars, each over a unit of its own side
    for net, level, x in (("x_p", b_xp, ra_x[7]), ("x_n", b_xn, ra_x[8])):
        via2(drawing, x, level)
        via2(drawing, x, bars[net])
        trunk(x, level, bars[net])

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
    y_low   = ra_top + 1.0
    y_up    = y_low + finger + 2 * 0.51 + 1.3
    trunk_x = {"a_p": -5.7, "a_n": 5.7, "s_p": ra_x[4], "s_n": ra_x[11]}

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
    for net in ("s_p", "s_n"):
        via2(drawing, trunk_x[net], bars[net])
        trunk(trunk_x[net], bars[net], y_up + rows[0][3][net])
        drawing.label("met3", trunk_x[net], y_low - 0.5, net)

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

    # vdd down the right side to MIp, clear of the RA rows
    vdd_x = 14.3
    via1(drawing, vdd_x, rail_y, "x")
    box("met2", vdd_x - 0.13, rail_y, vdd_x + 0.13, rail_y + 0.55)
    via2(drawing, vdd_x, rail_y + 0.55)
    trunk(vdd_x, y_inv + 1.6, rail_y + 0.55)
    via2(drawing, vdd_x, y_inv + 1.6)
    bar(2.335 - 0.13, vdd_x + 0.185, y_inv + 1.6)
    via1(drawing, 2.335, y_inv + 1.6, "y")
    return drawing


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: bodpga_input.py GDS_FOLDER")
    write(draw_input, "bodpga_input", sys.argv[1])
