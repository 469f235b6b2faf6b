# ------------------------------------------------------------------------------
# test_waveform.py : reading and rejecting wrdata tables
# ------------------------------------------------------------------------------

import os

import numpy as np
import pytest

import make_cases
from bodpga.waveform import DataFileError, read_table

READER = os.path.join(make_cases.HERE, "reader")


def case(name):
    return os.path.join(READER, name)


# ------------------------------------------------------------------------------
# Good tables
# ------------------------------------------------------------------------------

def test_complex_pairs_keep_their_names():
    table = read_table(case("ac_complex.dat"))

    assert table.scale_name == "frequency"
    assert table.names == ["v(outp)", "v(outn)"]
    np.testing.assert_array_equal(table.scale, [1e3, 1e4, 1e5])
    np.testing.assert_array_equal(table.complex("v(outp)"),
                                  [1 - 0.5j, 2 + 0.25j, -3 + 1j])
    np.testing.assert_array_equal(table.complex("v(outn)"),
                                  [-1 + 0.5j, -2 - 0.25j, 3 - 1j])
    assert table.is_complex("v(outp)")


def test_real_vectors_and_repeated_time():
    table = read_table(case("tran_real.dat"))

    assert table.require_scale("time") is table.scale
    assert table.names == ["vout", "v(x)"]
    np.testing.assert_array_equal(table.real("vout"), [0.0, 0.5, 0.5, 1.0])
    np.testing.assert_array_equal(table.real("v(x)"), [1.8, 1.8, 1.7, 1.6])
    assert not table.is_complex("v(x)")


def test_kind_of_vector_is_checked():
    complex_table = read_table(case("ac_complex.dat"))
    real_table    = read_table(case("tran_real.dat"))

    with pytest.raises(DataFileError, match="'v\\(outp\\)' is complex"):
        complex_table.real("v(outp)")
    with pytest.raises(DataFileError, match="'vout' is real"):
        real_table.complex("vout")


def test_scale_name_is_checked():
    with pytest.raises(DataFileError, match="scale is 'frequency', "
                                            "expected 'time'"):
        read_table(case("ac_complex.dat")).require_scale("time")


def test_missing_column_lists_what_was_found():
    table = read_table(case("tran_real.dat"))
    with pytest.raises(DataFileError) as caught:
        table.real("vin")
    assert "column 'vin' missing" in str(caught.value)
    assert "time, vout, v(x)" in str(caught.value)


# ------------------------------------------------------------------------------
# Rejected tables
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name, message", [
    ("absent.dat",           "file not found"),
    ("empty.dat",            "empty file"),
    ("header_only.dat",      "header only, no data rows"),
    ("no_header.dat",        "wr_vecnames"),
    ("short_row.dat",        ":3: 2 fields, the header names 3"),
    ("long_row.dat",         ":3: 3 fields, the header names 2"),
    ("text_field.dat",       ":3: field '1.0O000000e+00' of column 'vout' "
                             "is not a number"),
    ("nan.dat",              ":3: column 'vout' holds -nan"),
    ("infinite.dat",         ":2: column 'vout' holds inf"),
    ("decreasing.dat",       ":4: scale 'time' is not monotonic"),
    ("repeated_scale.dat",   "wr_singlescale"),
    ("duplicate_vector.dat", "vector 'vout' appears twice"),
    ("two_blocks.dat",       ":4: data after the blank line 3"),
])
def test_malformed_table_is_rejected(name, message):
    with pytest.raises(DataFileError) as caught:
        read_table(case(name))
    assert message in str(caught.value)
    assert name in str(caught.value)


def test_folder_is_not_a_table():
    with pytest.raises(DataFileError, match="cannot read"):
        read_table(READER)


def test_data_error_is_a_value_error():
    assert issubclass(DataFileError, ValueError)


# ------------------------------------------------------------------------------
# Case files
# ------------------------------------------------------------------------------

def numbers_and_words(path):
    """A case file as its words, and its numbers with their column."""
    words, numbers, columns = [], [], []
    with open(path, encoding="ascii") as handle:
        for line in handle:
            for column, token in enumerate(line.split()):
                try:
                    numbers.append(float(token))
                    columns.append(column)
                    words.append("#")
                except ValueError:
                    words.append(token)
    return words, np.array(numbers), np.array(columns, dtype=int)


def column_tolerance(numbers, columns):
    """1e-9 of the largest finite value in each number's column."""
    tolerance = np.zeros(len(numbers))
    for column in set(columns.tolist()):
        inside = columns == column
        finite = np.abs(numbers[inside & np.isfinite(numbers)])
        tolerance[inside] = 1e-9 * np.max(finite, initial=1.0)
    return tolerance


def same_numbers(new, old, columns):
    return bool(np.all(np.isclose(new, old, rtol=1e-6,
                                  atol=column_tolerance(old, columns),
                                  equal_nan=True)))


def test_case_files_match_their_generator(tmp_path):
    make_cases.write_all(str(tmp_path))

    written = sorted(os.path.relpath(os.path.join(folder, name), tmp_path)
                     for folder, _, names in os.walk(tmp_path)
                     for name in names)
    kept    = sorted(os.path.relpath(os.path.join(folder, name),
                                     make_cases.HERE)
                     for folder, _, names in os.walk(make_cases.HERE)
                     for name in names if name.endswith((".dat", ".txt")))
    assert written == kept

    # numpy's last bit differs between hosts, so values near zero are
    # compared against the largest value of their column.
    for name in written:
        new_words, new_numbers, new_columns = numbers_and_words(
            os.path.join(tmp_path, name))
        old_words, old_numbers, old_columns = numbers_and_words(
            os.path.join(make_cases.HERE, name))
        assert new_words == old_words, name
        assert np.array_equal(new_columns, old_columns), name
        assert same_numbers(new_numbers, old_numbers, old_columns), name


def test_tolerant_compare_catches_a_changed_value():
    words, numbers, columns = numbers_and_words(
        os.path.join(make_cases.HERE, "good", "loop_cm.dat"))
    assert "frequency" in words and same_numbers(numbers, numbers, columns)

    changed = numbers.copy()
    changed[np.argmax(np.abs(numbers) * (columns == 1))] *= 1.0001
    assert not same_numbers(changed, numbers, columns)

    # A last-bit sign flip on an imaginary part near zero passes
    small = np.argmin(np.abs(numbers))
    flipped = numbers.copy()
    flipped[small] = -4 * numbers[small] - 1e-16
    assert same_numbers(flipped, numbers, columns)
