# ------------------------------------------------------------------------------
# bodpga_input.py : drawn input stage
# ------------------------------------------------------------------------------

import sys

from units import *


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
# Main
# ------------------------------------------------------------------------------

if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: bodpga_input.py GDS_FOLDER")
    write(draw_input, "bodpga_input", sys.argv[1])
