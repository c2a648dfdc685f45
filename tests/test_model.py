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


def strobe(**changes):
    values = {"t_fixed": 1e-9, "t_tap": 0.2e-9, "t_read_strobe": 0.0, "t_setup": 0.0}
    values.update(changes)
    return values


def test_margin_and_a_bitline_that_never_crosses():
    assert model.strobe_margin(strobe(), 5, 1.5e-9) == pytest.approx(0.5e-9)
    assert model.strobe_margin(strobe(), 5, math.inf) == pytest.approx(2e-9 - model.WINDOW)


def test_read_deadline_gains_the_read_strobe_and_loses_the_setup():
    # STROBE at 2 ns, STROBE_RD 0.3 ns later, and SO must lead it by 0.1 ns
    assert model.read_deadline(strobe(t_read_strobe=0.3e-9, t_setup=0.1e-9), 5) == pytest.approx(2.2e-9)
    assert model.strobe_margin(strobe(t_read_strobe=0.3e-9, t_setup=0.1e-9), 5, 1.5e-9) == pytest.approx(0.7e-9)
    assert model.strobe_margin(strobe(t_setup=0.1e-9), 5, 1.5e-9) == pytest.approx(0.4e-9)


def test_setup_moves_the_deadline_not_the_code():
    # the replica crosses at 1.65 ns, so code 4 (1.8 ns) clears it whatever the setup
    assert model.strobe_code(strobe(), 1.65e-9) == (5, False)
    assert model.strobe_code(strobe(t_setup=0.2e-9), 1.65e-9) == (5, False)
    assert model.read_deadline(strobe(t_setup=0.2e-9), 5) == pytest.approx(1.8e-9)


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
        "cold": dict(strobe(), t_replica=1.65e-9, access=1.2e-9),
        "hot": dict(strobe(t_tap=0.1e-9), t_replica=1.25e-9, access=1.0e-9),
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
    # copies drawn 20 mV apart in gate offset about a point 10 mV below the nominal stack
    draws = np.array([-0.04, -0.02, 0.0, 0.02, 0.04]) - 0.01
    currents = 7e-6 * np.exp(draws / 0.1)
    found = offsets.copy_offsets(currents, 7e-6)
    assert found == pytest.approx(draws, abs=1e-4)
    assert np.std(found, ddof=1) == pytest.approx(np.std(draws, ddof=1), rel=1e-3)
    with pytest.raises(ValueError):
        offsets.copy_offsets([7e-6, -1e-6, 7e-6], 7e-6)
    with pytest.raises(ValueError):
        offsets.copy_offsets([7e-6, 7e-6], 7e-6)
    with pytest.raises(ValueError):
        offsets.copy_offsets(currents, 0.0)


def margin_case(**changes):
    nominal = column(t_wl=0.5e-9, t_inv=0.5e-9)
    # replica crossing at 3.25 ns, halfway between the strobes of codes 4 and 5
    replica = column(t_wl=0.5e-9, t_inv=0.5e-9, i_read=10e-6 / 2.25)
    values = {"column": nominal, "replica": replica, "strobe": strobe(t_tap=0.5e-9),
              "offsets": exponential_offsets(), "sigma_offset": 0.01, "sigma_trip": 0.0,
              "replica_stacks": 10 ** 6}
    values.update(changes)
    return values


def test_margin_of_a_read_current_shortfall_alone():
    case = margin_case()
    # code 5 clears the replica, so code 6 strobes at 4 ns and leaves the column 3 ns to
    # discharge: a third of its current, 0.1 ln 3 V below its gate, 11.0 sigma of 10 mV
    assert model.strobe_code(case["strobe"], model.access_time(case["replica"]))[0] == 6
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
    result = model.current_margin(**margin_case(strobe=strobe(t_fixed=0.2e-9, t_tap=0.05e-9)))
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


def test_margin_with_the_replica_spread_known_answer():
    # Code 5 strobes at 3.5 ns if the replica crosses before code 4's strobe at 3 ns: its
    # discharge must fall from 2.25 to 2 ns, a current 1.125 times nominal, 0.1 ln 1.125 V
    # of gate offset, 2.356 sigma of the four stacks' mean (10 mV / 2). The column then has
    # 2.5 ns to discharge, needs 0.4 of its current and is 0.1 ln 2.5 V, 9.163 sigma, off.
    hand = math.hypot(10 * math.log(2.5), 0.1 * math.log(1.125) / 0.005)
    assert hand == pytest.approx(9.46, abs=0.01)
    result = model.current_margin(**margin_case(replica_stacks=4))
    assert result["margin_sigma"] == pytest.approx(hand, abs=0.03)
    assert result["x_replica"] == pytest.approx(2.356, abs=0.03)


