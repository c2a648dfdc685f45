"""Crossing runs of the block benches."""

import concurrent.futures
import dataclasses
import math
import re
import subprocess
import sys
import threading
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/bigstrobe.toml"
OUT = Path("build/crossings")
TABLE = ROOT / "doc" / "crossings.rst"
PARALLEL = 2


@dataclasses.dataclass(frozen=True)
class Run:
    bench: str
    corner: str
    vdd: float
    temp: float

    @property
    def point(self):
        return point_label(self.corner, self.vdd, self.temp)

    @property
    def folder(self):
        name = f"{self.bench}_{self.corner}_{self.vdd:g}v_{self.temp:g}c"
        return OUT / name.replace(".", "p").replace("-", "m")


@dataclasses.dataclass(frozen=True)
class Figure:
    name: str
    unit: str = ""
    least: float = None
    most: float = None
    row: str = ""


@dataclasses.dataclass
class Row:
    name: str
    status: str
    value: float = None
    text: str = ""


@dataclasses.dataclass
class Output:
    figures: dict = None
    fault: str = ""
    rows: dict = dataclasses.field(default_factory=dict)
    unreadable: list = dataclasses.field(default_factory=list)
    errors: list = dataclasses.field(default_factory=list)


@dataclasses.dataclass
class Outcome:
    output: Output
    broken: str = ""


@dataclasses.dataclass
class Line:
    point: str
    bench: str
    figure: str
    value: str
    verdict: str
    reason: str = ""


# Crossings beyond the locked corners
CROSSINGS = [
    ("ss", 1.32, -40, "slow process and cold at the high supply"),
    ("ss", 0.9, 85, "slow process and hot at the low supply"),
    ("ff", 0.9, 85, "fast process and hot at the low supply"),
    ("ff", 0.9, -40, "fast process and cold at the low supply"),
    ("ff", 1.32, -40, "fast process and cold at the high supply"),
]

# Runs, long ones first so that both workers finish together
# The leakage bench takes about 5 minutes, so it runs at the two points that bound leakage.
LEAKAGE_POINTS = [("ff", 0.9, 85), ("ss", 1.32, -40)]
RUNS = [Run("leakage", *point) for point in LEAKAGE_POINTS] + [
    Run(bench, corner, vdd, temp)
    for bench in ("read", "cell", "trip")
    for corner, vdd, temp, _ in CROSSINGS
]

# Figures of each bench
# A figure with a row takes that row's bar from the specification. The code estimate must
# leave three codes spare at either end of the 16-tap line, and the replica must lag the
# read by half its access or more, or the strobe may come before a slow column.
FIGURES = {
    "cell": [
        Figure("hold_snm_mv", "mV", row="hold_snm"),
        Figure("write_margin_mv", "mV", row="write_margin"),
    ],
    "trip": [Figure("trip_mv", "mV")],
    "read": [
        Figure("access_ns", "ns", row="read_access"),
        Figure("tap_ns", "ns"),
        Figure("replica_ns", "ns"),
        Figure("code_estimate", least=3, most=13),
        Figure("replica_ratio", least=1.5),
        Figure("read_one", least=1),
    ],
    "leakage": [Figure("per_bit_na", "nA", row="standby_leakage")],
}

BLOCKS = [
    ("bitcell8t", "cell"),
    ("rbl_sense", "trip"),
    ("row_decoder, delay_line, read_foot, array16x16, rbl_sense", "read"),
    ("write_driver, array16x16", "leakage"),
]

FIGURE_LINE = re.compile(r"(?P<bench>\w+) (?P<corner>\w+)(?P<conditions>(?: \w+=[^\s:]+)*)(?P<mismatch> mismatch)?: (?P<rest>.*)")
ROW_LINE = re.compile(r"row (?P<name>[\w.+-]+), (?P<status>not measured|measured|met|missed)(?: on the schematic)?: (?P<text>.+)")
ROW_VALUE = re.compile(r"(?P<value>\S+)(?: [^\s(]+)? \((?P<limits>[^)]*)\) at .+")
PIECE = re.compile(r"(\w+)=(\S+)")

printing = threading.Lock()


def say(text):
    with printing:
        print(text, flush=True)


def point_label(corner, vdd, temp):
    return f"{corner} {vdd:g} V {temp:g} C"


def number(word):
    try:
        value = float(word)
    except ValueError:
        return None
    return value if math.isfinite(value) else None


# Reading signoff's output

def read_figures(rest):
    """Figures of a figures line, or None when the line holds a fault."""
    pieces = rest.split(", ")
    matches = [PIECE.fullmatch(piece) for piece in pieces]
    if not all(matches):
        return None
    figures = {}
    for match in matches:
        name, word = match.groups()
        value = number(word)
        figures[name] = value if value is not None or word == "none" else word
    return figures


def read_row(line):
    """A row verdict, or None when the line cannot be read."""
    match = ROW_LINE.fullmatch(line)
    if not match:
        return None
    row = Row(match["name"], match["status"], text=match["text"])
    if row.status == "not measured":
        return row
    value = ROW_VALUE.fullmatch(row.text)
    row.value = number(value["value"]) if value else None
    return row if row.value is not None else None


