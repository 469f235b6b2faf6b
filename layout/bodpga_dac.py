# ------------------------------------------------------------------------------
# bodpga_dac.py : drawn trim current DAC
# ------------------------------------------------------------------------------

import sys

from units import *


# ------------------------------------------------------------------------------
# Unit array placement
# ------------------------------------------------------------------------------
# Six rows of seven sink pairs, fingers c = 0 to 13 from the left:
#   row 5   x545452d53545x      U, switch pairs below
#   row 4   x54535dd15454x      D, switch pairs above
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
    """Pins with units in a row; each has an on and an off track."""
    return [net for kind, net in NETS.items() if kind in row]


# ------------------------------------------------------------------------------
# Make-before-break driver
# ------------------------------------------------------------------------------
# One driver hangs below a p-tap row at oy: the nMOS row under the tap, four
# met3 tracks, then the pMOS row in an n-well over its n-tap. Every device
# is 0.5 long, so a gate and its strips stand 0.395 apart and each reaches
# its track by a met2 stub, strips' stubs from the diffusion and gates'
# from their straps, which face the tracks.
#   nMOS  [off] pin [fm] on [vss] bar [nm] off [on]   and   [vss] pin [bar]
#   pMOS  [bar] pin [vdd] pin [off] on [vdd] bar [on] off [vdd]

DRIVER_TRACKS = {"off": 2.0, "bar": 2.7, "on": 3.4, "pin": 4.1}
DRIVER_PITCH  = 6.5
N_TOP         = 0.6          # tap row to the nMOS diffusion
P_BOTTOM      = 7.5          # tap row to the pMOS diffusion's bottom
P_WIDTH       = 2.0


def draw_driver(drawing, ox, oy, pin):
    """Driver of one pin; returns the x of its off and on risers."""
    box  = drawing.box
    half = 0.07
    y_n  = oy - N_TOP - 0.42
    y_p  = oy - P_BOTTOM

    def track(net):
        return oy - DRIVER_TRACKS[net]

    # Devices, gates towards the tracks
    for k in range(4):
        mos(drawing, ox + 0.79 * k, y_n, "n", 0.42, 0.5, 1, gate="bottom",
            metal=False)
    mos(drawing, ox + 3.75, y_n, "n", 0.42, 0.5, 1, gate="bottom",
        metal=False)
    box("nsdm", ox - IMPLANT, y_n - IMPLANT, ox + 4.83 + IMPLANT,
        y_n + 0.42 + IMPLANT)
    for k in range(5):
        mos(drawing, ox + 0.79 * k, y_p, "p", P_WIDTH, 0.5, 1, gate="top")

    # Terminals: (x, y of the via, net)
    n_strip = y_n + 0.21
    n_gate  = y_n - 0.365
    p_strip = y_p + P_WIDTH / 2
    p_gate  = y_p + P_WIDTH + 0.365
    ends = [(0.145, n_strip, "off"), (3.305, n_strip, "on"),
            (4.685, n_strip, "bar"),
            (0.54, n_gate, "pin"), (1.33, n_gate, "on"),
            (2.12, n_gate, "bar"), (2.91, n_gate, "off"),
            (4.29, n_gate, "pin"),
            (0.145, p_strip, "bar"), (1.725, p_strip, "off"),
            (3.305, p_strip, "on"),
            (0.54, p_gate, "pin"), (1.33, p_gate, "pin"),
            (2.12, p_gate, "on"), (2.91, p_gate, "bar"),
            (3.7, p_gate, "off")]
    spans = {}
    for dx, y, net in ends:
        x = ox + dx
        if y == n_strip:
            li_via1(drawing, x, y)
        else:
            via1(drawing, x, y, "y")
        box("met2", x - half, y, x + half, track(net))
        via2(drawing, x, track(net), "y")
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x), max(high, x))

    # vss strips up to the tap row, vdd strips down to the n-tap
    y_tap = y_p - 0.805
    for dx in (1.725, 3.895):
        x = ox + dx
        box("mcon", x - CONTACT / 2, n_strip - CONTACT / 2, x + CONTACT / 2,
            n_strip + CONTACT / 2)
        box("met1", x - 0.13, n_strip - 0.145, x + 0.13, oy)
    for dx in (0.935, 2.515, 4.095):
        box("met1", ox + dx - 0.13, y_tap, ox + dx + 0.13, p_strip)

    # Risers leave on from the left and off from the right of the tracks
    on_x  = ox - 0.7
    off_x = ox + (3.7 if oy <= 0 else 5.4)
    spans["on"]  = (on_x, spans["on"][1])
    spans["off"] = (spans["off"][0], max(spans["off"][1], off_x))
    for net, (low, high) in spans.items():
        y = track(net)
        box("met3", low - 0.2, y - 0.17, high + 0.2, y + 0.17)
    drawing.label("met3", ox + 2.0, track("pin"), pin)
    return off_x, on_x


