# ------------------------------------------------------------------------------
# bodpga_dac.py : writes the trim DAC netlist
# ------------------------------------------------------------------------------

import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
RULE = "* " + "-" * 76

NFET   = "sky130_fd_pr__nfet_01v8"
PFET   = "sky130_fd_pr__pfet_01v8"
PFET_L = "sky130_fd_pr__pfet_01v8_lvt"

UNIT   = (2.85, 5.5)
SWITCH = (0.42, 0.5)
BITS   = 6
DUMMY_ENDS, DUMMY_FREE = 12, 7


def mos(name, drain, gate, source, bulk, model, w, l, reason):
    """One device line; junctions of a single finger, 0.29 um strips."""
    area  = round(w * 0.29, 4)
    perim = round(2 * (w + 0.29), 2)
    return (f"{name:<9} {drain:<9} {gate:<9} {source:<7} {bulk:<4} "
            f"{model:<27} w={w:<4} l={l:<4} as={area:<6} ad={area:<6} "
            f"ps={perim:<5} pd={perim:<5} $ {reason}")


def title(text):
    return ["", RULE, f"* {text}", RULE]


def driver(pin):
    """A NAND latch with a weak pull-down stack on each output."""
    bar, off, on = f"{pin}_bar", f"{pin}_off", f"{pin}_on"
    fm, nm = f"{pin}_fm", f"{pin}_nm"
    return [
        mos(f"XI{pin}_n", bar, pin, "vss", "vss", NFET, 0.42, 0.5,
            "inverter, one gate load"),
        mos(f"XI{pin}_p", bar, pin, "vdd", "vdd", PFET, 2, 0.5,
            "inverter, one gate load"),
        mos(f"XF{pin}_na", off, pin, fm, "vss", NFET, 0.42, 0.5,
            "weak stack, slow fall"),
        mos(f"XF{pin}_nb", fm, on, "vss", "vss", NFET, 0.42, 0.5,
            "falls only once on is high"),
        mos(f"XF{pin}_pa", off, pin, "vdd", "vdd", PFET, 2, 0.5,
            "fast rise"),
        mos(f"XF{pin}_pb", off, on, "vdd", "vdd", PFET, 2, 0.5,
            "fast rise"),
        mos(f"XN{pin}_na", nm, bar, "vss", "vss", NFET, 0.42, 0.5,
            "weak stack, slow fall"),
        mos(f"XN{pin}_nb", on, off, nm, "vss", NFET, 0.42, 0.5,
            "falls only once off is high"),
        mos(f"XN{pin}_pa", on, bar, "vdd", "vdd", PFET, 2, 0.5,
            "fast rise"),
        mos(f"XN{pin}_pb", on, off, "vdd", "vdd", PFET, 2, 0.5,
            "fast rise"),
    ]


def unit(tag, drain, pin):
    """One sink with its switch pair to sum and to dump."""
    w, l   = UNIT
    sw, sl = SWITCH
    return [
        mos(f"XS{tag}", "sum", f"{pin}_on", drain, "vss", NFET, sw, sl,
            "a few mV on, pA off"),
        mos(f"XD{tag}", "dump", f"{pin}_off", drain, "vss", NFET, sw, sl,
            "a few mV on, pA off"),
        mos(f"XU{tag}", drain, "vbn", "vss", "vss", NFET, w, l,
            "0.75 uA, 1.4% sigma"),
    ]


