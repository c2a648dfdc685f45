"""Tests of the replica read bench's calibration and netlist reading."""

import pytest

from bigstrobe import replica_read

NETLIST = """* extracted
.subckt bitcell8t WWL RWL WBL WBLB RBL FOOT VDD VSS
C9 RBL VSS 40f
.ends bitcell8t
.subckt array16x16 WWL0 RBL14
+ RBL15 VDD VSS
C1 RBL15 VSS 2f
C2 WBL3 RBL15 1.5f $ coupling
c3 RBL14 VSS 9f
* C4 RBL15 VSS 100f
C5 VSS rbl15 0.25e-15
.ends array16x16
"""


def test_values_with_suffixes():
    print("checking SPICE numbers")
    assert replica_read.parse_value("1.5f") == pytest.approx(1.5e-15)
    assert replica_read.parse_value("3p") == pytest.approx(3e-12)
    assert replica_read.parse_value("2e-15") == pytest.approx(2e-15)
    assert replica_read.parse_value("1meg") == pytest.approx(1e6)
    assert replica_read.parse_value("4.7fF") == pytest.approx(4.7e-15)
    with pytest.raises(ValueError):
        replica_read.parse_value("abc")
    with pytest.raises(ValueError):
        replica_read.parse_value("")


def test_bitline_capacitance_sums_its_subcircuit_only():
    print("checking the bitline capacitance")
    total = replica_read.net_capacitance(NETLIST, "RBL15")
    assert total == pytest.approx(3.75e-15)
    assert replica_read.net_capacitance(NETLIST, "RBL14") == pytest.approx(9e-15)
    assert replica_read.net_capacitance(NETLIST, "RBL3") == 0.0


def test_bitline_capacitance_needs_the_array():
    print("checking a netlist without the array")
    with pytest.raises(ValueError):
        replica_read.net_capacitance(".subckt other A B\nC1 A B 1f\n.ends other\n", "RBL15")
    with pytest.raises(ValueError):
        replica_read.net_capacitance(".subckt array16x16 RBL15\nC1 RBL15 0 lots\n.ends\n", "RBL15")


def test_code_is_first_pass_plus_one():
    print("checking the calibrated code")
    taps = [0.1e-9 * k for k in range(16)]
    assert replica_read.calibrated_code(taps, 0.5e-9, 0.93e-9) == (6, False)
    assert replica_read.calibrated_code(taps, 0.5e-9, 0.95e-9) == (6, False)
    assert replica_read.calibrated_code(taps, 0.5e-9, 1.05e-9) == (7, False)
    assert replica_read.calibrated_code(taps, 0.5e-9, 0.1e-9) == (1, False)


def test_code_saturates_with_fail():
    print("checking a pass at code 15 and no pass")
    taps = [0.1e-9 * k for k in range(16)]
    assert replica_read.calibrated_code(taps, 0.5e-9, 1.95e-9) == (15, True)
    assert replica_read.calibrated_code(taps, 0.5e-9, 3e-9) == (15, True)
    assert replica_read.calibrated_code(taps, 0.5e-9, 1.85e-9) == (15, False)
    with pytest.raises(ValueError):
        replica_read.calibrated_code(taps[:15], 0.5e-9, 1e-9)


def test_opposite_extremes():
    print("checking the opposite extremes")
    assert replica_read.opposite(0.9, replica_read.SPEC_VDD) == pytest.approx(1.32)
    assert replica_read.opposite(1.32, replica_read.SPEC_VDD) == pytest.approx(0.9)
    assert replica_read.opposite(-40.0, replica_read.SPEC_TEMP) == pytest.approx(85.0)
    assert replica_read.opposite(85.0, replica_read.SPEC_TEMP) == pytest.approx(-40.0)


def test_printed_values():
    print("checking the log reader")
    log = "t_launch            =  1.234e-08\nnoise = here\nq_one = 1.2\nError: measure failed\n"
    assert replica_read.printed_values(log) == {"t_launch": 1.234e-08, "q_one": 1.2}


def test_missing_environment_fails(monkeypatch):
    print("checking a run without signoff's environment")
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(SystemExit) as stop:
        replica_read.main([])
    assert stop.value.code != 0


def test_drift_needs_an_extreme(monkeypatch, tmp_path):
    print("checking a drift run away from the extremes")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    with pytest.raises(SystemExit) as stop:
        replica_read.main(["--drift"])
    assert stop.value.code != 0


def test_unextracted_array_fails(monkeypatch, tmp_path):
    print("checking a schematic array without wire capacitance")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt array16x16 RBL15 VSS\nx1 RBL15 VSS cell\n.ends array16x16\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_VDD", "0.9")
    monkeypatch.setenv("SIGNOFF_TEMP", "-40")
    with pytest.raises(SystemExit) as stop:
        replica_read.main([])
    assert stop.value.code != 0


def test_garbled_simulation_fails(monkeypatch, tmp_path):
    print("checking a simulation whose log lacks a measurement")

    class Result:
        returncode = 0
        stdout = "t_launch = 1e-9\nt_strobe = oops\n"
        stderr = ""

    monkeypatch.setattr(replica_read.subprocess, "run", lambda *args, **kwargs: Result())
    with pytest.raises(RuntimeError):
        replica_read.simulate(tmp_path, "calibrate", "deck", ["t_launch", "t_strobe"])
    Result.stdout = "t_launch = 1e-9\nt_strobe = 2e-9\n"
    Result.returncode = 1
    with pytest.raises(RuntimeError):
        replica_read.simulate(tmp_path, "calibrate", "deck", ["t_launch", "t_strobe"])


