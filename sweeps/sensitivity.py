# ------------------------------------------------------------------------------
# sensitivity.py : pair gain difference, one device group at a time
# ------------------------------------------------------------------------------

import cmath
import math
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from bodpga.model_bench import BenchError, simulate       # noqa: E402
from bodpga.post import SetupError, read_code             # noqa: E402
from bodpga.waveform import DataFileError, read_table     # noqa: E402

DECK     = "sweeps/pair_gain.sp"
TONE_HZ  = 2e6
KIT      = "sky130_fd_pr__"

# Device groups by cell and instance name. The first match wins, and a
# device that matches none is an error, so a renamed device is not lost.
GROUPS = [
    ("rs",       "bodpga_input",  r"XR"),
    ("m1",       "bodpga_input",  r"XM1"),
    ("ib",       "bodpga_input",  r"XMB"),
    ("switch",   "bodpga_input",  r"XM[SI]"),
    ("m6_m14",   "bodpga_output", r"XM(6|14)"),
    ("mc",       "bodpga_output", r"XMc"),
    ("rl",       "bodpga_output", r"XRL"),
    ("sources",  "bodpga_output", r"X(MP|RD)"),
    ("shunts",   "bodpga_matrix", r"XR"),
    ("tgs",      "bodpga_matrix", r"X[TI]"),
    ("rcm",      "bodpga_cmfb",   r"XRC"),
    ("ota",      "bodpga_cmfb",   r"X"),
    ("bias",     "bodpga_bias",   r"X"),
]
EVERY  = "all"
SHARED = {"bias"}        # feeds both channels alike, so no difference


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def group_of(cell, instance):
    for name, group_cell, pattern in GROUPS:
        if cell == group_cell and re.match(pattern, instance, re.IGNORECASE):
            return name
    raise BenchError(f"{cell}.{instance}: in no device group")


def _logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def _kit_device(tokens):
    """Index of the kit model among an instance's tokens, or None."""
    for index, token in enumerate(tokens[1:], start=1):
        if token.lower().startswith(KIT):
            return index
    return None


def quiet_netlist(text, keep):
    """The netlist with mismatch off in every kit device not in the group
    keep. Each such device moves into a wrapper that sets mismatch_factor
    to zero, which the kit's model takes from the enclosing scope."""
    wrappers = {}
    body     = []
    cell     = None
    for line in _logical_lines(text):
        tokens = line.split()
        if tokens and tokens[0].lower() == ".subckt":
            cell = tokens[1]
        elif tokens and tokens[0].lower() == ".ends":
            cell = None
        elif cell and tokens and tokens[0][0] in "xX":
            model = _kit_device(tokens)
            if model is not None:
                if keep != EVERY and group_of(cell, tokens[0]) != keep:
                    nodes  = tokens[1:model]
                    params = tokens[model + 1:]
                    names  = [param.split("=")[0] for param in params]
                    key    = (tokens[model], len(nodes), tuple(names))
                    name   = wrappers.setdefault(
                        key, f"quiet_{len(wrappers)}")
                    line   = " ".join([tokens[0]] + nodes + [name] + params)
        body.append(line)

    for (model, count, names), name in wrappers.items():
        ports   = [f"p{k}" for k in range(count)]
        default = " ".join(f"{param}=1" for param in names)
        passed  = " ".join(f"{param}={{{param}}}" for param in names)
        body += [f".subckt {name} {' '.join(ports)} {default}",
                 ".param mismatch_factor=0",
                 f"x1 {' '.join(ports)} {model} {passed}",
                 f".ends {name}"]
    return "\n".join(body) + "\n"


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def difference(folder):
    """Gain (dB) and phase (deg) of I against Q at the tone."""
    table = read_table(os.path.join(folder, "pair_gain.dat"))
    table.require_scale("frequency")
    if len(table.scale) != 1 or not math.isclose(table.scale[0], TONE_HZ):
        raise BenchError(f"{table.path}: one point at {TONE_HZ:g} Hz expected")
    vin   = table.complex("vin")[0]
    ratio = (table.complex("vout_i")[0] / vin) / (table.complex("vout_q")[0]
                                                  / vin)
    return 20 * math.log10(abs(ratio)), math.degrees(cmath.phase(ratio))


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def main():
    try:
        header  = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder  = os.environ["SIGNOFF_DIR"]
    except KeyError as missing:
        print(f"error: sensitivity: {missing} is not set; signoff sets it "
              f"for a command bench", file=sys.stderr)
        return 1

    try:
        code = read_code()
        with open(netlist) as handle:
            text = handle.read()
        pairs = []
        groups = [name for name, _, _ in GROUPS if name not in SHARED]
        for group in [EVERY] + groups:
            cells = os.path.join(folder, f"cells_{group}.spice")
            with open(cells, "w") as handle:
                handle.write(quiet_netlist(text, group))
            run = simulate(group, DECK, code, header, cells, folder)
            gain, phase = difference(run)
            pairs += [(f"difference_{group}_db", gain),
                      (f"phase_{group}_deg",     phase)]
    except (BenchError, DataFileError, SetupError, ValueError,
            OSError) as problem:
        print(f"error: sensitivity: {problem}", file=sys.stderr)
        return 1

    sys.stdout.write("".join(f"{name} = {value:.6g}\n"
                             for name, value in pairs))
    return 0


if __name__ == "__main__":
    sys.exit(main())
