"""Runs of signoff sim behind the datasheet's plots, outside CI."""

import argparse
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/bigstrobe.toml"
CORNER_TEMP = {"tt": 27, "ss": -40, "ff": 85, "sf": -40, "fs": 85}

# what signoff sim writes
HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"
STATUS = re.compile(r"(met|missed|measured|not measured)(?: on the schematic)?( \(stretch\))?")
ROW_LINE = re.compile(r"row (\w[\w.+-]*), (met|missed|measured|not measured)(?: on the schematic)?:\s*(.*)")


def runs(folder):
    """Name and command of every run."""
    items = []

    # model bench at each corner, with its two mismatch samples
    for corner in CORNER_TEMP:
        items.append((f"model_{corner}", ["model", "--corner", corner, "-D", "model_sweep=--sweep",
                                          "-j", "3"]))

    # read bench at both ends of the supply, at each corner's temperature
    for corner, temp in CORNER_TEMP.items():
        items.append((f"read_{corner}", ["read", "--corner", corner, "--at", "vdd=0.9,1.32",
                                         "--at", f"temp={temp}", "-j", "2"]))

    # leakage bench across temperature at the fast and typical corners
    for corner in ("ff", "tt"):
        items.append((f"leakage_{corner}", ["leakage", "--corner", corner, "--at", "temp=-40,27,85",
                                            "-j", "3"]))
    return [(name, ["signoff", "sim", CONFIG] + args + ["--out", str(folder / name)])
            for name, args in items]


def log_of(folder):
    """The file that holds what signoff sim printed for the run in this folder."""
    return Path(str(folder) + ".log")


def table_statuses(folder):
    """(status, stretch) of every row of the run's spec/table.md, in its order."""
    path = Path(folder) / "spec" / "table.md"
    lines = path.read_text(errors="replace").splitlines()
    if len(lines) < 3 or lines[0].strip() != HEADER or lines[1].strip() != "|---" * 8 + "|":
        raise ValueError(f"{path}: not a table of rows")
    statuses = []
    for line in lines[2:]:
        cells = [cell.strip() for cell in re.split(r"(?<!\\)\|", line.strip())]
        if len(cells) != 10 or cells[0] or cells[-1]:
            raise ValueError(f"{path}: unread line {line!r}")
        match = STATUS.fullmatch(cells[8])
        if not match:
            raise ValueError(f"{path}: unread status {cells[8]!r}")
        statuses.append((match.group(1), bool(match.group(2))))
    return statuses


def outcome(folder):
    """Rows that the run judged, as (name, status, stretch, text).

    The run gave its figures when its table and its log name the same rows and every row
    has a value, whatever signoff sim's exit. Otherwise this raises ValueError or OSError.
    """
    statuses = table_statuses(folder)
    lines = log_of(folder).read_text(errors="replace").splitlines()
    logged = [match.groups() for match in map(ROW_LINE.fullmatch, map(str.strip, lines)) if match]

    # table against log
    if [status for status, _ in statuses] != [status for _, status, _ in logged]:
        raise ValueError(f"{folder}: the table's {len(statuses)} rows and the log's "
                         f"{len(logged)} row lines differ")
    rows = [(name, status, stretch, text)
            for (name, status, text), (_, stretch) in zip(logged, statuses)]

    # a value for every row
    empty = [f"{name} ({text})" for name, status, _, text in rows if status == "not measured"]
    if empty:
        raise ValueError(f"no figure for {'; '.join(empty)}")
    return rows


def missed_rows(rows):
    """The missed rows, as text to print, stretch rows marked."""
    return [f"{name}{' (stretch)' * stretch}: {text}"
            for name, status, stretch, text in rows if status == "missed"]


def run(item):
    """One run; its missed rows, or None when it gave no figures."""
    name, command = item
    folder = Path(command[-1])

    # An earlier run's table would otherwise count for a run that stops before signoff
    # empties the folder.
    (folder / "spec" / "table.md").unlink(missing_ok=True)

    print(f"datasheet_runs: {name} started", flush=True)
    with open(log_of(folder), "w") as log:
        result = subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
    try:
        missed = missed_rows(outcome(folder))
    except (OSError, ValueError) as error:
        print(f"datasheet_runs: {name} gave no figures (exit {result.returncode}): {error}", flush=True)
        return None
    print(f"datasheet_runs: {name} gave its figures (exit {result.returncode}), missed "
          f"{'; '.join(missed) if missed else 'no row'}", flush=True)
    return missed


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/datasheet")
    parser.add_argument("--jobs", type=int, default=3, help="signoff sim runs at once")
    args = parser.parse_args(argv)
    folder = ROOT / args.out
    folder.mkdir(parents=True, exist_ok=True)
    items = runs(folder)
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(run, items))

    # missed rows of every run
    for (name, _), missed in zip(items, results):
        for row in missed or []:
            print(f"datasheet_runs: {name} missed {row}")
    failed = [item[0] for item, missed in zip(items, results) if missed is None]
    if failed:
        sys.exit(f"datasheet_runs: no figures from {', '.join(failed)}")
    print(f"datasheet_runs: all {len(items)} runs gave their figures")


if __name__ == "__main__":
    main()
