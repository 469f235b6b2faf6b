# ------------------------------------------------------------------------------
# test_post.py : bench figures through the command line
# ------------------------------------------------------------------------------

import math
import os
import re
import subprocess
import sys
import types

import numpy as np
import pytest

import make_cases as cases
from bodpga import post
from conftest import ROOT

GOOD    = os.path.join(cases.HERE, "good")
SWAPPED = os.path.join(cases.HERE, "swapped")
FIGURE  = re.compile(r"^([a-z0-9_]+) = (\S+)$")


def bodpga(*arguments, code=None, folder=None):
    environ = {name: value for name, value in os.environ.items()
               if name not in ("SIGNOFF_CODE", "SIGNOFF_DIR")}
    if code is not None:
        environ["SIGNOFF_CODE"] = code
    if folder is not None:
        environ["SIGNOFF_DIR"] = folder

    # One BLAS thread keeps the many short runs off the shared cores
    environ["OPENBLAS_NUM_THREADS"] = "1"
    return subprocess.run([sys.executable, "-m", "bodpga", *arguments],
                          cwd=ROOT, env=environ, capture_output=True,
                          text=True, timeout=60)


def figures(result, note=False):
    assert result.returncode == 0, result.stderr
    assert note or result.stderr == ""
    values = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        assert match, f"not a figure line: {line!r}"
        values[match.group(1)] = float(match.group(2))
    return values


def failure(result, *fragments):
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.startswith("error: ") \
        or "\nerror: " in result.stderr, result.stderr
    for fragment in fragments:
        assert fragment in result.stderr


def loop_answer(gain, first, second):
    """Unity gain frequency and phase margin of a two-pole loop."""
    b = 1 / first ** 2 + 1 / second ** 2
    a = 1 / (first * second) ** 2
    square = (-b + math.sqrt(b * b - 4 * a * (1 - gain ** 2))) / (2 * a)
    unity  = math.sqrt(square)
    margin = 180 - math.degrees(math.atan(unity / first)
                                + math.atan(unity / second))
    return unity, margin


# ------------------------------------------------------------------------------
# Good benches
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("code, nominal", [("3", 10.0), ("-1", 0.0),
                                           (" 7 ", 20.0)])
def test_ac_gain_and_error(code, nominal):
    gain   = cases.AC_GAIN_DB - 10 * math.log10(
        1 + (cases.TONE_HZ / cases.AC_POLE_HZ) ** 2)
    values = figures(bodpga("ac", "--dir", GOOD, code=code))
    assert list(values) == ["gain_db", "gain_error_db"]
    assert values["gain_db"] == pytest.approx(gain, abs=2e-3)
    assert values["gain_error_db"] == pytest.approx(gain - nominal, abs=2e-3)


@pytest.mark.parametrize("code, nominal", [("3.0", 10.0), ("-1.0", 0.0),
                                           ("7.0", 20.0)])
def test_ac_takes_integer_valued_code(code, nominal):
    values = figures(bodpga("ac", "--dir", GOOD, code=code))
    assert values["gain_db"] - values["gain_error_db"] \
        == pytest.approx(nominal, abs=1e-3)


@pytest.mark.parametrize("code", ["8", "-2", "8.0", "three", ""])
def test_ac_with_bad_code_fails(code):
    failure(bodpga("ac", "--dir", GOOD, code=code), "SIGNOFF_CODE")


@pytest.mark.parametrize("code", ["2.5", "0.1", "nan", "inf"])
def test_ac_with_fractional_code_fails(code):
    failure(bodpga("ac", "--dir", GOOD, code=code), "is not an integer")


def test_ac_without_code_fails():
    failure(bodpga("ac", "--dir", GOOD), "SIGNOFF_CODE is not set")


def test_bandwidth():
    expected = cases.BW_POLE_HZ * math.sqrt(10 ** 0.3 - 1) / 1e6
    values   = figures(bodpga("bandwidth", "--dir", GOOD))
    assert values == {"bw_mhz": pytest.approx(expected, rel=2e-3)}


