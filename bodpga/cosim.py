# ------------------------------------------------------------------------------
# cosim.py : co-simulated runs of the pair and their replay
# ------------------------------------------------------------------------------

import os
import re
import shutil
import subprocess

import numpy as np

from bodpga.model_bench import ROOT, BenchError, assemble, ngspice
from bodpga.waveform import read_table

COSIM          = "build/dcoc_cosim.vvp"
COSIM_COPY     = "dcoc_cosim.vvp"
REPLAY_BENCH   = "benches/logic/dcoc_replay.sv"
REPLAY_SOURCES = (REPLAY_BENCH, "benches/logic/dcoc_cosim.sv",
                  "rtl/bodpga_dcoc.sv")
TIMEOUT_S      = 3600        # one run, far above the quarter hour it takes
REPLAY_TIMEOUT = 600         # Icarus alone, far above the seconds it takes

CLOCK_HZ       = 32e6
BRIDGE_DELAY_S = 1e-9        # adc_bridge's default rise and fall delay
GUARD_S        = 1e-9        # an input must hold this long either side
PIN_AT         = 0.4         # of a period after the edge, pins settled
LOW, HIGH      = 0.3, 0.7    # of the supply, the bridges' thresholds
POWERED        = 0.9         # of the final supply, where pins are read

# Inputs of the wrapper, most significant first; the clock is the d_osc's
INPUTS  = ("rst_a", None, "cal_a", "recal_a", "gain3_a", "gain2_a", "gain1_a",
           "gain0_a", "cmp_i", "cmp_q")

# Pins of the wrapper's output vector, most significant first
OUTPUTS = (("degen", "load3", "load2", "load1", "load0")
           + tuple(f"{stem}_i" for stem in
                   ("sgn", "mag5", "mag4", "mag3", "mag2", "mag1", "mag0"))
           + tuple(f"{stem}_q" for stem in
                   ("sgn", "mag5", "mag4", "mag3", "mag2", "mag1", "mag0"))
           + ("half", "sense", "strobe", "ready"))

# When ngspice rejects a step after a digital event it backs up behind the
# time that Icarus has reached, and the shim prints this and goes on. It is
# counted, and the replay shows whether the controller's activity changed.
NUMBER        = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"
TIME_REVERSAL = re.compile(rf"^\s*Error: time reversal "
                           rf"\(({NUMBER})->({NUMBER})\) "
                           rf"in Icarus Shim VPI!\s*$")

FAILURE = re.compile(r"^\s*error\b|simulation\(s\) aborted|no such vector|"
                     r"can't find|cosim.*fail|unable to open|"
                     r"mismatched xspice/co-simulator", re.IGNORECASE)


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def signoff_paths():
    """The corner's header, the cells' netlist and the run folder."""
    paths = []
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        value = os.environ.get(name)
        if not value:
            raise BenchError(f"{name} is not set; signoff sets it for a "
                             f"command bench")
        paths.append(value)
    return paths


# ngspice lowercases the d_cosim model's sim_args, so the deck names a copy
# in its own folder, whose name has no capitals, instead of a full path.
def deck_text(deck, header, netlist, code):
    text = assemble(deck, header, netlist, code)
    if "COSIM_VVP" not in text:
        raise BenchError(f"{deck} names no COSIM_VVP for the controller")
    return text.replace("COSIM_VVP", COSIM_COPY)


def scan_log(text, path):
    """Count of time reversals; any other error line fails the run."""
    reversals = 0
    for line in text.splitlines():
        if TIME_REVERSAL.match(line):
            reversals += 1
        elif FAILURE.search(line):
            raise BenchError(f"{line.strip()} ({path})")
    return reversals


def simulate(deck, header, netlist, folder, name, record, code=7):
    """The record of a co-simulated run and its count of time reversals."""
    cosim = os.path.join(ROOT, COSIM)
    if not os.path.isfile(cosim):
        raise BenchError(f"{COSIM} is missing; make cosim builds it")

    run_folder = os.path.join(folder, name)
    os.makedirs(run_folder, exist_ok=True)
    shutil.copyfile(cosim, os.path.join(run_folder, COSIM_COPY))
    with open(os.path.join(run_folder, "run.sp"), "w") as handle:
        handle.write(deck_text(deck, header, netlist, code))

    reversals = scan_log(ngspice(run_folder, name, TIMEOUT_S), run_folder)
    table = read_table(os.path.join(run_folder, record))
    table.require_scale("time")
    return table, reversals


# ------------------------------------------------------------------------------
# Digital levels of the record
# ------------------------------------------------------------------------------

def clock_edges(table):
    """Rising edges of the d_osc clock, at half a period after each period."""
    period = 1 / CLOCK_HZ
    last   = table.scale[-1] - PIN_AT * period
    count  = int(np.floor(last / period - 0.5)) + 1
    return (np.arange(count) + 0.5) * period


