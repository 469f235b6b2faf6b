# ------------------------------------------------------------------------------
# test_trim.py : trim search, calibrating transient and offset plot
# ------------------------------------------------------------------------------

import copy
import csv
import json
import os
import re
import shutil
import subprocess
import sys

import pytest

import make_cases as cases
from bodpga import cosim, dcoc, function_iq, recal
from bodpga.model_bench import BenchError
from bodpga.waveform import read_table
from conftest import ROOT

sys.path.insert(0, os.path.join(ROOT, "scripts"))

import offset_plot  # noqa: E402

TRIM = os.path.join(cases.HERE, "trim")
RUN  = os.path.join(cases.HERE, "trim_run")

# Gain table of the README, code 8 being the 0 dB extension
PINS = {7: (0, "0000"), 6: (0, "0001"), 5: (0, "0011"), 4: (0, "0111"),
        3: (1, "0000"), 2: (1, "0001"), 1: (1, "0011"), 0: (1, "0111"),
        8: (1, "1111")}

# Residuals of the case log in mV, codes 0 to 8, I then Q
RESIDUALS_MV = [0.35, -0.15, -0.50, 0.40, 0.30, -0.10, -0.90, 0.60, -0.20,
                0.45, 0.10, -0.30, 0.70, 0.20, 1.20, -1.10, -0.05, 0.25]


def log(name="dcoc_log.txt"):
    with open(os.path.join(TRIM, name)) as handle:
        return handle.read()


def table(name="function_iq.dat"):
    return read_table(os.path.join(TRIM, name))


def command(module):
    environ = {name: value for name, value in os.environ.items()
               if not name.startswith("SIGNOFF_")}
    environ["OPENBLAS_NUM_THREADS"] = "1"
    return subprocess.run([sys.executable, "-m", module], cwd=ROOT,
                          env=environ, capture_output=True, text=True,
                          timeout=60)


# ------------------------------------------------------------------------------
# Search log
# ------------------------------------------------------------------------------

def test_complete_log_parses():
    comparators, words = dcoc.parse(log())
    assert set(comparators) == {"i", "q"}
    assert comparators["i"]["offset"] == pytest.approx(0.2e-3, abs=1e-12)
    assert comparators["q"]["offset"] == pytest.approx(-0.5e-3, abs=1e-12)
    assert set(words) == {(code, channel) for code in range(9)
                          for channel in ("i", "q")}

    record = words[(7, "i")]
    assert record["sign"] == 1 and record["magnitude"] == 23
    assert record["untrimmed"] == pytest.approx(85.1e-3, abs=1e-12)
    assert record["stage"] == pytest.approx(115.1e-3, abs=1e-12)
    assert "stage" not in words[(6, "i")]
    assert words[(8, "q")]["residual"] == pytest.approx(0.25e-3, abs=1e-12)


@pytest.mark.parametrize("name, fragment", [
    ("dcoc_log_no_done.txt",        "the search did not finish"),
    ("dcoc_log_missing_code.txt",   "no word for code 5, channel q"),
    ("dcoc_log_garbled_value.txt",  "field magnitude missing or unreadable"),
    ("dcoc_log_bare_field.txt",     "unreadable field 'channel'"),
    ("dcoc_log_unknown_record.txt", "unknown record 'dcoc trial'")])
def test_broken_log_fails(name, fragment):
    with pytest.raises(BenchError, match=re.escape(fragment)):
        dcoc.parse(log(name))


def test_log_without_a_comparator_fails():
    text = "\n".join(line for line in log().splitlines()
                     if not line.startswith("dcoc comparator channel=q"))
    with pytest.raises(BenchError, match="no comparator offset for channel q"):
        dcoc.parse(text)


def test_search_of_some_codes():
    text = "\n".join(line for line in log().splitlines()
                     if "code=" not in line or "code=0 " in line
                     or "code=7 " in line)
    _, words = dcoc.parse(text, codes=(0, 7))
    assert set(words) == {(code, channel) for code in (0, 7)
                          for channel in ("i", "q")}
    with pytest.raises(BenchError, match="no word for code 1, channel i"):
        dcoc.parse(text)


