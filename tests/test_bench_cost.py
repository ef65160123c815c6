import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "doc"))
import bench_cost  # noqa: E402

from case_files import case_text  # noqa: E402

TICKS = 100
STATUS = "{pid} (ngspice) S 1 {pid} 1 0 -1 4194304 22384 0 0 0 {user} {system} 0 0 20 0 1 0 191046 106737664"


def status(pid, user, system):
    return STATUS.format(pid=pid, user=user, system=system)


def write_run(folder, bench, corner, text, name="run.log"):
    path = folder / "spec" / bench / corner
    path.mkdir(parents=True)
    (path / name).write_text(text)


# ONE RUN LOG

def test_known_run_log():
    assert bench_cost.cpu_seconds(case_text("bench_cost_write_pulse.log"), ticks=TICKS) == pytest.approx(17.15)


def test_user_and_system_time_both_count():
    assert bench_cost.cpu_seconds(status(7, 1000, 0), ticks=TICKS) == pytest.approx(10.0)
    assert bench_cost.cpu_seconds(status(7, 0, 1000), ticks=TICKS) == pytest.approx(10.0)


def test_processes_add_and_a_repeated_process_counts_once():
    text = "\n".join([status(11, 100, 0), status(12, 300, 0), status(11, 200, 0)])
    assert bench_cost.cpu_seconds(text, ticks=TICKS) == pytest.approx(5.0)


def test_status_inside_a_line_of_ngspice_output():
    assert bench_cost.cpu_seconds(case_text("bench_cost_interleaved.log"), ticks=TICKS) == pytest.approx(207.21)


def test_log_without_status_fails():
    text = case_text("bench_cost_write_pulse.log")
    text = "\n".join(line for line in text.splitlines() if "(ngspice)" not in line)
    with pytest.raises(bench_cost.CostError, match="no ngspice status"):
        bench_cost.cpu_seconds(text, ticks=TICKS)


def test_cut_status_line_fails():
    with pytest.raises(bench_cost.CostError, match="garbled"):
        bench_cost.cpu_seconds("12375 (ngspice) S 12356 12375 6816 0 -1 4194304 22384", ticks=TICKS)


def test_status_with_text_in_a_time_field_fails():
    with pytest.raises(bench_cost.CostError, match="garbled"):
        bench_cost.cpu_seconds(status(7, "17o8", 7), ticks=TICKS)


# A RUN FOLDER

def test_run_folder_table(tmp_path):
    write_run(tmp_path, "write_pulse", "tt", case_text("bench_cost_write_pulse.log"))
    write_run(tmp_path, "write_pulse", "ss", status(5, 2400, 0))
    write_run(tmp_path, "model", "tt", "\n".join([status(21, 6000, 0), status(22, 600, 0), "t_access_ns = 1.65"]),
              name="command.log")
    write_run(tmp_path, "bist", "once", "BIST END\nfailures = 0", name="command.log")
    rows = {row[0]: row[1:] for row in bench_cost.bench_costs(str(tmp_path), ticks=TICKS)}
    assert rows["write_pulse"][0] == 2
    assert rows["write_pulse"][1] == pytest.approx((17.15 + 24.0) / 60)
    assert rows["write_pulse"][2] == pytest.approx(24.0 / 60)
    assert rows["model"][1:] == pytest.approx((66.0 / 60, 66.0 / 60))
    assert rows["bist"] == (1, None, None)
    table = bench_cost.table(bench_cost.bench_costs(str(tmp_path), ticks=TICKS))
    assert table.splitlines()[2].startswith("| model | 1 | 1.1 |")
    assert table.splitlines()[-1] == "| all | | 1.8 | |"


def test_run_folder_with_a_log_lacking_its_status_fails(tmp_path):
    write_run(tmp_path, "write_pulse", "tt", case_text("bench_cost_write_pulse.log"))
    write_run(tmp_path, "write_pulse", "ss", "delivered_ns = 1.5\nwritten = 1\n")
    with pytest.raises(bench_cost.CostError, match="ss/run.log: no ngspice status"):
        bench_cost.bench_costs(str(tmp_path), ticks=TICKS)


def test_run_folder_without_a_run_log_fails(tmp_path):
    (tmp_path / "spec" / "margins" / "tt").mkdir(parents=True)
    with pytest.raises(bench_cost.CostError, match="no run.log or command.log"):
        bench_cost.bench_costs(str(tmp_path), ticks=TICKS)


def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(bench_cost.CostError, match="no such folder"):
        bench_cost.bench_costs(str(tmp_path / "nothing"), ticks=TICKS)
    assert bench_cost.main(["bench_cost.py", str(tmp_path / "nothing")]) == 1
