"""Read timing model and its block measurements."""

import math

import numpy as np
import pytest

from bigstrobe import model, model_blocks


def column(**changes):
    values = {"vdd": 1.2, "v_trip": 0.7, "c_rbl": 20e-15, "i_read": 10e-6, "i_keeper": 0.0,
              "i_leak": 0.0, "t_wl": 0.0, "t_inv": 0.0}
    values.update(changes)
    return values


# read access

def test_discharge_known_answer():
    assert model.discharge_time(20e-15, 1.2, 0.7, 10e-6, 0.0, 0.0) == pytest.approx(1e-9)


def test_discharge_doubles_with_bitline_load():
    single = model.discharge_time(20e-15, 1.2, 0.7, 10e-6, 1e-6, 0.0)
    assert model.discharge_time(40e-15, 1.2, 0.7, 10e-6, 1e-6, 0.0) == pytest.approx(2 * single)


def test_keeper_equal_to_read_current_never_crosses():
    assert math.isinf(model.discharge_time(20e-15, 1.2, 0.7, 10e-6, 10e-6, 0.0))
    assert math.isinf(model.discharge_time(20e-15, 1.2, 0.7, 10e-6, 12e-6, 0.0))


def test_keeper_and_leak_slow_and_helping_leak_speeds():
    base = model.discharge_time(20e-15, 1.2, 0.7, 10e-6, 0.0, 0.0)
    assert model.discharge_time(20e-15, 1.2, 0.7, 10e-6, 5e-6, 0.0) == pytest.approx(2 * base)
    assert model.discharge_time(20e-15, 1.2, 0.7, 10e-6, 0.0, 5e-6) == pytest.approx(2 * base)
    assert model.discharge_time(20e-15, 1.2, 0.7, 10e-6, 0.0, -10e-6) == pytest.approx(base / 2)


def test_higher_trip_is_faster():
    assert model.discharge_time(20e-15, 1.2, 0.9, 10e-6, 0.0, 0.0) == pytest.approx(0.6e-9)


def test_access_adds_wordline_onset_and_sense_delay():
    assert model.access_time(column(t_inv=0.15e-9)) == pytest.approx(1.15e-9)
    assert model.access_time(column(t_wl=0.1e-9, t_inv=0.15e-9)) == pytest.approx(1.25e-9)


def test_idle_leak_from_column_draw():
    # the column draws 300 nA with a 400 nA keeper on, so the idle cells take 700 nA
    assert model.idle_leak(300e-9, 400e-9) == pytest.approx(-700e-9)
    assert model.idle_leak(-450e-9, 400e-9) == pytest.approx(50e-9)


def test_worst_column_in_both_orders():
    assert model.worst_column([1.0e-9, 1.3e-9]) == (1, 1.3e-9)
    assert model.worst_column([1.3e-9, 1.0e-9]) == (0, 1.3e-9)
    with pytest.raises(ValueError):
        model.worst_column([])


# strobe and calibration

def test_strobe_line():
    assert model.strobe_time(1e-9, 5, 0.2e-9) == pytest.approx(2e-9)


def test_code_is_first_clearing_plus_one():
    # code 3 strobes at 1.6 ns, code 4 at 1.8 ns
    assert model.calibrated_code(1e-9, 0.2e-9, 1.65e-9) == (5, False)
    # a strobe equal to the replica crossing does not clear it
    assert model.calibrated_code(1e-9, 0.25e-9, 1.5e-9) == (3, False)


def test_code_ends_of_range():
    assert model.calibrated_code(1e-9, 0.2e-9, 0.5e-9) == (1, False)
    # a pass at code 14 takes its margin tap, a pass at 15 has none left
    assert model.calibrated_code(1e-9, 0.2e-9, 3.7e-9) == (15, False)
    assert model.calibrated_code(1e-9, 0.2e-9, 3.9e-9) == (15, True)
    assert model.calibrated_code(1e-9, 0.2e-9, 9e-9) == (15, True)


def test_margin_and_a_bitline_that_never_crosses():
    assert model.strobe_margin(1e-9, 5, 0.2e-9, 1.5e-9) == pytest.approx(0.5e-9)
    assert model.strobe_margin(1e-9, 5, 0.2e-9, math.inf) == pytest.approx(2e-9 - model.WINDOW)


# spread and bit errors

def test_access_sigma_from_each_source():
    # t = 1 ns, so 5% of the read current gives 50 ps and 10 mV of trip 20 ps
    assert model.access_sigma(column(), 0.05, 0.0) == pytest.approx(50e-12)
    assert model.access_sigma(column(), 0.0, 0.010) == pytest.approx(20e-12)
    assert model.access_sigma(column(), 0.05, 0.010) == pytest.approx(math.hypot(50e-12, 20e-12))