def driver_wells(drawing, x0, x1, oy, tap_end=None):
    """n-well and n-tap under a line of drivers."""
    y_p   = oy - P_BOTTOM
    y_tap = y_p - 0.805
    tap(drawing, x0, y_tap - 0.205, tap_end or x1, y_tap + 0.205, "n")
    drawing.box("nwell", x0 - WELL, y_tap - 0.205 - WELL, x1 + WELL,
                y_p + P_WIDTH + WELL)
    return y_tap


# ------------------------------------------------------------------------------
# Trim DAC
# ------------------------------------------------------------------------------

def draw_dac(layout):
    """Three bands of two rows between p-tap rows. Each row is a line of
    sink pairs with its gate strap towards the p-tap and a switch pair
    per unit towards the band's centre, where the sum bus runs in met1
    and each row's dump bus in met2. The gate nets run in met2 tracks past
    the sinks' gates and reach the drivers below in met3 risers. The sign
    switches, the sign's driver and the dump holder stand at the right."""
    drawing = Drawing(layout, "bodpga_dac")
    box     = drawing.box
    half    = M1_STRIP / 2

    sink_w, sink_l     = 2.85, 5.5
    switch_w, switch_l = 0.42, 0.5
    pair     = mos_width(sink_l, 2)
    pitch    = pair + 0.4
    band     = 19.4                  # p-tap row to p-tap row
    edge     = 6 * pitch + pair      # right end of the array
    strips   = (STRIP / 2, pair / 2, pair - STRIP / 2)

    # Heights from a row's p-tap towards its band centre
    strap_v  = 0.535                 # gate strap met1 centre
    sink_v   = 0.9
    vss_v    = 1.1
    track_v  = [4.6 + 0.42 * k for k in range(10)]
    u_v      = 3.5                   # sink drain met1 taken up from here
    switch_v = 8.6
    link_v   = switch_v + 0.21       # drains of a switch pair, in met2
    dump_v   = 9.25
    bus_v    = band / 2

    def via_stack(x, y):
        via1(drawing, x, y, "x")
        via2(drawing, x, y)

    # Alternate rows take the on and off tracks of a bit in opposite order,
    # so that the two gates' coupling to vbn matches and the charge that a
    # word change puts on vbn cancels.
    def row_nets(r, row):
        sides = ("off", "on") if r % 2 == 0 else ("on", "off")
        return [f"{net}_{side}" for net in gate_nets(row) for side in sides]

    # --------------------------------------------------------------------------
    # Sink rows and their switch pairs
    # --------------------------------------------------------------------------
    # Each unit's pair stands beside its drain strip, dump switch first:
    #   [drain] off [dump] gap [drain] on [sum]
    # and the two drains meet in met2 over the dump switch's far strip.

    for r, row in enumerate(ROWS):
        base, sign = frame(r, band)
        track      = dict(zip(row_nets(r, row), track_v))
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

                side  = 1 if index == 0 else -1
                net   = NETS[unit]
                y_s   = at(switch_v) if sign > 0 else at(switch_v + switch_w)
                width = mos_width(switch_l, 1)
                for near, far, gate in ((0.2, 0.99, f"{net}_off"),
                                        (1.55, 2.34, f"{net}_on")):
                    if side > 0:
                        x_s = strip + near - STRIP / 2
                    else:
                        x_s = strip - near + STRIP / 2 - width
                    mos(drawing, x_s, y_s, "n", switch_w, switch_l, 1,
                        gate=strap)

                    # Gate down to its track
                    gate_x = strip + side * (near + far) / 2
                    v      = track[gate]
                    vbox("met1", gate_x - half, v, gate_x + half,
                         switch_v - 0.3)
                    via1(drawing, gate_x, at(v), "x")

                # Drain up to the pair, and the pair's drains joined
                d_a, d_b = strip + side * 0.2, strip + side * 1.55
                vbox("met1", strip - half, u_v, strip + half,
                     switch_v + 0.355)
                via1(drawing, d_a, at(link_v), "x")
                via1(drawing, d_b, at(link_v), "x")
                vbox("met2", min(d_a, d_b) - 0.16, link_v - 0.13,
                     max(d_a, d_b) + 0.16, link_v + 0.13)

                # Dump side to the row's dump bus, sum side to the band's
                dump_x = strip + side * 0.99
                sum_x  = strip + side * 2.34
                vbox("met1", dump_x - half, switch_v + 0.2, dump_x + half,
                     dump_v + 0.13)
                via1(drawing, dump_x, at(dump_v), "x")
                vbox("met1", sum_x - half, switch_v + 0.2, sum_x + half,
                     bus_v)

        # Gate strap, tracks and the implant of the row
        vbox("met1", 0.39, strap_v - 0.145, edge - 0.39, strap_v + 0.145)
        for net, v in track.items():
            vbox("met2", 0.2, v - 0.14, edge - 0.2, v + 0.14)
        if sign > 0:
            vbox("nsdm", -IMPLANT, sink_v - IMPLANT, edge + IMPLANT,
                 band - sink_v + IMPLANT)

    # --------------------------------------------------------------------------
    # Sum and dump buses
    # --------------------------------------------------------------------------
    # Sum buses run from the first sum strip to the last, the middle one on
    # to the sign switches, and a met3 riser on the last strip joins them.
    # Each row's dump bus runs on to a met3 riser that takes dump to the
    # holder.
    assert all(row[1] in NETS and row[12] in NETS for row in ROWS)
    first  = pair - STRIP / 2 - 2.34
    last   = 6 * pitch + STRIP / 2 + 2.34
    dump_x = last + 1.0
    x_sw   = edge + 1.5
    for k in range(3):
        y   = (k + 0.5) * band
        end = x_sw + STRIP / 2 if k == 1 else last
        box("met1", first - half, y - 0.15, end + half, y + 0.15)
        via_stack(last, y)
    box("met3", last - 0.2, 0.5 * band - 0.2, last + 0.2, 2.5 * band + 0.2)

    dump_ys = []
    for r in range(len(ROWS)):
        base, sign = frame(r, band)
        y = base + sign * dump_v
        box("met2", first + 1.0, y - 0.15, dump_x + 0.2, y + 0.15)
        via2(drawing, dump_x, y)
        dump_ys.append(y)

    # --------------------------------------------------------------------------
    # Right column: sign switches, sign driver, dump holder
    # --------------------------------------------------------------------------
    right  = edge + 16.5
    centre = 1.5 * band

    # XSP over XSN about the middle sum bus, their sum strips on the left
    # and d_p and d_n strips at the right, mirror images of each other
    xsp = mos(drawing, x_sw, centre + 0.25, "n", 4, 0.15, 1, gate="top")
    xsn = mos(drawing, x_sw, centre - 4.25, "n", 4, 0.15, 1, gate="bottom")
    box("met1", xsp.strips[0] - half, xsn.strip_y[1] - 0.1,
        xsp.strips[0] + half, xsp.strip_y[0] + 0.1)
    box("nsdm", x_sw - IMPLANT, centre - 0.3, x_sw + mos_width(0.15, 1)
        + IMPLANT, centre + 0.3)
    level = {}
    for unit, net in ((xsp, "d_p"), (xsn, "d_n")):
        y = sum(unit.strip_y) / 2
        box("met1", unit.strips[1] - half, y - 0.15, right, y + 0.15)
        drawing.label("met1", right - 0.15, y, net)
        level[net] = y

    # Sign driver under the top p-tap row, its risers down to the gates
    sgn_off, sgn_on = draw_driver(drawing, edge + 1.5, 3 * band, "sgn")
    for x, unit in ((sgn_on, xsp), (sgn_off, xsn)):
        y = sum(unit.gate_y) / 2
        top = 3 * band - DRIVER_TRACKS["on" if unit is xsp else "off"]
        box("met3", x - 0.2, y - 0.2, x + 0.2, top)
        via_stack(x, y)
        box("met1", min(x, unit.gate_x[0]) - 0.16, unit.gate_y[0],
            max(x, unit.gate_x[1]) + 0.16, unit.gate_y[1])
    sgn_tap = driver_wells(drawing, edge + 1.1, edge + 6.5, 3 * band)

    # Holder: MB sinks two units from the bias pMOS diode, whose copy
    # feeds z; the lvt followers on d_p and d_n set z, and XH holds dump.
    x_h = edge + 1.0
    mb  = mos(drawing, x_h, 1.0, "n", sink_w, sink_l, 2, gate="top")
    xh  = mos(drawing, x_h, 6.0, "n", 2, 0.5, 16, gate="top")
    mp  = mos(drawing, x_h + 10.0, 10.5, "p", 1, 2, 2, gate="top")
    x_f = x_h + 6.2
    xfp = mos(drawing, x_f, 10.5, "p", 1, 1, 1, lvt=True, gate="bottom")
    xfn = mos(drawing, x_f + 1.29, 10.5, "p", 1, 1, 1, lvt=True,
              gate="bottom")
    box("lvtn", x_f - LVTN, 10.5 - STRAP_GAP - STRAP - LVTN,
        x_f + mos_width(1, 2) + LVTN, 10.5 + 1 + LVTN)
    box("npc", xfp.gate_x[0] - 0.1, xfp.gate_y[0] - 0.1, xfn.gate_x[1] + 0.1,
        xfp.gate_y[1] + 0.1)
    h_tap = 9.5
    tap(drawing, x_f - 0.3, h_tap - 0.205, right, h_tap + 0.205, "n")
    box("nwell", x_f - 0.48, h_tap - 0.385, right + WELL, 10.5 + 1 + WELL)

    # vbn: the bottom row's strap runs on over MB's gate, up in met2
    via_x = x_h - 0.5
    box("met1", edge - 0.5, strap_v - 0.145, via_x + 0.16, strap_v + 0.145)
    via1(drawing, via_x, strap_v, "x")
    y_mb = sum(mb.gate_y) / 2
    box("met2", via_x - 0.13, strap_v, via_x + 0.13, y_mb)
    via1(drawing, via_x, y_mb, "x")
    box("met1", via_x - 0.16, mb.gate_y[0], mb.gate_x[0] + 0.2,
        mb.gate_y[1])

    # MB's source down to the p-tap, its drains joined in met2 and taken
    # up the right edge in met3 to the pMOS diode
    box("met1", mb.strips[1] - half, 0, mb.strips[1] + half, mb.strip_y[1])
    bias_y = 2.4
    for x in (mb.strips[0], mb.strips[2]):
        via1(drawing, x, bias_y, "y")
    bias_x = right - 2.0
    box("met2", mb.strips[0] - 0.16, bias_y - 0.13, bias_x + 0.2,
        bias_y + 0.13)
    via2(drawing, bias_x, bias_y)
    y_mp = 11.0
    box("met3", bias_x - 0.2, bias_y - 0.2, bias_x + 0.2, y_mp + 0.2)
    via2(drawing, bias_x, y_mp)
    diode = mp.strips[2]
    box("met2", bias_x - 0.2, y_mp - 0.13, diode + 0.16, y_mp + 0.13)
    via1(drawing, diode, y_mp, "x")
    box("met1", diode - half, mp.strip_y[1], diode + half, mp.gate_y[1])
    box("met1", mp.gate_x[1] - 0.3, mp.gate_y[0], diode + half,
        mp.gate_y[1])

    # MP's source and XH's drains to the n-tap
    box("met1", mp.strips[1] - half, h_tap, mp.strips[1] + half,
        mp.strip_y[0])
    vdd_y = 6.6
    for k in range(0, 17, 2):
        via1(drawing, xh.strips[k], vdd_y, "y")
    vdd_x = right - 1.0
    box("met2", xh.strips[0] - 0.16, vdd_y - 0.13, vdd_x + 0.13,
        vdd_y + 0.13)
    box("met2", vdd_x - 0.13, vdd_y - 0.13, vdd_x + 0.13, h_tap)
    via1(drawing, vdd_x, h_tap, "y")

    # XH's sources to the dump riser in met3
    hold_y = 7.4
    for k in range(1, 17, 2):
        via1(drawing, xh.strips[k], hold_y, "y")
    box("met2", xh.strips[1] - 0.16, hold_y - 0.13, xh.strips[15] + 0.16,
        hold_y + 0.13)
    via2(drawing, xh.strips[1], hold_y)
    box("met3", dump_x - 0.2, hold_y - 0.2, xh.strips[1] + 0.2,
        hold_y + 0.2)
    box("met3", dump_x - 0.2, min(dump_ys + [hold_y]) - 0.2, dump_x + 0.2,
        max(dump_ys) + 0.2)

    # z: MP's copy and the followers' sources down to XH's gate
    y_xh = sum(xh.gate_y) / 2
    for x in (mp.strips[0], xfp.strips[1]):
        via1(drawing, x, y_mp, "y")
        box("met2", x - 0.13, y_xh, x + 0.13, y_mp)
        via1(drawing, x, y_xh, "y")

    # Followers' drains up to the p-tap row, gates up to d_p and d_n
    for x in (xfp.strips[0], xfn.strips[1]):
        box("met1", x - half, xfp.strip_y[0], x + half, band)
    for unit, net in ((xfp, "d_p"), (xfn, "d_n")):
        x = (unit.gate_x[0] + unit.gate_x[1]) / 2
        y = sum(unit.gate_y) / 2
        via1(drawing, x, y, "x")
        box("met2", x - 0.13, y, x + 0.13, level[net])
        via1(drawing, x, level[net], "x")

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
    # Drivers below the array and their risers
    # --------------------------------------------------------------------------
    pins  = ["half"] + [f"mag{bit}" for bit in range(6)]
    x0    = 3.5
    for k, pin in enumerate(pins):
        off_x, on_x = draw_driver(drawing, x0 + k * DRIVER_PITCH, 0, pin)
        for net, x in ((f"{pin}_off", off_x), (f"{pin}_on", on_x)):
            ys = []
            for r, row in enumerate(ROWS):
                if net in row_nets(r, row):
                    base, sign = frame(r, band)
                    y = base + sign * track_v[row_nets(r, row).index(net)]
                    via2(drawing, x, y)
                    ys.append(y)
            low = -DRIVER_TRACKS[net.rsplit("_", 1)[1]]
            box("met3", x - 0.2, low - 0.2, x + 0.2, max(ys) + 0.2)
    rail_x     = right - 0.3
    bottom_tap = driver_wells(drawing, x0 - 1.2, x0 + 6 * DRIVER_PITCH + 5.2,
                              0, rail_x + 0.3)

    # vdd: the drivers' n-tap runs on under the right column, where a met2
    # rail joins it to the holder's and the sign driver's n-taps
    box("nwell", x0 + 6 * DRIVER_PITCH + 5.0, bottom_tap - 0.45,
        right + WELL, bottom_tap + 0.45)
    box("met1", edge + 6.0, sgn_tap - 0.145, rail_x + 0.16, sgn_tap + 0.145)
    for y in (bottom_tap, h_tap, sgn_tap):
        via1(drawing, rail_x, y, "y")
    box("met2", rail_x - 0.13, bottom_tap, rail_x + 0.13, sgn_tap)
    drawing.label("met1", x0, bottom_tap, "vdd")

    # vbn riser to the bottom edge
    x = 2.0
    ys = []
    for r, row in enumerate(ROWS):
        base, sign = frame(r, band)
        y = base + sign * strap_v
        via_stack(x, y)
        ys.append(y)
    box("met3", x - 0.2, -0.4, x + 0.2, max(ys) + 0.2)
    drawing.label("met3", x, -0.2, "vbn")
    return drawing


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: bodpga_dac.py GDS_FOLDER")
    write(draw_dac, "bodpga_dac", sys.argv[1])
