"""Tests of the bench measurements"""
import subprocess
import sys

import pytest

from measure.function import count_errors, cycles_to_correct, main, read_expected
from measure.log import LogError, read_measures, run_log

VDD = 1.2

EXPECTED = """# header
0 - write
1 1 miss bit 39
2 0 match
"""

LOG = """
Measurements for Transient Analysis

latched0            =  3.000000e-04
precharge0          =  1.000000e-02 at=  5.0e-09
latched1            =  1.190000e+00
precharge1          =  2.000000e-02 at=  9.0e-09
latched2            =  1.000000e-03
precharge2          =  3.000000e-02 at=  1.3e-08
"""


def measures(**changes):
    values = read_measures(LOG)
    values.update(changes)
    return values


def test_reads_measures_with_trailing_fields():
    values = read_measures(LOG)
    assert values["latched1"] == pytest.approx(1.19)
    assert values["precharge2"] == pytest.approx(0.03)


def test_clean_run_has_no_error():
    errors, misses = count_errors(measures(), read_expected(EXPECTED), VDD)
    assert (errors, misses) == (0, [])


def test_wrong_latched_result_in_either_direction_counts():
    expected = read_expected(EXPECTED)
    assert count_errors(measures(latched1=0.0), expected, VDD)[0] == 1
    assert count_errors(measures(latched2=1.2), expected, VDD)[0] == 1
    assert count_errors(measures(latched1=0.0, latched2=1.2), expected, VDD)[0] == 2


def test_sampling_threshold_is_half_supply():
    expected = read_expected(EXPECTED)
    assert count_errors(measures(latched1=0.61), expected, VDD)[0] == 0
    assert count_errors(measures(latched1=0.59), expected, VDD)[0] == 1


def test_precharge_limit_is_a_tenth_of_supply():
    expected = read_expected(EXPECTED)
    assert count_errors(measures(precharge2=0.119), expected, VDD)[0] == 0
    assert count_errors(measures(precharge2=0.121), expected, VDD)[0] == 1
    # a write cycle is not sampled but its precharge is still checked
    assert count_errors(measures(precharge0=0.5, latched0=1.2), expected, VDD)[0] == 1


def test_limits_follow_the_supply():
    expected = read_expected(EXPECTED)
    assert count_errors(measures(precharge2=0.125), expected, 1.32)[0] == 0
    assert count_errors(measures(precharge2=0.125), expected, 1.08)[0] == 1


def test_missing_cycle_fails():
    values = measures()
    del values["latched2"]
    with pytest.raises(KeyError):
        count_errors(values, read_expected(EXPECTED), VDD)


@pytest.mark.parametrize("text", ["", "# only a comment\n", "1 x note\n", "one 1 note\n", "1\n"])
def test_garbled_expected_file_fails(text):
    with pytest.raises(ValueError):
        read_expected(text)


def test_run_log_needs_the_folder(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(LogError):
        run_log()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(LogError):
        run_log()


def test_command_prints_the_figure(monkeypatch, tmp_path, capsys):
    (tmp_path / "run.log").write_text(LOG.replace("1.190000e+00", "1.000000e-03"))
    expected = tmp_path / "expected.txt"
    expected.write_text(EXPECTED)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert main([str(expected)]) == 0
    output = capsys.readouterr().out
    assert "errors = 1" in output.splitlines()
    assert "cycle 1 (miss bit 39): latched 0, expected 1" in output


def test_settle_count_is_the_last_failing_cycle_plus_one():
    expected = read_expected(EXPECTED)
    assert cycles_to_correct(measures(), expected, VDD) == 0
    assert cycles_to_correct(measures(latched1=0.0), expected, VDD) == 2
    assert cycles_to_correct(measures(latched2=1.2), expected, VDD) == 3


def test_settle_count_takes_the_latest_failure_in_either_order():
    expected = read_expected(EXPECTED)
    early_then_late = measures(precharge0=0.5, latched2=1.2)
    late_then_early = measures(latched1=0.0, precharge2=0.5)
    assert cycles_to_correct(early_then_late, expected, VDD) == 3
    assert cycles_to_correct(late_then_early, expected, VDD) == 3
    assert cycles_to_correct(measures(precharge0=0.5), expected, VDD) == 1


def test_command_prints_the_settle_count(monkeypatch, tmp_path, capsys):
    (tmp_path / "run.log").write_text(LOG.replace("1.190000e+00", "1.000000e-03"))
    expected = tmp_path / "expected.txt"
    expected.write_text(EXPECTED)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert main([str(expected), "--figure", "errors", "--settle", "cycles"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "errors = 1" in lines
    assert "cycles = 2" in lines


def test_command_fails_on_a_garbled_log(monkeypatch, tmp_path):
    (tmp_path / "run.log").write_text("ngspice stopped\n")
    expected = tmp_path / "expected.txt"
    expected.write_text(EXPECTED)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert main([str(expected)]) == 1


def test_generators_are_current(tmp_path):
    # regenerate into the tree and check that nothing changed
    for tool in ("tools/gen_netlists.py", "tools/gen_stimulus.py"):
        subprocess.run([sys.executable, tool], check=True, capture_output=True)
    status = subprocess.run(["git", "status", "--porcelain", "cells", "bench", "tests/cases"],
                            capture_output=True, text=True, check=True).stdout
    assert status == ""