def levels(table, name, times, supply):
    """0 or 1 of a node at each time, or -1 between the thresholds."""
    values = np.interp(times, table.scale, table.real(name))
    return np.where(values < LOW * supply, 0,
                    np.where(values > HIGH * supply, 1, -1))


def input_levels(table, edges):
    """Each input as the controller read it at each edge.

    The bridges' thresholds are fixed at the final supply. An input must hold
    one level from a guard before to a guard after its bridge's delay, or the
    replay cannot tell which level the controller read.
    """
    final   = float(table.real("supply")[-1])
    powered = np.interp(edges, table.scale, table.real("supply")) \
        >= POWERED * final
    columns = []
    for name in INPUTS:
        if name is None:
            columns.append(np.zeros(len(edges), dtype=int))
            continue
        seen = [levels(table, name, edges - BRIDGE_DELAY_S + shift, final)
                for shift in (-GUARD_S, 0.0, GUARD_S)]
        level = seen[1].copy()

        # The supply ramp leaves the comparators undecided under reset
        if name.startswith("cmp_"):
            level[~powered] = 0
            seen = [np.where(powered, each, 0) for each in seen]

        unsure = (seen[0] != seen[1]) | (seen[2] != seen[1]) | (level < 0)
        if unsure.any():
            at = float(edges[int(np.argmax(unsure))])
            raise BenchError(f"{table.path}: {name} is not one level within "
                             f"{GUARD_S * 1e9:g} ns of its reading for the "
                             f"edge at {at * 1e6:.5f} us")
        columns.append(level)

    reset = columns[0]
    if (reset[~powered] != 0).any():
        raise BenchError(f"{table.path}: reset is released before the "
                         f"supply reaches {POWERED:g} of its final value")
    return np.array(columns).T, powered


def pin_levels(table, edges):
    """The controller's pins a settled part of a period after each edge."""
    times  = edges + PIN_AT / CLOCK_HZ
    supply = np.interp(times, table.scale, table.real("supply"))
    return np.array([levels(table, name, times, supply)
                     for name in OUTPUTS]).T


# ------------------------------------------------------------------------------
# Replay in Icarus alone
# ------------------------------------------------------------------------------

def vector_lines(rows):
    return ["".join(str(int(bit)) for bit in row) for row in rows]


def _tool(command, folder, timeout):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True,
                                text=True, timeout=timeout)
    except FileNotFoundError:
        raise BenchError(f"{command[0]} is not installed") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"{command[0]} ran past {timeout} s") from None
    if result.returncode != 0 or re.search(r"^\s*error", result.stdout,
                                           re.IGNORECASE | re.MULTILINE):
        raise BenchError(f"{command[0]} failed: "
                         f"{(result.stdout + result.stderr).strip()[-400:]}")
    return result.stdout


def replay(folder, stimulus):
    """Pins of the controller alone for each line of stimulus."""
    replay_folder = os.path.join(folder, "replay")
    os.makedirs(replay_folder, exist_ok=True)
    sources = [os.path.join(ROOT, path) for path in REPLAY_SOURCES]
    _tool(["iverilog", "-g2012", "-o", "replay.vvp"] + sources,
          replay_folder, REPLAY_TIMEOUT)

    with open(os.path.join(replay_folder, "stimulus.txt"), "w") as handle:
        handle.write("\n".join(stimulus) + "\n")
    printed = _tool(["vvp", "-n", "replay.vvp", "+stimulus=stimulus.txt",
                     "+response=response.txt"], replay_folder, REPLAY_TIMEOUT)
    if f"replay_clocks = {len(stimulus)}" not in printed:
        raise BenchError(f"the replay did not run {len(stimulus)} clocks: "
                         f"{printed.strip()[-400:]}")
    with open(os.path.join(replay_folder, "response.txt")) as handle:
        return handle.read().split()


def compare(response, pins, edges, compared):
    """The first clock where the replay and the record differ, as a message."""
    if len(response) != len(pins):
        return (f"the replay gave {len(response)} clocks for "
                f"{len(pins)} recorded")
    for index, (line, row) in enumerate(zip(response, pins)):
        if not compared[index]:
            continue
        recorded = "".join("x" if bit < 0 else str(int(bit)) for bit in row)
        if line != recorded:
            names = [name for name, want, seen in zip(OUTPUTS, line, recorded)
                     if want != seen]
            return (f"clock {index} at {edges[index] * 1e6:.5f} us: replay "
                    f"{line}, record {recorded} ({', '.join(names)})")
    return None


def check_replay(table, folder):
    """Clocks at which the record's pins equal the controller's alone."""
    edges = clock_edges(table)
    if len(edges) == 0:
        raise BenchError(f"{table.path}: the record holds no clock edge")
    inputs, powered = input_levels(table, edges)
    pins     = pin_levels(table, edges)
    response = replay(folder, vector_lines(inputs))
    problem  = compare(response, pins, edges, powered)
    if problem:
        raise BenchError(f"{table.path}: the controller in the run differs "
                         f"from its replay at {problem}")
    return int(powered.sum())
