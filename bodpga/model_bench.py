# ------------------------------------------------------------------------------
# model_bench.py : block benches, model and core gain at one corner
# ------------------------------------------------------------------------------

import json
import math
import os
import re
import subprocess
import sys

from bodpga import blocks, measure, model
from bodpga.waveform import read_table

ROOT          = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TIMEOUT_S     = 900          # one ngspice run, far above the 2 s it takes
INCLUDE       = re.compile(r"^(\.inc(?:lude)?\s+)(\S+)\s*$", re.IGNORECASE)
FAILURE       = re.compile(r"^\s*error\b|simulation\(s\) aborted|"
                           r"no such vector|can't find", re.IGNORECASE)

# The DAC's sinks stay 150 mV or more above saturation at every corner, so
# its step does not follow the exact level of the cascodes' sources.
PARAMS = {"dac": "d_level=0.3"}

PRINTED = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$")

# Codes whose pins set each load word with degen low, and the extension
WORD_CODES = {model.load_word(code): code for code in (7, 6, 5, 4, -1)}


class BenchError(RuntimeError):
    """A simulation failed or left no usable data."""


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def block_runs():
    runs = [("input_degen0", "benches/blocks/input.sp",  7),
            ("input_degen1", "benches/blocks/input.sp",  3),
            ("output",       "benches/blocks/output.sp", 7),
            ("noise_blocks", "benches/blocks/noise.sp",  7)]
    runs += [(f"matrix_{word}", "benches/blocks/matrix.sp", WORD_CODES[word])
             for word in model.LOAD_WORDS]
    return runs


def trim_runs():
    return [("dac", "benches/blocks/dac.sp", model.TOP_CODE),
            ("cmp", "benches/blocks/cmp.sp", model.TOP_CODE)]


def core_runs():
    runs = [(f"ac_code_{code}", "benches/ac.sp", code)
            for code in model.CODES + (model.EXTENSION,)]
    runs += [("bandwidth", "benches/bandwidth.sp", model.TOP_CODE),
             ("noise",     "benches/noise.sp",     model.TOP_CODE)]
    return runs


def assemble(deck, header, netlist, code, params=""):
    """The deck with the corner's header, the cells and the code.

    Relative includes are taken from the project's root, since the deck
    runs in a folder of its own.
    """
    with open(os.path.join(ROOT, deck)) as handle:
        lines = handle.read().splitlines()
    if not lines:
        raise BenchError(f"{deck} is empty")
    for path in (header, netlist):
        if re.search(r"\s", path):
            raise BenchError(f"{path}: ngspice can't include a path with "
                             f"spaces")

    body = []
    for line in lines[1:]:
        match = INCLUDE.match(line)
        if match and not os.path.isabs(match.group(2)):
            line = match.group(1) + os.path.join(ROOT, match.group(2))
        body.append(line)
    return "\n".join([lines[0],
                      f".include {header}",
                      f".include {netlist}",
                      f".param code={code} {params}".rstrip()]
                     + body) + "\n"


def ngspice(run_folder, name, timeout):
    """Text of a batch run of run.sp, its output before its messages."""
    # Output and messages go to two files, because ngspice buffers its
    # output and not its messages, and a message can split a line of output.
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    log_path    = os.path.join(run_folder, "run.log")
    err_path    = os.path.join(run_folder, "run.err")
    with open(log_path, "w") as log, open(err_path, "w") as err:
        try:
            result = subprocess.run(["ngspice", "-b", "run.sp"],
                                    cwd=run_folder, stdout=log, stderr=err,
                                    env=environment, timeout=timeout)
        except subprocess.TimeoutExpired:
            raise BenchError(f"{name}: ngspice ran past {timeout} s") \
                from None
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {result.returncode}, "
                         f"see {log_path} and {err_path}")
    with open(log_path) as log, open(err_path) as err:
        return log.read() + "\n" + err.read()


def simulate(name, deck, code, header, netlist, folder):
    params = PARAMS.get(name, "")
    run_folder = os.path.join(folder, name)
    os.makedirs(run_folder, exist_ok=True)
    with open(os.path.join(run_folder, "run.sp"), "w") as handle:
        handle.write(assemble(deck, header, netlist, code, params))

    for line in ngspice(run_folder, name, TIMEOUT_S).splitlines():
        if FAILURE.search(line):
            raise BenchError(f"{name}: {line.strip()} ({run_folder})")
    return run_folder


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def _transfer(folder, name):
    table = read_table(os.path.join(folder, name))
    table.require_scale("frequency")
    return table.scale, table.complex("vout") / table.complex("vin")


def parameters(folders):
    gm, f_a = {}, {}
    for state in (0, 1):
        gm[state], f_a[state] = blocks.input_stage(
            folders[f"input_degen{state}"])

    rl_eff, c_out = {}, {}
    for word in model.LOAD_WORDS:
        rl_eff[word], c_out[word] = blocks.output_node(
            folders[f"matrix_{word}"])

    noise, _ = blocks.block_noise(folders["noise_blocks"])
    return model.Parameters(gm=gm, f_a=f_a,
                            n=blocks.second_stage(folders["output"]),
                            rl_eff=rl_eff, c_out=c_out, noise=noise)


def printed(folder, names):
    """Figures that a deck printed as 'name = value' in its log."""
    values = {}
    with open(os.path.join(folder, "run.log")) as log:
        for line in log:
            match = PRINTED.match(line)
            if match:
                values[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"{folder}: {', '.join(missing)} not printed")
    return [values[name] for name in names]


