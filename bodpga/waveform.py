# ------------------------------------------------------------------------------
# waveform.py : reader for ngspice wrdata tables
# ------------------------------------------------------------------------------

import math
import os

import numpy as np


class DataFileError(ValueError):
    """A data file is missing, unreadable or not a wrdata table."""


class Table:
    """One wrdata file read with wr_singlescale and wr_vecnames.

    The first column is the scale. Two adjacent columns with the same name
    form one complex vector (real, imaginary), any other column one real
    vector. Names are kept exactly as written in the header.
    """

    def __init__(self, path, scale_name, scale, vectors):
        self.path       = path
        self.scale_name = scale_name
        self.scale      = scale
        self._vectors   = vectors

    @property
    def names(self):
        return list(self._vectors)

    def is_complex(self, name):
        return np.iscomplexobj(self.vector(name))

    def vector(self, name):
        if name not in self._vectors:
            found = ", ".join([self.scale_name] + self.names)
            raise DataFileError(
                f"{self.path}: column '{name}' missing (found {found})")
        return self._vectors[name]

    def real(self, name):
        values = self.vector(name)
        if np.iscomplexobj(values):
            raise DataFileError(
                f"{self.path}: column '{name}' is complex, a real vector "
                f"was expected")
        return values

    def complex(self, name):
        values = self.vector(name)
        if not np.iscomplexobj(values):
            raise DataFileError(
                f"{self.path}: column '{name}' is real, a complex vector "
                f"(two columns of the same name) was expected")
        return values

    def require_scale(self, scale_name):
        if self.scale_name != scale_name:
            raise DataFileError(
                f"{self.path}: scale is '{self.scale_name}', "
                f"expected '{scale_name}'")
        return self.scale


# ------------------------------------------------------------------------------
# Parsing
# ------------------------------------------------------------------------------

def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def _group_columns(path, header):
    groups = []
    index  = 1
    while index < len(header):
        name = header[index]
        if name == header[0]:
            raise DataFileError(
                f"{path}: scale '{name}' repeats in the header, write the "
                f"file with wr_singlescale set")
        if index + 1 < len(header) and header[index + 1] == name:
            groups.append((name, index, True))
            index += 2
        else:
            groups.append((name, index, False))
            index += 1

    seen = set()
    for name, _, _ in groups:
        if name in seen:
            raise DataFileError(f"{path}: vector '{name}' appears twice")
        seen.add(name)
    return groups


def _parse_rows(path, lines, header):
    rows     = []
    numbers  = []
    blank_at = None
    for number, line in lines:
        fields = line.split()
        if not fields:
            blank_at = blank_at or number
            continue

        # A blank line inside the data starts a second block of a swept run
        if blank_at is not None:
            raise DataFileError(
                f"{path}:{number}: data after the blank line {blank_at}, "
                f"the file holds more than one block")
        if len(fields) != len(header):
            raise DataFileError(
                f"{path}:{number}: {len(fields)} fields, the header "
                f"names {len(header)}")

        row = []
        for column, field in enumerate(fields):
            try:
                value = float(field)
            except ValueError:
                raise DataFileError(
                    f"{path}:{number}: field '{field}' of column "
                    f"'{header[column]}' is not a number") from None
            if not math.isfinite(value):
                raise DataFileError(
                    f"{path}:{number}: column '{header[column]}' holds "
                    f"{field}")
            row.append(value)
        rows.append(row)
        numbers.append(number)
    return rows, numbers


def read_table(path):
    """Read a wrdata file into a Table, rejecting anything malformed."""
    path = os.fspath(path)
    try:
        with open(path, encoding="ascii") as handle:
            text = handle.read()
    except FileNotFoundError:
        raise DataFileError(f"{path}: file not found") from None
    except (OSError, UnicodeDecodeError) as problem:
        raise DataFileError(f"{path}: cannot read ({problem})") from None

    lines = [(number, line) for number, line
             in enumerate(text.splitlines(), start=1)]
    while lines and not lines[0][1].strip():
        lines.pop(0)
    if not lines:
        raise DataFileError(f"{path}: empty file")

    header_number, header_line = lines[0]
    header = header_line.split()
    if len(header) < 2:
        raise DataFileError(
            f"{path}:{header_number}: header names no vector after the scale")
    if any(_is_number(name) for name in header):
        raise DataFileError(
            f"{path}:{header_number}: first line holds numbers, not names, "
            f"write the file with wr_vecnames set")

    groups        = _group_columns(path, header)
    rows, numbers = _parse_rows(path, lines[1:], header)
    if not rows:
        raise DataFileError(f"{path}: header only, no data rows")

    data  = np.array(rows, dtype=float)
    scale = data[:, 0]

    # Equal neighbours are kept because wrdata rounds the scale to its print
    # precision, so two close time points can print alike
    steps = np.diff(scale)
    if np.any(steps < 0):
        first = int(np.argmax(steps < 0))
        raise DataFileError(
            f"{path}:{numbers[first + 1]}: scale '{header[0]}' is not "
            f"monotonic, {float(scale[first + 1])!r} follows "
            f"{float(scale[first])!r}")

    vectors = {}
    for name, column, is_complex in groups:
        if is_complex:
            vectors[name] = data[:, column] + 1j * data[:, column + 1]
        else:
            vectors[name] = data[:, column].copy()
    return Table(path, header[0], scale, vectors)