def test_search_deck_holds_only_its_codes():
    text = dcoc.control(8e-3, -5e-3, codes=(0, 7))
    assert "* code 0" in text and "* code 7" in text
    assert "* code 3" not in text


def test_empty_log_fails():
    with pytest.raises(BenchError, match="did not finish"):
        dcoc.parse("")


# ------------------------------------------------------------------------------
# Comparator checks
# ------------------------------------------------------------------------------

RISING = {"dlo": 0.0, "dhi": 1.0, "vlo": -0.01, "vhi": 0.01, "offset": 0.0}


def test_rising_and_falling_comparators_pass():
    dcoc.check_comparator(RISING, "i")
    dcoc.check_comparator(dict(RISING, dlo=1.0, dhi=0.0, vlo=0.01,
                               vhi=-0.01), "q")


@pytest.mark.parametrize("decision", [0.0, 1.0])
def test_comparator_that_never_flips_fails(decision):
    record = dict(RISING, dlo=decision, dhi=decision)
    with pytest.raises(BenchError, match="over \\+-10 mV"):
        dcoc.check_comparator(record, "i")


def test_comparator_high_for_the_lower_output_fails():
    record = dict(RISING, dlo=1.0, dhi=0.0)
    with pytest.raises(BenchError, match="high for the lower output"):
        dcoc.check_comparator(record, "q")


def test_figures_check_the_comparators():
    comparators, words = dcoc.parse(log())
    comparators["q"]["dhi"] = comparators["q"]["dlo"]
    with pytest.raises(BenchError, match="comparator q"):
        dcoc.figures(comparators, words)


# ------------------------------------------------------------------------------
# Figures of the search
# ------------------------------------------------------------------------------

@pytest.fixture
def search():
    return dcoc.figures(*dcoc.parse(log()))


def test_residual_is_printed_for_every_code_and_channel_in_mv(search):
    names = [name for name, _ in search]
    assert names[:18] == ["residual_mv"] * 18
    assert names.count("residual_mv") == 18
    assert [value for _, value in search[:18]] \
        == pytest.approx(RESIDUALS_MV, abs=1e-9)


def test_comparator_offsets_in_mv(search):
    values = dict(search)
    assert values["comparator_offset_i_mv"] == pytest.approx(0.2, abs=1e-9)
    assert values["comparator_offset_q_mv"] == pytest.approx(-0.5, abs=1e-9)


def test_words_units_and_untrimmed_offsets(search):
    values = dict(search)
    assert values["word_i_7"] == 23
    assert values["word_q_7"] == -14
    assert values["word_q_0"] == -5
    assert values["unit_i_7_mv"] == pytest.approx(3.70, rel=1e-6)
    assert values["unit_q_7_mv"] == pytest.approx(3.60, rel=1e-6)
    assert values["unit_i_0_mv"] == pytest.approx(1.55, rel=1e-6)
    assert values["unit_q_8_mv"] == pytest.approx(1.25, rel=1e-6)
    assert values["untrimmed_i_7_units"] == pytest.approx(85.1 / 3.7, rel=1e-6)
    assert values["untrimmed_q_7_units"] == pytest.approx(-52.0 / 3.6,
                                                          rel=1e-6)


def test_stage_ahead_and_range_share_from_code_7(search):
    values = dict(search)
    # 3 mV through 20 dB is 30 mV at the output, over the unit of code 7
    assert values["stage_ahead_i_units"] == pytest.approx(30 / 3.7, rel=1e-6)
    assert values["stage_ahead_q_units"] == pytest.approx(30 / 3.6, rel=1e-6)
    assert values["range_share_i"] == pytest.approx(
        (85.1 / 3.7) / (63 - 30 / 3.7), rel=1e-6)
    assert values["range_share_q"] == pytest.approx(
        (-52.0 / 3.6) / (63 - 30 / 3.6), rel=1e-6)
    assert values["range_share_i"] == pytest.approx(0.41901, abs=1e-5)


def test_stage_ahead_past_full_scale_fails():
    comparators, words = dcoc.parse(log())
    record = words[(7, "i")]
    record["stage"] = record["untrimmed"] + 63 * 3.7e-3
    with pytest.raises(BenchError, match="stage ahead alone"):
        dcoc.figures(comparators, words)