def test_noise():
    expected = cases.NOISE_FLOOR * 1e9 * math.sqrt(
        1 + cases.NOISE_CORNER / cases.TONE_HZ)
    values   = figures(bodpga("noise", "--dir", GOOD))
    assert values == {"irn_nv": pytest.approx(expected, rel=5e-3)}


def linear_resampling(harmonic):
    """Amplitude kept by linear interpolation of the coarse hd3 record."""
    x = math.pi * harmonic / cases.HD3_POINTS
    return (math.sin(x) / x) ** 2


def test_hd3_over_last_eight_periods():
    values = figures(bodpga("hd3", "--dir", GOOD))
    assert list(values) == ["hd3_dbc", "vout_vpp"]

    loss = 20 * math.log10(linear_resampling(3) / linear_resampling(1))
    assert values["hd3_dbc"] == pytest.approx(cases.HD3_DBC + loss,
                                              abs=0.02)
    assert values["vout_vpp"] == pytest.approx(
        2 * cases.HD3_AMPLITUDE * linear_resampling(1), rel=1e-3)


@pytest.mark.parametrize("folder, dm, cm", [
    (GOOD,    cases.LOOP_DM, cases.LOOP_CM),
    (SWAPPED, cases.LOOP_CM, cases.LOOP_DM)])
def test_stability_takes_worse_boost_loop(folder, dm, cm):
    values = figures(bodpga("stability", "--dir", folder))
    assert list(values) == ["pm_boost_dm_deg", "pm_boost_cm_deg",
                            "pm_boost_deg", "pm_cm_deg", "ugf_boost_dm_mhz",
                            "ugf_boost_cm_mhz", "ugf_cm_mhz"]

    answers = {"boost_dm": loop_answer(*dm),
               "boost_cm": loop_answer(*cm),
               "cm":       loop_answer(*cases.LOOP_PGATE)}
    for name, (unity, margin) in answers.items():
        assert values[f"pm_{name}_deg"] == pytest.approx(margin, abs=0.5)
        assert values[f"ugf_{name}_mhz"] == pytest.approx(unity / 1e6,
                                                          rel=0.01)
    worse = min(answers["boost_dm"][1], answers["boost_cm"][1])
    assert values["pm_boost_deg"] == pytest.approx(worse, abs=0.5)
    assert values["pm_boost_deg"] == min(values["pm_boost_dm_deg"],
                                         values["pm_boost_cm_deg"])


@pytest.mark.parametrize("arguments", [[], ["--start", "10.5e-6"]])
def test_function_gain(arguments):
    values = figures(bodpga("function", "--dir", GOOD, *arguments,
                            code=str(cases.FUNCTION_CODE)))
    assert values["gain_db"] == pytest.approx(cases.FUNCTION_GAIN_DB,
                                              abs=0.01)
    assert values["gain_error_db"] == pytest.approx(
        cases.FUNCTION_GAIN_DB - 20.0, abs=0.01)


def test_function_with_too_few_periods_fails():
    failure(bodpga("function", "--dir", GOOD, "--start", "11e-6", code="7"),
            "function.dat", "periods of f0 after t_start, 4 needed")


@pytest.mark.parametrize("arguments, expected", [
    ([],                         cases.STARTUP_SETTLE_US),
    (["--ramp-end", "0.5e-6"],   cases.STARTUP_SETTLE_US + 0.5)])
def test_startup_settling(arguments, expected):
    values = figures(bodpga("startup", "--dir", GOOD, *arguments))
    assert values == {"settle_us":    pytest.approx(expected, rel=1e-6),
                      "vcm_error_mv": pytest.approx(0.0, abs=1e-9)}


def test_folder_from_environment():
    values = figures(bodpga("startup", folder=GOOD))
    assert values["settle_us"] == pytest.approx(cases.STARTUP_SETTLE_US,
                                                rel=1e-6)


