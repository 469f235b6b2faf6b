# ------------------------------------------------------------------------------
# test_model.py : gain model, block figures and the model bench
# ------------------------------------------------------------------------------

import dataclasses
import math
import os
import re
import subprocess
import sys

import numpy as np
import pytest

import make_cases as cases
from bodpga import blocks, model, model_bench
from conftest import ROOT

RS_LOW  = 3200.0             # differential, ohm
RS_HIGH = 10100.0
RL      = 4700.0
N       = 4.0
BLOCKS  = os.path.join(cases.HERE, "blocks")


def ideal(**changes):
    """Gm = 1/(RS/2), no poles, one RL for every load word."""
    values = dict(gm={0: 2 / RS_LOW, 1: 2 / RS_HIGH},
                  f_a={0: math.inf, 1: math.inf},
                  n=N,
                  rl_eff={word: RL for word in model.LOAD_WORDS},
                  c_out={word: 0.0 for word in model.LOAD_WORDS},
                  noise={"bodpga_input": 1e-7})
    values.update(changes)
    return model.Parameters(**values)


# ------------------------------------------------------------------------------
# Gain codes
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("code, state, word", [
    (7, 0, "0000"), (6, 0, "0001"), (5, 0, "0011"), (4, 0, "0111"),
    (3, 1, "0000"), (2, 1, "0001"), (1, 1, "0011"), (0, 1, "0111"),
    (-1, 1, "1111")])
def test_pins_of_each_code(code, state, word):
    assert model.degen(code) == state
    assert model.load_word(code) == word
    assert model.nominal_gain_db(code) == pytest.approx(2.5 * (code + 1))


@pytest.mark.parametrize("code", [8, -2, 2.5, "7"])
def test_code_outside_the_table_fails(code):
    with pytest.raises(model.ModelError):
        model.degen(code)


# ------------------------------------------------------------------------------
# Gain
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("code, rs", [(7, RS_LOW), (3, RS_HIGH)])
def test_ideal_terms_give_the_resistor_ratio(code, rs):
    gain = model.gain(ideal(), code, f=0.0)
    assert abs(gain) == pytest.approx(N * RL / (rs / 2), rel=1e-12)


def test_gain_scales_with_each_term():
    base = model.gain_db(ideal(), 7)
    assert model.gain_db(ideal(n=2 * N), 7) - base \
        == pytest.approx(20 * math.log10(2), abs=1e-9)
    halved = {0: 1 / RS_LOW, 1: 2 / RS_HIGH}
    assert model.gain_db(ideal(gm=halved), 7) - base \
        == pytest.approx(-20 * math.log10(2), abs=1e-9)
    assert model.gain_db(ideal(gm=halved), 3) \
        == pytest.approx(model.gain_db(ideal(), 3), abs=1e-12)


def test_load_word_picks_its_own_resistance():
    rl_eff = dict(zip(model.LOAD_WORDS, (4000.0, 3000.0, 2000.0, 1000.0,
                                        500.0)))
    p = ideal(rl_eff=rl_eff)
    for code in model.CODES:
        assert abs(model.gain(p, code, f=0.0)) == pytest.approx(
            p.gm[model.degen(code)] * N * rl_eff[model.load_word(code)])


def test_output_pole_at_the_tone():
    c_out = {word: 2e-12 for word in model.LOAD_WORDS}
    p     = ideal(c_out=c_out)
    f_out = 1 / (2 * math.pi * RL * 2e-12)
    ratio = abs(model.gain(p, 7)) / abs(model.gain(p, 7, f=0.0))
    assert ratio == pytest.approx(1 / math.sqrt(1 + (2e6 / f_out) ** 2),
                                  rel=1e-12)


def test_gain_error_is_against_the_nominal_step():
    # RL for code 7 set so that the ideal gain is exactly 20 dB
    rl = 10 / (N * 2 / RS_LOW)
    p  = ideal(rl_eff={word: rl for word in model.LOAD_WORDS})
    assert model.gain_error_db(p, 7) == pytest.approx(0.0, abs=1e-12)
    assert model.gain_error_db(p, 6) == pytest.approx(2.5, abs=1e-12)


# ------------------------------------------------------------------------------
# Bandwidth
# ------------------------------------------------------------------------------

