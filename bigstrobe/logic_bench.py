"""Logic bench and reset test of ctrl in Icarus."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = "rtl/bigstrobe_ctrl.sv"

# top module and source of each bench
BENCHES = {
    "logic_bench": "benches/logic_bench.sv",
    "logic_reset": "benches/logic_reset.sv",
}


def result_line(text, name):
    """The count on the one line 'name = N' of a simulation log."""
    lines = [line for line in text.splitlines() if re.match(rf"\s*{name}\b", line)]
    if not lines:
        raise ValueError(f"no '{name} = N' line")
    if len(lines) > 1:
        raise ValueError(f"{len(lines)} '{name}' lines")
    match = re.fullmatch(rf"\s*{name}\s*=\s*(\d+)\s*", lines[0])
    if not match:
        raise ValueError(f"garbled line {lines[0].strip()!r}")
    return int(match.group(1))


def counted(text, count, total, what):
    """A count and the total it is out of, which must be above zero."""
    found = result_line(text, count)
    out_of = result_line(text, total)
    if out_of == 0:
        raise ValueError(f"no {what}")
    if found > out_of:
        raise ValueError(f"{count} {found} of {out_of} {what}")
    return found, out_of


def bench_results(text):
    """Failures and checks of the logic bench."""
    return counted(text, "failures", "checks", "checks made by the logic bench")


def reset_results(text):
    """Unknown and checked output bits of the reset test."""
    return counted(text, "unknown_outputs", "checked_outputs", "outputs judged by the reset test")


def run_tool(command, folder, log):
    """Run one tool in folder and keep its output in log."""
    print(f"logic_bench: {' '.join(command)}", file=sys.stderr)
    result = subprocess.run(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                            text=True)
    text = result.stdout
    (Path(folder) / log).write_text(text)
    print(f"logic_bench: {len(text.splitlines())} lines in {log}", file=sys.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"{command[0]} exit {result.returncode}, see {log}")
    return text


def simulate(folder, top):
    """Compile and run one bench, and return its log."""
    source = BENCHES[top]
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise RuntimeError(f"{tool} is not on PATH")
    image = f"{top}.vvp"
    run_tool(["iverilog", "-g2012", "-Wall", "-s", top, "-o", image,
              str(ROOT / RTL), str(ROOT / source)], folder, f"{top}.compile.log")
    return run_tool(["vvp", "-n", image], folder, f"{top}.log")


def results(folder, top, parse):
    """Run one bench and parse its log, naming the log in a parse error."""
    text = simulate(folder, top)
    try:
        return parse(text)
    except ValueError as error:
        raise ValueError(f"{error} in {top}.log") from error


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    try:
        folder.mkdir(parents=True, exist_ok=True)
        failures, checks = results(folder, "logic_bench", bench_results)
        unknown, checked = results(folder, "logic_reset", reset_results)
    except (OSError, ValueError, RuntimeError) as error:
        sys.exit(f"logic_bench: {error}")

    print(f"logic_bench: {failures} of {checks} checks failed, {unknown} of {checked} output bits unknown",
          file=sys.stderr)
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    main()