@pytest.mark.parametrize("sign, magnitude, word", [
    (1, 23, 23), (0, 14, -14), (1.0, 0.0, 0), (0.9999, 12.0000001, 12),
    (0.0, 62.9999, -63)])
def test_signed_word(sign, magnitude, word):
    assert dcoc.signed_word({"sign": sign, "magnitude": magnitude}) == word


@pytest.mark.parametrize("sign, untrimmed, z16, unit", [
    (1, 85.1e-3, 25.9e-3, 3.7e-3),
    (0, -52.0e-3, 5.6e-3, 3.6e-3),
    (0, 5.01448e-8, 23.3366e-3, 23.3366e-3 / 16)])
def test_unit_from_the_word_of_16(sign, untrimmed, z16, unit):
    record = {"sign": sign, "untrimmed": untrimmed, "z16": z16}
    assert dcoc.unit_volts(record) == pytest.approx(unit, rel=1e-5)


@pytest.mark.parametrize("sign, untrimmed, z16", [
    (1, 50e-3, 70e-3), (0, -50e-3, -70e-3), (1, 50e-3, 50e-3)])
def test_trim_that_moves_the_output_the_wrong_way_fails(sign, untrimmed, z16):
    record = {"sign": sign, "untrimmed": untrimmed, "z16": z16}
    with pytest.raises(BenchError, match="wrong way"):
        dcoc.unit_volts(record)


# ------------------------------------------------------------------------------
# Control block
# ------------------------------------------------------------------------------

PIN_LINE = re.compile(r"^let level = (\d) \* vdd_level$")
ALTER    = re.compile(r"^alter v(degen|load\d) dc = \$&level$")


def section(lines, title):
    """Lines from a title comment to the next one."""
    start = lines.index(title) + 1
    end   = next((index for index in range(start, len(lines))
                  if lines[index].startswith("* ")), len(lines))
    return lines[start:end]


def pins_of(lines):
    """degen and load3..load0 from the pin lines that open a section."""
    levels = {}
    for let, alter in zip(lines[0:10:2], lines[1:10:2]):
        level, pin = PIN_LINE.match(let), ALTER.match(alter)
        assert level and pin, (let, alter)
        levels[pin.group(1)] = level.group(1)
    return int(levels["degen"]), "".join(levels[f"load{bit}"]
                                         for bit in (3, 2, 1, 0))


@pytest.fixture(scope="module")
def block():
    return dcoc.control(8e-3, -5e-3)


def test_block_is_one_control_section(block):
    lines = block.splitlines()
    assert lines[0] == ".control"
    assert lines[-1] == ".endc"
    assert block.endswith("\n")
    assert "let ofs_i = 0.008" in lines
    assert "let ofs_q = -0.005" in lines
    opened = [line for line in lines if re.match(r"^(if|repeat)\b", line)]
    assert len(opened) == lines.count("end")


@pytest.mark.parametrize("code", sorted(PINS))
def test_code_levels_follow_the_gain_table(code):
    degen, word = PINS[code]
    levels = dcoc.code_levels(code)
    assert levels == (degen, [int(word[3 - bit]) for bit in range(4)])


def test_code_0_raises_load0_to_load2():
    assert dcoc.code_levels(0) == (1, [1, 1, 1, 0])


@pytest.mark.parametrize("code", sorted(PINS))
def test_block_sets_each_codes_pins(block, code):
    lines = section(block.splitlines(), f"* code {code}")
    assert pins_of(lines) == PINS[code]


def test_comparators_are_measured_at_the_20_db_code(block):
    lines = section(block.splitlines(),
                    "* comparator offsets at the 20 dB code, word zero")
    assert pins_of(lines) == PINS[7]


@pytest.mark.parametrize("code", sorted(PINS))
def test_magnitude_bits_are_tried_from_the_top(block, code):
    lines = section(block.splitlines(), f"* code {code}")
    for channel in ("i", "q"):
        tried = [int(match.group(1)) for match in
                 (re.match(rf"^alter vmag(\d)_{channel} dc = \$&vdd_level$",
                           line) for line in lines) if match]
        assert tried == [5, 4, 3, 2, 1, 0]


