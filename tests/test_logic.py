# ------------------------------------------------------------------------------
# test_logic.py : figures of the controller's Icarus benches
# ------------------------------------------------------------------------------

import os
import sys

import pytest

from conftest import CASES, ROOT

sys.path.insert(0, os.path.join(ROOT, "benches", "logic"))

import run_bench  # noqa: E402

OUTPUT   = os.path.join(CASES, "logic_output")
REQUIRED = run_bench.BENCHES["logic"][1]


def output(name):
    with open(os.path.join(OUTPUT, name)) as handle:
        return handle.read()


# ------------------------------------------------------------------------------
# Parsing
# ------------------------------------------------------------------------------

def test_figures_are_read_and_other_lines_passed_on(capsys):
    figures = run_bench.parse(output("good.log"), REQUIRED)
    assert figures["failures"] == 1
    assert figures["calibration_clocks"] == 543
    assert figures["recalibration_clocks"] == 63
    assert figures["worst_residual_units"] == pytest.approx(1.087)
    printed = capsys.readouterr().out
    assert "failure: words" in printed
    assert "$finish" not in printed


@pytest.mark.parametrize("name, message", [
    ("bare_field.log", "not read as a figure"),
    ("twice.log",      "printed twice"),
    ("missing.log",    "recalibration_clocks"),
    ("text_value.log", "not a number")])
def test_bad_output_is_refused(name, message):
    with pytest.raises(run_bench.BenchError, match=message):
        run_bench.parse(output(name), REQUIRED)


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def test_missing_simulator_fails_the_run(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert run_bench.main(["logic", "--folder", str(tmp_path)]) == 1