def trim(folders):
    unit, = printed(folders["dac"], ["step_ua"])
    offset, = printed(folders["cmp"], ["offset_mv"])

    noise = read_table(os.path.join(folders["noise"], "noise.dat"))
    noise.require_scale("frequency")
    flicker = model.flicker_coefficient(noise.scale, noise.real("onoise"),
                                        f_low=noise.scale[0])
    return model.Trim(unit=unit * 1e-6, comparator=offset * 1e-3,
                      flicker=flicker)


def trim_figures(p, t):
    pairs = [(f"trim_step_{code}_mv", model.trim_step(p, t, code) * 1e3)
             for code in model.CODES]
    pairs += [("trim_step_ext_mv",
               model.trim_step(p, t, model.EXTENSION) * 1e3)]
    worst = max(model.CODES + (model.EXTENSION,),
                key=lambda code: model.trim_residual(p, t, code))
    pairs += [(f"trim_{term}_mv", value * 1e3) for term, value in
              model.trim_residual_terms(p, t, worst).items()]
    pairs += [("trim_residual_model_mv", model.trim_residual(p, t, worst) * 1e3),
              ("output_noise_rms_mv", model.output_noise_rms(p) * 1e3)]
    pairs += [(f"decision_noise_{part}_mv", value * 1e3) for part, value in
              model.decision_noise_rms(p, t).items()]
    return pairs


def transistor_figures(folders):
    gains = {}
    for code in model.CODES + (model.EXTENSION,):
        frequency, h = _transfer(folders[f"ac_code_{code}"], "ac.dat")
        gains[code] = measure.gain_db(frequency, h, model.TONE_HZ)

    frequency, h = _transfer(folders["bandwidth"], "bandwidth.dat")
    bandwidth    = measure.bandwidth_3db(frequency, h)

    noise        = read_table(os.path.join(folders["noise"], "noise.dat"))
    frequency, h = _transfer(folders["noise"], "gain.dat")
    irn = measure.input_noise_nv(frequency, noise.real("onoise"), h,
                                 model.TONE_HZ)
    return gains, bandwidth, irn


def figures(p, gains, bandwidth, irn):
    """(name, value) pairs in the order printed."""
    pairs  = [("gain_delta_db", model.gain_db(p, code) - gains[code])
              for code in model.CODES]
    pairs += [("gain_error_db", model.gain_error_db(p, code))
              for code in model.CODES]
    pairs += [("bw_mhz",            model.bandwidth_hz(p) / 1e6),
              ("irn_nv",            model.input_noise(p) * 1e9),
              ("bw_transistor_mhz", bandwidth / 1e6),
              ("irn_transistor_nv", irn),
              ("gain_delta_ext_db",
               model.gain_db(p, model.EXTENSION) - gains[model.EXTENSION]),
              ("gain_error_ext_db", model.gain_error_db(p, model.EXTENSION))]
    for state in (0, 1):
        pairs += [(f"gm_degen{state}_ms",   p.gm[state] * 1e3),
                  (f"f_a_degen{state}_mhz", p.f_a[state] / 1e6)]
    pairs += [("n_copy", p.n)]
    for word in model.LOAD_WORDS:
        pairs += [(f"rl_eff_{word}_kohm", p.rl_eff[word] / 1e3),
                  (f"c_out_{word}_pf",    p.c_out[word] * 1e12)]
    for block, term in sorted(model.input_noise_terms(p).items()):
        pairs += [(f"irn_{block}_nv", term * 1e9)]
    return pairs


def record(p, gains, bandwidth, irn):
    """Everything that the datasheet and the curves read."""
    codes = model.CODES + (model.EXTENSION,)
    return {
        "corner":     os.environ.get("SIGNOFF_CORNER", ""),
        "parameters": {"gm_s":       {str(k): v for k, v in p.gm.items()},
                       "f_a_hz":     {str(k): v for k, v in p.f_a.items()},
                       "n":          p.n,
                       "rl_eff_ohm": p.rl_eff,
                       "c_out_f":    p.c_out,
                       "noise_v":    p.noise},
        "gain_db":    {str(code): {"model":      model.gain_db(p, code),
                                   "transistor": gains[code],
                                   "nominal":    model.nominal_gain_db(code)}
                       for code in codes},
        "bandwidth_hz":  {"model": model.bandwidth_hz(p),
                          "transistor": bandwidth},
        "noise_v":       {"model": model.input_noise(p),
                          "transistor": irn * 1e-9,
                          "terms": model.input_noise_terms(p)}}


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def _environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; signoff sets it for a command "
                         f"bench")
    return value


def main():
    try:
        header  = _environment("SIGNOFF_HEADER")
        netlist = _environment("SIGNOFF_NETLIST")
        folder  = _environment("SIGNOFF_DIR")

        folders = {}
        for name, deck, code in block_runs() + trim_runs() + core_runs():
            folders[name] = simulate(name, deck, code, header, netlist, folder)

        p = parameters(folders)
        gains, bandwidth, irn = transistor_figures(folders)
        pairs = figures(p, gains, bandwidth, irn) + trim_figures(p, trim(folders))
    except (BenchError, blocks.BlockError, model.ModelError,
            ValueError, OSError) as problem:
        print(f"error: model: {problem}", file=sys.stderr)
        return 1

    for name, value in pairs:
        if not math.isfinite(value):
            print(f"error: model: {name} came out as {value}", file=sys.stderr)
            return 1

    with open(os.path.join(folder, "model.json"), "w") as handle:
        json.dump(record(p, gains, bandwidth, irn), handle, indent=1)
    for code in model.CODES + (model.EXTENSION,):
        print(f"code {code:2d}: model {model.gain_db(p, code):7.3f} dB, "
              f"transistors {gains[code]:7.3f} dB", file=sys.stderr)
    sys.stdout.write("".join(f"{name} = {value:.6g}\n"
                             for name, value in pairs))
    return 0


if __name__ == "__main__":
    sys.exit(main())
