# ------------------------------------------------------------------------------
# dcoc.py : trim search of the pair on operating points
# ------------------------------------------------------------------------------

import argparse
import math
import os
import re
import sys

from bodpga import model
from bodpga.model_bench import BenchError, assemble, ngspice

DECK          = "benches/dcoc.sp"
TIMEOUT_S     = 1800         # one search, far above the minute it takes
CHANNELS      = ("i", "q")
CODES         = tuple(range(9))          # 8 is the 0 dB extension
BITS          = 6
FULL_SCALE    = 2 ** BITS - 1
RANGE_CODE    = 7
Z_WORD        = 16           # units, for the transimpedance of each code
STAGE_AHEAD_V = 3e-3         # offset of the channel filter at the input

# Comparator bisection on the input of each channel at the 20 dB code, over
# +-10 mV at the output around the input that nulls the output
BISECT_SPAN_V = 0.01
BISECT_STEPS  = 10
GAIN_STEP_V   = 1e-3
DECISION_AT   = "66n"        # the end of the strobe, where the controller reads

FAILURE = re.compile(r"^\s*error\b|simulation\(s\) aborted|no such vector|"
                     r"can't find|not available|invalid", re.IGNORECASE)
RECORD  = re.compile(r"^dcoc\s+(.*)$")


# ------------------------------------------------------------------------------
# Pins of a code
# ------------------------------------------------------------------------------

def code_levels(code):
    """degen and load0..load3 of a code, 0 or 1, as the controller sets them."""
    word  = model.load_word(model.EXTENSION if code == 8 else code)
    degen = 1 if code <= 3 or code == 8 else 0
    return degen, [int(word[3 - bit]) for bit in range(4)]


def _pins(code):
    degen, loads = code_levels(code)
    lines = [f"let level = {degen} * vdd_level",
             "alter vdegen dc = $&level"]
    for bit, value in enumerate(loads):
        lines += [f"let level = {value} * vdd_level",
                  f"alter vload{bit} dc = $&level"]
    return lines


# ------------------------------------------------------------------------------
# Search in ngspice's control language
# ------------------------------------------------------------------------------
# The search follows the controller: the sign at word zero, then the six
# magnitude bits from the top, each kept while the output has not crossed,
# then one decision with the half unit that rounds the word up. Every
# decision is the comparator's, modelled as the output plus that sample's
# comparator offset found by bisection of transient decisions. A majority of
# three changes nothing on an operating point, which has no noise.

def _vectors():
    names = ["vdd_level", "level", "vo", "x"]
    for ch in CHANNELS:
        names += [f"{stem}_{ch}" for stem in
                  ("lo", "hi", "x", "dlo", "dhi", "dd", "vlo", "vhi", "os",
                   "ofs", "s", "d", "r", "m", "n", "vo0", "vf", "vn", "vz",
                   "vs")]
        names += [f"b{bit}_{ch}" for bit in range(BITS)]
    return [f"let {name} = 0" for name in names]


def _decide(ch, target):
    return [f"let {target}_{ch} = (v(outp_{ch}) - v(outn_{ch}) + os_{ch}) "
            f"gt 0"]


def _transient_decision(target):
    lines = ["tran 0.5n 67n"]
    for ch in CHANNELS:
        lines += [f"meas tran decision_{ch} find v(cmp_{ch}) at={DECISION_AT}",
                  f"let {target}_{ch} = decision_{ch} gt (vdd_level / 2)"]
    return lines


def _set_input(value_of):
    lines = []
    for ch in CHANNELS:
        lines += [f"let x = {value_of(ch)}",
                  f"alter vsig_{ch} dc = $&x"]
    return lines


