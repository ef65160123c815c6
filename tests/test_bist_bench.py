import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import bist  # noqa: E402

from case_files import CASES, case_text  # noqa: E402


# RUN RESULTS

def test_fault_free_run():
    assert bist.parse_case(case_text("bist_clean.log"), "clean", 0, faulty=False) == (0, False, 256)


def test_fault_free_run_of_march_ss():
    assert bist.parse_case(case_text("bist_clean_march_ss.log"), "clean", 1, faulty=False) == (0, False, 256)


def test_fault_that_is_caught():
    assert bist.parse_case(case_text("bist_caught.log"), "sa0", 0, faulty=True) == (0, False, 256)


def test_fault_that_is_missed():
    errors, missed, _ = bist.parse_case(case_text("bist_miss.log"), "cfid_down_1_last", 0, faulty=True)
    assert (errors, missed) == (1, True)


def test_deceptive_read_disturb_missed_by_march_c():
    assert bist.parse_case(case_text("bist_deceptive_march_c.log"), "drdf", 0, faulty=True) == (0, True, 256)


def test_deceptive_read_disturb_caught_by_march_ss():
    assert bist.parse_case(case_text("bist_deceptive_march_ss.log"), "drdf", 1, faulty=True) == (0, False, 256)


def test_fault_free_run_that_fails_at_done():
    text = case_text("bist_clean.log").replace("pass=1", "pass=0")
    assert bist.parse_case(text, "clean", 0, faulty=False) == (1, False, 256)


def test_fault_free_run_with_an_unknown_pass():
    text = case_text("bist_clean.log").replace("pass=1", "pass=x")
    assert bist.parse_case(text, "clean", 0, faulty=False)[0] == 1


@pytest.mark.parametrize("log, mode, short", [("bist_clean.log", 0, "ops=2304"),
                                               ("bist_clean_march_ss.log", 1, "ops=2560")])
def test_fault_free_run_with_too_few_operations(log, mode, short):
    text = case_text(log).replace(f"ops={bist.OPERATIONS[mode]}", short)
    assert bist.parse_case(text, "clean", mode, faulty=False)[0] == 1


def test_march_c_operations_for_march_ss_fail_a_check():
    text = case_text("bist_clean.log").replace("mode=0", "mode=1")
    assert bist.parse_case(text, "clean", 1, faulty=False)[0] == 1


def test_fault_run_without_done_fails_a_check():
    text = case_text("bist_caught.log").replace("done=1", "done=0")
    assert bist.parse_case(text, "sa0", 0, faulty=True) == (1, False, 256)


def test_unfinished_run_fails():
    text = case_text("bist_clean.log").replace("BIST END\n", "")
    with pytest.raises(bist.BenchError):
        bist.parse_case(text, "clean", 0, faulty=False)


def test_missing_result_line_fails():
    text = "".join(line for line in case_text("bist_clean.log").splitlines(keepends=True)
                   if not line.startswith("BIST CASE"))
    with pytest.raises(bist.BenchError):
        bist.parse_case(text, "clean", 0, faulty=False)


@pytest.mark.parametrize("old, new", [("errors=0", "errors=O"), ("ops=2560", "ops=2560x"), ("pass=1", "pass="),
                                      ("mode=0", "mode=2"), ("mode=0 ", ""), ("mode=0", "mode=")])
def test_garbled_result_line_fails(old, new):
    text = case_text("bist_clean.log").replace(old, new)
    with pytest.raises(bist.BenchError):
        bist.parse_case(text, "clean", 0, faulty=False)


def test_result_of_another_case_fails():
    with pytest.raises(bist.BenchError):
        bist.parse_case(case_text("bist_caught.log"), "sa1", 0, faulty=True)


@pytest.mark.parametrize("log, mode", [("bist_clean.log", 1), ("bist_clean_march_ss.log", 0)])
def test_result_of_the_other_mode_fails(log, mode):
    with pytest.raises(bist.BenchError):
        bist.parse_case(case_text(log), "clean", mode, faulty=False)


def test_fault_free_result_for_a_fault_run_fails():
    with pytest.raises(bist.BenchError):
        bist.parse_case(case_text("bist_clean.log"), "clean", 0, faulty=True)


def test_miss_line_without_a_miss_fails():
    text = case_text("bist_caught.log") + "BIST MISS sa0\n"
    with pytest.raises(bist.BenchError):
        bist.parse_case(text, "sa0", 0, faulty=True)


def test_miss_without_its_miss_line_fails():
    text = case_text("bist_deceptive_march_c.log").replace("BIST MISS drdf\n", "")
    with pytest.raises(bist.BenchError):
        bist.parse_case(text, "drdf", 0, faulty=True)