def test_block_echoes_records_that_parse_reads(block):
    echoes = [re.match(r'^echo "(dcoc .*)"$', line)
              for line in block.splitlines()]
    records = [re.sub(r"\$&\w+", "1", match.group(1))
               for match in echoes if match]
    comparators, words = dcoc.parse("\n".join(records))
    assert set(comparators) == {"i", "q"}
    assert len(words) == 18
    assert "stage" in words[(7, "q")]


def test_deck_carries_the_block_before_its_end():
    text = dcoc.deck_text("/run/header.spice", "/run/cells.spice", 8e-3, -5e-3)
    lines = text.splitlines()
    assert lines[1:4] == [".include /run/header.spice",
                          ".include /run/cells.spice", ".param code=7"]
    assert lines[-2:] == [".endc", ".end"]
    assert lines.count(".control") == 1 and lines.count(".end") == 1
    assert lines.index(".control") > max(index for index, line
                                          in enumerate(lines)
                                          if line.startswith(".save"))


@pytest.mark.parametrize("module", ["bodpga.dcoc", "bodpga.function_iq",
                                    "bodpga.recal"])
def test_command_without_signoff_fails(module):
    result = command(module)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "SIGNOFF_HEADER is not set" in result.stderr


# ------------------------------------------------------------------------------
# Calibrating transient
# ------------------------------------------------------------------------------

# Gain error against the step in dB, residual in mV and word of the case
TRANSIENT = {(0, "i"): (0.0,  1.2,  7), (0, "q"): (0.3,  -2.3, -5),
             (7, "i"): (0.0, -3.4, 23), (7, "q"): (-0.2,  4.5, -14)}


def test_case_steps_miss_the_record_edges():
    time = table().scale
    assert 32e-6 not in time and 35e-6 not in time
    assert 34e-6 in time


def test_calibration_time_from_the_rising_edge_of_cal():
    assert function_iq.calibration_time(table(), "cal_a", 11e-6) \
        == pytest.approx(17.5e-6, abs=1e-12)


def test_request_that_never_rose_fails():
    with pytest.raises(BenchError, match="rst_a is not high after 1 us"):
        function_iq.calibration_time(table(), "rst_a", 1e-6)


@pytest.mark.parametrize("channel, at, word", [
    ("i", 20e-6, 42), ("q", 20e-6, -21),
    ("i", 34e-6, 7),  ("q", 34e-6, -5),
    ("i", 37e-6, 23), ("q", 37e-6, -14)])
def test_word_on_the_pins(channel, at, word):
    assert function_iq.pin_word(table(), channel, at) == word


def test_transient_gives_the_case_back():
    results = function_iq.transient_figures(table())
    assert set(results) == set(TRANSIENT)
    for key, (error_db, residual_mv, word) in TRANSIENT.items():
        assert results[key]["gain_error_db"] == pytest.approx(error_db,
                                                              abs=0.005)
        assert results[key]["residual_mv"] == pytest.approx(residual_mv,
                                                            abs=0.1)
        assert results[key]["word"] == word