def _comparator_offsets():
    lines = ["* comparator offsets at the 20 dB code, word zero"]
    lines += _pins(RANGE_CODE)
    lines += _set_input(lambda ch: f"ofs_{ch}") + ["op"]
    lines += [f"let vlo_{ch} = v(outp_{ch}) - v(outn_{ch})" for ch in CHANNELS]
    lines += _set_input(lambda ch: f"ofs_{ch} + {GAIN_STEP_V}") + ["op"]
    lines += [f"let vhi_{ch} = v(outp_{ch}) - v(outn_{ch})" for ch in CHANNELS]
    for ch in CHANNELS:
        gain = f"((vhi_{ch} - vlo_{ch}) / {GAIN_STEP_V})"
        lines += [f"let x_{ch} = ofs_{ch} - vlo_{ch} / {gain}",
                  f"let lo_{ch} = x_{ch} - {BISECT_SPAN_V} / abs{gain}",
                  f"let hi_{ch} = x_{ch} + {BISECT_SPAN_V} / abs{gain}"]
    lines += _set_input(lambda ch: f"lo_{ch}") + _transient_decision("dlo")
    lines += _set_input(lambda ch: f"hi_{ch}") + _transient_decision("dhi")
    lines += [f"repeat {BISECT_STEPS}"]
    lines += [f"let x_{ch} = (lo_{ch} + hi_{ch}) / 2" for ch in CHANNELS]
    lines += _set_input(lambda ch: f"x_{ch}") + _transient_decision("dd")
    for ch in CHANNELS:
        lines += [f"if dd_{ch} eq dlo_{ch}",
                  f"let lo_{ch} = x_{ch}",
                  "else",
                  f"let hi_{ch} = x_{ch}",
                  "end"]
    lines += ["end"]

    lines += _set_input(lambda ch: f"lo_{ch}") + ["op"]
    lines += [f"let vlo_{ch} = v(outp_{ch}) - v(outn_{ch})" for ch in CHANNELS]
    lines += _set_input(lambda ch: f"hi_{ch}") + ["op"]
    lines += [f"let vhi_{ch} = v(outp_{ch}) - v(outn_{ch})" for ch in CHANNELS]
    for ch in CHANNELS:
        lines += [f"let os_{ch} = -(vlo_{ch} + vhi_{ch}) / 2",
                  f"echo \"dcoc comparator channel={ch} dlo=$&dlo_{ch} "
                  f"dhi=$&dhi_{ch} vlo=$&vlo_{ch} vhi=$&vhi_{ch} "
                  f"offset=$&os_{ch}\""]
    lines += _set_input(lambda ch: f"ofs_{ch}")
    return lines


def _word(ch, sign, magnitude):
    lines = [f"let level = {sign} * vdd_level",
             f"alter vsgn_{ch} dc = $&level"]
    for bit in range(BITS):
        lines += [f"let level = ({_bit_of(magnitude, bit)}) * vdd_level",
                  f"alter vmag{bit}_{ch} dc = $&level"]
    return lines


def _bit_of(magnitude, bit):
    if isinstance(magnitude, int):
        return str((magnitude >> bit) & 1)
    return (f"floor({magnitude} / {2 ** bit}) - "
            f"2 * floor({magnitude} / {2 ** (bit + 1)})")