def test_access_sigma_grows_with_keeper():
    # half the net current doubles the time and its read-current spread four times over
    assert model.access_sigma(column(i_keeper=5e-6), 0.05, 0.0) == pytest.approx(200e-12)


def test_bit_error_rate_tail():
    assert model.bit_error_rate(1.0, 1.0) == pytest.approx(0.158655, rel=1e-5)
    assert model.bit_error_rate(7e-9, 1e-9) == pytest.approx(1.28e-12, rel=0.01)
    assert model.bit_error_rate(-1e-9, 1e-9) == pytest.approx(0.841345, rel=1e-5)
    with pytest.raises(ValueError):
        model.bit_error_rate(1e-9, 0.0)


def test_log_bit_error_rate_beyond_underflow():
    assert model.log10_bit_error_rate(7.0) == pytest.approx(math.log10(1.28e-12), abs=0.01)
    assert model.log10_bit_error_rate(1.0) == pytest.approx(math.log10(0.158655), abs=1e-4)
    # 50 sigma underflows the rate itself
    assert model.log10_bit_error_rate(50.0) == pytest.approx(-544.9, abs=0.2)
    assert model.log10_bit_error_rate(-1.0) > model.log10_bit_error_rate(1.0)


def test_drift_table_applies_each_code_elsewhere():
    points = {
        "cold": {"t_fixed": 1e-9, "t_tap": 0.2e-9, "t_replica": 1.65e-9, "access": 1.2e-9},
        "hot": {"t_fixed": 1e-9, "t_tap": 0.1e-9, "t_replica": 1.25e-9, "access": 1.0e-9},
    }
    table = model.drift_table(points)
    assert set(table) == {("cold", "hot"), ("hot", "cold")}
    # cold finds 5, hot strobes it at 1.5 ns
    assert table[("cold", "hot")][0] == 5
    assert table[("cold", "hot")][1] == pytest.approx(0.5e-9)
    # hot finds 4, cold strobes it at 1.8 ns
    assert table[("hot", "cold")][0] == 4
    assert table[("hot", "cold")][1] == pytest.approx(0.6e-9)


# block measurements

def test_swing_midpoints():
    assert model_blocks.swing_points(1.2, 0.6, 3) == pytest.approx([0.7, 0.9, 1.1])
    with pytest.raises(ValueError):
        model_blocks.swing_points(1.2, 1.3)


def test_trip_of_a_known_inverter():
    rbl = np.linspace(0.0, 1.2, 121)
    so = np.clip(1.2 - (rbl - 0.6) * 6.0, 0.0, 1.2)
    assert model_blocks.trip_voltage(rbl, so, 1.2) == pytest.approx(0.7, abs=1e-9)


def test_trip_needs_a_rising_sweep_that_falls_through_half():
    rbl = np.linspace(0.0, 1.2, 121)
    with pytest.raises(ValueError):
        model_blocks.trip_voltage(rbl, np.full_like(rbl, 1.2), 1.2)
    so = np.clip(1.2 - (rbl - 0.6) * 6.0, 0.0, 1.2)
    with pytest.raises(ValueError):
        model_blocks.trip_voltage(rbl[::-1], so[::-1], 1.2)
    with pytest.raises(ValueError):
        model_blocks.trip_voltage(rbl[:1], so[:1], 1.2)


def block_waves(c_rbl, idle, read, delay=0.5e-9, onset=0.2e-9, vdd=1.2, v_trip=0.7):
    """Bitline block waves with a linear load, constant currents and a wordline whose
    50% point comes delay after the clock's fall and whose read current steps on onset later."""
    knots, ends, fall = model_blocks.staircase(vdd, v_trip)
    time = np.linspace(0, ends["high"][0] + 0.1e-9, 40001)
    volts = np.interp(time, *zip(*knots))
    clock = np.where(time < fall, vdd, 0.0)
    wordline = np.where(time < fall + delay, 0.0, vdd)
    current = idle + c_rbl * np.gradient(volts, time) + np.where(time > fall + delay + onset, read, 0.0)
    return time, volts, current, ends, clock, wordline


def test_schedule_opens_the_wordline_at_the_top_of_the_swing():
    knots, ends, fall = model_blocks.staircase(1.2, 0.7)
    assert fall == ends["low"][-1]
    assert min(ends["high"]) > fall
    top = np.interp(ends["low"][-1] - 1e-10, *zip(*knots))
    first_open = np.interp(fall + 3e-9, *zip(*knots))
    assert top == pytest.approx(first_open) == pytest.approx(max(model_blocks.swing_points(1.2, 0.7)))


