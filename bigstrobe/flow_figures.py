"""Figures of ctrl's routed layout: slack at the slow and fast corners, route violations."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("slow", "fast")
FLOW_PARTS = Path("ihp-sg13g2") / "bigstrobe_ctrl" / "base"

SLACK_STEP_NS = 1e-4
SLACK_LINE = re.compile(r"\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)\s*")
VIOLATION_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ROUTE_DONE = "[INFO DRT-0198] Complete detail routing."


def build_folder(environ=None):
    """Folder that flow/run.sh builds in."""
    environ = os.environ if environ is None else environ
    if environ.get("SIGNOFF_DIR"):
        return Path(environ["SIGNOFF_DIR"]).resolve() / "flow"
    return ROOT / "build" / "flow"


def report_sections(text):
    """Lines of a timing report under each '== NAME' marker, by NAME."""
    sections = {}
    lines = None
    for line in text.splitlines():
        if line.startswith("== "):
            words = line[3:].split()
            if not words or words[0] in sections:
                raise ValueError(f"bad or repeated section marker: {line!r}")
            lines = sections[words[0]] = [line]
        elif lines is not None:
            lines.append(line)
    return sections


def worst_slack(lines):
    """Smallest slack of the paths in a report section, in ns."""
    slacks = []
    for line in lines:
        if "slack (" not in line:
            continue
        match = SLACK_LINE.fullmatch(line)
        if not match:
            raise ValueError(f"unreadable slack line: {line.strip()!r}")
        value = float(match.group(1))
        violated = match.group(2) == "VIOLATED"
        if (violated and value > 0) or (not violated and value < 0):
            raise ValueError(f"slack sign disagrees with its verdict: {line.strip()!r}")
        # Count a violation that rounds to zero as one step of the report below it.
        if violated and value == 0:
            value = -SLACK_STEP_NS
        slacks.append(value)
    if not slacks:
        raise ValueError("no path with a slack")
    return min(slacks)


def corner_slacks(text, corner):
    """Worst setup and hold slack of one corner's timing report, in ns."""
    sections = report_sections(text)
    for name in ("corner", "setup", "hold", "end"):
        if name not in sections:
            raise ValueError(f"{corner} report has no '{name}' section")
    named = sections["corner"][0].split()
    if len(named) < 3 or named[2] != corner:
        raise ValueError(f"report of the {corner} corner names another: {sections['corner'][0]!r}")
    return worst_slack(sections["setup"]), worst_slack(sections["hold"])


def check_timer_log(text, corner):
    """Fail on any warning or error of the timer, such as an SDC name that matches nothing."""
    for line in text.splitlines():
        if line.startswith(("Warning", "Error")):
            raise ValueError(f"timer at the {corner} corner: {line.strip()}")


def route_violations(log_text, drc_text):
    """Violations left by detailed routing, from its log and its DRC report, which must agree."""
    counts = []
    for line in log_text.splitlines():
        if "Number of violations" in line:
            match = VIOLATION_COUNT.search(line)
            if not match:
                raise ValueError(f"unreadable violation count: {line.strip()!r}")
            counts.append(int(match.group(1)))
    if not counts or ROUTE_DONE not in log_text:
        raise ValueError("detailed-route log has no completed run with a violation count")
    if log_text.rfind(ROUTE_DONE) < log_text.rfind("Number of violations"):
        raise ValueError("detailed-route log ends before routing completed")
    logged = counts[-1]
    reported = len(re.findall(r"(?m)^violation type: ", drc_text))
    if logged != reported:
        raise ValueError(f"route log counts {logged} violations, DRC report lists {reported}")
    return logged


def read_text(path):
    """Text of a report, failing with a one-line reason if it is missing."""
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error.strerror}") from error


def figures(build):
    """The five figures of a finished flow run in build."""
    values = {}
    for corner in CORNERS:
        check_timer_log(read_text(build / f"sta_{corner}.log"), corner)
        setup, hold = corner_slacks(read_text(build / f"sta_{corner}.rpt"), corner)
        values[f"setup_slack_{corner}_ns"] = setup
        values[f"hold_slack_{corner}_ns"] = hold
    log = read_text(build / "logs" / FLOW_PARTS / "5_2_route.log")
    drc = read_text(build / "reports" / FLOW_PARTS / "5_route_drc.rpt")
    values["route_violations"] = route_violations(log, drc)
    return values


def run_flow():
    """Run flow/run.sh from the project's root, its progress going to stderr."""
    script = ROOT / "flow" / "run.sh"
    if not os.environ.get("FLOW_HOME"):
        raise ValueError("FLOW_HOME is not set")
    try:
        result = subprocess.run(["bash", str(script)], stdout=sys.stderr)
    except OSError as error:
        raise ValueError(f"cannot start {script}: {error.strerror}") from error
    if result.returncode != 0:
        raise ValueError(f"flow/run.sh failed with exit code {result.returncode}")


def main():
    try:
        run_flow()
        build = build_folder()
        print(f"flow_figures: reading the reports in {build}", file=sys.stderr)
        values = figures(build)
    except ValueError as error:
        sys.exit(f"flow_figures: {error}")
    for name, value in values.items():
        if isinstance(value, int):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