def read_output(text, bench):
    output = Output()
    for line in text.splitlines():
        line = line.strip()

        # keep the tool's own errors
        if line.startswith("SIGNOFF ERROR"):
            output.errors.append(line)
            continue

        # read the row verdicts
        if line.startswith("row "):
            row = read_row(line)
            if row:
                output.rows[row.name] = row
            else:
                output.unreadable.append(line)
            continue

        # read the bench's figures line
        if line.startswith(bench + " "):
            match = FIGURE_LINE.fullmatch(line)
            if not match or output.figures is not None or output.fault:
                output.unreadable.append(line)
                continue
            figures = read_figures(match["rest"])
            if figures is None:
                output.fault = match["rest"]
            else:
                output.figures = figures
    return output


def simulator_fault(fault):
    return fault.startswith("ngspice")


# Verdicts

def specification(config):
    """The rows and corners of a configuration and the files it includes."""
    rows, corners = {}, []
    path = ROOT / config
    while path:
        data = tomllib.loads(path.read_text())
        rows |= {entry["name"]: entry for entry in data.get("spec", [])}
        corners += data.get("corner", [])
        path = ROOT / data["include"] if "include" in data else None
    return rows, corners


def bar_of(figure, rows):
    if not figure.row:
        return figure.least, figure.most
    entry = rows[figure.row]
    return entry.get("min"), entry.get("max")


def outside(value, least, most, unit):
    if least is not None and value < least:
        return f"below the bar of {value_text(least, unit)}"
    if most is not None and value > most:
        return f"above the bar of {value_text(most, unit)}"
    return ""


def value_text(value, unit):
    return f"{value:.4g}" + f" {unit}" * bool(unit)


def judge(run, outcome, rows):
    output, lines = outcome.output, []
    for figure in FIGURES[run.bench]:
        line = Line(run.point, run.bench, figure.name, "", "fail")
        lines.append(line)
        least, most = bar_of(figure, rows)

        # fail every figure of a run that broke or faulted
        if outcome.broken:
            line.reason = outcome.broken
            continue
        if output.fault:
            line.reason = output.fault
            continue
        if output.figures is None:
            line.reason = "the run printed no figures"
            continue

        # check the printed value
        if figure.name not in output.figures:
            line.reason = "the figure was not printed"
            continue
        value = output.figures[figure.name]
        if value is None:
            line.reason = "no value, its measure found nothing"
            continue
        if isinstance(value, str):
            line.reason = f"unreadable value {value}"
            continue

        # take the row's verdict where signoff printed it
        row = output.rows.get(figure.row)
        if row:
            if row.status == "not measured":
                line.reason = row.text
                continue
            value = row.value
        line.value = value_text(value, figure.unit)
        if row and row.status == "measured" or not row and least is None and most is None:
            line.verdict = "reported"
        elif row and row.status == "met" or not row and not outside(value, least, most, figure.unit):
            line.verdict = "pass"
        else:
            line.reason = outside(value, least, most, figure.unit) or f"row {row.name} {row.status}: {row.text}"
    return lines


# Runs

def simulate(run):
    command = [
        "signoff", "sim", CONFIG, run.bench, "--corner", run.corner, "--samples", "0",
        "--at", f"vdd={run.vdd:g}", "--at", f"temp={run.temp:g}", "--out", str(run.folder),
    ]
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except OSError as error:
        return Outcome(Output(), f"signoff could not start: {error}")

    # keep the output beside the run's folder, which signoff empties
    log = ROOT / run.folder.with_suffix(".log")
    log.write_text(done.stdout + done.stderr)

    output = read_output(done.stdout, run.bench)
    if output.errors:
        return Outcome(output, output.errors[0])
    if done.returncode not in (0, 1):
        return Outcome(output, f"signoff ended with code {done.returncode}, see {log.relative_to(ROOT)}")
    if output.unreadable:
        return Outcome(output, f"unreadable line from signoff: {output.unreadable[0]}")
    if output.figures is None and not output.fault:
        return Outcome(output, f"signoff printed no figures line, see {log.relative_to(ROOT)}")
    if simulator_fault(output.fault):
        return Outcome(output, output.fault)
    return Outcome(output)


def run_all(runs, rows):
    results, finished = {}, []

    def one(run):
        say(f"start {run.bench} at {run.point}")
        started = time.monotonic()
        outcome = simulate(run)
        lines = judge(run, outcome, rows)
        counts = {word: sum(line.verdict == word for line in lines) for word in ("pass", "fail", "reported")}
        with printing:
            finished.append(run)
            done = len(finished)
        say(f"[{done}/{len(runs)}] {run.bench} at {run.point} in {time.monotonic() - started:.0f} s: "
            + ", ".join(f"{count} {word}" for word, count in counts.items() if count)
            + f" ({outcome.broken})" * bool(outcome.broken))
        return outcome, lines

    with concurrent.futures.ThreadPoolExecutor(PARALLEL) as pool:
        futures = {pool.submit(one, run): run for run in runs}
        for future in concurrent.futures.as_completed(futures):
            results[futures[future]] = future.result()
    return results


