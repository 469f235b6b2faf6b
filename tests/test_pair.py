# ------------------------------------------------------------------------------
# test_pair.py : image rejection and crosstalk of the pair
# ------------------------------------------------------------------------------

import cmath
import math
import os
import re
import subprocess
import sys

import pytest

import make_cases as cases
from bodpga import measure, post
from conftest import ROOT

FIGURE = re.compile(r"^([a-z0-9_]+) = (\S+)$")


def folder(name):
    return os.path.join(cases.HERE, name)


def bodpga(*arguments):
    environ = {name: value for name, value in os.environ.items()
               if name not in ("SIGNOFF_CODE", "SIGNOFF_DIR")}
    environ["OPENBLAS_NUM_THREADS"] = "1"
    return subprocess.run([sys.executable, "-m", "bodpga", *arguments],
                          cwd=ROOT, env=environ, capture_output=True,
                          text=True, timeout=60)


def figures(result, note=None):
    """Printed figures in order, as (name, value) pairs."""
    assert result.returncode == 0, result.stderr
    if note is None:
        assert result.stderr == ""
    else:
        assert result.stderr.startswith("note: ") and note in result.stderr
    values = []
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        assert match, f"not a figure line: {line!r}"
        values.append((match.group(1), float(match.group(2))))
    return values


def failure(result, *fragments):
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.startswith("error: "), result.stderr
    for fragment in fragments:
        assert fragment in result.stderr, result.stderr


def textbook_irr(g, phi):
    cosine = math.cos(phi)
    return 10 * math.log10((1 + 2 * g * cosine + g * g)
                           / (1 - 2 * g * cosine + g * g))


# ------------------------------------------------------------------------------
# Image rejection
# ------------------------------------------------------------------------------

def test_one_percent_gain_difference_gives_about_46_db():
    rejection = measure.image_rejection_db(1.01, 0.0)
    assert rejection == pytest.approx(20 * math.log10(2.01 / 0.01),
                                      abs=1e-9)
    assert rejection == pytest.approx(46.06, abs=0.01)


def test_one_degree_phase_error_gives_about_41_db():
    rejection = measure.image_rejection_db(1.0, math.radians(1.0))
    assert rejection == pytest.approx(
        20 * math.log10(1 / math.tan(math.radians(0.5))), abs=1e-9)
    assert rejection == pytest.approx(41.18, abs=0.01)


@pytest.mark.parametrize("g, phi_deg", [(1.02, 0.3), (0.97, -2.0),
                                        (1.0, 10.0), (0.5, 45.0),
                                        (2.0, 120.0)])
def test_image_rejection_follows_the_textbook_formula(g, phi_deg):
    phi = math.radians(phi_deg)
    assert measure.image_rejection_db(g, phi) \
        == pytest.approx(textbook_irr(g, phi), rel=1e-9)


def test_image_rejection_is_symmetric_in_the_channels():
    forward  = measure.image_rejection_db(1.03, math.radians(0.7))
    backward = measure.image_rejection_db(1 / 1.03, math.radians(-0.7))
    assert forward == pytest.approx(backward, rel=1e-12)


def test_perfect_pair_has_infinite_rejection():
    assert measure.image_rejection_db(1.0, 0.0) == math.inf


def test_close_pair_keeps_its_digits():
    # 1e-9 of gain difference is lost to cancellation in the textbook form
    rejection = measure.image_rejection_db(1 + 1e-9, 0.0)
    assert rejection == pytest.approx(20 * math.log10(2e9), abs=1e-3)


@pytest.mark.parametrize("g, phi", [(1.0, math.pi), (0.0, 0.0),
                                    (-1.0, 0.0), (math.nan, 0.0),
                                    (1.0, math.inf)])
def test_impossible_pair_fails(g, phi):
    with pytest.raises(measure.MeasurementError):
        measure.image_rejection_db(g, phi)


def test_pair_difference_wraps_the_phase():
    h_i = cmath.rect(2.0, math.radians(179.0))
    h_q = cmath.rect(2.2, math.radians(-179.0))
    g, phi = measure.pair_difference(h_i, h_q)
    assert g == pytest.approx(1.1, rel=1e-12)
    assert math.degrees(phi) == pytest.approx(2.0, abs=1e-9)


@pytest.mark.parametrize("h_i, h_q", [(0j, 1 + 0j), (1 + 0j, 0j),
                                      (complex(math.nan, 0), 1 + 0j)])
