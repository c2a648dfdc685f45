"""Runs of signoff sim behind the datasheet's plots, outside CI."""

import argparse
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/bigstrobe.toml"
CORNER_TEMP = {"tt": 27, "ss": -40, "ff": 85, "sf": -40, "fs": 85}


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


def run(item):
    name, command = item
    print(f"datasheet_runs: {name} started", flush=True)
    with open(Path(command[-1] + ".log"), "w") as log:
        result = subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
    print(f"datasheet_runs: {name} ended with exit {result.returncode}", flush=True)
    return result.returncode


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/datasheet")
    parser.add_argument("--jobs", type=int, default=3, help="signoff sim runs at once")
    args = parser.parse_args(argv)
    folder = ROOT / args.out
    folder.mkdir(parents=True, exist_ok=True)
    items = runs(folder)
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        codes = list(pool.map(run, items))
    failed = [item[0] for item, code in zip(items, codes) if code != 0]
    if failed:
        sys.exit(f"datasheet_runs: failed: {', '.join(failed)}")


if __name__ == "__main__":
    main()
