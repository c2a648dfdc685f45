#!/usr/bin/env python3
"""Stand-in macro runs with clamped PSP iterates."""

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
KIT_PSP = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi"
CLAMP = ROOT / "build/standin/psp_clamp.so"

# Points whose macro runs stop in the sign-off on a NaN iterate: (corner, vdd, temp).
POINTS = [
    ("ff", 0.9, -40.0),
    ("fs", 0.9, -40.0),
    ("fs", 1.32, -40.0),
    ("fs", 0.9, 85.0),
    ("fs", 1.32, 85.0),
    ("sf", 0.9, -40.0),
    ("sf", 1.32, -40.0),
    ("sf", 0.9, 85.0),
    ("sf", 1.32, 85.0),
    ("ss", 0.9, -40.0),
    ("ss", 1.32, -40.0),
    ("ss", 0.9, 85.0),
    ("ss", 1.32, 85.0),
    ("tt", 0.9, -40.0),
    ("tt", 1.32, -40.0),
    ("tt", 0.9, 85.0),
    ("tt", 0.8, 27.0),
]

FIGURES = ("cal_clocks", "code", "errors", "strobe_faults", "unselected_wl_pct")


def point_name(corner, vdd, temp):
    return f"{corner}_{vdd:g}v_{temp:g}c".replace(".", "p").replace("-", "m")


def figures(text):
    """Figures printed by signoff sim for the macro bench, and whether the run ended."""
    values = {}
    for name, value in re.findall(r"(?<![\w.])(\w+)=(-?[0-9.]+(?:e[-+]?\d+)?)", text):
        if name in FIGURES:
            values[name] = float(value)
    values["ended"] = "Timestep too small" not in text and "errors" in values
    return values


def logged_point(corner, vdd, temp):
    """Figures of a point from the log of its stand-in run, or none where it has no log."""
    name = point_name(corner, vdd, temp)
    path = ROOT / "build/standin" / f"{name}.log"
    if not path.exists():
        return name, {"ended": False, "run": False}
    text = path.read_text(errors="replace")
    values = figures(text)
    values["run"] = True
    values["clamped"] = " ".join(re.findall(r"psp_clamp: (\d+ of \d+) evaluations clamped", text)[-1:])
    return name, values


def run_point(corner, vdd, temp):
    """One signoff sim of the macro with the clamp in ngspice, then its figures."""
    name = point_name(corner, vdd, temp)
    out = ROOT / "build/standin" / name
    environment = dict(os.environ, LD_PRELOAD=str(CLAMP), PSP_CLAMP_LIBRARY=str(KIT_PSP))
    command = ["signoff", "sim", "signoff/bigstrobe.toml", "macro", "--corner", corner,
               "--at", f"vdd={vdd:g}", "--at", f"temp={temp:g}", "--out", str(out.relative_to(ROOT))]
    print(f"corners_standin: {name} started", flush=True)
    result = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
    logs = "".join(path.read_text(errors="replace") for path in out.glob("spec/macro/*/run.log"))
    (ROOT / "build/standin" / f"{name}.log").write_text(result.stdout + result.stderr + logs)
    name, values = logged_point(corner, vdd, temp)
    print(f"corners_standin: {name} ended={values['ended']} "
          f"errors={values.get('errors')} code={values.get('code')}", flush=True)
    return name, values


def table(rows):
    """The figures of every point as an RST table."""
    lines = [
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Point",
        "     - Ended",
        "     - Errors of 512",
        "     - Code",
        "     - Calibration clocks",
        "     - Strobe faults",
        "     - Unselected wordline (% of VDD)",
        "     - Clamped evaluations",
    ]
    for name, values in rows:
        ended = "yes" if values["ended"] else "no" if values["run"] else "not run yet"

        def cell(key, form="{:g}"):
            return form.format(values[key]) if key in values else "no figure"
        lines += [
            f"   * - {name}",
            f"     - {ended}",
            f"     - {cell('errors')}",
            f"     - {cell('code')}",
            f"     - {cell('cal_clocks')}",
            f"     - {cell('strobe_faults')}",
            f"     - {cell('unselected_wl_pct', '{:.2f}')}",
            f"     - {values.get('clamped') or ('none' if values['run'] else 'not run yet')}",
        ]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("points", nargs="*", help="corner:vdd:temp, in place of the list above")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--table-only", action="store_true",
                        help="tabulate the logs of earlier stand-in runs without running")
    parser.add_argument("--out", default=str(ROOT / "doc/corners_standin.rst"))
    args = parser.parse_args(argv)

    # check the tools
    if not CLAMP.exists():
        sys.exit(f"corners_standin: {CLAMP} is missing, run make standin-clamp")
    if not KIT_PSP.exists():
        sys.exit(f"corners_standin: {KIT_PSP} is missing")

    # run the points, a few at once
    points = POINTS
    if args.points:
        try:
            points = [(corner, float(vdd), float(temp))
                      for corner, vdd, temp in (text.split(":") for text in args.points)]
        except ValueError:
            sys.exit("corners_standin: give points as corner:vdd:temp")
    if args.table_only:
        try:
            rows = [logged_point(*point) for point in points]
        except OSError as error:
            sys.exit(f"corners_standin: {error}")
    else:
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            rows = list(pool.map(lambda point: run_point(*point), points))

    # write the table
    text = [
        "..",
        "   Generated by scripts/corners_standin.py (make corners-standin); do not edit.",
        "",
        "Stand-in macro runs",
        "===================",
        "",
        "These macro points stop in the sign-off on a NaN Newton iterate (Design failures,",
        "\"NaN iterates after the read foot\"). ``make corners-standin`` reruns each of them with",
        "``signoff sim`` on the deck that signoff writes, with one change: a library preloaded",
        "into ngspice (``scripts/psp_clamp.c``) clamps every PSP terminal voltage to -1 to 2.5 V",
        "during Newton and counts a clamped iterate as not converged, so no clamped solution is",
        "accepted. The figures are those of the macro bench's post script, on the extracted",
        "array. A point that is not in the table has no stand-in run yet.",
        "",
    ]
    Path(args.out).write_text("\n".join(text) + "\n" + table(rows))
    print(f"corners_standin: wrote {args.out}")
    if not all(values["ended"] or not values["run"] for _, values in rows):
        sys.exit("corners_standin: a point still stopped")


if __name__ == "__main__":
    main()