def test_pair_difference_without_a_channel_fails(h_i, h_q):
    with pytest.raises(measure.MeasurementError):
        measure.pair_difference(h_i, h_q)


# ------------------------------------------------------------------------------
# Coupling
# ------------------------------------------------------------------------------

def test_coupling_of_a_silent_victim_is_minus_infinity():
    frequency = [1e6, 2e6, 4e6]
    assert measure.coupling_db(frequency, [0j, 0j, 0j], [1j, 1j, 1j],
                               2e6) == -math.inf


def test_coupling_needs_an_aggressor():
    with pytest.raises(measure.MeasurementError, match="aggressor is zero"):
        measure.coupling_db([1e6, 2e6], [1j, 1j], [1j, 0j], 1.5e6)


# ------------------------------------------------------------------------------
# Benches through the command line
# ------------------------------------------------------------------------------

def test_irr_of_a_gain_difference():
    values = dict(figures(bodpga("irr", "--dir", folder("pair_gain"))))
    assert list(values) == ["irr_db", "gain_difference_db",
                            "phase_difference_deg"]
    assert values["irr_db"] == pytest.approx(
        textbook_irr(cases.IRR_GAIN_RATIO, 0.0), abs=2e-3)
    assert values["gain_difference_db"] == pytest.approx(
        20 * math.log10(cases.IRR_GAIN_RATIO), abs=1e-5)
    assert values["phase_difference_deg"] == pytest.approx(0.0, abs=1e-5)


def test_irr_of_a_phase_difference():
    phi    = math.radians(cases.IRR_PHASE_DEG)
    values = dict(figures(bodpga("irr", "--dir", folder("pair_phase"))))
    assert values["irr_db"] == pytest.approx(textbook_irr(1.0, phi),
                                             abs=2e-3)
    assert values["gain_difference_db"] == pytest.approx(0.0, abs=1e-5)
    assert values["phase_difference_deg"] == pytest.approx(
        cases.IRR_PHASE_DEG, abs=1e-5)


def test_irr_of_equal_channels_is_printed_at_its_ceiling():
    result = bodpga("irr", "--dir", folder("pair_equal"))
    values = dict(figures(result, note="ceiling"))
    assert values["irr_db"] == post.IRR_CEILING
    assert values["gain_difference_db"] == 0.0
    assert values["phase_difference_deg"] == 0.0


def test_crosstalk():
    gain   = cases.PAIR_GAIN_DB - 10 * math.log10(
        1 + (cases.TONE_HZ / cases.PAIR_POLE_HZ) ** 2)
    values = figures(bodpga("crosstalk", "--dir", folder("pair_good")))
    assert [name for name, _ in values] == ["crosstalk_db", "gain_i_db"]
    assert dict(values)["crosstalk_db"] == pytest.approx(cases.CROSSTALK_DB,
                                                         abs=1e-4)
    assert dict(values)["gain_i_db"] == pytest.approx(gain, abs=1e-4)


def test_silent_q_channel_is_printed_at_the_floor():
    result = bodpga("crosstalk", "--dir", folder("pair_equal"))
    values = dict(figures(result, note="floor"))
    assert values["crosstalk_db"] == post.COUPLING_FLOOR


# ------------------------------------------------------------------------------
# Benches that must fail
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("bench, case, fragments", [
    ("irr",       "pair_garbled", ["irr.dat:3: 6 fields, the header names 7"]),
    ("irr",       "pair_nan",     ["irr.dat:3: column 'vout_q' holds nan"]),
    ("crosstalk", "pair_no_q",    ["column 'vout_q' missing", "v(outq)"])])
def test_broken_pair_file_fails(bench, case, fragments):
    failure(bodpga(bench, "--dir", folder(case)), *fragments)


@pytest.mark.parametrize("bench, name", [("irr", "irr.dat"),
                                         ("crosstalk", "crosstalk.dat")])
def test_missing_pair_file_fails(tmp_path, bench, name):
    failure(bodpga(bench, "--dir", str(tmp_path)), f"{name}: file not found")


def test_function_iq_is_no_post():
    # function_iq is the command bench bodpga.function_iq now
    result = bodpga("function_iq", "--dir", folder("pair_good"))
    assert result.returncode == 2
    assert result.stdout == ""
    assert "invalid choice: 'function_iq'" in result.stderr
