# ------------------------------------------------------------------------------
# test_cosim.py : co-simulation logs, levels and the controller's replay
# ------------------------------------------------------------------------------

import os

import numpy as np
import pytest

import make_cases as cases
from bodpga import cosim, dcoc, recal
from bodpga.model_bench import BenchError
from bodpga.waveform import read_table

CASES = os.path.join(cases.HERE, "cosim")

def text(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def record(name):
    return read_table(os.path.join(CASES, name))


# ------------------------------------------------------------------------------
# Log of a co-simulated run
# ------------------------------------------------------------------------------

def test_clean_log_counts_no_reversal():
    assert cosim.scan_log(text("log_clean.txt"), "run.log") == 0


def test_reversals_are_counted():
    assert cosim.scan_log(text("log_reversals.txt"), "run.log") == 3


def test_any_other_error_fails_beside_reversals():
    with pytest.raises(BenchError, match="no such vector ready"):
        cosim.scan_log(text("log_other_error.txt"), "run.log")


@pytest.mark.parametrize("line", [
    "Error: time reversal in Icarus Shim VPI!",
    "Error: time reversal (1.9e-06->1.8e-06) in Icarus Shim VPI! extra",
    "Error: time reversal (a->b) in Icarus Shim VPI!"])
def test_a_line_that_only_resembles_a_reversal_fails(line):
    with pytest.raises(BenchError, match="time reversal"):
        cosim.scan_log(line + "\n", "run.log")


@pytest.mark.parametrize("line", [
    "/run/build/dcoc_cosim.vvp: Unable to open input file.",
    "Instance: adcoc   Message: Warning: mismatched XSPICE/co-simulator "
    "input counts: 10/0."])
def test_controller_that_did_not_load_is_a_failure(line):
    with pytest.raises(BenchError):
        cosim.scan_log(line + "\n", "run.log")


# ------------------------------------------------------------------------------
# Levels read at the clock edges
# ------------------------------------------------------------------------------

def test_edges_follow_the_d_osc_phase():
    edges = cosim.clock_edges(record("record_reset.dat"))
    assert len(edges) == cases.COSIM_CLOCKS
    assert edges[0] == pytest.approx(15.625e-9, abs=1e-15)
    assert np.diff(edges) == pytest.approx(31.25e-9, abs=1e-15)


def test_reset_record_reads_every_input_low():
    table = record("record_reset.dat")
    inputs, powered = cosim.input_levels(table, cosim.clock_edges(table))
    assert powered.all()
    assert inputs.shape == (cases.COSIM_CLOCKS, 10)
    assert not inputs.any()


def test_pins_follow_the_output_vector():
    assert cosim.OUTPUTS == cases.COSIM_PINS
    table = record("record_pin_high.dat")
    pins  = cosim.pin_levels(table, cosim.clock_edges(table))
    strobe = cosim.OUTPUTS.index("strobe")
    assert pins[6, strobe] == 1
    assert pins[:, strobe].sum() == 1
    assert pins.sum() == 1


def test_comparator_changing_at_its_reading_fails():
    table = record("record_cmp_at_edge.dat")
    with pytest.raises(BenchError, match="cmp_i is not one level"):
        cosim.input_levels(table, cosim.clock_edges(table))


def test_ramp_leaves_the_first_edges_unread():
    table = record("record_ramp.dat")
    _, powered = cosim.input_levels(table, cosim.clock_edges(table))
    assert list(powered[:4]) == [False] * 4
    assert powered[4:].all()


def test_reset_released_on_the_ramp_fails():
    table = record("record_early_reset.dat")
    with pytest.raises(BenchError, match="reset is released before"):
        cosim.input_levels(table, cosim.clock_edges(table))


# ------------------------------------------------------------------------------
# Comparison with the replay
# ------------------------------------------------------------------------------

EDGES = np.array([15.625e-9, 46.875e-9, 78.125e-9])


def test_equal_clocks_compare_clean():
    pins = np.zeros((3, 23), dtype=int)
    pins[1, 0] = 1
    response = ["0" * 23, "1" + "0" * 22, "0" * 23]
    assert cosim.compare(response, pins, EDGES, np.ones(3, bool)) is None


def test_first_differing_clock_is_named():
    pins = np.zeros((3, 23), dtype=int)
    pins[2, cosim.OUTPUTS.index("ready")] = 1
    response = ["0" * 23] * 3
    problem = cosim.compare(response, pins, EDGES, np.ones(3, bool))
    assert problem.startswith("clock 2 at 0.07812 us")
    assert problem.endswith("(ready)")


def test_unknown_replay_bit_differs():
    pins = np.zeros((3, 23), dtype=int)
    response = ["0" * 23, "x" + "0" * 22, "0" * 23]
    assert "(degen)" in cosim.compare(response, pins, EDGES, np.ones(3, bool))


def test_undecided_pin_differs():
    pins = np.zeros((3, 23), dtype=int)
    pins[0, 4] = -1
    problem = cosim.compare(["0" * 23] * 3, pins, EDGES, np.ones(3, bool))
    assert "(load0)" in problem


def test_clocks_on_the_ramp_are_not_compared():
    pins = np.zeros((3, 23), dtype=int)
    pins[0, 0] = 1
    compared = np.array([False, True, True])
    assert cosim.compare(["0" * 23] * 3, pins, EDGES, compared) is None


def test_short_replay_fails():
    pins = np.zeros((3, 23), dtype=int)
    assert "2 clocks for 3" in cosim.compare(["0" * 23] * 2, pins, EDGES,
                                             np.ones(3, bool))


def test_replay_of_reset_matches(tmp_path):
    clocks = cosim.check_replay(record("record_reset.dat"), str(tmp_path))
    assert clocks == cases.COSIM_CLOCKS
    with open(tmp_path / "replay" / "stimulus.txt") as handle:
        assert handle.read().split() == ["0" * 10] * clocks


def test_replay_catches_a_pin_the_controller_did_not_drive(tmp_path):
    with pytest.raises(BenchError, match=r"clock 6 .*\(strobe\)"):
        cosim.check_replay(record("record_pin_high.dat"), str(tmp_path))


# ------------------------------------------------------------------------------
# Recalibration schedule
# ------------------------------------------------------------------------------

def test_requests_fall_on_falling_edges_and_leave_two_us():
    period = 1 / cosim.CLOCK_HZ
    for _, request_at, start, end in recal.REQUESTS:
        assert (request_at / period) == pytest.approx(round(request_at
                                                            / period))
        assert start - request_at >= 2e-6
        assert end > start


def test_recalibration_figures_in_the_order_printed():
    with open(os.path.join(cases.HERE, "trim", "dcoc_log.txt")) as handle:
        _, words = dcoc.parse(handle.read())
    times   = {7: 1.95e-6, 0: 1.90e-6}
    results = {(7, "i"): {"residual_mv": 1.9,  "word": 23},
               (7, "q"): {"residual_mv": -0.4, "word": -15},
               (0, "i"): {"residual_mv": 0.3,  "word": 7},
               (0, "q"): {"residual_mv": -0.8, "word": -5}}
    pairs = recal.figures(times, results, words, 4, 192)
    names = [name for name, _ in pairs]
    assert names[:10] == (["recal_us"] * 2 + ["residual_mv"] * 4
                          + ["residual_steps"] * 4)
    assert [value for _, value in pairs[:2]] == pytest.approx([1.95, 1.90])
    assert [value for _, value in pairs[6:10]] == pytest.approx(
        [1.9 / (1.05 * 3.70), -0.4 / (1.05 * 3.60), 0.3 / (1.05 * 1.55),
         -0.8 / (1.05 * 1.55)], rel=1e-5)
    assert ("word_difference", 1) in pairs
    assert pairs[-2:] == [("time_reversals", 4), ("replayed_clocks", 192)]
