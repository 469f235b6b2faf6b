# ------------------------------------------------------------------------------
# test_runner.py : batch runs of ngspice and their logs
# ------------------------------------------------------------------------------

import os
import stat

import pytest

from bodpga import dcoc
from bodpga.model_bench import BenchError, ngspice

# A stand-in for ngspice that flushes half a record, writes a message and
# then ends the record, as a buffer flush beside a gmin note does.
SPLIT_RECORD = """#!/bin/sh
printf 'dcoc word code=7 channel=i sign=0 '
printf 'Note: Starting dynamic gmin stepping\\n' >&2
printf 'magnitude=6 untrimmed=-0.02 residual=0.0009\\n'
printf 'dcoc done\\n'
exit {status}
"""


def stand_in(folder, status=0):
    path = os.path.join(folder, "ngspice")
    with open(path, "w") as handle:
        handle.write(SPLIT_RECORD.format(status=status))
    os.chmod(path, os.stat(path).st_mode | stat.S_IXUSR)
    return path


# ------------------------------------------------------------------------------
# Output and messages
# ------------------------------------------------------------------------------

def test_message_does_not_split_a_record(tmp_path, monkeypatch):
    stand_in(tmp_path)
    monkeypatch.setenv("PATH", f"{tmp_path}{os.pathsep}{os.environ['PATH']}")

    text = ngspice(str(tmp_path), "split", 60)

    records = [line for line in text.splitlines() if line.startswith("dcoc")]
    assert records[0] == ("dcoc word code=7 channel=i sign=0 magnitude=6 "
                          "untrimmed=-0.02 residual=0.0009")
    assert records[1] == "dcoc done"
    with open(tmp_path / "run.err") as err:
        assert "gmin" in err.read()
    with open(tmp_path / "run.log") as log:
        assert "gmin" not in log.read()


def test_record_parses_after_a_message(tmp_path, monkeypatch):
    stand_in(tmp_path)
    monkeypatch.setenv("PATH", f"{tmp_path}{os.pathsep}{os.environ['PATH']}")

    text = ngspice(str(tmp_path), "split", 60)

    fields = dcoc.RECORD.match(text.splitlines()[0]).group(1)
    assert fields.startswith("word code=7")
    assert "Starting" not in fields


def test_failed_run_names_both_logs(tmp_path, monkeypatch):
    stand_in(tmp_path, status=1)
    monkeypatch.setenv("PATH", f"{tmp_path}{os.pathsep}{os.environ['PATH']}")

    with pytest.raises(BenchError, match="run.err"):
        ngspice(str(tmp_path), "split", 60)
