# ------------------------------------------------------------------------------
# test_tables.py : worst cases and inputs of the datasheet tables
# ------------------------------------------------------------------------------

import os
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, os.path.join(ROOT, "scripts"))

import datasheet_tables as tables  # noqa: E402

BAND  = {"min": -1.0, "max": 1.0}
FLOOR = {"min": 8.0}
CEIL  = {"max": 40.0}


@pytest.mark.parametrize("row, values, expected", [
    (BAND,  [("tt", 0.2), ("ss_hot", -0.6)],   "ss_hot"),
    (BAND,  [("ss_hot", -0.6), ("tt", 0.2)],   "ss_hot"),
    (BAND,  [("tt", 0.7), ("ff_cold", -0.3)],  "tt"),
    (FLOOR, [("tt", 14.0), ("ss_hot", 12.0)],  "ss_hot"),
    (FLOOR, [("ss_hot", 12.0), ("tt", 14.0)],  "ss_hot"),
    (CEIL,  [("tt", 26.0), ("ss_hot", 30.0)],  "ss_hot"),
    (CEIL,  [("ss_hot", 30.0), ("tt", 26.0)],  "ss_hot")])
def test_worst_is_the_least_margin_in_either_order(row, values, expected):
    assert tables.worst(row, values)[0] == expected


@pytest.mark.parametrize("where, corner, rest", [
    ("tt code=7",               "tt",      "code=7"),
    ("ff_cold cload=2p code=0", "ff_cold", "cload=2p code=0"),
    ("tt, sigma of 20 samples", "tt",      "sigma of 20 samples"),
    ("ss_hot",                  "ss_hot",  "")])
def test_place_splits_into_corner_and_rest(where, corner, rest):
    assert tables.corner_of(where) == (corner, rest)


def test_missing_run_fails(tmp_path):
    with pytest.raises(tables.TableError, match="not found"):
        tables.read_values(str(tmp_path))
    with pytest.raises(tables.TableError, match="not found"):
        tables.read_models(str(tmp_path))


def test_garbled_value_fails():
    with pytest.raises(tables.TableError, match="unreadable"):
        tables.read_values(os.path.join(ROOT, "tests", "cases",
                                        "tables_garbled"))