def test_bitline_figures_recover_load_currents_and_onset():
    waves = block_waves(20e-15, -0.4e-6, 10e-6)
    figures = model_blocks.bitline_figures(*waves[:4], 1.2, 0.7, *waves[4:])
    assert figures["c_rbl"] == pytest.approx(20e-15, rel=0.01)
    assert figures["i_read"] == pytest.approx(10e-6, rel=0.01)
    assert figures["draw_idle"] == pytest.approx(-0.4e-6, rel=0.01)
    assert figures["t_wl"] == pytest.approx(0.2e-9, abs=5e-12)
    later = block_waves(20e-15, -0.4e-6, 10e-6, onset=0.4e-9)
    assert model_blocks.bitline_figures(*later[:4], 1.2, 0.7, *later[4:])["t_wl"] == pytest.approx(0.4e-9, abs=5e-12)


def test_bitline_figures_refuse_a_negative_load_or_no_wordline():
    waves = block_waves(-20e-15, 0.0, 10e-6)
    with pytest.raises(ValueError):
        model_blocks.bitline_figures(*waves[:4], 1.2, 0.7, *waves[4:])
    waves = block_waves(20e-15, 0.0, 10e-6)
    with pytest.raises(ValueError):
        model_blocks.bitline_figures(*waves[:4], 1.2, 0.7, waves[4], np.zeros_like(waves[5]))


def test_crossing_direction_and_start():
    time = np.linspace(0.0, 4.0, 401)
    wave = np.abs(np.sin(time * np.pi / 2))
    assert model_blocks.crossing(time, wave, 0.5, rising=True) == pytest.approx(1 / 3, abs=1e-3)
    assert model_blocks.crossing(time, wave, 0.5, rising=False) == pytest.approx(5 / 3, abs=1e-3)
    assert model_blocks.crossing(time, wave, 0.5, rising=True, after=1.0) == pytest.approx(7 / 3, abs=1e-3)
    with pytest.raises(ValueError):
        model_blocks.crossing(time, wave, 2.0, rising=True)