def _search(code):
    lines = [f"* code {code}"] + _pins(code)
    for ch in CHANNELS:
        lines += _word(ch, 0, 0)
    lines += ["alter vhalf dc = 0", "op"]
    for ch in CHANNELS:
        lines += [f"let vo0_{ch} = v(outp_{ch}) - v(outn_{ch})"]
        lines += _decide(ch, "s")
        lines += [f"let level = s_{ch} * vdd_level",
                  f"alter vsgn_{ch} dc = $&level"]

    for bit in reversed(range(BITS)):
        for ch in CHANNELS:
            lines += [f"alter vmag{bit}_{ch} dc = $&vdd_level"]
        lines += ["op"]
        for ch in CHANNELS:
            lines += _decide(ch, "d")
            lines += [f"if d_{ch} eq s_{ch}",
                      f"let b{bit}_{ch} = 1",
                      "else",
                      f"let b{bit}_{ch} = 0",
                      f"alter vmag{bit}_{ch} dc = 0",
                      "end"]

    lines += ["alter vhalf dc = $&vdd_level", "op"]
    for ch in CHANNELS:
        total = " + ".join(f"{2 ** bit} * b{bit}_{ch}" for bit in range(BITS))
        lines += _decide(ch, "d")
        lines += [f"let r_{ch} = d_{ch} eq s_{ch}",
                  f"let m_{ch} = {total}",
                  f"let m_{ch} = m_{ch} + r_{ch} * (m_{ch} lt {FULL_SCALE})"]
    lines += ["alter vhalf dc = 0"]

    for ch in CHANNELS:
        lines += _word(ch, f"s_{ch}", f"m_{ch}")
    lines += ["op"]
    lines += [f"let vf_{ch} = v(outp_{ch}) - v(outn_{ch})" for ch in CHANNELS]

    # The neighbour is one unit more, or one less at full scale
    for ch in CHANNELS:
        lines += [f"let n_{ch} = m_{ch} + 1 - 2 * (m_{ch} ge {FULL_SCALE})"]
        lines += _word(ch, f"s_{ch}", f"n_{ch}")
    lines += ["op"]
    lines += [f"let vn_{ch} = v(outp_{ch}) - v(outn_{ch})" for ch in CHANNELS]

    for ch in CHANNELS:
        lines += _word(ch, f"s_{ch}", Z_WORD)
    lines += ["op"]
    lines += [f"let vz_{ch} = v(outp_{ch}) - v(outn_{ch})" for ch in CHANNELS]

    if code == RANGE_CODE:
        for ch in CHANNELS:
            lines += _word(ch, 0, 0)
        lines += _set_input(lambda ch: f"ofs_{ch} + {STAGE_AHEAD_V}")
        lines += ["op"]
        lines += [f"let vs_{ch} = v(outp_{ch}) - v(outn_{ch})"
                  for ch in CHANNELS]
        lines += _set_input(lambda ch: f"ofs_{ch}")

    for ch in CHANNELS:
        stage = f" stage=$&vs_{ch}" if code == RANGE_CODE else ""
        lines += [f"echo \"dcoc word code={code} channel={ch} sign=$&s_{ch} "
                  f"magnitude=$&m_{ch} untrimmed=$&vo0_{ch} "
                  f"residual=$&vf_{ch} neighbour=$&vn_{ch} "
                  f"z16=$&vz_{ch}{stage}\""]
    return lines