def test_printed_figures_against_the_search():
    results  = function_iq.transient_figures(table())
    _, words = dcoc.parse(log())
    words    = copy.deepcopy(words)
    words[(7, "i")]["magnitude"] = 22.0
    pairs = function_iq.figures(results, words, 17.5e-6, 3, 1150)

    names = [name for name, _ in pairs]
    assert names[:12] == (["gain_error_db"] * 4 + ["residual_mv"] * 4
                          + ["residual_steps"] * 4)
    assert [value for _, value in pairs[:4]] == pytest.approx(
        [0.0, 0.3, 0.0, -0.2], abs=0.005)
    assert [value for _, value in pairs[4:8]] == pytest.approx(
        [1.2, -2.3, -3.4, 4.5], abs=0.1)

    # Steps of the case search: 1.05 units of 1.55, 1.55, 3.70 and 3.60 mV
    steps = [1.05 * unit for unit in (1.55, 1.55, 3.70, 3.60)]
    assert [value for _, value in pairs[8:12]] == pytest.approx(
        [mv / step for mv, step in zip([1.2, -2.3, -3.4, 4.5], steps)],
        abs=0.1 / 1.6)
    assert pairs[12:16] == [
        ("step_i_0_mv", pytest.approx(steps[0], rel=1e-5)),
        ("step_q_0_mv", pytest.approx(steps[1], rel=1e-5)),
        ("step_i_7_mv", pytest.approx(steps[2], rel=1e-5)),
        ("step_q_7_mv", pytest.approx(steps[3], rel=1e-5))]
    assert pairs[16:28] == [
        ("word_i_0", 7),    ("search_word_i_0", 7),    ("word_difference", 0),
        ("word_q_0", -5),   ("search_word_q_0", -5),   ("word_difference", 0),
        ("word_i_7", 23),   ("search_word_i_7", 22),   ("word_difference", 1),
        ("word_q_7", -14),  ("search_word_q_7", -14),  ("word_difference", 0)]
    assert pairs[28:] == [("calibration_us", pytest.approx(17.5, abs=1e-9)),
                          ("time_reversals", 3), ("replayed_clocks", 1150)]


def test_step_from_the_neighbour_of_the_final_word():
    record = {"residual": 1.0e-3, "neighbour": -2.9e-3}
    assert dcoc.step_volts(record) == pytest.approx(3.9e-3, rel=1e-9)


def test_search_record_without_a_neighbour_fails():
    with pytest.raises(BenchError, match="no neighbour"):
        dcoc.step_volts({"residual": 1.0e-3})


def test_neighbour_that_does_not_move_the_output_fails():
    with pytest.raises(BenchError, match="leaves the output"):
        dcoc.step_volts({"residual": 1.0e-3, "neighbour": 1.0e-3})


def test_block_tries_the_neighbour_one_unit_down_at_full_scale(block):
    lines = section(block.splitlines(), "* code 7")
    assert "let n_i = m_i + 1 - 2 * (m_i ge 63)" in lines
    assert lines.index("let n_q = m_q + 1 - 2 * (m_q ge 63)") \
        < lines.index("let vn_q = v(outp_q) - v(outn_q)")


def test_ready_that_never_rises_fails():
    never = table("function_iq_never_ready.dat")
    with pytest.raises(BenchError, match="ready never rose"):
        function_iq.calibration_time(never, "cal_a", 11e-6)
    with pytest.raises(BenchError, match="ready never rose"):
        function_iq.transient_figures(never)


def test_ready_that_stays_high_after_cal_fails():
    early = table("function_iq_ready_at_reset.dat")
    with pytest.raises(BenchError, match="ready was not low within 8 clocks"):
        function_iq.calibration_time(early, "cal_a", 11e-6)


@pytest.mark.parametrize("deck", [function_iq.DECK, recal.DECK])
def test_deck_names_the_controller_without_capitals(deck):
    text = cosim.deck_text(deck, "/Run/Header.spice", "/Run/Cells.spice", 7)
    model = [line for line in text.splitlines() if "d_cosim" in line]
    assert model and all(cosim.COSIM_COPY in line for line in model)
    assert cosim.COSIM_COPY == cosim.COSIM_COPY.lower()


def test_record_that_ends_before_code_7_fails():
    with pytest.raises(BenchError, match="does not span 35 to 37 us"):
        function_iq.transient_figures(table("function_iq_short.dat"))


@pytest.mark.parametrize("name", ["function_iq_ready_in_tone.dat",
                                  "function_iq_ready_late.dat"])
def test_calibration_that_runs_into_the_tone_fails(name):
    with pytest.raises(BenchError, match="ran into the tone"):
        function_iq.transient_figures(table(name))


# ------------------------------------------------------------------------------
# Offset plot
# ------------------------------------------------------------------------------

def run_copy(tmp_path, report=None, edit=None):
    """The case run in tmp_path, its report or values.csv changed."""
    folder = tmp_path / "run"
    shutil.copytree(RUN, folder)
    if report is not None:
        (folder / "report.json").write_text(report)
    if edit is not None:
        path  = folder / "spec" / "values.csv"
        lines = path.read_text().splitlines(keepends=True)
        path.write_text("".join(edit(lines)))
    return str(folder)


