"""Tests of the logic bench runner's result lines, and one whole run."""

import os
import subprocess
import sys

import pytest

from bigstrobe import logic_bench

ROOT = __file__.rsplit("/tests/", 1)[0]

BENCH_LOG = """check 1 ok: pass at 0: code 1, want 1
check 2 FAILED: pass at 6: code 6, want 7
failures = 3
checks = 41
logic_bench.sv:222: $finish called at 3956000 (1ps)
"""

RESET_LOG = """round 0, end of reset: 0 of 29 output bits unknown
unknown_outputs = 2
checked_outputs = 58
"""


def test_good_logs_give_their_counts():
    print("reading a bench log and a reset log")
    assert logic_bench.bench_results(BENCH_LOG) == (3, 41)
    assert logic_bench.reset_results(RESET_LOG) == (2, 58)


def test_counts_are_read_by_name():
    print("reading result lines in the other order")
    swapped = "checks = 17\nfailures = 5\n"
    assert logic_bench.bench_results(swapped) == (5, 17)
    assert logic_bench.reset_results("checked_outputs = 87\nunknown_outputs = 9\n") == (9, 87)


@pytest.mark.parametrize("log", [
    BENCH_LOG.replace("failures = 3", "failures = three"),
    BENCH_LOG.replace("failures = 3", "failures = -3"),
    BENCH_LOG.replace("checks = 41", "checks = 41 of 50"),
    BENCH_LOG.replace("failures = 3", "failures 3"),
])
def test_garbled_line_fails(log):
    print("reading a garbled result line")
    with pytest.raises(ValueError, match="garbled"):
        logic_bench.bench_results(log)


@pytest.mark.parametrize("log", [
    BENCH_LOG.replace("failures = 3\n", ""),
    BENCH_LOG.replace("checks = 41\n", ""),
    "",
])
def test_missing_line_fails(log):
    print("reading a log without a result line")
    with pytest.raises(ValueError, match="no '"):
        logic_bench.bench_results(log)


def test_missing_checked_outputs_fails():
    print("reading a reset log without checked_outputs")
    with pytest.raises(ValueError, match="checked_outputs"):
        logic_bench.reset_results(RESET_LOG.replace("checked_outputs = 58\n", ""))


def test_duplicated_line_fails():
    print("reading a log with two failures lines")
    with pytest.raises(ValueError, match="2 'failures' lines"):
        logic_bench.bench_results(BENCH_LOG + "failures = 0\n")
    with pytest.raises(ValueError, match="2 'unknown_outputs' lines"):
        logic_bench.reset_results("unknown_outputs = 0\n" + RESET_LOG)


def test_nothing_checked_fails():
    print("reading logs that checked nothing")
    with pytest.raises(ValueError, match="no check"):
        logic_bench.bench_results("failures = 0\nchecks = 0\n")
    with pytest.raises(ValueError, match="no output"):
        logic_bench.reset_results("unknown_outputs = 0\nchecked_outputs = 0\n")


def test_longer_names_are_other_lines():
    print("reading a log with a longer name beside a result line")
    assert logic_bench.result_line("failures_seen = 8\nfailures = 4\n", "failures") == 4


def test_missing_simulator_fails_without_figures(tmp_path):
    print("running the runner without Icarus on PATH")
    environment = dict(os.environ, PATH=str(tmp_path), SIGNOFF_DIR=str(tmp_path / "run"))
    done = subprocess.run([sys.executable, "-m", "bigstrobe.logic_bench"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "iverilog is not on PATH" in done.stderr


def test_whole_run_passes(tmp_path):
    print("running the logic bench and the reset test")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    done = subprocess.run([sys.executable, "-m", "bigstrobe.logic_bench"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr[-2000:]
    assert done.stdout.splitlines() == ["failures = 0", "unknown_outputs = 0"]
    assert (tmp_path / "logic_bench.log").exists()
    assert (tmp_path / "logic_reset.log").exists()


def test_tool_exit_fails(tmp_path):
    print("running a tool that exits non-zero")
    with pytest.raises(RuntimeError, match="exit 3"):
        logic_bench.run_tool([sys.executable, "-c", "import sys; print('half a log'); sys.exit(3)"],
                             tmp_path, "tool.log")
    assert (tmp_path / "tool.log").read_text() == "half a log\n"
