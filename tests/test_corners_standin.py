"""Tests of the stand-in run's reading of signoff's output."""

import importlib.util
from pathlib import Path

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "corners_standin.py"
spec = importlib.util.spec_from_file_location("corners_standin", SCRIPT)
corners_standin = importlib.util.module_from_spec(spec)
spec.loader.exec_module(corners_standin)

ENDED = """macro ss temp=-40.0 vdd=0.9: t_release=6.01e-08, cal_clocks=9, code=6, timepoints=7123, errors=0, strobe_faults=0, unselected_wl_pct=3.12
row pattern_corners, met: 0 bits (at most 0) at ss temp=-40.0 vdd=0.9
"""

STOPPED = """doAnalyses: TRAN:  Timestep too small; time = 6.0467e-07, timestep = 1.25e-20: cause unrecorded.
macro ss temp=-40.0 vdd=0.9: cal_clocks=9, code=6
"""


def test_ended_run():
    print("checking an ended run")
    values = corners_standin.figures(ENDED)
    assert values["ended"]
    assert values["errors"] == 0
    assert values["code"] == 6
    assert values["cal_clocks"] == 9
    assert values["unselected_wl_pct"] == 3.12
    assert "t_release" not in values


def test_stopped_run_has_not_ended():
    print("checking a run that stopped")
    values = corners_standin.figures(STOPPED)
    assert not values["ended"]
    assert "errors" not in values


def test_run_without_errors_figure_has_not_ended():
    print("checking a run whose post script gave no errors figure")
    values = corners_standin.figures("macro tt: code=5, cal_clocks=8\n")
    assert not values["ended"]


def test_table_marks_missing_figures():
    print("checking the table")
    rows = [("ss_0p9v_m40c", dict(corners_standin.figures(ENDED), run=True)),
            ("tt_0p9v_m40c", dict(corners_standin.figures(STOPPED), run=True)),
            ("sf_0p9v_m40c", {"ended": False, "run": False})]
    text = corners_standin.table(rows)
    assert "   * - ss_0p9v_m40c\n     - yes\n     - 0\n     - 6\n" in text
    assert "   * - tt_0p9v_m40c\n     - no\n     - no figure\n" in text
    assert "   * - sf_0p9v_m40c\n     - not run yet\n     - no figure\n" in text


def test_point_names():
    print("checking point names")
    assert corners_standin.point_name("ss", 0.9, -40.0) == "ss_0p9v_m40c"
    assert corners_standin.point_name("tt", 1.32, 85.0) == "tt_1p32v_85c"


def test_point_without_log_is_not_run(tmp_path, monkeypatch):
    print("checking a point with no stand-in log")
    monkeypatch.setattr(corners_standin, "ROOT", tmp_path)
    name, values = corners_standin.logged_point("fs", 0.9, 85.0)
    assert name == "fs_0p9v_85c"
    assert values == {"ended": False, "run": False}
    (tmp_path / "build/standin").mkdir(parents=True)
    (tmp_path / "build/standin/fs_0p9v_85c.log").write_text(STOPPED)
    name, values = corners_standin.logged_point("fs", 0.9, 85.0)
    assert values["run"] and not values["ended"]