def test_case_run_matches_its_generator(tmp_path):
    # The generator check in test_waveform.py takes tables only
    cases.write_runs(str(tmp_path))
    written = sorted(os.path.relpath(os.path.join(folder, name), tmp_path)
                     for folder, _, names in os.walk(tmp_path)
                     for name in names)
    kept    = sorted(os.path.relpath(os.path.join(folder, name), cases.HERE)
                     for folder, _, names in os.walk(RUN) for name in names)
    assert written == kept

    for name in written:
        with open(tmp_path / name, newline="") as new, \
                open(os.path.join(cases.HERE, name), newline="") as old:
            if name.endswith(".json"):
                assert json.load(new) == json.load(old), name
                continue
            new_rows, old_rows = list(csv.reader(new)), list(csv.reader(old))
        assert len(new_rows) == len(old_rows), name
        for new_row, old_row in zip(new_rows, old_rows):
            assert len(new_row) == len(old_row), name
            for new_field, old_field in zip(new_row, old_row):
                if re.fullmatch(r"-?[0-9.]+", old_field):
                    assert float(new_field) == pytest.approx(
                        float(old_field), abs=1e-9), name
                else:
                    assert new_field == old_field, name


def test_case_run_reads_back():
    verdict, layouts = offset_plot.read_report(RUN)
    assert verdict == "PASS"
    assert layouts == sorted(cases.TRIM_LAYOUTS)

    samples, sources = offset_plot.read_samples(RUN)
    assert sources == {"configured"}
    assert set(samples) == {(corner, code, channel)
                            for corner in cases.TRIM_CORNERS
                            for code in range(9) for channel in ("i", "q")}
    for key, values in samples.items():
        corner, code, channel = key
        assert values == pytest.approx(
            [cases.trim_residual_mv(corner, sample, code, channel)
             for sample in range(1, cases.TRIM_SAMPLES + 1)], abs=1e-9)


def runs_reversed(lines):
    """The runs of the row in the opposite order, each run kept as printed."""
    rows   = [line for line in lines if line.startswith("dcoc,")]
    others = [line for line in lines[1:] if not line.startswith("dcoc,")]
    runs   = [rows[first:first + 18] for first in range(0, len(rows), 18)]
    return lines[:1] + [line for run in reversed(runs) for line in run] \
        + others


def test_samples_are_ordered_by_number(tmp_path):
    # Samples past 9 sort as numbers, not as text
    samples, _ = offset_plot.read_samples(run_copy(tmp_path,
                                                   edit=runs_reversed))
    assert samples[("tt", 0, "i")][9] \
        == pytest.approx(cases.trim_residual_mv("tt", 10, 0, "i"))
    assert samples[("tt", 8, "q")][0] \
        == pytest.approx(cases.trim_residual_mv("tt", 1, 8, "q"))


def test_values_of_a_row_with_conditions_read(tmp_path):
    def with_code(lines):
        return [line.replace(" sample ", " code=7.0 sample ", 1)
                if line.startswith("dcoc,") else line for line in lines]
    samples, _ = offset_plot.read_samples(run_copy(tmp_path, edit=with_code))
    assert len(samples[("ss_hot", 3, "q")]) == cases.TRIM_SAMPLES


@pytest.mark.parametrize("verdict", ["OPEN", "PASS"])
def test_open_and_pass_runs_are_drawn(tmp_path, verdict):
    folder = run_copy(tmp_path, report=json.dumps({"verdict": verdict}))
    assert offset_plot.read_report(folder) == (verdict, [])


@pytest.mark.parametrize("report, fragment", [
    (json.dumps({"verdict": "FAIL"}), "the run's verdict is FAIL"),
    (json.dumps({"name": "bodpga_trim"}), "the run's verdict is None"),
    ("{verdict: PASS", "not JSON"),
    (json.dumps(["PASS"]), "not a signoff report")])
def test_run_without_a_passing_verdict_is_refused(tmp_path, report, fragment):
    folder = run_copy(tmp_path, report=report)
    with pytest.raises(offset_plot.PlotError, match=re.escape(fragment)):
        offset_plot.read_report(folder)


