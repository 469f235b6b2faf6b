# ------------------------------------------------------------------------------
# bodpga_matrix.py : drawn load matrix
# ------------------------------------------------------------------------------

import math
import sys

from units import *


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

if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: bodpga_matrix.py GDS_FOLDER")
    write(draw_matrix, "bodpga_matrix", sys.argv[1])