# ------------------------------------------------------------------------------
# Failing benches
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("folder, fragments", [
    ("bad_garbled", ["ac.dat:4: 4 fields, the header names 5"]),
    ("bad_nan",     ["ac.dat:4: column 'vout' holds nan"]),
    ("bad_column",  ["column 'vout' missing", "v(out)"])])
def test_broken_ac_file_fails(folder, fragments):
    failure(bodpga("ac", "--dir", os.path.join(cases.HERE, folder),
                   code="3"), *fragments)


def test_missing_file_fails(tmp_path):
    failure(bodpga("bandwidth", "--dir", str(tmp_path)),
            "bandwidth.dat: file not found")


def test_missing_loop_file_prints_nothing():
    failure(bodpga("stability", "--dir", os.path.join(cases.HERE, "bad_sign")),
            "loop_dm.dat", "wrong sign")


def test_short_record_fails():
    failure(bodpga("hd3", "--dir", os.path.join(cases.HERE, "bad_short")),
            "hd3.dat", "5.000 periods of f0, 8 asked")


def test_unsettled_startup_reads_the_whole_record():
    result = bodpga("startup", "--dir", os.path.join(cases.HERE, "bad_settle"))
    values = figures(result, note=True)
    assert values["settle_us"] == pytest.approx(19.0, rel=1e-9)
    assert values["vcm_error_mv"] == pytest.approx(380.0, rel=1e-9)
    assert "ends 380.0 mV from vref" in result.stderr


def test_startup_without_reference_fails():
    failure(bodpga("startup", "--dir", os.path.join(cases.HERE,
                                                    "bad_no_vref")),
            "startup.dat", "vref")


def test_noise_on_other_frequencies_fails():
    failure(bodpga("noise", "--dir", os.path.join(cases.HERE, "bad_grid")),
            "different frequency points")


def test_wrong_file_kind_fails(tmp_path):
    source = os.path.join(GOOD, "startup.dat")
    with open(source, encoding="ascii") as handle:
        (tmp_path / "ac.dat").write_text(handle.read(), encoding="ascii")
    failure(bodpga("ac", "--dir", str(tmp_path), code="3"),
            "scale is 'time', expected 'frequency'")


def test_no_folder_fails():
    failure(bodpga("ac", code="3"), "SIGNOFF_DIR")


def test_absent_folder_fails(tmp_path):
    failure(bodpga("ac", "--dir", str(tmp_path / "absent"), code="3"),
            "not found")


def test_option_of_another_bench_fails():
    failure(bodpga("ac", "--dir", GOOD, "--start", "1e-6", code="3"),
            "--start applies to the function bench only")


@pytest.mark.parametrize("arguments", [["nobench", "--dir", GOOD],
                                       ["startup", "--dir", GOOD,
                                        "--ramp-end", "nan"],
                                       []])
def test_bad_command_line_fails(arguments):
    result = bodpga(*arguments)
    assert result.returncode == 2
    assert result.stdout == ""
    assert "error: " in result.stderr


# ------------------------------------------------------------------------------
# In process
# ------------------------------------------------------------------------------

def test_run_refuses_non_finite_figure(monkeypatch):
    monkeypatch.setitem(post.BENCHES, "startup",
                        lambda folder, options: [("settle_us", np.nan)])
    options = types.SimpleNamespace(start=None, ramp_end=None)
    with pytest.raises(ValueError, match="settle_us came out as nan"):
        post.run("startup", GOOD, options)


def test_nominal_gain_steps():
    assert [post.nominal_gain_db(code) for code in (-1, 0, 7)] \
        == [0.0, 2.5, 20.0]
    assert post.read_code({"SIGNOFF_CODE": "5"}) == 5
    assert post.read_code({"SIGNOFF_CODE": "-1.0"}) == -1
    with pytest.raises(post.SetupError, match="not an integer"):
        post.read_code({"SIGNOFF_CODE": "6.5"})


def test_figures_print_as_name_and_number():
    text = post.format_figures([("bw_mhz", 9.975931), ("hd3_dbc", -46.4)])
    assert text == "bw_mhz = 9.97593\nhd3_dbc = -46.4\n"