def linear_offsets():
    """Stack current falling linearly to a tenth of nominal at -0.45 V of gate offset."""
    offsets = np.linspace(-0.45, 0.15, 1201)
    return model.OffsetMap(offsets, 1.0 + offsets / 0.5)


def test_margin_with_the_trip_spread_known_answer():
    # With a linear map the failing draws lie on a line. At code 6 (deadline 4 ns) a trip
    # lowered by dv needs (0.5 - dv) / 1.5 of the current, an offset of -(1 + dv) / 3 V, so
    # x_column = -(1 + 0.1 x_trip) / 0.15 and the margin is the line's distance from the
    # origin, 6.667 / sqrt(1 + 0.667^2).
    case = margin_case(offsets=linear_offsets(), sigma_offset=0.05, sigma_trip=0.1)
    result = model.current_margin(**case)
    assert result["margin_sigma"] == pytest.approx((1 / 0.15) / math.hypot(1.0, 0.1 / 0.15), abs=0.02)
    assert result["x_trip"] == pytest.approx(-3.077, abs=0.05)
    assert result["x_column"] == pytest.approx(-4.615, abs=0.05)


class SlopeRun:
    """Block run whose sense delay is 0.5 ns plus 0.1 V over the bitline's slope."""

    def __init__(self):
        self.calls = []

    def sense_edges(self, vdd, temp, v_trip, slopes, purpose="edges"):
        self.calls.append(purpose)
        return [0.5e-9 + 0.1 / slope for slope in slopes]


def slope_point():
    case = margin_case()
    # 0.7 ns is the delay at the nominal slope of 10 uA on 20 fF
    return dict(case["strobe"], vdd=1.2, temp=27.0, replica=case["replica"],
                columns=[column(t_wl=0.5e-9, t_inv=0.7e-9)])


def test_shortfall_margin_settles_the_failing_slope():
    # At code 5 (deadline 3.5 ns) the column fails where (1 ns + 0.2 ns) / r = 2.5 ns,
    # r = 0.48, 10 ln(1 / 0.48) sigma, with the replica 2.356 sigma fast as above. One pass
    # at the nominal delay would give r = 1 / 2.3, 8.7 sigma in all.
    run = SlopeRun()
    result = model.shortfall_margin(run, slope_point(), exponential_offsets(), 0.01, 0.0)
    hand = math.hypot(10 * math.log(1 / 0.48), 0.1 * math.log(1.125) / 0.005)
    assert result["margin_sigma"] == pytest.approx(hand, abs=0.03)
    assert result["read_ratio"] == pytest.approx(0.48, rel=0.01)
    assert result["t_inv"] == pytest.approx(0.5e-9 + 0.2e-9 / 0.48, rel=0.01)
    # r moves 12.7%, 2.5% and 0.5% after the first pass
    assert result["passes"] == 4
    assert len(run.calls) == 3


def test_shortfall_margin_that_never_settles_fails():
    class Oscillating(SlopeRun):
        def sense_edges(self, vdd, temp, v_trip, slopes, purpose="edges"):
            self.calls.append(purpose)
            return [(0.3e-9 if len(self.calls) % 2 else 1.2e-9) for _ in slopes]

    with pytest.raises(RuntimeError):
        model.shortfall_margin(Oscillating(), slope_point(), exponential_offsets(), 0.01, 0.0)


def test_copies_uncertainty_known_answers():
    # the read stack alone: 6 sigma from 289 copies is known to 6 / sqrt(576)
    alone = {"margin_sigma": 6.0, "x_column": -6.0, "x_trip": 0.0, "x_replica": 0.0}
    assert model.copies_uncertainty(alone, 289, 64) == pytest.approx(0.25, abs=1e-9)
    # 3 and 4 sigma: 9/5 and 16/5 sigma per unit of relative error, over sqrt(100) and sqrt(64)
    split = {"margin_sigma": 5.0, "x_column": -3.0, "x_trip": 4.0, "x_replica": 0.0}
    assert model.copies_uncertainty(split, 51, 33) == pytest.approx(math.hypot(0.18, 0.4), abs=1e-9)
    # the replica's draw shares the read copies' sigma
    replica = {"margin_sigma": 5.0, "x_column": -3.0, "x_trip": 0.0, "x_replica": 4.0}
    assert model.copies_uncertainty(replica, 51, 33) == pytest.approx(0.5, abs=1e-9)
    with pytest.raises(ValueError):
        model.copies_uncertainty(alone, 1, 64)


