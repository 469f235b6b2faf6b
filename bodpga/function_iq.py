# ------------------------------------------------------------------------------
# function_iq.py : the pair calibrating itself, against the trim search
# ------------------------------------------------------------------------------

import math
import os
import re
import shutil
import subprocess
import sys

import numpy as np

from bodpga import dcoc, measure
from bodpga.model_bench import ROOT, BenchError, assemble
from bodpga.waveform import DataFileError, read_table

DECK        = "benches/function_iq.sp"
COSIM       = "build/dcoc_cosim.vvp"
COSIM_COPY  = "dcoc_cosim.vvp"
TIMEOUT_S   = 3600           # one run, far above the quarter hour it takes
TONE_HZ     = 2e6
STEP_DB     = 2.5
MEAN_POINTS = 4000

# Schedule of the deck, in seconds
RESET_END   = 2e-6
TONE_ON     = 38e-6
OFFSET_I    = 8e-3
OFFSET_Q    = -5e-3

# Record of each code: (code, start, end), whole periods of the tone
WINDOWS     = ((0, 39e-6, 41e-6),
               (7, 42e-6, 44e-6))

FAILURE = re.compile(r"^\s*error\b|simulation\(s\) aborted|no such vector|"
                     r"can't find|cosim.*fail|unable to open|"
                     r"mismatched xspice/co-simulator", re.IGNORECASE)


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

# ngspice lowercases the d_cosim model's sim_args, so the deck names a copy
# in its own folder, whose name has no capitals, instead of a full path.
def deck_text(header, netlist):
    text = assemble(DECK, header, netlist, 7)
    if "COSIM_VVP" not in text:
        raise BenchError(f"{DECK} names no COSIM_VVP for the controller")
    return text.replace("COSIM_VVP", COSIM_COPY)


def simulate(header, netlist, folder, name="function_iq"):
    cosim = os.path.join(ROOT, COSIM)
    if not os.path.isfile(cosim):
        raise BenchError(f"{COSIM} is missing; make cosim builds it")

    run_folder = os.path.join(folder, name)
    os.makedirs(run_folder, exist_ok=True)
    shutil.copyfile(cosim, os.path.join(run_folder, COSIM_COPY))
    with open(os.path.join(run_folder, "run.sp"), "w") as handle:
        handle.write(deck_text(header, netlist))

    environment = dict(os.environ, OMP_NUM_THREADS="1")
    log_path    = os.path.join(run_folder, "run.log")
    with open(log_path, "w") as log:
        try:
            result = subprocess.run(["ngspice", "-b", "run.sp"],
                                    cwd=run_folder, stdout=log,
                                    stderr=subprocess.STDOUT,
                                    env=environment, timeout=TIMEOUT_S)
        except subprocess.TimeoutExpired:
            raise BenchError(f"{name}: ngspice ran past {TIMEOUT_S} s") \
                from None
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {result.returncode}, "
                         f"see {log_path}")
    with open(log_path) as log:
        for line in log:
            if FAILURE.search(line):
                raise BenchError(f"{name}: {line.strip()} ({log_path})")
    table = read_table(os.path.join(run_folder, "function_iq.dat"))
    table.require_scale("time")
    return table


# ------------------------------------------------------------------------------
# Figures of the transient
# ------------------------------------------------------------------------------

def _window(table, start, end):
    """Points from the last one at or before start to the first at or after end."""
    time = table.scale
    if time[0] > start or time[-1] < end:
        raise BenchError(f"{table.path}: the record does not span "
                         f"{start * 1e6:g} to {end * 1e6:g} us")
    first = int(np.searchsorted(time, start, side="right")) - 1
    last  = int(np.searchsorted(time, end, side="left")) + 1
    return slice(first, last)


def _mean(time, values, start, end):
    """Mean over [start, end) on an even grid, since time steps vary."""
    grid = np.linspace(start, end, MEAN_POINTS, endpoint=False)
    return float(np.mean(np.interp(grid, time, values)))


def calibration_time(table):
    """From the end of reset to ready, in seconds."""
    time   = table.scale
    supply = table.real("supply")
    ready  = table.real("ready") > supply / 2

    # Reset clears ready, so a ready still high there means no controller ran
    level = float(np.interp(RESET_END, time, supply)) / 2
    if float(np.interp(RESET_END, time, table.real("ready"))) > level:
        raise BenchError(f"{table.path}: ready was high at the end of reset")

    after = (time > RESET_END) & ready
    if not after.any():
        raise BenchError(f"{table.path}: ready never rose")
    return float(time[np.argmax(after)] - RESET_END)


def pin_word(table, channel, at):
    """Signed word on a channel's trim pins at a time."""
    time   = table.scale
    level  = float(np.interp(at, time, table.real("supply"))) / 2
    bit    = lambda name: float(np.interp(at, time, table.real(name))) > level
    magnitude = sum(1 << k for k in range(dcoc.BITS)
                    if bit(f"v(mag{k}_{channel})"))
    return magnitude if bit(f"v(sgn_{channel})") else -magnitude


def transient_figures(table):
    """Gain error, residual offset and word of each code and channel."""
    if RESET_END + calibration_time(table) >= TONE_ON:
        raise BenchError("the calibration ran into the tone")
    results = {}
    for code, start, end in WINDOWS:
        keep = _window(table, start, end)
        time = table.scale[keep]
        for channel in dcoc.CHANNELS:
            vout = table.real(f"vout_{channel}")[keep]
            vin  = table.real(f"vin_{channel}")[keep]
            gain = measure.tone_gain_db(time, vout, vin, TONE_HZ, start)
            results[(code, channel)] = {
                "gain_error_db": gain - STEP_DB * (code + 1),
                "residual_mv":   _mean(time, vout, start, end) * 1e3,
                "word":          pin_word(table, channel, end)}
    return results


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def _environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; signoff sets it for a command "
                         f"bench")
    return value


def figures(results, words, calibration_s):
    pairs = []
    for name in ("gain_error_db", "residual_mv"):
        for code, _, _ in WINDOWS:
            for channel in dcoc.CHANNELS:
                pairs += [(name, results[(code, channel)][name])]
    for code, _, _ in WINDOWS:
        for channel in dcoc.CHANNELS:
            search = dcoc.signed_word(words[(code, channel)])
            found  = results[(code, channel)]["word"]
            pairs += [(f"word_{channel}_{code}",        found),
                      (f"search_word_{channel}_{code}", search),
                      ("word_difference",               abs(found - search))]
    pairs += [("calibration_us", calibration_s * 1e6)]
    return pairs


def main():
    try:
        header  = _environment("SIGNOFF_HEADER")
        netlist = _environment("SIGNOFF_NETLIST")
        folder  = _environment("SIGNOFF_DIR")

        table       = simulate(header, netlist, folder)
        results     = transient_figures(table)
        calibration = calibration_time(table)
        _, words    = dcoc.run(header, netlist, folder, OFFSET_I, OFFSET_Q,
                               name="search")
        pairs = figures(results, words, calibration)
    except (BenchError, DataFileError, measure.MeasurementError, KeyError,
            ValueError, OSError) as problem:
        print(f"error: function_iq: {problem}", file=sys.stderr)
        return 1

    for name, value in pairs:
        if not math.isfinite(value):
            print(f"error: function_iq: {name} came out as {value}",
                  file=sys.stderr)
            return 1
    sys.stdout.write("".join(f"{name} = {value:.6g}\n"
                             for name, value in pairs))
    return 0


if __name__ == "__main__":
    sys.exit(main())