def test_doubled_output_capacitance_halves_the_bandwidth():
    single = ideal(c_out={word: 2e-12 for word in model.LOAD_WORDS})
    double = ideal(c_out={word: 4e-12 for word in model.LOAD_WORDS})
    assert model.bandwidth_hz(single) == pytest.approx(
        1 / (2 * math.pi * RL * 2e-12), rel=1e-12)
    assert model.bandwidth_hz(double) == pytest.approx(
        model.bandwidth_hz(single) / 2, rel=1e-12)


def test_two_equal_poles():
    f_out = 1 / (2 * math.pi * RL * 2e-12)
    p     = ideal(c_out={word: 2e-12 for word in model.LOAD_WORDS},
                  f_a={0: f_out, 1: f_out})
    assert model.bandwidth_hz(p) == pytest.approx(
        f_out * math.sqrt(math.sqrt(2) - 1), rel=1e-12)

    # The answer is the -3 dB point of the gain itself
    f = model.bandwidth_hz(p)
    assert abs(model.gain(p, 7, f)) / abs(model.gain(p, 7, 0.0)) \
        == pytest.approx(1 / math.sqrt(2), rel=1e-9)


def test_node_a_pole_alone():
    p = ideal(f_a={0: 30e6, 1: 90e6})
    assert model.bandwidth_hz(p) == pytest.approx(30e6)
    assert model.bandwidth_hz(p, code=3) == pytest.approx(90e6)


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------

def test_one_block_refers_through_the_gain():
    p = ideal(noise={"bodpga_output": 1e-7})
    assert model.input_noise(p) == pytest.approx(
        1e-7 / (2 / RS_LOW * N * RL), rel=1e-12)
    currents = model.noise_currents(p)
    assert currents["bodpga_output"] == pytest.approx(1e-7 / (N * RL))


def test_blocks_add_as_a_root_sum():
    p = ideal(noise={"bodpga_input": 3e-7, "bodpga_output": 4e-7})
    q = ideal(noise={"bodpga_input": 5e-7})
    assert model.input_noise(p) == pytest.approx(model.input_noise(q),
                                                 rel=1e-12)
    terms = model.input_noise_terms(p)
    assert terms["bodpga_output"] / terms["bodpga_input"] \
        == pytest.approx(4 / 3)


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("changes", [
    {"rl_eff": {word: RL for word in model.LOAD_WORDS[:-1]}},
    {"gm": {0: 2 / RS_LOW}},
    {"n": -4.0},
    {"n": math.nan},
    {"c_out": {word: -1e-12 for word in model.LOAD_WORDS}},
    {"f_a": {0: 0.0, 1: 1e8}},
    {"noise": {}},
    {"noise": {"bodpga_input": math.inf}}])
def test_missing_or_unphysical_parameter_fails(changes):
    with pytest.raises(model.ModelError):
        ideal(**changes)


def test_parameters_are_fixed():
    with pytest.raises(dataclasses.FrozenInstanceError):
        ideal().n = 5.0


# ------------------------------------------------------------------------------
# Offset trim
# ------------------------------------------------------------------------------

UNIT       = 0.75e-6         # A
COMPARATOR = 0.4e-3          # V
RL_WORDS   = dict(zip(model.LOAD_WORDS, (4000.0, 3000.0, 2000.0, 1000.0,
                                         500.0)))


def trimmed(**changes):
    """Output poles at 2 pF, one RL per load word, 30 and 40 nV/rtHz."""
    values = dict(rl_eff=RL_WORDS,
                  c_out={word: 2e-12 for word in model.LOAD_WORDS},
                  noise={"bodpga_input": 3e-8, "bodpga_output": 4e-8})
    values.update(changes)
    return ideal(**values)


@pytest.mark.parametrize("code, rl", [(7, 4000.0), (6, 3000.0), (5, 2000.0),
                                      (4, 1000.0), (3, 4000.0), (0, 1000.0),
                                      (-1, 500.0)])
def test_trim_step_is_the_unit_through_the_load(code, rl):
    step = model.trim_step(trimmed(), model.Trim(UNIT, COMPARATOR), code)
    assert step == pytest.approx(UNIT * rl, rel=1e-12)


def test_output_noise_over_the_output_pole():
    # Single pole at 1/(2 pi 4 kOhm 2 pF), 50 nV/rtHz in all
    f_out = 1 / (2 * math.pi * 4000.0 * 2e-12)
    rms   = 5e-8 * math.sqrt(math.pi / 2 * f_out)
    assert model.output_noise_rms(trimmed()) == pytest.approx(rms, rel=1e-9)
    assert model.output_noise_rms(trimmed()) \
        == pytest.approx(0.27951e-3, abs=1e-8)


