# ------------------------------------------------------------------------------
# bodpga_dac.py : drawn trim current DAC
# ------------------------------------------------------------------------------

import sys

from units import *


# ------------------------------------------------------------------------------
# Unit array placement
# ------------------------------------------------------------------------------
# Six rows of seven sink pairs, fingers c = 0 to 13 from the left:
#   row 5   x545452d53545x      U, switches below
#   row 4   x54535dd15454x      D, switches above
#   row 3   x54352dd53545x      U
#   row 2   x54535hh25345x      D
#   row 1   x454510d53545x      U
#   row 0   x54535d254545x      D
# 0 to 5 the units of mag0 to mag5, h the two half-unit devices, d a spare
# dummy, x the end dummies. Each row is the one below the centre turned
# through 180 degrees (row 5 is row 0 turned, and so on), so every group
# of two or more units, mag5 and mag4 included, has its centroid at the
# array's centre. mag0 and the half unit sit next to it, turned onto
# dummies. Dummies have their gates on vbn and both strips on vss.

ROWS = ("x54535d254545x", "x454510d53545x", "x54535hh25345x",
        "x54352dd53545x", "x54535dd15454x", "x545452d53545x")
NETS = {"5": "mag5", "4": "mag4", "3": "mag3", "2": "mag2", "1": "mag1",
        "0": "mag0", "h": "half"}