def netlist():
    w, l  = UNIT
    lines = [
        RULE,
        "* bodpga_dac.spice : trim current sinks, sign and six binary bits",
        RULE,
        "* Typed out by design/bodpga_dac.py, the source to edit.",
        "",
        ".subckt bodpga_dac vdd vss d_p d_n vbn sgn half mag0 mag1 mag2 mag3 mag4 mag5",
    ]

    lines += title("Make-before-break drivers")
    lines += [
        "* Every pin drives a pair of gates, on and off, from a NAND latch.",
        "* Each output falls only once the other is high, and slowly through",
        "* its weak stack, so a switch opens only after its partner has",
        "* closed, and a unit's drain never floats into triode.",
    ]
    for pin in ["sgn", "half"] + [f"mag{bit}" for bit in range(BITS)]:
        lines += [""] + driver(pin)

    lines += title("Sign steering")
    lines += [
        "* The whole selected current, 47.6 uA at full scale, passes one of these.",
        mos("XSP", "d_p", "sgn_on", "sum", "vss", NFET, 4, 0.15,
            "about 10 mV at full scale"),
        mos("XSN", "d_n", "sgn_off", "sum", "vss", NFET, 4, 0.15,
            "about 10 mV at full scale"),
    ]

    lines += title("Dump holder")
    lines += [
        "* dump takes every unit that is not steered to sum, up to 47.6 uA.",
        "* An nMOS follower holds it near d_p and d_n: lvt pMOS followers on",
        "* d_p and d_n lift their level into z, and the holder drops it",
        "* again. Only gates touch d_p and d_n, so they carry no current.",
        mos("XMB_0", "bias_p", "vbn", "vss", "vss", NFET, w, l,
            "a unit, 0.75 uA from vbn"),
        mos("XMB_1", "bias_p", "vbn", "vss", "vss", NFET, w, l,
            "a unit, 0.75 uA from vbn"),
        mos("XMP_0", "bias_p", "bias_p", "vdd", "vdd", PFET, 1, 2,
            "long diode, low mismatch"),
        mos("XMP_1", "z", "bias_p", "vdd", "vdd", PFET, 1, 2,
            "copies 1.5 uA into z"),
        mos("XFP", "vss", "d_p", "z", "vdd", PFET_L, 1, 1,
            "its VSG matches the holder's VGS"),
        mos("XFN", "vss", "d_n", "z", "vdd", PFET_L, 1, 1,
            "its VSG matches the holder's VGS"),
    ]
    for k in range(8):
        lines.append(mos(f"XH_{k}", "vdd", "z", "dump", "vss", NFET, 4, 0.5,
                         "32 um in all, dump within 0.1 V of d"))

    lines += title("Unit sinks and their switch pairs")
    lines += [
        "* The unit mirrors the bias diode (16/2 at 10 uA) into 0.75 uA, and L of",
        "* 5.5 holds that ratio within 6% over the corners. Its 15.7 um2 of gate",
        "* gives a current sigma near 1.4%, so the major carry, 32 units against",
        "* 31, has a DNL sigma near sqrt(63) x 1.4% = 0.11 step.",
        "* Each unit has its own pair, so every unit drops the same few mV and",
        "* the groups stay exact counts of units. L of 0.5 keeps the off switches",
        "* at pA at ff_hot. Every unit draws its current at any word, into sum",
        "* or into dump, so the charge on vbn does not follow the word.",
    ]
    for bit in range(BITS):
        count = 2 ** bit
        lines += ["", f"* mag{bit}, {count} unit{'s' if count > 1 else ''}"]
        for k in range(count):
            lines += unit(f"{bit}_{k}", f"u{bit}_{k}", f"mag{bit}")

    lines += title("Half unit for the rounding step")
    lines += [
        "* Two units in series make a unit of twice the length, half the current.",
        mos("XSH", "sum", "half_on", "uh_0", "vss", NFET, *SWITCH,
            "a few mV on, pA off"),
        mos("XDH", "dump", "half_off", "uh_0", "vss", NFET, *SWITCH,
            "a few mV on, pA off"),
        mos("XUH_0", "uh_0", "vbn", "uh_1", "vss", NFET, w, l,
            "upper half of 2L"),
        mos("XUH_1", "uh_1", "vbn", "vss", "vss", NFET, w, l,
            "lower half of 2L"),
    ]

    lines += title("Dummies of the drawn array")
    lines += [
        "* The drawing ends each of its six rows with a dummy unit at both ends and",
        "* fills the seven free places of its grid, 19 in all, with gates on vbn as",
        "* the units' and both strips on vss. They carry no current and add their",
        "* gate capacitance to vbn.",
    ]
    for k in range(DUMMY_ENDS):
        lines.append(mos(f"XDE_{k}", "vss", "vbn", "vss", "vss", NFET, w, l,
                         "row end"))
    for k in range(DUMMY_FREE):
        lines.append(mos(f"XDF_{k}", "vss", "vbn", "vss", "vss", NFET, w, l,
                         "free place"))

    lines += ["", ".ends bodpga_dac", ""]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

if __name__ == "__main__":
    if len(sys.argv) != 1:
        raise SystemExit("usage: bodpga_dac.py")
    with open(os.path.join(HERE, "bodpga_dac.spice"), "w") as out:
        out.write(netlist())
