# ------------------------------------------------------------------------------
# bodpga_cmfb.py : drawn common-mode sense and loop amplifier
# ------------------------------------------------------------------------------

import sys

from units import *


# ------------------------------------------------------------------------------
# Common-mode loop
# ------------------------------------------------------------------------------

def draw_cmfb(layout):
    """Rows from the bottom up. The Rcm row, then the degeneration row
    with the tail row at its right, then the OTA pair under its pMOS
    mirror with the compensation MIM at their right. met2 lanes run along
    x over each row, and met1 stubs and met3 risers join the rows."""
    drawing = Drawing(layout, "bodpga_cmfb")
    box     = drawing.box
    half    = M1_STRIP / 2
    pitch   = 1.4                    # resistor slot
    r_top   = resistor_length(3.6)

    def bar(x0, x1, y):
        x0, x1 = sorted((x0, x1))
        return box("met2", x0, y - 0.15, x1, y + 0.15)

    def stub(x, y_from, y_via):
        box("met1", x - half, min(y_from, y_via), x + half, max(y_from, y_via))
        via1(drawing, x, y_via, "y")

    def riser(x, *ys):
        for y in ys:
            via2(drawing, x, y)
        box("met3", x - 0.2, min(ys) - 0.2, x + 0.2, max(ys) + 0.2)

    def stack(x1, y1, x2, y2):
        """met1 to met3, via1 at (x1, y1) and via2 at (x2, y2)."""
        via1(drawing, x1, y1, "y")
        box("met2", min(x1, x2) - 0.13, min(y1, y2) - 0.13,
            max(x1, x2) + 0.13, max(y1, y2) + 0.13)
        via2(drawing, x2, y2)

    def strap_to_strip(unit, index):
        """Gate strap joined to one strip, for dummies and the diode."""
        strip = unit.strips[index]
        y0    = min(unit.gate_y[0], unit.strip_y[0])
        y1    = max(unit.gate_y[1], unit.strip_y[1])
        box("met1", strip - half, y0, strip + half, y1)
        box("met1", min(strip - half, unit.gate_x[0]), unit.gate_y[0],
            max(strip + half, unit.gate_x[1]), unit.gate_y[1])

    # --------------------------------------------------------------------------
    # Resistor rows
    # --------------------------------------------------------------------------
    # Each side's chain runs from its first to its last unit in the order
    # given, joined head to head, top and bottom in turn, so both free ends
    # are top heads. Heads of one link in adjacent slots share a met1 bar,
    # the others a met2 track over the heads. The dummies at both ends go
    # to p-taps, as in the input stage.
    link_y  = (0.70, 6.95)           # met1 bars, bottom and top
    track_y = (1.30, 6.10)           # met2 tracks, bottom and top

    def resistor_row(x0, y0, pattern, chains, leftward):
        """Draw a row of slots; return the x centres of each top net."""
        count = len(pattern)
        for s in range(count):
            resistor(drawing, x0 + s * pitch, y0, 3.6, implants=False)
        resistor_implants(drawing, x0, y0, x0 + (count - 1) * pitch + 1.0,
                          y0 + r_top)
        centre = [x0 + s * pitch + 0.5 for s in range(count)]

        # Heads of each (side, net), side 0 bottom and 1 top
        heads = {}
        for side, nets in chains.items():
            slots = [s for s in range(count) if pattern[s] == side]
            if leftward:
                slots.reverse()
            for k, s in enumerate(slots):
                for end, net in ((0, nets[k]), (1, nets[k + 1])):
                    at = 1 - (end ^ (k % 2))
                    heads.setdefault((at, net), []).append(s)

        ends = {}
        for (at, net), slots in heads.items():
            if at == 1:
                ends[net] = sorted(centre[s] for s in slots)
            if len(slots) == 1:
                continue
            a, b = sorted(slots)
            y = y0 + (link_y[at] if b - a == 1 else track_y[at])
            if b - a == 1:
                box("met1", centre[a] - half, y - 0.15, centre[b] + half,
                    y + 0.15)
            else:
                for s in (a, b):
                    via1(drawing, centre[s], y, "y")
                bar(centre[a] - half, centre[b] + half, y)

        # Dummies to p-taps at both ends
        # Keep each p-tap 0.7 from the poly, so that its psdm clears the row's.
        for index, sign in ((0, -1), (count - 1, 1)):
            edge  = x0 + index * pitch + (0.0 if sign < 0 else 1.0)
            tap_x = edge + sign * (0.7 + 0.205)
            tap(drawing, tap_x - 0.205, y0, tap_x + 0.205, y0 + r_top, "p")
            drawing.label("met1", tap_x, y0 + r_top / 2, "vss")
            for level in link_y:
                box("met1", min(tap_x, centre[index]) - half,
                    y0 + level - 0.15, max(tap_x, centre[index]) + half,
                    y0 + level + 0.15)
        return ends

    # --------------------------------------------------------------------------
    # Rcm sense: ABBA six times between dummies
    # --------------------------------------------------------------------------
    # A outp side, B outn side. Both chains start at the right end and
    # meet at cm at the left end.
    sense = resistor_row(0, 0, "x" + "ABBA" * 6 + "x", {
        "A": ["outp"] + ["rcp_%d" % k for k in range(11)] + ["cm"],
        "B": ["outn"] + ["rcn_%d" % k for k in range(11)] + ["cm"],
    }, leftward=True)

    # outp and outn out to the right edge on met2
    y_outn, y_outp = 8.5, 9.1
    x_edge = 26 * pitch + 0.9
    for net, y in (("outn", y_outn), ("outp", y_outp)):
        stub(sense[net][0], r_top - 0.1, y)
        bar(sense[net][0] - half, x_edge, y)
        drawing.label("met2", x_edge - 0.3, y, net)

    # --------------------------------------------------------------------------
    # Degeneration: CDDC three times between dummies
    # --------------------------------------------------------------------------
    # C for MA1, D for MA2. Both chains start at the left end, at the
    # OTA sources, and meet at tail at the right end.
    y_deg  = 10.6
    degen  = resistor_row(0, y_deg, "x" + "CDDCCDDCCDDC" + "x", {
        "C": ["ta"] + ["ra_%d" % k for k in range(5)] + ["tail"],
        "D": ["tb"] + ["rb_%d" % k for k in range(5)] + ["tail"],
    }, leftward=False)

    # --------------------------------------------------------------------------
    # Tail: two units of two 8 um fingers, vss | tail | vss | tail | vss
    # --------------------------------------------------------------------------
    t_x0    = 21.1
    t_main  = t_x0 + mos_width(2, 1) + 0.5
    t_x1    = t_main + mos_width(2, 4) + 0.5 + mos_width(2, 1)
    t_tap   = y_deg - 0.7
    y_tail  = y_deg + track_y[1]
    tail    = mos(drawing, t_main, y_deg, "n", 8, 2, 4, gate="top")
    drawing.label("met1", sum(tail.gate_x) / 2, sum(tail.gate_y) / 2, "vbn")
    sources = tail.strips[0::2]
    for x0, outer in ((t_x0, 0), (t_main + mos_width(2, 4) + 0.5, 1)):
        dummy = mos(drawing, x0, y_deg, "n", 8, 2, 1, gate="top")
        strap_to_strip(dummy, outer)
        sources += dummy.strips
    for x in tail.strips[1::2]:
        via1(drawing, x, y_tail, "y")
    via1(drawing, degen["tail"][-1], y_tail, "y")
    bar(degen["tail"][-1] - half, tail.strips[3] + half, y_tail)

    # p-tap row below, shared nsdm over the row
    rail = tap(drawing, t_x0, t_tap - 0.205, t_x1, t_tap + 0.205, "p")
    drawing.label("met1", t_x0 + 0.5, t_tap, "vss")
    for x in sources:
        box("met1", x - half, rail[1], x + half, tail.strip_y[0] + 0.1)
    box("nsdm", t_x0 - IMPLANT, y_deg - IMPLANT, t_x1 + IMPLANT,
        y_deg + 8 + IMPLANT)

    # --------------------------------------------------------------------------
    # OTA pair: x A B B A x, one 8 um finger a unit
    # --------------------------------------------------------------------------
    # A is MA1 (cm, om, ta) and B MA2 (vref, pgate, tb). The right A and B
    # are turned over, so each side has one finger of each orientation.
    y_ota   = y_deg + r_top + 2.4
    o_width = mos_width(1, 1)
    o_step  = o_width + 0.6
    o_x0    = 5.01
    o_x1    = o_x0 + 5 * o_step + o_width
    o_lane  = {"ta": 1.0, "tb": 2.2, "om": 5.8, "pgate": 7.0}
    o_gate  = {"vref": y_ota - 1.0, "cm": y_ota - 1.6}
    nets    = {"A": ("ta", "om", "cm"), "B": ("tb", "pgate", "vref")}
    reach   = {net: [] for net in list(o_lane) + list(o_gate)}

    for col, kind in enumerate("xABBAx"):
        x    = o_x0 + col * o_step
        unit = mos(drawing, x, y_ota, "n", 8, 1, 1, lvt=True, gate="bottom")
        if kind == "x":
            strap_to_strip(unit, 0 if col == 0 else 1)
            tap_x = x - 0.805 if col == 0 else x + o_width + 0.805
            tap(drawing, tap_x - 0.205, y_ota, tap_x + 0.205, y_ota + 8, "p")
            drawing.label("met1", tap_x, y_ota + 4, "vss")
            box("met1", min(tap_x, unit.strips[0]) - half, y_ota + 3.85,
                max(tap_x, unit.strips[1]) + half, y_ota + 4.15)
            continue
        source, drain, gate = nets[kind]
        order = (source, drain) if col < 3 else (drain, source)
        for strip, net in zip(unit.strips, order):
            via1(drawing, strip, y_ota + o_lane[net], "y")
            reach[net].append(strip)
        centre = sum(unit.strips) / 2
        stub(centre, unit.gate_y[1], o_gate[gate])
        reach[gate].append(centre)

    # Row implants
    box("nsdm", o_x0 - IMPLANT, y_ota - IMPLANT, o_x1 + IMPLANT,
        y_ota + 8 + IMPLANT)
    box("lvtn", o_x0 - LVTN, y_ota - 0.53 - LVTN, o_x1 + LVTN,
        y_ota + 8 + LVTN)

    # ta and tb up from the degeneration heads to their lanes
    for net in ("ta", "tb"):
        stub(degen[net][0], y_deg + r_top - 0.1, y_ota + o_lane[net])
        reach[net].append(degen[net][0])

    # cm up from the sense row on a met3 riser
    x_cm = sense["cm"][0]
    stub(x_cm, r_top - 0.1, y_outn)
    box("met2", x_cm - half, y_outn, x_cm + half, y_outp)
    riser(x_cm, y_outp, o_gate["cm"])
    reach["cm"].append(x_cm)

    # vref out to the left edge
    reach["vref"].append(-1.0)
    drawing.label("met2", -0.7, o_gate["vref"], "vref")

    # --------------------------------------------------------------------------
    # pMOS mirror: x | om vdd pgate | x, two 4 um fingers on om
    # --------------------------------------------------------------------------
    y_mir   = y_ota + 9.44
    m_main  = mos_width(1, 2)
    m_dummy = mos_width(1, 1)
    o_mid   = (o_x0 + o_x1) / 2
    m_x0    = o_mid - m_main / 2 - 0.5 - m_dummy
    m_x1    = o_mid + m_main / 2 + 0.5 + m_dummy
    m_lane  = {"om": 1.2, "pgate": 2.8}
    mirror  = mos(drawing, o_mid - m_main / 2, y_mir, "p", 4, 1, 2, lvt=True,
                  gate="bottom")
    strap_to_strip(mirror, 0)
    via1(drawing, mirror.strips[0], y_mir + m_lane["om"], "y")
    via1(drawing, mirror.strips[2], y_mir + m_lane["pgate"], "y")
    supplies = [mirror.strips[1]]
    for x0, outer in ((m_x0, 0), (o_mid + m_main / 2 + 0.5, 1)):
        dummy = mos(drawing, x0, y_mir, "p", 4, 1, 1, lvt=True, gate="bottom")
        strap_to_strip(dummy, outer)
        supplies += dummy.strips

    # n-tap rail, n-well and implants
    y_ntap = y_mir + 4.6
    x_vdd  = 18.45
    ntap   = tap(drawing, m_x0, y_ntap, m_x1, y_ntap + 0.41, "n")
    vdd_y  = (ntap[1] + ntap[3]) / 2
    drawing.label("met1", o_mid, vdd_y, "vdd")
    for x in supplies:
        box("met1", x - half, mirror.strip_y[1] - 0.1, x + half, vdd_y)
    box("met1", ntap[2] - 0.1, vdd_y - half, x_vdd + 0.2, vdd_y + half)
    box("psdm", m_x0 - IMPLANT, y_mir - IMPLANT, m_x1 + IMPLANT,
        y_mir + 4 + IMPLANT)
    box("lvtn", m_x0 - LVTN, y_mir - 0.53 - LVTN, m_x1 + LVTN,
        y_mir + 4 + LVTN)
    box("nwell", m_x0 - WELL, y_mir - 0.71, m_x1 + WELL,
        y_ntap + 0.41 + WELL)

    # om and pgate from the OTA lanes up to the mirror lanes
    x_om, x_pg = o_mid - o_step, o_mid + o_step
    riser(x_om, y_ota + o_lane["om"], y_mir + m_lane["om"])
    riser(x_pg, y_ota + o_lane["pgate"], y_mir + m_lane["pgate"])
    bar(min(x_om, mirror.strips[0]) - 0.3, mirror.strips[0] + half,
        y_mir + m_lane["om"])
    reach["om"].append(x_om)
    reach["pgate"].append(x_pg)

    # OTA lanes and gate buses
    for net, xs in reach.items():
        y = o_gate[net] if net in o_gate else y_ota + o_lane[net]
        bar(min(xs) - 0.3, max(xs) + 0.3, y)

    # --------------------------------------------------------------------------
    # Compensation MIM, top plate on pgate, bottom plate on vdd
    # --------------------------------------------------------------------------
    # pgate reaches the top plate through a met4 strap from a met3 pad
    # kept 1.34 from capm, the spacing Magic asks of unrelated met3.
    c_x0, c_y0 = 19.5, 19.6
    cap    = mim(drawing, c_x0, c_y0, 30, 30)
    y_pg   = y_mir + m_lane["pgate"]
    x_pad  = 17.5
    bar(mirror.strips[2] - half, x_pad + 0.3, y_pg)
    drawing.label("met2", x_pad - 0.2, y_pg, "pgate")
    via2(drawing, x_pad, y_pg)
    box("met3", x_pad - 0.25, y_pg - 0.2, x_pad + 0.25, y_pg + 0.85)
    box("via3", x_pad - 0.1, y_pg + 0.5, x_pad + 0.1, y_pg + 0.7)
    box("met4", x_pad - 0.25, y_pg + 0.35, cap.top[0] + 1.0, y_pg + 0.85)

    # vdd from the n-tap rail onto a met3 tab of the bottom plate
    stack(x_vdd, vdd_y, x_vdd + 0.5, vdd_y)
    box("met3", x_vdd + 0.3, vdd_y - 0.2, cap.bottom[0], vdd_y + 0.2)
    return drawing


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: bodpga_cmfb.py GDS_FOLDER")
    write(draw_cmfb, "bodpga_cmfb", sys.argv[1])