def frame(r, band):
    """p-tap row of row r and the direction away from it."""
    return (r // 2 + r % 2) * band, (1 if r % 2 == 0 else -1)


def gate_nets(row):
    """Gate nets of the switches in a row, one met2 track each."""
    return [net for kind, net in NETS.items() if kind in row]


# ------------------------------------------------------------------------------
# Trim DAC
# ------------------------------------------------------------------------------

def draw_dac(layout):
    """Three bands of two rows between p-tap rows. Each row is a line of
    sink pairs with its gate strap towards the p-tap and its switches
    towards the band's centre, where the sum bus runs in met1. The gate
    nets run in met2 tracks over the sinks and leave in met3 risers to the
    bottom edge. The sign switches and the inverter stand at the right."""
    drawing = Drawing(layout, "bodpga_dac")
    box     = drawing.box
    half    = M1_STRIP / 2

    sink_w, sink_l     = 2.85, 5.5
    switch_w, switch_l = 0.42, 0.5
    pair     = mos_width(sink_l, 2)
    pitch    = pair + 0.4
    band     = 10.64                 # p-tap row to p-tap row
    edge     = 6 * pitch + pair      # right end of the array
    strips   = (STRIP / 2, pair / 2, pair - STRIP / 2)

    # Heights from a row's p-tap towards its band centre
    strap_v  = 0.535                 # gate strap met1 centre
    sink_v   = 0.9
    vss_v    = 1.1
    track_v  = [1.6 + 0.5 * k for k in range(5)]
    u_v      = 3.5                   # sink drain met1 taken up from here
    switch_v = 4.64
    bus_v    = band / 2
    offset   = 0.2                   # switch diff in from the pair's end

    def via_stack(x, y):
        via1(drawing, x, y, "x")
        via2(drawing, x, y)

    # --------------------------------------------------------------------------
    # Sink rows and their switches
    # --------------------------------------------------------------------------

    for r, row in enumerate(ROWS):
        base, sign = frame(r, band)
        track      = dict(zip(gate_nets(row), track_v))
        strap      = "bottom" if sign > 0 else "top"

        def at(v):
            return base + sign * v

        def vbox(layer, x0, v0, x1, v1):
            return box(layer, x0, at(v0), x1, at(v1))

        for p in range(7):
            x     = p * pitch
            y     = at(sink_v) if sign > 0 else at(sink_v + sink_w)
            slots = row[2 * p:2 * p + 2]
            xs    = [x + s for s in strips]
            mos(drawing, x, y, "n", sink_w, sink_l, 2, gate=strap)

            # The half unit's fingers share their middle strip in series
            if slots == "hh":
                source  = xs[2]
                fingers = ((0, "h"),)
            else:
                source  = xs[1]
                fingers = ((0, slots[0]), (2, slots[1]))

            # Sources down to the p-tap in met2, across the gate strap
            via1(drawing, source, at(vss_v), "y")
            vbox("met2", source - 0.15, -0.13, source + 0.15, vss_v + 0.16)
            via1(drawing, source, at(0), "x")

            for index, unit in fingers:
                strip = xs[index]
                if unit in "xd":
                    vbox("met1", min(strip, xs[1]) - half, vss_v - 0.15,
                         max(strip, xs[1]) + half, vss_v + 0.15)
                    continue

                # Switch at the drain's end of the pair
                if index == 0:
                    x_s   = x + offset
                    sum_x = x_s + STRIP * 1.5 + switch_l
                else:
                    x_s   = x + pair - offset - mos_width(switch_l, 1)
                    sum_x = x_s + STRIP / 2
                y_s = at(switch_v) if sign > 0 else at(switch_v + switch_w)
                mos(drawing, x_s, y_s, "n", switch_w, switch_l, 1, gate=strap)

                # Drain up to the switch, switch on to the sum bus
                vbox("met1", strip - half, u_v, strip + half,
                     switch_v + 0.355)
                vbox("met1", sum_x - half, switch_v + 0.2, sum_x + half,
                     bus_v)

                # Gate down to its track
                gate_x = x_s + STRIP + switch_l / 2
                v      = track[NETS[unit]]
                vbox("met1", gate_x - half, v, gate_x + half, switch_v - 0.3)
                via1(drawing, gate_x, at(v), "x")

        # Gate strap, tracks and the implant of the row
        vbox("met1", 0.39, strap_v - 0.145, edge - 0.39, strap_v + 0.145)
        for net, v in track.items():
            vbox("met2", 0.2, v - 0.14, edge - 0.2, v + 0.14)
        if sign > 0:
            vbox("nsdm", -IMPLANT, sink_v - IMPLANT, edge + IMPLANT,
                 band - sink_v + IMPLANT)

    # --------------------------------------------------------------------------
    # Sign switches and inverter
    # --------------------------------------------------------------------------
    # XSP over XSN about the middle sum bus, their sum strips on the left
    # and d_p and d_n strips at the right edge, mirror images of each
    # other. The inverter sits under XSN, with its drain column under
    # XSN's gate contact and its two gate straps drawn on one another.
    x_sgn  = edge + 0.8
    x_sw   = edge + 1.5
    x_inv  = x_sw - 0.22
    right  = x_sw + 1.0
    centre = 1.5 * band

    xsp = mos(drawing, x_sw, centre + 0.25, "n", 4, 0.15, 1, gate="top")
    xsn = mos(drawing, x_sw, centre - 4.25, "n", 4, 0.15, 1, gate="bottom")
    box("met1", xsp.strips[0] - half, xsn.strip_y[1] - 0.1,
        xsp.strips[0] + half, xsp.strip_y[0] + 0.1)
    box("nsdm", x_sw - IMPLANT, centre - 0.3, x_sw + mos_width(0.15, 1)
        + IMPLANT, centre + 0.3)
    for unit, net in ((xsp, "d_p"), (xsn, "d_n")):
        y = sum(unit.strip_y) / 2
        box("met1", unit.strips[1] - half, y - 0.15, right, y + 0.15)
        drawing.label("met1", right - 0.15, y, net)

    # Sum buses run from the first switch to the last, the middle one on to
    # the sign switches, and a met3 riser on the last switches joins them
    assert all(row[1] in NETS and row[12] in NETS for row in ROWS)
    first = pair - offset - mos_width(switch_l, 1) + STRIP / 2
    last  = 6 * pitch + offset + STRIP * 1.5 + switch_l
    for k in range(3):
        y   = (k + 0.5) * band
        end = xsp.strips[0] if k == 1 else last
        box("met1", first - half, y - 0.15, end + half, y + 0.15)
        via_stack(last, y)
    box("met3", last - 0.2, 0.5 * band - 0.2, last + 0.2, 2.5 * band + 0.2)

    # Inverter, nMOS to the p-tap row above, pMOS over its n-tap
    y_n  = band - 1.54
    y_p  = y_n - 2.73
    ninv = mos(drawing, x_inv, y_n, "n", 1, 0.15, 1, gate="bottom")
    pinv = mos(drawing, x_inv, y_p, "p", 2, 0.15, 1, gate="top")
    y_tap = y_p - 0.805
    ntap  = tap(drawing, x_inv - 0.3, y_tap - 0.205, x_inv + 1.03,
                y_tap + 0.205, "n")
    box("nwell", x_inv - 0.48, y_tap - 0.385, x_inv + 1.21, y_p + 2 + WELL)
    drawing.label("met1", x_inv + 0.9, y_tap, "vdd")
    source = ninv.strips[0]
    box("met1", source - half, ninv.strip_y[1] - 0.1, source + half, band)
    source = pinv.strips[0]
    box("met1", source - half, y_tap, source + half, pinv.strip_y[0] + 0.1)

    # sgn_bar from both drains up to XSN's gate
    drain = ninv.strips[1]
    ys    = (sum(pinv.strip_y) / 2, sum(ninv.strip_y) / 2, sum(xsn.gate_y) / 2)
    for y in ys:
        via1(drawing, drain, y, "y")
    box("met2", drain - 0.15, ys[0], drain + 0.15, ys[2])

    # sgn from the inverter's gate to XSP's gate and the right edge
    y_in  = sum(ninv.gate_y) / 2
    y_top = sum(xsp.gate_y) / 2
    box("met1", x_sgn - 0.16, ninv.gate_y[0], right, ninv.gate_y[1])
    box("met1", x_sgn - 0.16, xsp.gate_y[0], xsp.gate_x[1], xsp.gate_y[1])
    via1(drawing, x_sgn, y_in, "x")
    via1(drawing, x_sgn, y_top, "x")
    box("met2", x_sgn - 0.15, y_in, x_sgn + 0.15, y_top)
    drawing.label("met1", right - 0.15, y_in, "sgn")

    # --------------------------------------------------------------------------
    # p-taps
    # --------------------------------------------------------------------------
    # Rows between the bands, and a column at the left that joins them. The
    # column's contacts stop short of the rows, whose contact pitch moves
    # with their length.
    left = -1.0
    for k in range(4):
        y = k * band
        tap(drawing, left - 0.205, y - 0.205, right, y + 0.205, "p")
    for k in range(3):
        y0, y1 = k * band, (k + 1) * band
        tap(drawing, left - 0.205, y0 + 0.6, left + 0.205, y1 - 0.6, "p")
        box("li", left - 0.085, y0, left + 0.085, y1)
        box("met1", left - 0.13, y0, left + 0.13, y1)
    box("tap", left - 0.205, 0, left + 0.205, 3 * band)
    box("psdm", left - 0.205 - IMPLANT, 0, left + 0.205 + IMPLANT, 3 * band)
    drawing.label("met1", left, 1.5 * band, "vss")

    # --------------------------------------------------------------------------
    # Risers of the gate nets to the bottom edge
    # --------------------------------------------------------------------------

    riser_x = {"vbn": 2.0, "half": 2.8, "mag0": 3.6, "mag1": 4.4,
               "mag2": 7.0, "mag3": 7.8, "mag4": 8.6, "mag5": 9.4}
    bottom  = -0.4
    for net, x in riser_x.items():
        ys = []
        for r, row in enumerate(ROWS):
            base, sign = frame(r, band)
            if net == "vbn":
                y = base + sign * strap_v
                via_stack(x, y)
                ys.append(y)
            elif net in gate_nets(row):
                y = base + sign * track_v[gate_nets(row).index(net)]
                via2(drawing, x, y)
                ys.append(y)
        box("met3", x - 0.2, bottom, x + 0.2, max(ys) + 0.2)
        drawing.label("met3", x, bottom + 0.2, net)
    return drawing


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: bodpga_dac.py GDS_FOLDER")
    write(draw_dac, "bodpga_dac", sys.argv[1])