def drop_sample(lines):
    return [line for line in lines
            if not line.startswith("dcoc,ss_cold sample 7,")]


def drop_one(lines):
    index = next(index for index, line in enumerate(lines)
                 if line.startswith("dcoc,ff_cold sample 12,"))
    return lines[:index] + lines[index + 1:]


def other_corner(lines):
    return lines + ["dcoc,ff_hot sample 1,1.0,mV,configured\r\n"]


def garbled(lines):
    return [line.replace(",4.184,", ",4.1B4,") for line in lines]


def summary_place(lines):
    return lines + ['dcoc,"tt, sigma of 20 samples",2.0,mV,configured\r\n']


def volts(lines):
    return [line.replace(",mV,", ",V,") for line in lines]


def no_where(lines):
    return [lines[0].replace("where", "place")] + lines[1:]


@pytest.mark.parametrize("edit, fragment", [
    (drop_sample,   "19 samples of dcoc at ss_cold, 20 expected"),
    (drop_one,      "17 values of dcoc at ff_cold sample 12, 18 expected"),
    (other_corner,  "ff_hot sample 1, a corner that the plot does not draw"),
    (garbled,       "unread line"),
    (summary_place, "unread place 'tt, sigma of 20 samples'"),
    (volts,         "row dcoc in 'V', mV expected"),
    (no_where,      "unread line ('where')")])
def test_broken_values_are_refused(tmp_path, edit, fragment):
    folder = run_copy(tmp_path, edit=edit)
    with pytest.raises(offset_plot.PlotError, match=re.escape(fragment)):
        offset_plot.read_samples(folder)


def test_missing_values_are_refused(tmp_path):
    with pytest.raises(offset_plot.PlotError, match="No such file"):
        offset_plot.read_samples(str(tmp_path))
    with pytest.raises(offset_plot.PlotError, match="No such file"):
        offset_plot.read_report(str(tmp_path))


@pytest.mark.parametrize("sources, layouts, words", [
    ({"configured"}, ["bodpga_dac", "bodpga_input"],
     "Leaves from their extracted layouts: bodpga_dac, bodpga_input.\n"
     "Any other leaf from its schematic"),
    ({"configured"}, [], "Leaves from their schematics"),
    ({"schematic"},  ["bodpga_dac"], "Leaves from their schematics")])
def test_note_names_where_the_netlists_came_from(sources, layouts, words):
    assert offset_plot.netlist_words(sources, layouts) == words


@pytest.mark.parametrize("sources", [{"configured", "schematic"},
                                     {"layout"}])
def test_unknown_or_mixed_netlists_are_refused(sources):
    with pytest.raises(offset_plot.PlotError, match="netlist column holds"):
        offset_plot.netlist_words(sources, ["bodpga_dac"])


def test_failed_run_leaves_no_picture(tmp_path, capsys):
    folder  = run_copy(tmp_path, report=json.dumps({"verdict": "FAIL"}))
    picture = tmp_path / "residual_samples.png"
    assert offset_plot.main([folder, str(picture)]) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert output.err.startswith("error: offset_plot: ")
    assert "verdict is FAIL" in output.err
    assert not picture.exists()


def test_picture_of_the_case_run(tmp_path, capsys):
    from PIL import Image as image
    picture = tmp_path / "residual_samples.png"
    assert offset_plot.main([RUN, str(picture)]) == 0

    with image.open(picture) as drawn:
        assert drawn.size == (800, 480)
    assert picture.stat().st_size < 100_000

    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == f"wrote {picture}"
    assert lines[1].split() == ["Code"] + list(cases.TRIM_CORNERS)
    worst = {int(fields[0]): [float(value) for value in fields[1:]]
             for fields in (line.split() for line in lines[2:])}
    assert sorted(worst) == list(range(9))
    for code, values in worst.items():
        for corner, value in zip(cases.TRIM_CORNERS, values):
            residuals = [cases.trim_residual_mv(corner, sample, code, channel)
                         for sample in range(1, cases.TRIM_SAMPLES + 1)
                         for channel in ("i", "q")]
            assert value == pytest.approx(max(residuals, key=abs), abs=0.006)