def read_values(one=36.0e-9, zero=35.5e-9):
    values = {"t_clock": 30.1e-9, "t_wordline": 31.4e-9, "q_one_before": 0.0, "q_zero_before": 0.9}
    if one is not None:
        values["t_q_one"] = one
    if zero is not None:
        values["t_q_zero"] = zero
    return values


def test_output_delays_take_the_slower_read():
    print("checking RWL and clock to Q, the 1 slower")
    delays = replica_read.output_delays(read_values(), 0.9)
    assert delays["rwl_to_q_one"] == pytest.approx(4.6e-9)
    assert delays["rwl_to_q_zero"] == pytest.approx(4.1e-9)
    assert delays["clk_to_q_one"] == pytest.approx(5.9e-9)
    assert delays["clk_to_q_zero"] == pytest.approx(5.4e-9)
    assert delays["rwl_to_q"] == pytest.approx(4.6e-9)
    assert delays["clk_to_q"] == pytest.approx(5.9e-9)

    print("checking the same with the 0 slower")
    delays = replica_read.output_delays(read_values(one=35.5e-9, zero=36.0e-9), 0.9)
    assert delays["rwl_to_q"] == pytest.approx(4.6e-9)
    assert delays["clk_to_q"] == pytest.approx(5.9e-9)
    assert delays["clk_to_q_one"] == pytest.approx(5.4e-9)


def test_output_that_never_switches_is_late_by_the_window():
    print("checking a Q15 that never rises")
    delays = replica_read.output_delays(read_values(one=None), 0.9)
    assert delays["clk_to_q"] == pytest.approx(replica_read.STOP_NS * 1e-9 - 30.1e-9)
    assert delays["clk_to_q_zero"] == pytest.approx(5.4e-9)


def test_output_delays_reject_bad_reads():
    print("checking missing triggers, wrong start levels and early crossings")
    for name in ("t_clock", "t_wordline", "q_one_before", "q_zero_before"):
        values = read_values()
        del values[name]
        with pytest.raises(ValueError):
            replica_read.output_delays(values, 0.9)
    for name, level in (("q_one_before", 0.8), ("q_zero_before", 0.1)):
        values = read_values()
        values[name] = level
        with pytest.raises(ValueError):
            replica_read.output_delays(values, 0.9)
    with pytest.raises(ValueError):
        replica_read.output_delays(read_values(zero=31.0e-9), 0.9)


def test_read_measures_the_right_edges():
    print("checking the read deck's edges")
    lines = replica_read.control(False).splitlines()
    assert "meas tran t_clock when v(CLK)=$&vh fall=1" in lines
    assert any(line.startswith("meas tran t_q_one when v(Q15)=$&vh rise=1 td=") for line in lines)
    assert any(line.startswith("meas tran t_q_zero when v(Q14)=$&vh fall=1 td=") for line in lines)
    assert "t_q_one" not in replica_read.control(True)

    print("checking that a measure which may fail is printed alone")
    for name in ("t_sense", "t_q_one", "t_q_zero"):
        assert f"print {name}" in lines

    print("checking that only the read starts Q14 high")
    read = replica_read.deck("header", "netlist", 1e-14, 0.9, -40.0, False, 5)
    calibration = replica_read.deck("header", "netlist", 1e-14, 0.9, -40.0, True)
    assert "v(xmacro.xsense14.s1)=0" in read and "v(Q14)={vdd}" in read
    assert "xsense14" not in calibration


def test_run_prints_output_delays(monkeypatch, tmp_path):
    print("checking the figures of a whole run from canned logs")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt array16x16 RBL15 VSS\nC1 RBL15 VSS 11f\n.ends array16x16\n")
    taps = "".join(f"t_tap{k} = {10e-9 + 0.5e-9 * k:.6e}\n" for k in range(16))
    logs = {
        "calibrate.sp": "t_launch = 10e-9\nt_strobe = 18e-9\nt_replica = 12.2e-9\n" + taps,
        "read.sp": ("t_launch = 31.1e-9\nt_strobe = 35e-9\nt_wordline = 31.4e-9\n"
                    "t_sense = 33e-9\nq_one = 0.9\nq_zero = 0\nt_clock = 30.1e-9\n"
                    "q_one_before = 0\nq_zero_before = 0.9\nt_q_one = 36e-9\nt_q_zero = 36.5e-9\n"),
    }

    class Result:
        returncode = 0
        stderr = ""

        def __init__(self, deck):
            self.stdout = logs[deck]

    monkeypatch.setattr(replica_read.subprocess, "run", lambda command, **kwargs: Result(command[-1]))
    figures = replica_read.run(tmp_path, "header", netlist, 0.9, -40.0, 0.9, -40.0)
    assert figures["code"] == 5
    assert figures["read_errors"] == 0
    assert figures["rwl_to_q_ns"] == pytest.approx(5.1)
    assert figures["clk_to_q_ns"] == pytest.approx(6.4)
    assert figures["rwl_to_q_one_ns"] == pytest.approx(4.6)
    assert figures["clk_to_q_zero_ns"] == pytest.approx(6.4)
    assert figures["so_lead_taps"] == pytest.approx(4.0)

    print("checking a read log without the clock edge")
    logs["read.sp"] = logs["read.sp"].replace("t_clock = 30.1e-9\n", "")
    with pytest.raises(RuntimeError):
        replica_read.run(tmp_path, "header", netlist, 0.9, -40.0, 0.9, -40.0)