def test_output_noise_follows_the_code():
    f_out = 1 / (2 * math.pi * 1000.0 * 2e-12)
    assert model.output_noise_rms(trimmed(), code=0) == pytest.approx(
        5e-8 * math.sqrt(math.pi / 2 * f_out), rel=1e-9)


def test_residual_terms_at_the_20_db_code():
    p, t  = trimmed(), model.Trim(UNIT, COMPARATOR)
    terms = model.trim_residual_terms(p, t, 7)
    assert set(terms) == {"half_step", "comparator", "dac", "noise"}
    assert terms["half_step"] == pytest.approx(1.5e-3, rel=1e-12)
    assert terms["comparator"] == pytest.approx(0.4e-3 + 3e-3, rel=1e-12)
    assert terms["dac"] == pytest.approx(3 * 0.15 * 3e-3, rel=1e-12)
    assert terms["noise"] == pytest.approx(
        3 * model.output_noise_rms(p) / 1.5, rel=1e-12)
    assert model.trim_residual(p, t, 7) == pytest.approx(
        1.5e-3 + 3.4e-3 + 1.35e-3 + 2 * 0.27951e-3, abs=1e-8)


@pytest.mark.parametrize("code", [7, 4, 3, 0, -1])
def test_residual_terms_add_up(code):
    p, t  = trimmed(), model.Trim(UNIT, -COMPARATOR)
    terms = model.trim_residual_terms(p, t, code)
    assert model.trim_residual(p, t, code) \
        == pytest.approx(sum(terms.values()), rel=1e-12)
    assert terms["comparator"] == pytest.approx(COMPARATOR + 3e-3)
    assert terms["noise"] == pytest.approx(
        model.trim_residual_terms(p, t, 7)["noise"], rel=1e-12)


@pytest.mark.parametrize("unit, comparator", [
    (0.0, COMPARATOR), (-UNIT, COMPARATOR), (math.nan, COMPARATOR),
    (math.inf, COMPARATOR), (UNIT, math.nan), (UNIT, math.inf),
    (UNIT, -math.inf), (UNIT, "0.4m"), (UNIT, None)])
def test_impossible_trim_fails(unit, comparator):
    with pytest.raises(model.ModelError):
        model.Trim(unit, comparator)


def test_trim_is_fixed():
    with pytest.raises(dataclasses.FrozenInstanceError):
        model.Trim(UNIT, COMPARATOR).unit = 1e-6


# ------------------------------------------------------------------------------
# Block figures
# ------------------------------------------------------------------------------

def test_input_stage_figures():
    gm, pole = blocks.input_stage(BLOCKS)
    assert gm == pytest.approx(cases.BLOCK_GM, rel=1e-4)
    assert pole == pytest.approx(cases.BLOCK_POLE_HZ, rel=5e-3)


def test_copy_ratio():
    assert blocks.second_stage(BLOCKS) == pytest.approx(cases.BLOCK_COPY,
                                                        rel=1e-6)


def test_output_node_figures():
    resistance, capacitance = blocks.output_node(BLOCKS)
    assert resistance == pytest.approx(cases.BLOCK_RL, rel=1e-4)
    assert capacitance == pytest.approx(cases.BLOCK_C_OUT, rel=1e-3)


def test_noise_of_each_block():
    noise, total = blocks.block_noise(BLOCKS)
    assert set(noise) == set(cases.NOISE_BLOCKS)
    for block, value in cases.NOISE_BLOCKS.items():
        assert noise[block] == pytest.approx(value, rel=1e-5)
    assert total == pytest.approx(cases.noise_total(cases.NOISE_BLOCKS),
                                  rel=1e-5)


@pytest.mark.parametrize("case, fragment", [
    ("blocks_garbled",   "not 'name = value'"),
    ("blocks_sum",       "add up"),
    ("blocks_instance",  "unknown core instance"),
    ("blocks_frequency", "taken at 1e+06 Hz"),
    ("blocks_no_total",  "onoise_spectrum missing")])
def test_bad_noise_printout_fails(case, fragment):
    with pytest.raises(blocks.BlockError, match=re.escape(fragment)):
        blocks.block_noise(os.path.join(cases.HERE, case))


def test_inductive_output_has_no_capacitance():
    with pytest.raises(blocks.BlockError, match="not capacitive"):
        blocks.output_node(os.path.join(cases.HERE, "blocks_inductive"))