def test_fault_map_cells_that_the_model_did_not_plant_fail():
    with pytest.raises(bist.BenchError):
        bist.parse_case(case_text("bist_caught.log"), "sa0", 0, faulty=True, macro_faults=3)


# TALLY
# Each result as (mode, case, errors, missed, addresses).

def clean_results():
    return [(0, "clean", 0, False, 256), (0, "sa0", 0, False, 256), (0, "drdf", 0, True, 256),
            (1, "clean", 0, False, 256), (1, "sa0", 0, False, 256), (1, "drdf", 0, False, 256)]


def test_tally_of_the_expected_results():
    assert bist.tally(clean_results()) == {"failures": 0, "addresses": 256,
                                           "march_c_missed_deceptive": 1, "march_ss_missed_deceptive": 0}


def test_deceptive_read_disturb_missed_by_march_ss_is_counted_apart():
    results = clean_results()
    results[5] = (1, "drdf", 0, True, 256)
    figures = bist.tally(results)
    assert (figures["failures"], figures["march_ss_missed_deceptive"]) == (1, 1)


@pytest.mark.parametrize("index, mode", [(1, 0), (4, 1)])
def test_a_missed_fault_fails_in_either_mode(index, mode):
    results = clean_results()
    results[index] = (mode, "sa0", 0, True, 256)
    assert bist.tally(results)["failures"] == 1


def test_failed_checks_add_up_across_modes():
    results = clean_results()
    results[0] = (0, "clean", 3, False, 256)
    results[4] = (1, "sa0", 5, False, 256)
    assert bist.tally(results)["failures"] == 8


@pytest.mark.parametrize("march_c, march_ss", [(255, 256), (256, 255)])
def test_addresses_are_the_fewer_of_the_two_modes(march_c, march_ss):
    results = clean_results()
    results[0] = (0, "clean", 0, False, march_c)
    results[3] = (1, "clean", 0, False, march_ss)
    assert bist.tally(results)["addresses"] == 255


@pytest.mark.parametrize("left_out", [0, 2, 3, 5])
def test_a_mode_without_its_fault_free_or_deceptive_run_fails(left_out):
    results = clean_results()
    del results[left_out]
    with pytest.raises(bist.BenchError):
        bist.tally(results)


def test_unknown_mode_fails():
    with pytest.raises(bist.BenchError):
        bist.tally(clean_results() + [(2, "clean", 0, False, 256)])


# RESET

def test_reset_with_every_output_known():
    assert bist.parse_reset(case_text("bist_reset.log")) == (0, 0)


def test_reset_with_unknown_outputs():
    assert bist.parse_reset(case_text("bist_reset_unknown.log")) == (4, 0)


def test_reset_that_sets_pass():
    assert bist.parse_reset(case_text("bist_reset_pass_high.log")) == (0, 5)


def test_unknown_outputs_after_release_add_to_those_in_reset():
    text = case_text("bist_reset_unknown.log").replace("released_unknown=0", "released_unknown=2")
    assert bist.parse_reset(text) == (6, 0)


def test_reset_with_fewer_bits_checked_fails():
    with pytest.raises(bist.BenchError):
        bist.parse_reset(case_text("bist_reset.log").replace("bits=12", "bits=11"))


@pytest.mark.parametrize("text", ["BIST END\n", "BIST RESET bits=12 unknown=\nBIST END\n",
                                  "BIST RESET bits=12 unknown=0\nBIST END\n",
                                  "BIST RESET bits=12 unknown=0 released_unknown=0 high=\nBIST END\n",
                                  "BIST RESET bits=12 unknown=0 released_unknown=0 high=0\n"])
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
    monkeypatch.setattr(subprocess, "run", lambda *args, **kwargs: Completed(1, "BIST TIMEOUT clean after 6000 cycles\n"))
    with pytest.raises(bist.BenchError):
        bist.simulate(tmp_path, ["+case=clean", "+mode=0"])


def test_simulator_error_with_a_zero_status_fails(monkeypatch, tmp_path):
    # vvp prints its run-time errors and still exits with 0.
    output = case_text("bist_clean.log")
    monkeypatch.setattr(subprocess, "run", lambda *args, **kwargs: Completed(
        0, output, "VVP ERROR: %cmp/u operand width mismatch\n"))
    with pytest.raises(bist.BenchError):
        bist.simulate(tmp_path, ["+case=clean", "+mode=0"])


def test_compile_failure_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(bist, "ROOT", os.path.join(os.path.dirname(__file__), ".."))
    monkeypatch.setattr(subprocess, "run", lambda *args, **kwargs: Completed(1, "", "syntax error\n"))
    with pytest.raises(bist.BenchError):
        bist.measure(str(tmp_path))
