# ------------------------------------------------------------------------------
# function_iq.py : the pair calibrating itself, against the trim search
# ------------------------------------------------------------------------------

import math
import sys

import numpy as np

from bodpga import cosim, dcoc, measure
from bodpga.model_bench import BenchError
from bodpga.waveform import DataFileError

DECK        = "benches/function_iq.sp"
RECORD      = "function_iq.dat"
TONE_HZ     = 2e6
STEP_DB     = 2.5
MEAN_POINTS = 4000
READY_FALLS = 8              # clocks after cal's synchronisers, at most

# Schedule of the deck, in seconds
RESET_END   = 2e-6
CAL_ON      = 11e-6
TONE_ON     = 31e-6
OFFSET_I    = 8e-3
OFFSET_Q    = -5e-3

# Record of each code: (code, start, end), whole periods of the tone
WINDOWS     = ((0, 32e-6, 34e-6),
               (7, 35e-6, 37e-6))

# The trim search of the same case needs only the codes recorded
CODES       = tuple(code for code, _, _ in WINDOWS)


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


def mean(table, name, start, end):
    """Mean over [start, end) on an even grid, since time steps vary."""
    keep = _window(table, start, end)
    grid = np.linspace(start, end, MEAN_POINTS, endpoint=False)
    return float(np.mean(np.interp(grid, table.scale[keep],
                                   table.real(name)[keep])))


def _high(table, name, at):
    supply = float(np.interp(at, table.scale, table.real("supply")))
    return float(np.interp(at, table.scale, table.real(name))) > supply / 2


def calibration_time(table, request, request_at):
    """From a request's rising edge to ready's, in seconds.

    ready must be low within a few clocks of the request, since the
    controller drops it for any calibration.
    """
    time  = table.scale
    ready = table.real("ready") > table.real("supply") / 2
    if not _high(table, request, request_at + 1 / cosim.CLOCK_HZ):
        raise BenchError(f"{table.path}: {request} is not high after "
                         f"{request_at * 1e6:g} us")

    falls_by = request_at + READY_FALLS / cosim.CLOCK_HZ
    low = (time > request_at) & (time <= falls_by) & ~ready
    if not low.any():
        raise BenchError(f"{table.path}: ready was not low within "
                         f"{READY_FALLS} clocks of {request} at "
                         f"{request_at * 1e6:g} us")
    rises = (time > time[np.argmax(low)]) & ready
    if not rises.any():
        raise BenchError(f"{table.path}: ready never rose after {request} at "
                         f"{request_at * 1e6:g} us")
    return float(time[np.argmax(rises)] - request_at)


def pin_word(table, channel, at):
    """Signed word on a channel's trim pins at a time."""
    magnitude = sum(1 << k for k in range(dcoc.BITS)
                    if _high(table, f"mag{k}_{channel}", at))
    return magnitude if _high(table, f"sgn_{channel}", at) else -magnitude


def transient_figures(table):
    """Gain error, residual offset and word of each code and channel."""
    if CAL_ON + calibration_time(table, "cal_a", CAL_ON) >= TONE_ON:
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
                "residual_mv":   mean(table, f"vout_{channel}", start,
                                      end) * 1e3,
                "word":          pin_word(table, channel, end)}
    return results


# ------------------------------------------------------------------------------
# Printed figures
# ------------------------------------------------------------------------------

def residual_pairs(results, words, keys):
    """Residual in mV and in steps of its code, and the step in mV."""
    pairs = [("residual_mv", results[key]["residual_mv"]) for key in keys]
    steps = {key: dcoc.step_volts(words[key]) * 1e3 for key in keys}
    pairs += [("residual_steps", results[key]["residual_mv"] / steps[key])
              for key in keys]
    pairs += [(f"step_{channel}_{code}_mv", steps[(code, channel)])
              for code, channel in keys]
    return pairs


def word_pairs(results, words, keys):
    pairs = []
    for code, channel in keys:
        search = dcoc.signed_word(words[(code, channel)])
        found  = results[(code, channel)]["word"]
        pairs += [(f"word_{channel}_{code}",        found),
                  (f"search_word_{channel}_{code}", search),
                  ("word_difference",               abs(found - search))]
    return pairs


def figures(results, words, calibration_s, reversals, clocks):
    keys  = [(code, channel) for code, _, _ in WINDOWS
             for channel in dcoc.CHANNELS]
    pairs = [("gain_error_db", results[key]["gain_error_db"]) for key in keys]
    pairs += residual_pairs(results, words, keys)
    pairs += word_pairs(results, words, keys)
    pairs += [("calibration_us",  calibration_s * 1e6),
              ("time_reversals",  reversals),
              ("replayed_clocks", clocks)]
    return pairs


def print_figures(bench, pairs):
    for name, value in pairs:
        if not math.isfinite(value):
            print(f"error: {bench}: {name} came out as {value}",
                  file=sys.stderr)
            return 1
    sys.stdout.write("".join(f"{name} = {value:.6g}\n"
                             for name, value in pairs))
    return 0


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def main():
    try:
        header, netlist, folder = cosim.signoff_paths()
        table, reversals = cosim.simulate(DECK, header, netlist, folder,
                                          "function_iq", RECORD)
        clocks      = cosim.check_replay(table, folder)
        results     = transient_figures(table)
        calibration = calibration_time(table, "cal_a", CAL_ON)
        _, words    = dcoc.run(header, netlist, folder, OFFSET_I, OFFSET_Q,
                               name="search", codes=CODES)
        pairs = figures(results, words, calibration, reversals, clocks)
    except (BenchError, DataFileError, measure.MeasurementError, KeyError,
            ValueError, OSError) as problem:
        print(f"error: function_iq: {problem}", file=sys.stderr)
        return 1
    return print_figures("function_iq", pairs)


if __name__ == "__main__":
    sys.exit(main())
