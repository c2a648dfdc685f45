"""Tests of the datasheet runs' reading of signoff sim's output."""

import importlib.util
import subprocess
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "datasheet_runs.py"
spec = importlib.util.spec_from_file_location("datasheet_runs", SCRIPT)
datasheet_runs = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet_runs)

HEADER = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
"""

# a model run at ss whose margin in sigma misses its row
MODEL_TABLE = HEADER + """\
| least distance, in sigma \\| of the read stack's gate offset | at least 7 | 5.29 | sigma | ss seed=1 | 5.29 | 6.03 | missed |
| model read access against the transistors' read access | at most 15 | 3.1 | % | ss | 3.1 | 3.1 | met |
| least strobe margin over the worst column | at least 0 | 0.88 | ns | ss | 0.88 | 0.88 | met |
"""
MODEL_LOG = """model ss seed=1 mismatch: margin_sigma=5.29, access_error_pct=3.1
row model_margin_sigma, missed: 5.29 sigma (at least 7) at ss seed=1; 2 values from 5.29 to 6.03, 2 outside
row model_agreement, met: 3.1 % (at most 15) at ss
row model_drift_margin, met: 0.88 ns (at least 0) at ss
Not a sign-off. Configured netlists; runs in build/datasheet/model_ss/spec
"""

# a leakage run whose stretch row is missed
LEAKAGE_TABLE = HEADER + """\
| current into the array and its bitlines | at most 1.5 | 1.124 | nA | ff temp=85.0 vdd=1.32 | 0.2 | 1.124 | met |
| current into the macro core's VDD in standby | at most 540 | 1051.1 | nA | ff temp=85.0 vdd=1.32 | 40 | 1051.1 | missed (stretch) |
"""
LEAKAGE_LOG = """leakage ff temp=85.0 vdd=1.32: per_bit_na=1.124, macro_standby_na=1051.1
row standby_leakage, met: 1.124 nA (at most 1.5) at ff temp=85.0 vdd=1.32
row macro_standby, missed: 1051.1 nA (at most 540) at ff temp=85.0 vdd=1.32
"""

# a read run whose high-supply point stopped
STOPPED_TABLE = HEADER + """\
| read wordline to sense output, worst row and column; extracted array | at most 10 |  | ns |  |  |  | not measured |
"""
STOPPED_LOG = """read tt temp=27.0 vdd=1.32: timestep too small; see spec/read/tt_temp_27.0_vdd_1.32/run.log
row read_access, not measured: timestep too small
"""


def write_run(folder, table=None, log=None):
    """A canned signoff sim folder and its log, as datasheet_runs leaves them."""
    (folder / "spec").mkdir(parents=True)
    if table is not None:
        (folder / "spec" / "table.md").write_text(table)
    if log is not None:
        datasheet_runs.log_of(folder).write_text(log)
    return folder


def test_missed_row_still_gives_figures(tmp_path):
    print("checking that a run with a missed row gives its figures")
    rows = datasheet_runs.outcome(write_run(tmp_path / "model_ss", MODEL_TABLE, MODEL_LOG))
    assert [name for name, *_ in rows] == ["model_margin_sigma", "model_agreement", "model_drift_margin"]
    missed = datasheet_runs.missed_rows(rows)
    assert len(missed) == 1
    assert missed[0].startswith("model_margin_sigma: 5.29 sigma (at least 7)")


def test_missed_stretch_row_is_marked(tmp_path):
    print("checking that a missed stretch row is listed as such")
    rows = datasheet_runs.outcome(write_run(tmp_path / "leakage_ff", LEAKAGE_TABLE, LEAKAGE_LOG))
    assert datasheet_runs.missed_rows(rows) == [
        "macro_standby (stretch): 1051.1 nA (at most 540) at ff temp=85.0 vdd=1.32"]


@pytest.mark.parametrize("case, table, log", [
    ("nothing written", None, None),
    ("a log without a table", None, MODEL_LOG),
    ("a table without a log", MODEL_TABLE, None),
    ("an empty table", "", MODEL_LOG),
    ("a table with its header alone", HEADER, MODEL_LOG),
    ("a garbled table", MODEL_TABLE.replace("| met |", "| met"), MODEL_LOG),
    ("an unknown status", MODEL_TABLE.replace("| missed |", "| passed |"), MODEL_LOG),
    ("a log that names fewer rows", MODEL_TABLE, MODEL_LOG.replace("row model_agreement", "model_agreement")),
    ("a log from another run", MODEL_TABLE, LEAKAGE_LOG),
    ("a row without a value", STOPPED_TABLE, STOPPED_LOG),
])
def test_run_without_figures_fails(tmp_path, case, table, log):
    print(f"checking that {case} fails")
    folder = write_run(tmp_path / "run", table, log)
    with pytest.raises((OSError, ValueError)):
        datasheet_runs.outcome(folder)


def fake_signoff(written):
    """A stand-in for signoff sim that writes the canned run of each name and exits 1."""
    def run(command, cwd, stdout, stderr):
        folder = Path(command[-1])
        table, log = written.get(folder.name.split("_")[0], (None, None))
        if table is not None:
            (folder / "spec").mkdir(parents=True, exist_ok=True)
            (folder / "spec" / "table.md").write_text(table)
        if log is not None:
            stdout.write(log)
        return subprocess.CompletedProcess(command, 1)
    return run


def test_main_passes_on_missed_rows(tmp_path, monkeypatch, capsys):
    print("checking that runs with missed rows and exit 1 pass and list their rows")
    written = {"model": (MODEL_TABLE, MODEL_LOG), "read": (MODEL_TABLE, MODEL_LOG),
               "leakage": (LEAKAGE_TABLE, LEAKAGE_LOG)}
    monkeypatch.setattr(datasheet_runs.subprocess, "run", fake_signoff(written))
    datasheet_runs.main(["--out", str(tmp_path)])
    printed = capsys.readouterr().out
    assert "datasheet_runs: model_ss missed model_margin_sigma: 5.29 sigma" in printed
    assert "datasheet_runs: leakage_tt missed macro_standby (stretch)" in printed
    assert "all 12 runs gave their figures" in printed


def test_main_fails_on_a_run_without_figures(tmp_path, monkeypatch, capsys):
    print("checking that a run that wrote nothing fails the whole")
    written = {"model": (MODEL_TABLE, MODEL_LOG), "leakage": (LEAKAGE_TABLE, LEAKAGE_LOG)}
    monkeypatch.setattr(datasheet_runs.subprocess, "run", fake_signoff(written))
    with pytest.raises(SystemExit) as stop:
        datasheet_runs.main(["--out", str(tmp_path)])
    assert "read_tt" in str(stop.value.code)
    assert "model_tt" not in str(stop.value.code)


def test_earlier_table_does_not_count(tmp_path, monkeypatch):
    print("checking that a table left by an earlier run does not count")
    write_run(tmp_path / "read_tt", MODEL_TABLE, MODEL_LOG)
    written = {"model": (MODEL_TABLE, MODEL_LOG), "leakage": (LEAKAGE_TABLE, LEAKAGE_LOG),
               "read": (None, MODEL_LOG)}
    monkeypatch.setattr(datasheet_runs.subprocess, "run", fake_signoff(written))
    with pytest.raises(SystemExit) as stop:
        datasheet_runs.main(["--out", str(tmp_path)])
    assert "read_tt" in str(stop.value.code)