def test_linear_figure_missing_leaves_the_margin(capsys):
    assert model.linear_margin_sigma(1e-9, math.inf) is None
    assert model.linear_margin_sigma(1e-9, 0.5e-9) == pytest.approx(2.0)
    model.report_figures({"margin_sigma": 5.5, "linear_margin_sigma": model.linear_margin_sigma(1e-9, math.inf)})
    printed = capsys.readouterr()
    assert "margin_sigma = 5.5" in printed.out
    assert "linear_margin_sigma" not in printed.out
    assert "no linear_margin_sigma" in printed.err


# offset sweep record, nominal header and setup

def write_sweep(path, gates, currents):
    path.write_text("".join(f" {gate:.6e} {current:.6e}\n" for gate, current in zip(gates, currents)))


def test_offset_ratios_of_a_canned_sweep(tmp_path):
    gates = np.arange(0.135, 1.05 + 1e-9, 0.0025)
    path = tmp_path / "offsets.txt"
    write_sweep(path, gates, 2e-6 * np.exp((gates - 0.9) / 0.1))
    offsets, ratios, at_zero = model_blocks.offset_ratios(path, 0.9)
    assert at_zero == pytest.approx(2e-6, rel=1e-3)
    assert np.interp(-0.2, offsets, ratios) == pytest.approx(math.exp(-2.0), rel=1e-3)
    assert model.OffsetMap(offsets, ratios).offset(math.exp(-2.0)) == pytest.approx(-0.2, abs=1e-3)


def test_offset_ratios_refuse_a_garbled_or_short_sweep(tmp_path):
    path = tmp_path / "offsets.txt"
    path.write_text(" 0.135 2e-7\n 0.5 nan?\n 1.05 4e-6\n")
    with pytest.raises(ValueError):
        model_blocks.offset_ratios(path, 0.9)
    # a sweep that stops below VDD never reaches zero offset
    write_sweep(path, np.linspace(0.135, 0.8, 50), np.linspace(1e-7, 1e-6, 50))
    with pytest.raises(ValueError):
        model_blocks.offset_ratios(path, 0.9)
    write_sweep(path, np.linspace(0.135, 1.05, 50), np.zeros(50))
    with pytest.raises(ValueError):
        model_blocks.offset_ratios(path, 0.9)
    with pytest.raises(OSError):
        model_blocks.offset_ratios(tmp_path / "none.txt", 0.9)


def test_nominal_header_drops_each_mismatch_section():
    sampled = ("* ss sample 1\n.lib /kit/cornerMOSlv.lib mos_ss_mismatch\n"
               ".lib /kit/cornerRES.lib res_wcs_mismatch\n.lib /kit/cornerDIO.lib dio_ss\n"
               ".option seed=1\n")
    nominal = model_blocks.nominal_header(sampled)
    assert ".lib /kit/cornerMOSlv.lib mos_ss\n" in nominal
    assert ".lib /kit/cornerRES.lib res_wcs\n" in nominal
    assert ".lib /kit/cornerDIO.lib dio_ss\n" in nominal
    assert "_mismatch" not in nominal
    with pytest.raises(ValueError):
        model_blocks.nominal_header(nominal)


def test_setup_from_the_copies_that_capture():
    leads = [-0.1e-9, 0.0, 0.1e-9, 0.2e-9, 0.3e-9]
    # a late capture still counts, a Q that never rises does not
    delays = [math.inf, math.inf, 0.9e-9, 0.4e-9, 0.3e-9]
    assert model_blocks.setup_time(leads, delays) == pytest.approx((0.1e-9, 0.0))
    assert model_blocks.setup_time(leads[::-1], delays[::-1]) == pytest.approx((0.1e-9, 0.0))
    # a miss above a capture sets the setup
    assert model_blocks.setup_time(leads, [0.3e-9, 0.3e-9, 0.3e-9, math.inf, 0.3e-9]) == pytest.approx((0.3e-9, 0.2e-9))
    assert model_blocks.setup_time(leads, [0.3e-9] * 5) == (pytest.approx(-0.1e-9), None)


def test_setup_refuses_a_flop_that_never_captures():
    with pytest.raises(ValueError):
        model_blocks.setup_time([0.0, 0.1e-9], [0.3e-9, math.inf])
    with pytest.raises(ValueError):
        model_blocks.setup_time([0.0, 0.1e-9], [0.3e-9])
    with pytest.raises(ValueError):
        model_blocks.setup_time([0.0], [0.3e-9])