def test_missing_data_file_fails(tmp_path):
    with pytest.raises(ValueError):
        blocks.input_stage(str(tmp_path))
    with pytest.raises(blocks.BlockError, match="not found"):
        blocks.block_noise(str(tmp_path))


# ------------------------------------------------------------------------------
# Model bench
# ------------------------------------------------------------------------------

def test_each_load_word_runs_with_degen_low_where_it_can():
    runs = {name: code for name, _, code in model_bench.block_runs()}
    for word in model.LOAD_WORDS:
        code = runs[f"matrix_{word}"]
        assert model.load_word(code) == word
        assert model.degen(code) == (1 if word == "1111" else 0)
    assert model.degen(runs["input_degen0"]) == 0
    assert model.degen(runs["input_degen1"]) == 1


def test_every_code_has_a_transistor_run():
    names = {name for name, _, _ in model_bench.core_runs()}
    for code in model.CODES + (model.EXTENSION,):
        assert f"ac_code_{code}" in names


def test_deck_takes_header_cells_and_code():
    text  = model_bench.assemble("benches/blocks/input.sp", "/run/header.spice",
                                 "/run/cells.spice", 3)
    lines = text.splitlines()
    assert lines[0] == "bodpga input stage transconductance bench"
    assert lines[1:4] == [".include /run/header.spice",
                          ".include /run/cells.spice",
                          ".param code=3"]
    includes = [line.split()[1] for line in lines[4:]
                if line.startswith(".include")]
    assert includes == [os.path.join(ROOT, "design", "bodpga_channel.spice"),
                        os.path.join(ROOT, "design", "bodpga.spice"),
                        os.path.join(ROOT, "benches", "stimulus.inc")]


def test_bench_without_signoff_fails(tmp_path):
    environ = {name: value for name, value in os.environ.items()
               if not name.startswith("SIGNOFF_")}
    result  = subprocess.run([sys.executable, "-m", "bodpga.model_bench"],
                             cwd=ROOT, env=environ, capture_output=True,
                             text=True, timeout=60)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "SIGNOFF_HEADER is not set" in result.stderr


# ------------------------------------------------------------------------------
# Decision noise
# ------------------------------------------------------------------------------

FLOOR = 50e-9                # V/rtHz, as trimmed()'s two blocks


def spectrum(flicker):
    frequency = np.logspace(5, 8, 61)
    return frequency, np.sqrt(FLOOR ** 2 + flicker / frequency)


@pytest.mark.parametrize("flicker", [0.0, 1e-12, 4e-11])
def test_flicker_coefficient_of_a_known_spectrum(flicker):
    frequency, density = spectrum(flicker)
    found = model.flicker_coefficient(frequency, density, f_low=1e5)
    assert found == pytest.approx(flicker, rel=1e-4, abs=1e-18)


def test_a_spectrum_below_its_floor_has_no_flicker():
    frequency = np.logspace(5, 8, 61)
    density   = FLOOR * np.sqrt(frequency / 1e5)
    assert model.flicker_coefficient(frequency, density, f_low=1e5) == 0.0


def test_flicker_is_not_narrowed_by_the_majority():
    # Flicker equal to the whole 2 MHz density leaves no white part
    p = trimmed()
    t = model.Trim(UNIT, COMPARATOR, flicker=FLOOR ** 2 * model.TONE_HZ)
    noise = model.decision_noise_rms(p, t)
    f_3db = model.bandwidth_hz(p, 7)
    assert noise["white"] == pytest.approx(0.0, abs=1e-9)
    assert noise["flicker"] == pytest.approx(
        FLOOR * math.sqrt(model.TONE_HZ * math.log(f_3db / 1e3)), rel=1e-9)
    assert model.trim_residual_terms(p, t, 7)["noise"] == pytest.approx(
        3 * noise["flicker"], rel=1e-12)


def test_white_noise_is_narrowed_by_one_and_a_half():
    p, t = trimmed(), model.Trim(UNIT, COMPARATOR)
    assert model.decision_noise_rms(p, t)["white"] == pytest.approx(
        model.output_noise_rms(p), rel=1e-12)
    assert model.trim_residual_terms(p, t, 7)["noise"] == pytest.approx(
        2 * model.output_noise_rms(p), rel=1e-12)


@pytest.mark.parametrize("flicker", [-1e-12, math.nan, math.inf, "1p"])
def test_impossible_flicker_fails(flicker):
    with pytest.raises(model.ModelError):
        model.Trim(UNIT, COMPARATOR, flicker=flicker)
