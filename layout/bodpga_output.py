# ------------------------------------------------------------------------------
# bodpga_output.py : drawn second stage
# ------------------------------------------------------------------------------

import sys

from units import *


# ------------------------------------------------------------------------------
# Second stage
# ------------------------------------------------------------------------------

def draw_output(layout):
    """Second stage, from the bottom up: the M6 and M14 array, the Mc
    cascodes, the MP sources in their n-well, and the two resistor rows.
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
    for net in lane:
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
    # the cascodes' pitch. The n-tap above them also takes the vdd heads of
    # resistor row 0.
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
    # Resistor rows
    # --------------------------------------------------------------------------
    # res_high_po w=1 l=3.6 at a 1.4 pitch, in two rows:
    #   row 1   x P n p p n n p p n n p p n n p p n n p N x
    #   row 0   x P p n n p p n n p p n n p p n n p p n N x
    # P and N the RD pairs, one unit in each row, p and n the RL units, x
    # dummy. Row 1's RL units are row 0's turned about the centre, so both
    # sides share the rows' centroid. Each row holds one string of nine
    # units a side, which runs from vdd through the RL positions (0 to 17
    # from the left) in chain order and ends at the row's centre. Row 0 has
    # its vdd heads below and its outputs above, row 1 the reverse, so that
    # all four output heads meet in the gap between the rows.
    # Row 0 sits 3.6 over the n-tap, which holds the output pins in place
    # and leaves two of the five tracks below it free.
    r_x0   = centre - 15.2
    length = resistor_length(3.6)
    y_r    = (y_n + 3.6, y_n + 3.6 + length + 2.2)   # three tracks between
    y_top  = tuple(y + length for y in y_r)
    rows   = ("xPpnnppnnppnnppnnppnNx", "xPnppnnppnnppnnppnnpNx")
    chain  = ((16, 15, 12, 11, 0, 3, 4, 7, 8), (1, 2, 5, 6, 17, 14, 13, 10, 9))

    # Nets of the lower and upper head of every unit. Heads alternate along
    # a string, whose vdd end is below in row 0 and above in row 1.
    ends = {(0, 1):  ("sp_p", "rdp_0"), (1, 1):  ("rdp_0", "vdd"),
            (0, 20): ("sp_n", "rdn_0"), (1, 20): ("rdn_0", "vdd")}
    for r in (0, 1):
        for side, order in (("p", chain[r]), ("n", chain[1 - r])):
            nets = (["vdd"] + [f"rl{side}_{r}_{k}" for k in range(8)]
                    + ["out" + side])
            for k, position in enumerate(order):
                pair = (nets[k], nets[k + 1])
                ends[r, position + 2] = pair if k % 2 == r else pair[::-1]

    # Tracks below row 0, in the gap and above row 1, counted from the row.
    # Each side takes the near track in one row and the far one in the other;
    # nets with no track join neighbouring heads in met1.
    below  = [y_r[0] - 0.5 - 0.6 * k for k in range(5)]
    gap    = [y_top[0] + 0.5 + 0.6 * k for k in range(3)]
    above  = [y_top[1] + 0.5 + 0.6 * k for k in range(3)]
    track  = {(0, "sp_p"): below[4], (0, "sp_n"): below[4],
              (0, "outp"): gap[0],   (0, "outn"): gap[0],
              (1, "outn"): gap[1],   (1, "outp"): gap[2],
              (1, "vdd"):  above[2]}
    for side, near, far in (("p", 0, 1), ("n", 1, 0)):
        for k in (1, 3):
            track[0, f"rl{side}_0_{k}"] = below[near]
            track[1, f"rl{side}_1_{k}"] = above[far]
        for k in (4, 6):
            track[0, f"rl{side}_0_{k}"] = gap[0]
            track[1, f"rl{side}_1_{k}"] = gap[2]
    riser_x = {"outp": centre - 1.4, "outn": centre + 1.4,
               "sp_p": centre - 7.425, "sp_n": centre + 7.425, "vdd": centre}
    reach   = {(net, y): [riser_x[net]] for (_, net), y in track.items()
               if net in riser_x}
    taps   += (ptap(above[2] + 0.25),)
    joined  = {}

    for r, pattern in enumerate(rows):
        for i, kind in enumerate(pattern):
            unit = resistor(drawing, r_x0 + i * 1.4, y_r[r], 3.6,
                            implants=False)
            xc   = (unit.low[0] + unit.low[2]) / 2

            # Dummy heads on the p-tap above
            if kind == "x":
                box("met1", xc - half, unit.low[1], xc + half, taps[-1])
                continue

            # Heads to their tracks, to the n-tap, or to a neighbour
            heads = (unit.low, unit.high)
            for upper, (head, net) in enumerate(zip(heads, ends[r, i])):
                if (r, net) in track:
                    y = track[r, net]
                    stub(xc, head[3] if y < head[1] else head[1], y)
                    reach.setdefault((net, y), []).append(xc)
                elif net == "vdd":
                    box("met1", xc - half, vdd_y, xc + half, head[3])
                else:
                    joined.setdefault(net, []).append((r, head, upper))
        resistor_implants(drawing, r_x0, y_r[r], r_x0 + 21 * 1.4 + 1,
                          y_top[r])

    # Tracks
    for (net, y), xs in reach.items():
        bus(min(xs) - 0.25, max(xs) + 0.25, y)

    # Output pins keep their fixed places across redraws of the rows
    drawing.label("met2", centre - 0.825, gap[0], "outp")
    drawing.label("met2", centre + 0.825, gap[1], "outn")

    # Neighbours in a row join at their outer ends, RD units across the gap
    for (r0, first, upper), (r1, second, _) in joined.values():
        if r0 != r1:
            box("met1", first[0], first[1], first[2], second[3])
        elif upper:
            box("met1", first[0], first[3] - 0.3, second[2], first[3])
        else:
            box("met1", first[0], first[1], second[2], first[1] + 0.3)

    # --------------------------------------------------------------------------
    # Risers
    # --------------------------------------------------------------------------
    y0, y1 = y_row
    riser(centre - 6.6, y0 + lane["s_p"], y1 + lane["s_p"])
    riser(centre + 6.6, y0 + lane["s_n"], y1 + lane["s_n"])
    riser(centre - 9.9, y0 + lane["d_p"], y1 + lane["d_p"], y_c + c_lane["d_p"])
    riser(centre + 9.9, y0 + lane["d_n"], y1 + lane["d_n"], y_c + c_lane["d_n"])
    for side in ("p", "n"):
        out, source = "out" + side, "sp_" + side
        riser(riser_x[out], y_c + c_lane[out], y_p + p_lane[out],
              track[0, out], track[1, out])
        riser(riser_x[source], y_p + p_lane[source], track[0, source])

    # vdd heads of row 1 through their track above
    via1(drawing, riser_x["vdd"], vdd_y)
    riser(riser_x["vdd"], vdd_y, track[1, "vdd"])

    # vss joins every p-tap row at both ends
    for x in (0.4, edge - 0.4):
        for y in taps:
            via1(drawing, x, y)
        riser(x, *taps)
    drawing.label("met1", centre, taps[0], "vss")
    return drawing


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: bodpga_output.py GDS_FOLDER")
    write(draw_output, "bodpga_output", sys.argv[1])