def control(offset_i, offset_q, codes=CODES):
    """The search of the given codes as a .control block."""
    lines = [".control", "set numdgt=10", "option klu"] + _vectors()
    lines += [f"let ofs_i = {offset_i!r}", f"let ofs_q = {offset_q!r}"]
    lines += ["op", "let vdd_level = v(vdd)"]
    lines += _set_input(lambda ch: f"ofs_{ch}")
    lines += _comparator_offsets()
    for code in codes:
        lines += _search(code)
    lines += ["echo \"dcoc done\"", ".endc"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Run and records
# ------------------------------------------------------------------------------

def deck_text(header, netlist, offset_i, offset_q, codes=CODES):
    text = assemble(DECK, header, netlist, RANGE_CODE)
    end = text.rstrip().rfind("\n.end")
    if end < 0:
        raise BenchError(f"{DECK} has no .end line")
    return text[:end + 1] + control(offset_i, offset_q, codes) + ".end\n"


def run(header, netlist, folder, offset_i=0.0, offset_q=0.0, name="dcoc",
        codes=CODES):
    run_folder = os.path.join(folder, name)
    os.makedirs(run_folder, exist_ok=True)
    with open(os.path.join(run_folder, "run.sp"), "w") as handle:
        handle.write(deck_text(header, netlist, offset_i, offset_q, codes))

    text = ngspice(run_folder, name, TIMEOUT_S)
    for line in text.splitlines():
        if FAILURE.search(line):
            raise BenchError(f"{name}: {line.strip()} ({run_folder})")
    return parse(text, codes)


def _fields(rest):
    fields = {}
    for item in rest.split():
        key, _, value = item.partition("=")
        if not value:
            raise BenchError(f"unreadable field '{item}' in 'dcoc {rest}'")
        fields[key] = value
    return fields


def _number(fields, key):
    try:
        value = float(fields[key])
    except (KeyError, ValueError):
        raise BenchError(f"field {key} missing or unreadable in {fields}") \
            from None
    if not math.isfinite(value):
        raise BenchError(f"field {key} is {value}")
    return value


def parse(text, codes=CODES):
    """Comparator offsets and words from the log of a search."""
    comparators, words, done = {}, {}, False
    for line in text.splitlines():
        match = RECORD.match(line.strip())
        if not match:
            continue
        rest = match.group(1)
        if rest.strip() == "done":
            done = True
            continue
        kind, _, rest = rest.partition(" ")
        fields = _fields(rest)
        if kind == "comparator":
            comparators[fields["channel"]] = {
                key: _number(fields, key)
                for key in ("dlo", "dhi", "vlo", "vhi", "offset")}
        elif kind == "word":
            key = (int(_number(fields, "code")), fields["channel"])
            words[key] = {k: _number(fields, k) for k in fields
                          if k not in ("code", "channel")}
        else:
            raise BenchError(f"unknown record 'dcoc {kind}'")
    if not done:
        raise BenchError("the search did not finish")
    for ch in CHANNELS:
        if ch not in comparators:
            raise BenchError(f"no comparator offset for channel {ch}")
        for code in codes:
            if (code, ch) not in words:
                raise BenchError(f"no word for code {code}, channel {ch}")
    return comparators, words


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def check_comparator(record, channel):
    """The comparator must flip inside the span, high for the higher output."""
    if record["dlo"] == record["dhi"]:
        raise BenchError(f"comparator {channel} gives {record['dlo']:g} over "
                         f"+-{BISECT_SPAN_V * 1e3:g} mV at the output")
    rises = record["vhi"] > record["vlo"]
    if rises != (record["dhi"] > record["dlo"]):
        raise BenchError(f"comparator {channel} is high for the lower output")


def signed_word(record):
    sign = 1 if record["sign"] > 0.5 else -1
    return sign * int(round(record["magnitude"]))


def unit_volts(record):
    """Output step of one unit, from the word of 16 units with the sign."""
    sign = 1 if record["sign"] > 0.5 else -1
    step = (record["untrimmed"] - record["z16"]) / (sign * Z_WORD)
    if step <= 0:
        raise BenchError(f"the trim current moves the output the wrong way "
                         f"({step * 1e3:.3f} mV a unit)")
    return step


def step_volts(record):
    """Output change of one unit at the final word, from its neighbour."""
    if "neighbour" not in record:
        raise BenchError("the search record has no neighbour of its word")
    step = abs(record["neighbour"] - record["residual"])
    if step <= 0:
        raise BenchError("the neighbour of the final word leaves the output "
                         "where it was")
    return step


def figures(comparators, words):
    """(name, value) pairs in the order printed."""
    for ch in CHANNELS:
        check_comparator(comparators[ch], ch)

    pairs = []
    for code in CODES:
        for ch in CHANNELS:
            pairs += [("residual_mv", words[(code, ch)]["residual"] * 1e3)]
    for ch in CHANNELS:
        pairs += [(f"comparator_offset_{ch}_mv",
                   comparators[ch]["offset"] * 1e3)]
    for code in CODES:
        for ch in CHANNELS:
            record = words[(code, ch)]
            unit = unit_volts(record)
            pairs += [(f"word_{ch}_{code}", signed_word(record)),
                      (f"untrimmed_{ch}_{code}_units",
                       record["untrimmed"] / unit),
                      (f"unit_{ch}_{code}_mv", unit * 1e3)]
    for ch in CHANNELS:
        record = words[(RANGE_CODE, ch)]
        unit   = unit_volts(record)
        stage  = abs(record["stage"] - record["untrimmed"]) / unit
        if stage >= FULL_SCALE:
            raise BenchError(f"the stage ahead alone needs {stage:.1f} units")
        pairs += [(f"stage_ahead_{ch}_units", stage),
                  (f"range_share_{ch}",
                   record["untrimmed"] / unit / (FULL_SCALE - stage))]
    return pairs


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def _environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; signoff sets it for a command "
                         f"bench")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bodpga.dcoc")
    parser.add_argument("--offset-i", type=float, default=0.0,
                        help="differential input offset of I, V")
    parser.add_argument("--offset-q", type=float, default=0.0,
                        help="differential input offset of Q, V")
    options = parser.parse_args(argv)
    try:
        header  = _environment("SIGNOFF_HEADER")
        netlist = _environment("SIGNOFF_NETLIST")
        folder  = _environment("SIGNOFF_DIR")
        comparators, words = run(header, netlist, folder,
                                 options.offset_i, options.offset_q)
        pairs = figures(comparators, words)
    except (BenchError, KeyError, ValueError, OSError) as problem:
        print(f"error: dcoc: {problem}", file=sys.stderr)
        return 1

    sys.stdout.write("".join(f"{name} = {value:.6g}\n"
                             for name, value in pairs))
    return 0


if __name__ == "__main__":
    sys.exit(main())
