import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import bist  # noqa: E402

from case_files import CASES, case_text  # noqa: E402


# RUN RESULTS

def test_fault_free_run():
    assert bist.parse_case(case_text("bist_clean.log"), "clean", faulty=False) == (0, False, 256)


def test_fault_that_is_caught():
    assert bist.parse_case(case_text("bist_caught.log"), "sa0", faulty=True) == (0, False, 256)


def test_fault_that_is_missed():
    errors, missed, _ = bist.parse_case(case_text("bist_miss.log"), "cfid_down_0_above", faulty=True)
    assert (errors, missed) == (438, True)


def test_fault_free_run_that_fails_at_done():
    text = case_text("bist_clean.log").replace("pass=1", "pass=0")
    assert bist.parse_case(text, "clean", faulty=False) == (1, False, 256)


def test_fault_free_run_with_an_unknown_pass():
    text = case_text("bist_clean.log").replace("pass=1", "pass=x")
    assert bist.parse_case(text, "clean", faulty=False)[0] == 1


def test_fault_free_run_with_too_few_operations():
    text = case_text("bist_clean.log").replace("ops=2560", "ops=2304")
    assert bist.parse_case(text, "clean", faulty=False)[0] == 1


def test_fault_run_without_done_fails_a_check():
    text = case_text("bist_caught.log").replace("done=1", "done=0")
    assert bist.parse_case(text, "sa0", faulty=True) == (1, False, 256)


def test_unfinished_run_fails():
    text = case_text("bist_clean.log").replace("BIST END\n", "")
    with pytest.raises(bist.BenchError):
        bist.parse_case(text, "clean", faulty=False)


def test_missing_result_line_fails():
    text = "".join(line for line in case_text("bist_clean.log").splitlines(keepends=True)
                   if not line.startswith("BIST CASE"))
    with pytest.raises(bist.BenchError):
        bist.parse_case(text, "clean", faulty=False)


@pytest.mark.parametrize("old, new", [("errors=0", "errors=O"), ("ops=2560", "ops=2560x"), ("pass=1", "pass=")])
def test_garbled_result_line_fails(old, new):
    text = case_text("bist_clean.log").replace(old, new)
    with pytest.raises(bist.BenchError):
        bist.parse_case(text, "clean", faulty=False)


def test_result_of_another_case_fails():
    with pytest.raises(bist.BenchError):
        bist.parse_case(case_text("bist_caught.log"), "sa1", faulty=True)


def test_fault_free_result_for_a_fault_run_fails():
    with pytest.raises(bist.BenchError):
        bist.parse_case(case_text("bist_clean.log"), "clean", faulty=True)


def test_miss_line_without_a_miss_fails():
    text = case_text("bist_caught.log") + "BIST MISS sa0\n"
    with pytest.raises(bist.BenchError):
        bist.parse_case(text, "sa0", faulty=True)


def test_fault_map_cells_that_the_model_did_not_plant_fail():
    with pytest.raises(bist.BenchError):
        bist.parse_case(case_text("bist_caught.log"), "sa0", faulty=True, macro_faults=3)


# RESET

def test_reset_with_every_output_known():
    assert bist.parse_reset(case_text("bist_reset.log")) == 0


def test_reset_with_unknown_outputs():
    assert bist.parse_reset(case_text("bist_reset_unknown.log")) == 4


def test_reset_with_fewer_bits_checked_fails():
    with pytest.raises(bist.BenchError):
        bist.parse_reset(case_text("bist_reset.log").replace("bits=12", "bits=11"))


@pytest.mark.parametrize("text", ["BIST END\n", "BIST RESET bits=12 unknown=\nBIST END\n",
                                  "BIST RESET bits=12 unknown=0\n"])
def test_missing_or_garbled_reset_fails(text):
    with pytest.raises(bist.BenchError):
        bist.parse_reset(text)


# FAULT MAP

def test_fault_map():
    with open(os.path.join(CASES, "failmap_low_supply.txt")) as handle:
        entries = bist.read_failmap(handle.read())
    assert len(entries) >= 1
    assert all(0 <= address <= 255 and kind in ("read_disturb", "write_fail") for address, kind in entries)


def test_fault_map_known_entries():
    text = "# comment\n17 read_disturb\n\n130 write_fail\n"
    assert bist.read_failmap(text) == [(17, "read_disturb"), (130, "write_fail")]


@pytest.mark.parametrize("text", ["", "# only a comment\n", "256 write_fail\n", "17 stuck\n", "17\n",
                                  "-1 read_disturb\n", "0x11 read_disturb\n", "17 read_disturb extra\n"])
def test_garbled_fault_map_fails(text):
    with pytest.raises(bist.BenchError):
        bist.read_failmap(text)


# SIMULATOR

class Completed:
    def __init__(self, returncode, stdout, stderr=""):
        self.returncode = returncode
        self.stdout = stdout
        self.stderr = stderr


def test_simulator_that_stops_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(subprocess, "run", lambda *args, **kwargs: Completed(1, "BIST TIMEOUT clean after 3000 cycles\n"))
    with pytest.raises(bist.BenchError):
        bist.simulate(tmp_path, ["+case=clean"])


def test_simulator_error_with_a_zero_status_fails(monkeypatch, tmp_path):
    # vvp prints its run-time errors and still exits with 0.
    output = case_text("bist_clean.log")
    monkeypatch.setattr(subprocess, "run", lambda *args, **kwargs: Completed(
        0, output, "VVP ERROR: %cmp/u operand width mismatch\n"))
    with pytest.raises(bist.BenchError):
        bist.simulate(tmp_path, ["+case=clean"])


def test_compile_failure_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(bist, "ROOT", os.path.join(os.path.dirname(__file__), ".."))
    monkeypatch.setattr(subprocess, "run", lambda *args, **kwargs: Completed(1, "", "syntax error\n"))
    with pytest.raises(bist.BenchError):
        bist.measure(str(tmp_path))