# Document

def escape(text):
    return re.sub(r"([\\`*|_])", r"\\\1", str(text))


def list_table(header, body, widths):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for cells in [header, *body]:
        lines.append(f"   * - {cells[0]}".rstrip())
        lines += [f"     - {cell}".rstrip() for cell in cells[1:]]
    return lines + [""]


def table_text(lines, corners=(), crossings=CROSSINGS):
    text = [
        ".. Generated by scripts/crossings.py (make crossings) from the signoff runs. Do not edit.",
        "",
        "Crossings",
        "=========",
        "",
        "The macro is signed off at five locked corners, each a process corner at one supply",
        "and one temperature.",
        "",
    ]
    text += list_table(
        ["Corner", "Process", "Supply (V)", "Temperature (C)"],
        [[corner["name"], corner["process"], f"{corner['vdd']:g}", f"{corner['temp']:g}"] for corner in corners],
        [15, 15, 20, 20],
    )
    text += [
        "The specification allows any supply from 0.9 to 1.32 V at any temperature from -40 to",
        "85 C on every process corner. A crossing is a point inside those ranges that no locked",
        "corner holds, where a process corner meets the supply or temperature that its locked",
        "corner does not pair with it. The macro is run at these crossings:",
        "",
    ]
    text += list_table(
        ["Process", "Supply (V)", "Temperature (C)", "Condition"],
        [[corner, f"{vdd:g}", f"{temp:g}", about] for corner, vdd, temp, about in crossings],
        [15, 15, 20, 50],
    )
    text += [
        "The design holds no resistor or capacitor of the kit, so the crossing of passives",
        "against transistors (a passive corner against the opposite transistor corner) does not",
        "apply.",
        "",
        "Running the crossings",
        "---------------------",
        "",
        "You run every crossing with ``make crossings``. It builds ``make all`` first, then runs",
        "each block's shortest bench once at each point, with the extracted array and one",
        "nominal sample, two runs at a time. Each run has its own folder under ``build/crossings``. The",
        "leakage bench takes about 5 minutes a run, so it runs at the fast, hot, low-supply point",
        "and the slow, cold, high-supply point only.",
        "",
    ]
    text += list_table(
        ["Block", "Bench", "Figures"],
        [[blocks, bench, ", ".join(f"``{figure.name}``" for figure in FIGURES[bench])] for blocks, bench in BLOCKS],
        [45, 15, 40],
    )
    text += [
        "A figure tied to a row of the specification is held to that row's bar. The read",
        "bench's ``code_estimate`` must lie from 3 to 13, so that calibration keeps codes spare",
        "at both ends of the 16-tap line, and its ``replica_ratio`` must be 1.5 or more, so that",
        "the strobe follows the slowest column. ``read_one`` is 1 when the output read the",
        "stored one. Figures with no bar are reported only.",
        "",
        "A run that stops, or that prints no value for a figure, fails with its reason. The",
        "command exits with an error when a run could not be made (no ``signoff``, a simulator",
        "error, or output that cannot be read), and writes the table in every case.",
        "",
        "Results",
        "-------",
        "",
        "Schematic, ``make crossings``.",
        "",
    ]
    text += list_table(
        ["Point", "Bench", "Figure", "Value", "Verdict", "Reason"],
        [[line.point, line.bench, f"``{line.figure}``", line.value or "none", line.verdict, escape(line.reason)] for line in lines],
        [14, 8, 16, 10, 8, 44],
    )
    return "\n".join(text).rstrip() + "\n"


def write_table(lines, path, corners=()):
    path.write_text(table_text(lines, corners))


def ordered(results):
    points = [point_label(corner, vdd, temp) for corner, vdd, temp, _ in CROSSINGS]
    benches = [bench for _, bench in BLOCKS]
    runs = sorted(results, key=lambda run: (points.index(run.point), benches.index(run.bench)))
    return [line for run in runs for line in results[run][1]]


def main():
    rows, corners = specification(CONFIG)
    (ROOT / OUT).mkdir(parents=True, exist_ok=True)
    say(f"running {len(RUNS)} benches at {len(CROSSINGS)} crossings, {PARALLEL} at a time")
    results = run_all(RUNS, rows)

    # write the table
    lines = ordered(results)
    write_table(lines, TABLE, corners)
    say(f"wrote {TABLE.relative_to(ROOT)}")

    # summarise
    failed = [line for line in lines if line.verdict == "fail"]
    broken = [run for run, (outcome, _) in results.items() if outcome.broken]
    for line in failed:
        say(f"fail: {line.bench} {line.figure} at {line.point}: {line.reason}")
    say(f"{len(lines) - len(failed)} of {len(lines)} figures passed or reported, {len(broken)} runs could not be made")
    return 1 if broken else 0


if __name__ == "__main__":
    sys.exit(main())
