# ------------------------------------------------------------------------------
# bodpga_bias.py : drawn bias mirrors and vref divider
# ------------------------------------------------------------------------------

import sys

from units import *


# ------------------------------------------------------------------------------
# Bias block
# ------------------------------------------------------------------------------

def draw_bias(layout):
    """The vref divider row at the bottom. Above it the nMOS mirror row,
    with the vbn filter and the pMOS diode over it, and the filter
    capacitor at the right. p-tap columns run up both sides."""
    drawing = Drawing(layout, "bodpga_bias")
    box     = drawing.box
    half    = M1_STRIP / 2

    def link(x0, x1, y):
        return box("met1", x0 - half, y - 0.15, x1 + half, y + 0.15)

    def bar(x0, x1, y):
        return box("met2", x0 - half, y - 0.15, x1 + half, y + 0.15)

    def centre_of(pad):
        return (pad[0] + pad[2]) / 2

    # --------------------------------------------------------------------------
    # vref divider: x ABBAABBA ... ABBA x
    # --------------------------------------------------------------------------
    # res_high_po w=1 l=21.9 at a 1.4 pitch. A is the vref to vss half, B the
    # vdd to vref half, x a dummy. Consecutive units of a half join below
    # and above in turn, neighbours by a met1 link and units three slots
    # apart by a met2 jump. Both halves then end on the upper heads, vss and
    # vdd at the left, vref at the right.
    unit_l  = 21.9
    pitch   = 1.4
    pattern = "x" + "ABBA" * 6 + "x"
    top     = resistor_length(unit_l)
    last    = len(pattern) - 1
    centre  = [s * pitch + 0.5 for s in range(len(pattern))]
    for s in range(len(pattern)):
        resistor(drawing, s * pitch, 0, unit_l, implants=False)
    resistor_implants(drawing, 0, 0, last * pitch + 1.0, top)

    # Levels in the lower heads, mirrored in the upper heads
    jump_y, link_y, end_y = 0.6, 1.6, 1.1
    level = {"jump": (jump_y, top - jump_y), "link": (link_y, top - link_y),
             "end": (end_y, top - end_y)}

    ends = {}
    for kind in "AB":
        slots = [s for s, unit in enumerate(pattern) if unit == kind]
        for k, (a, b) in enumerate(zip(slots, slots[1:])):
            side = k % 2
            if b - a == 1:
                link(centre[a], centre[b], level["link"][side])
                continue
            y = level["jump"][side]
            via1(drawing, centre[a], y, "y")
            via1(drawing, centre[b], y, "y")
            bar(centre[a], centre[b], y)
        ends[kind] = (slots[0], slots[-1])

    # p-tap columns, 0.7 from the poly as in the other rows
    tap_left  = -0.7 - 0.205
    tap_right = last * pitch + 1.0 + 0.7 + 0.205

    # Dummies to the p-taps, the vss end of A with them
    for y in level["end"]:
        box("met1", tap_left - half, y - 0.15, centre[0] + half, y + 0.15)
        box("met1", centre[last] - half, y - 0.15, tap_right + half, y + 0.15)
    link(centre[0], centre[ends["A"][0]], level["end"][1])

    # vref joins the two halves at the right
    vref_y = level["end"][1]
    link(centre[ends["B"][1]], centre[ends["A"][1]], vref_y)
    drawing.label("met1", (centre[ends["B"][1]] + centre[ends["A"][1]]) / 2,
                  vref_y, "vref")

    # --------------------------------------------------------------------------
    # nMOS mirror: XMN0 and XMN1 as ABBA fingers, dummies at both ends
    # --------------------------------------------------------------------------
    # Four fingers of nfet_01v8 w=8 l=2, ibias | vss | vbp | vss | ibias,
    # one gate strap above on ibias, over a p-tap row. Each device is two
    # fingers in the W bin of the OTA tail's 16 um unit, and the row is
    # drawn as the tail's, with its end dummies.
    y_n    = top + 2.44
    finger = mos_width(2.0, 1)
    x_mn   = finger + 0.5
    x_nend = x_mn + mos_width(2.0, 4) + 0.5 + finger
    mn     = mos(drawing, x_mn, y_n, "n", 8, 2, 4, gate="top")
    row    = tap(drawing, tap_left - 0.205, y_n - 0.905, x_nend, y_n - 0.495,
                 "p")
    row_y  = (row[1] + row[3]) / 2

    # Left p-tap column of the divider, joined to the row in met1, one psdm
    # over both
    left, right = tap_left - 0.205, tap_left + 0.205
    tap(drawing, left, 0, right, y_n - 1.205, "p")
    box("met1", tap_left - half, top - end_y, tap_left + half, row_y)
    box("psdm", left - IMPLANT, y_n - 1.205, right + IMPLANT, y_n - 0.905)
    drawing.label("met1", tap_left, top / 2, "vss")

    # Dummies with the gate tied to an outer strip, sources down to the row
    sources = mn.strips[1::2]
    for x0, outer in ((0, 0), (x_nend - finger, 1)):
        unit = mos(drawing, x0, y_n, "n", 8, 2, 1, gate="top")
        sources += unit.strips
        strip = unit.strips[outer]
        box("met1", strip - half, unit.strip_y[1] - 0.1, strip + half,
            unit.gate_y[1])
        box("met1", min(strip - half, unit.gate_x[0]), unit.gate_y[0],
            max(strip + half, unit.gate_x[1]), unit.gate_y[1])
    for strip in sources:
        box("met1", strip - half, row_y, strip + half, mn.strip_y[0] + 0.1)
    box("nsdm", -IMPLANT, y_n - IMPLANT, x_nend + IMPLANT, y_n + 8 + IMPLANT)

    # XMN0 drains up to the gate strap
    for strip in (mn.strips[0], mn.strips[4]):
        box("met1", strip - half, mn.strip_y[1] - 0.1, strip + half,
            mn.gate_y[1])
    box("met1", mn.strips[0] - half, mn.gate_y[0], mn.strips[4] + half,
        mn.gate_y[1])

    # --------------------------------------------------------------------------
    # vbn filter over the mirror
    # --------------------------------------------------------------------------
    # res_high_po w=1 l=3.6 at a 1.4 pitch, ibias in at the right lower head,
    # vbn out at the left lower head.
    y_f   = mn.gate_y[1] + 0.6
    f_top = resistor_length(3.6)
    pads  = [resistor(drawing, k * pitch, y_f, 3.6, implants=False)
             for k in range(4)]
    resistor_implants(drawing, 0, y_f, 3 * pitch + 1.0, y_f + f_top)
    xs = [centre_of(pad.low) for pad in pads]
    link(xs[0], xs[1], y_f + f_top - 1.1)
    link(xs[1], xs[2], y_f + 1.6)
    link(xs[2], xs[3], y_f + f_top - 1.1)

    # ibias down to the gate strap
    box("met1", xs[3] - half, mn.gate_y[0], xs[3] + half, y_f + 1.0)
    drawing.label("met1", xs[3], y_f + 0.5, "ibias")

    # --------------------------------------------------------------------------
    # pMOS diode: dummy, XMP0_0 and XMP0_1, dummy
    # --------------------------------------------------------------------------
    # pfet_01v8_lvt w=4 l=1, vdd | vbp | vdd, drawn as the IB row of the
    # input stage with its end dummies, over an n-tap row.
    x_p    = 6.2
    y_tap  = y_f
    y_p    = y_tap + 0.41 + 0.6
    dummy  = mos_width(1.0, 1)
    main   = mos_width(1.0, 2)
    x_main = x_p + dummy + 0.5
    x_end  = x_main + main + 0.5 + dummy
    rail   = tap(drawing, x_p, y_tap, x_end, y_tap + 0.41, "n")
    rail_y = (rail[1] + rail[3]) / 2
    drawing.label("met1", x_main + main / 2, rail_y, "vdd")

    mp = mos(drawing, x_main, y_p, "p", 4, 1.0, 2, lvt=True, gate="top")
    sources = [mp.strips[0], mp.strips[2]]

    # Dummies with the gate tied to an outer strip
    for x0, outer in ((x_p, 0), (x_main + main + 0.5, 1)):
        unit = mos(drawing, x0, y_p, "p", 4, 1.0, 1, lvt=True, gate="top")
        sources += unit.strips
        strip = unit.strips[outer]
        box("met1", strip - half, unit.strip_y[1] - 0.1, strip + half,
            unit.gate_y[1])
        box("met1", min(strip - half, unit.gate_x[0]), unit.gate_y[0],
            max(strip + half, unit.gate_x[1]), unit.gate_y[1])
    for strip in sources:
        box("met1", strip - half, rail_y, strip + half, mp.strip_y[0] + 0.1)

    # Drain to the gate strap
    strip = mp.strips[1]
    box("met1", strip - half, mp.strip_y[1] - 0.1, strip + half, mp.gate_y[1])

    # Shared implants and n-well
    box("psdm", x_p - IMPLANT, y_p - IMPLANT, x_end + IMPLANT,
        y_p + 4 + IMPLANT)
    box("lvtn", x_p - LVTN, y_p - LVTN, x_end + LVTN, y_p + 4 + 0.53 + LVTN)
    box("nwell", x_p - WELL, y_tap - WELL, x_end + WELL,
        y_p + 4 + 0.53 + WELL)

    # vbp from XMN1 across the mirror and up to the diode
    vbp_y = y_n + 4.0
    via1(drawing, mn.strips[2], vbp_y, "y")
    via1(drawing, mp.strips[1], y_p + 2.0, "y")
    bar(mn.strips[2], mp.strips[1], vbp_y)
    box("met2", mp.strips[1] - half, vbp_y, mp.strips[1] + half, y_p + 2.0)
    drawing.label("met2", (mn.strips[2] + mn.strips[3]) / 2, vbp_y, "vbp")

    # vdd from the divider's B end, under the mirror and up its right side
    x_vdd  = centre[ends["B"][0]]
    lane_y = y_n - 0.6
    x_rise = x_end - 1.2
    via1(drawing, x_vdd, top - end_y, "y")
    box("met2", x_vdd - half, top - end_y, x_vdd + half, lane_y)
    bar(x_vdd, x_rise, lane_y)
    box("met2", x_rise - half, lane_y, x_rise + half, rail_y)
    via1(drawing, x_rise, rail_y, "x")

    # --------------------------------------------------------------------------
    # Filter capacitor
    # --------------------------------------------------------------------------
    # cap_mim_m3_1 20 x 20, its met3 plate widened on the right for the vss
    # via2, which must clear the capm by 0.1.
    x_c  = x_nend + 0.6
    y_c  = top + 1.94
    cap  = mim(drawing, x_c, y_c, 20, 20)
    rim  = x_c + 20.6
    box("met3", cap.bottom[2] - 0.1, cap.bottom[1], rim, cap.bottom[3])
    tap(drawing, tap_right - 0.205, 0, tap_right + 0.205, y_c + 2.0, "p")
    plate_y = y_c + 1.0
    via2(drawing, x_c + 20.3, plate_y)
    bar(x_c + 20.3, tap_right, plate_y)
    via1(drawing, tap_right, plate_y, "y")

    # vbn up from the filter to a met3 island, then in met4 to the top
    # plate. The island keeps 1.34 from the capm, as Magic asks of any met3
    # that is not the plate.
    x_out = xs[0]
    via1(drawing, x_out, y_f + 0.6, "y")
    box("met2", x_out - half, y_f + 0.6, x_out + half, y_f + 1.5)
    via2(drawing, x_out, y_f + 1.5)
    box("met3", x_out - 0.3, y_f + 1.3, x_out + 0.3, y_f + 2.9)
    box("via3", x_out - 0.1, y_f + 2.4, x_out + 0.1, y_f + 2.6)
    box("met4", x_out - 0.2, y_f + 2.2, cap.top[0] + 0.3, y_f + 2.8)
    drawing.label("met3", x_out, y_f + 2.0, "vbn")
    return drawing


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: bodpga_bias.py GDS_FOLDER")
    write(draw_bias, "bodpga_bias", sys.argv[1])
