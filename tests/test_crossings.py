"""Tests of the crossing runs' reading and table."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "crossings.py"

spec = importlib.util.spec_from_file_location("crossings", SCRIPT)
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)

RUN = crossings.Run("read", "ss", 1.32, -40)
ROWS = {
    "read_access": {"name": "read_access", "max": 10},
    "hold_snm": {"name": "hold_snm", "min": 100},
    "write_margin": {"name": "write_margin", "min": 100},
}

MET = """\
read ss temp=-40.0 vdd=1.32: access_ns=0.46508, tap_ns=0.18216, replica_ns=2.0316, code_estimate=7, replica_ratio=4.3684, read_one=1
row read_access, met on the schematic: 0.4650763 ns (at most 10) at ss temp=-40.0 vdd=1.32
Not a sign-off. Schematic of row_decoder, array16x16 and 5 more; runs in build/crossings/read/spec
"""

MISSED = """\
read ss temp=-40.0 vdd=1.32: access_ns=12.5, tap_ns=0.9, replica_ns=20.1, code_estimate=14, replica_ratio=1.2, read_one=1
row read_access, missed on the schematic: 12.51 ns (at most 10) at ss temp=-40.0 vdd=1.32
"""

NO_VALUE = """\
read ss temp=-40.0 vdd=1.32: the measure strobe4, strobe8, replica found nothing, and other figures rest on it; see build/x/run.log
row read_access, not measured: 1 of 1 runs gave no value: at ss temp=-40.0 vdd=1.32, the measure strobe4 found nothing
"""

GARBLED = """\
read ss temp=-40.0 vdd=1.32: access_ns=0.46508, code_estimate=7
row read_access, met on the schematic 0.4650763 ns
"""


def judged(text, run=RUN):
    output = crossings.read_output(text, run.bench)
    return {line.figure: line for line in crossings.judge(run, crossings.Outcome(output), ROWS)}


def test_met_row_passes():
    print("checking a met row")
    output = crossings.read_output(MET, "read")
    assert output.figures["code_estimate"] == 7
    assert output.rows["read_access"].status == "met"
    assert output.rows["read_access"].value == pytest.approx(0.4650763)
    assert not output.unreadable and not output.fault
    lines = judged(MET)
    assert lines["access_ns"].verdict == "pass"
    assert lines["access_ns"].value == "0.4651 ns"
    assert lines["code_estimate"].verdict == "pass"
    assert lines["replica_ratio"].verdict == "pass"
    assert lines["tap_ns"].verdict == "reported"


def test_missed_row_fails_with_its_bar():
    print("checking a missed row")
    lines = judged(MISSED)
    assert lines["access_ns"].verdict == "fail"
    assert "above the bar of 10 ns" in lines["access_ns"].reason
    assert lines["code_estimate"].verdict == "fail"
    assert lines["replica_ratio"].verdict == "fail"
    assert "below" in lines["replica_ratio"].reason
    assert lines["read_one"].verdict == "pass"


def test_run_without_value_fails_every_figure():
    print("checking a run that gave no value")
    output = crossings.read_output(NO_VALUE, "read")
    assert output.figures is None
    assert output.fault.startswith("the measure strobe4")
    assert output.rows["read_access"].status == "not measured"
    lines = judged(NO_VALUE)
    assert all(line.verdict == "fail" for line in lines.values())
    assert all("found nothing" in line.reason for line in lines.values())
    assert not crossings.simulator_fault(output.fault)


def test_none_figure_fails():
    print("checking a figure printed as none")
    text = MET.replace("replica_ns=2.0316", "replica_ns=none")
    lines = judged(text)
    assert lines["replica_ns"].verdict == "fail"
    assert "no value" in lines["replica_ns"].reason
    assert judged(MET.replace(", read_one=1", ""))["read_one"].reason == "the figure was not printed"


def test_garbled_row_is_no_pass():
    print("checking a garbled row line")
    output = crossings.read_output(GARBLED, "read")
    assert "read_access" not in output.rows
    assert output.unreadable == ["row read_access, met on the schematic 0.4650763 ns"]
    assert crossings.read_row("row read_access, met on the schematic: fast ns (at most 10) at tt") is None
    assert crossings.read_row("row read_access, passed: 1 ns (at most 10) at tt") is None
    outcome = crossings.Outcome(output, f"unreadable line from signoff: {output.unreadable[0]}")
    lines = crossings.judge(RUN, outcome, ROWS)
    assert all(line.verdict == "fail" for line in lines)


def test_garbled_value_is_no_pass():
    print("checking a garbled figure value")
    lines = judged(MET.replace("code_estimate=7", "code_estimate=7x"))
    assert lines["code_estimate"].verdict == "fail"
    assert "unreadable" in lines["code_estimate"].reason


def test_cell_figures_take_the_specification_bars():
    print("checking the cell bars")
    run = crossings.Run("cell", "ff", 0.9, 85)
    text = "cell ff temp=85.0 vdd=0.9: hold_snm_mv=310.2, hold_snm_q_low_mv=310.2, write_margin_mv=95.5\n"
    lines = judged(text, run)
    assert lines["hold_snm_mv"].verdict == "pass"
    assert lines["write_margin_mv"].verdict == "fail"
    assert lines["write_margin_mv"].reason == "below the bar of 100 mV"


def test_simulator_error_breaks_the_run():
    print("checking a simulator error")
    output = crossings.read_output("read ss temp=-40.0 vdd=1.32: ngspice: timestep too small; see x/run.log\n", "read")
    assert crossings.simulator_fault(output.fault)


def test_table_is_marked_generated(tmp_path):
    print("checking the table writer")
    lines = [
        crossings.Line("ss 1.32 V -40 C", "read", "access_ns", "0.4651 ns", "pass"),
        crossings.Line("ff 0.9 V 85 C", "leakage", "per_bit_na", "", "fail", "the measure q_first found nothing, see a_b/run.log"),
    ]
    corners = [{"name": "tt", "process": "tt", "vdd": 1.2, "temp": 27}]
    path = tmp_path / "crossings.rst"
    crossings.write_table(lines, path, corners)
    text = path.read_text()
    first = text.splitlines()[0]
    assert first.startswith("..") and "Generated" in first and "scripts/crossings.py" in first
    assert "Schematic, ``make crossings``." in text
    assert "does not\napply" in text or "does not apply" in text
    assert "   * - ss 1.32 V -40 C\n     - read\n     - ``access_ns``\n     - 0.4651 ns\n     - pass" in text
    assert "found nothing, see a\\_b/run.log" in text
    assert "     - none\n     - fail" in text
