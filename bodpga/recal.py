# ------------------------------------------------------------------------------
# recal.py : one-code recalibration of the settled pair
# ------------------------------------------------------------------------------

import sys

from bodpga import cosim, dcoc, measure
from bodpga.function_iq import (OFFSET_I, OFFSET_Q, calibration_time, mean,
                                pin_word, print_figures, residual_pairs,
                                word_pairs)
from bodpga.model_bench import BenchError
from bodpga.waveform import DataFileError

DECK     = "benches/recal.sp"
RECORD   = "recal.dat"
SETTLE_S = 0.1e-6            # from ready to the record, the DAC settling

# Each recalibration: (code, rising edge of recal, record start, record end)
REQUESTS = ((7, 0.5e-6, 2.6e-6, 3.0e-6),
            (0, 3.5e-6, 5.6e-6, 6.0e-6))

# The trim search of the same case needs only the codes recalibrated
CODES    = tuple(code for code, _, _, _ in REQUESTS)


# ------------------------------------------------------------------------------
# Figures of the transient
# ------------------------------------------------------------------------------

def transient_figures(table):
    """Recalibration time, residual offset and word of each code and channel."""
    times, results = {}, {}
    for code, request_at, start, end in REQUESTS:
        time = calibration_time(table, "recal_a", request_at)
        if request_at + time + SETTLE_S > start:
            raise BenchError(f"the recalibration of code {code} ran into "
                             f"its record at {start * 1e6:g} us")
        times[code] = time
        for channel in dcoc.CHANNELS:
            results[(code, channel)] = {
                "residual_mv": mean(table, f"vout_{channel}", start,
                                    end) * 1e3,
                "word":        pin_word(table, channel, end)}
    return times, results


def figures(times, results, words, reversals, clocks):
    keys  = [(code, channel) for code, _, _, _ in REQUESTS
             for channel in dcoc.CHANNELS]
    pairs = [("recal_us", times[code] * 1e6) for code, _, _, _ in REQUESTS]
    pairs += residual_pairs(results, words, keys)
    pairs += word_pairs(results, words, keys)
    pairs += [("time_reversals",  reversals),
              ("replayed_clocks", clocks)]
    return pairs


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def main():
    try:
        header, netlist, folder = cosim.signoff_paths()
        table, reversals = cosim.simulate(DECK, header, netlist, folder,
                                          "recal", RECORD)
        clocks          = cosim.check_replay(table, folder)
        times, results  = transient_figures(table)
        _, words        = dcoc.run(header, netlist, folder, OFFSET_I,
                                   OFFSET_Q, name="search", codes=CODES)
        pairs = figures(times, results, words, reversals, clocks)
    except (BenchError, DataFileError, measure.MeasurementError, KeyError,
            ValueError, OSError) as problem:
        print(f"error: recal: {problem}", file=sys.stderr)
        return 1
    return print_figures("recal", pairs)


if __name__ == "__main__":
    sys.exit(main())