def test_wrdata_columns(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text(" 0.0 1.2 0.0 5e-7\n 0.1 1.1 0.1 4e-7\n")
    scale, (so, current) = model_blocks.read_wrdata(path, 2)
    assert list(scale) == [0.0, 0.1]
    assert list(so) == [1.2, 1.1]
    assert list(current) == [5e-7, 4e-7]


def test_wrdata_garbled_ragged_or_missing(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text(" 0.0 1.2 0.0 nan?\n")
    with pytest.raises(ValueError):
        model_blocks.read_wrdata(path, 2)
    path.write_text(" 0.0 1.2 0.0\n")
    with pytest.raises(ValueError):
        model_blocks.read_wrdata(path, 2)
    path.write_text("")
    with pytest.raises(ValueError):
        model_blocks.read_wrdata(path, 2)
    with pytest.raises(OSError):
        model_blocks.read_wrdata(tmp_path / "none.txt", 2)


def test_cell_node_names_follow_the_netlist():
    assert model_blocks.cell_node("X1 x_r15_c0_q", 15, 0, "q") == "xarray.x_r15_c0_q"
    assert model_blocks.cell_node("x_r15_c0 a b", 15, 0, "q") == "xarray.x_r15_c0.q"


def test_missing_simulation_output_fails(tmp_path, monkeypatch):
    run = model_blocks.BlockRun(tmp_path, tmp_path / "header", tmp_path / "netlist", "", 1e-14)

    class Result:
        returncode = 0
        stdout = "tran_done = 1\n"
        stderr = ""

    monkeypatch.setattr(model_blocks.subprocess, "run", lambda *args, **kwargs: Result())
    assert run.simulate("ok", "deck", ["tran_done"]) == {"tran_done": 1.0}
    with pytest.raises(RuntimeError):
        run.simulate("short", "deck", ["tran_done", "t_tap0"])
    Result.returncode = 1
    with pytest.raises(RuntimeError):
        run.simulate("failed", "deck", ["tran_done"])


def test_main_needs_the_signoff_environment(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(SystemExit) as stop:
        model.main([])
    assert stop.value.code != 0


# margin as a read-current shortfall

def exponential_offsets(slope=0.1):
    """Stack current e-fold per slope volts of gate offset, over -0.5 to 0.15 V."""
    offsets = np.linspace(-0.5, 0.15, 261)
    return model.OffsetMap(offsets, np.exp(offsets / slope))


def test_required_current_of_a_column_with_a_given_discharge_share():
    # access 2 ns: 0.5 ns wordline, 1 ns discharge at 10 uA, 0.5 ns sense
    nominal = column(t_wl=0.5e-9, t_inv=0.5e-9)
    assert model.access_time(nominal) == pytest.approx(2e-9)
    # a strobe at 3 ns leaves 2 ns to discharge, so half the read current just meets it
    assert model.required_read_current(nominal, 3e-9) == pytest.approx(5e-6)
    # the keeper and the idle cells add to what the read current must supply
    assert model.required_read_current(column(t_wl=0.5e-9, t_inv=0.5e-9, i_keeper=1e-6, i_leak=0.5e-6),
                                       3e-9) == pytest.approx(6.5e-6)
    # a strobe before the wordline and sense delays alone cannot be met
    assert math.isinf(model.required_read_current(nominal, 0.9e-9))


def test_offset_map_both_ways():
    offsets = exponential_offsets()
    assert offsets.offset(math.exp(-2.0)) == pytest.approx(-0.2, abs=1e-4)
    assert offsets.ratio(-0.2) == pytest.approx(math.exp(-2.0), rel=1e-3)
    # beyond the sweep the offset is held at its end
    assert offsets.offset(1e-9) == pytest.approx(-0.5)
    assert offsets.offset(0.0) == pytest.approx(-0.5)


def test_offset_map_refuses_a_garbled_sweep():
    offsets = np.linspace(-0.5, 0.15, 261)
    with pytest.raises(ValueError):
        model.OffsetMap(offsets, np.exp(-offsets / 0.1))
    with pytest.raises(ValueError):
        model.OffsetMap(offsets[:2], np.exp(offsets[:2]))
    with pytest.raises(ValueError):
        model.OffsetMap(offsets, np.where(offsets < 0, np.nan, 1.0))
    with pytest.raises(ValueError):
        model.OffsetMap(offsets + 0.6, np.exp(offsets / 0.1))


def test_offset_sigma_of_copies():
    offsets = exponential_offsets()
    # copies drawn 20 mV apart in gate offset about the median
    draws = np.array([-0.04, -0.02, 0.0, 0.02, 0.04])
    currents = 7e-6 * np.exp(draws / 0.1)
    assert offsets.sigma(currents) == pytest.approx(np.std(draws, ddof=1), rel=1e-3)
    with pytest.raises(ValueError):
        offsets.sigma([7e-6, -1e-6, 7e-6])
    with pytest.raises(ValueError):
        offsets.sigma([7e-6, 7e-6])


def margin_case(**changes):
    nominal = column(t_wl=0.5e-9, t_inv=0.5e-9)
    # replica crossing at 3.25 ns, halfway between the strobes of codes 4 and 5
    replica = column(t_wl=0.5e-9, t_inv=0.5e-9, i_read=10e-6 / 2.25)
    values = {"column": nominal, "replica": replica, "t_fixed": 1e-9, "t_tap": 0.5e-9,
              "offsets": exponential_offsets(), "sigma_offset": 0.01, "sigma_trip": 0.0,
              "replica_stacks": 10 ** 6}
    values.update(changes)
    return values


def test_margin_of_a_read_current_shortfall_alone():
    case = margin_case()
    # code 5 clears the replica, so code 6 strobes at 4 ns and leaves the column 3 ns to
    # discharge: a third of its current, 0.1 ln 3 V below its gate, 11.0 sigma of 10 mV
    assert model.calibrated_code(1e-9, 0.5e-9, model.access_time(case["replica"]))[0] == 6
    result = model.current_margin(**case)
    assert result["margin_sigma"] == pytest.approx(100 * 0.1 * math.log(3.0), abs=0.03)
    assert result["x_column"] < 0.0
    # twice the spread halves the margin
    assert model.current_margin(**margin_case(sigma_offset=0.02))["margin_sigma"] == pytest.approx(
        50 * 0.1 * math.log(3.0), abs=0.03)


def test_trip_spread_only_lowers_the_margin():
    alone = model.current_margin(**margin_case())["margin_sigma"]
    with_trip = model.current_margin(**margin_case(sigma_trip=0.02))
    assert with_trip["margin_sigma"] < alone
    # the failing draw lowers the trip, which lengthens the swing
    assert with_trip["x_trip"] < 0.0


def test_replica_spread_moves_the_code():
    # With four stacks the replica's mean offset spreads at half the column's: a fast
    # replica ends the search a tap early and lowers the margin.
    alone = model.current_margin(**margin_case())["margin_sigma"]
    result = model.current_margin(**margin_case(replica_stacks=4))
    assert result["margin_sigma"] < alone
    assert result["x_replica"] > 0.0


def test_margin_of_a_column_that_fails_at_nominal_is_zero():
    result = model.current_margin(**margin_case(t_fixed=0.2e-9, t_tap=0.05e-9))
    assert result["margin_sigma"] == pytest.approx(0.0, abs=1e-9)


def test_margin_refuses_no_spread():
    with pytest.raises(ValueError):
        model.current_margin(**margin_case(sigma_offset=0.0))


def test_least_margin_in_both_orders():
    small, large = {"margin_sigma": 5.0, "column": 0}, {"margin_sigma": 9.0, "column": 15}
    assert model.least_margin([small, large]) is small
    assert model.least_margin([large, small]) is small
    with pytest.raises(ValueError):
        model.least_margin([])
