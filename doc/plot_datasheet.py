"""Datasheet plots from the model, read and leakage runs of signoff sim."""

import argparse
import json
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from bigstrobe.model import log10_bit_error_rate  # noqa: E402
CORNERS = ("tt", "ss", "ff", "sf", "fs")
COLOURS = {"tt": "black", "ss": "tab:blue", "ff": "tab:red", "sf": "tab:green", "fs": "tab:orange"}
FIGURE = (5.0, 3.4)


def model_records(folders):
    """Every model.json under the given signoff output folders, by corner and kind."""
    records = {}
    for folder in folders:
        for path in sorted(Path(folder).glob("spec/model/*/model.json")):
            record = json.loads(path.read_text())
            kind = "sampled" if record["sampled"] else "corner"
            records.setdefault((record["corner"], kind), []).append(record)
    if not records:
        raise ValueError(f"no model.json under {', '.join(map(str, folders))}")
    return records


def printed(path, name):
    """The value a run log prints as 'name = number'."""
    for line in Path(path).read_text().splitlines():
        match = re.match(rf"^\s*{name}\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            return float(match.group(1))
    raise ValueError(f"{path}: no '{name} = number' line")


def point_runs(folders, bench, figure):
    """(corner, temp, vdd, value) of every run of a deck bench under the given folders."""
    points = []
    for folder in folders:
        for log in sorted(Path(folder).glob(f"spec/{bench}/*/run.log")):
            match = re.fullmatch(r"(\w\w)_temp_(-?[0-9.]+)_vdd_([0-9.]+)", log.parent.name)
            if match:
                points.append((match.group(1), float(match.group(2)), float(match.group(3)),
                               printed(log, figure)))
    if not points:
        raise ValueError(f"no {bench} runs under {', '.join(map(str, folders))}")
    return points


def label(axes, xlabel, ylabel, title=None):
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    if title:
        axes.set_title(title, fontsize=9)
    if axes.get_legend_handles_labels()[0]:
        axes.legend(fontsize=7)
    axes.grid(alpha=0.3)


def save(figure, name):
    figure.tight_layout()
    path = ROOT / "doc" / name
    figure.savefig(path, dpi=90)
    plt.close(figure)
    print(f"plot_datasheet: wrote {path.relative_to(ROOT)}")


def access_plot(records, reads):
    figure, axes = plt.subplots(figsize=FIGURE)
    for corner in CORNERS:
        own = records.get((corner, "corner"), [])
        if not own:
            continue
        temp = own[0]["temp"]

        # model at the corner's temperature, from its own runs and its BER sweep
        model = {p["vdd"]: p["access"] for r in own for p in r["points"] if p["temp"] == temp}
        for record in records.get((corner, "sampled"), [])[:1]:
            model.update({p["vdd"]: p["access"] for p in record.get("ber", [])})
        supplies = sorted(model)
        axes.plot(supplies, [model[v] * 1e9 for v in supplies], "-", color=COLOURS[corner],
                  label=f"{corner} {temp:g} C")
        circuit = [(vdd, value) for c, t, vdd, value in reads if c == corner and t == temp]
        circuit += [(r["vdd"], r["circuit_access"] * 1e9) for r in own if "circuit_access" in r]
        if circuit:
            axes.plot(*zip(*sorted(circuit)), "o", color=COLOURS[corner], markerfacecolor="none")
    label(axes, "VDD (V)", "read access (ns)", "read access: model lines, transistor circles")
    save(figure, "access_supply.png")


def ber_plots(records):
    sweeps = {corner: records[(corner, "sampled")][0]["ber"] for corner in CORNERS
              if records.get((corner, "sampled")) and "ber" in records[(corner, "sampled")][0]}
    if not sweeps:
        raise ValueError("no model run with a supply sweep")
    for name, ylabel, value, limit in (
            ("margin_sigma.png", "strobe margin (sigma)", lambda p: p["margin_sigma"], 7),
            ("ber_supply.png", "log10 bit-error rate per read",
             lambda p: log10_bit_error_rate(p["margin_sigma"]), -12)):
        figure, axes = plt.subplots(figsize=FIGURE)
        for corner, sweep in sweeps.items():
            axes.plot([p["vdd"] for p in sweep], [value(p) for p in sweep], "o-",
                      color=COLOURS[corner], label=corner)
        axes.axhline(limit, color="grey", linestyle="--", linewidth=0.8)
        label(axes, "VDD (V)", ylabel, "model figure, one mismatch sample")
        save(figure, name)


def code_plot(records):
    figure, axes = plt.subplots(figsize=FIGURE)
    labels = []
    for k, corner in enumerate(CORNERS):
        for record in records.get((corner, "corner"), []):
            for point in record["points"]:
                if point["vdd"] in (0.9, 1.32) and point["temp"] in (-40.0, 85.0):
                    place = k * 4 + (point["vdd"] == 1.32) * 2 + (point["temp"] == 85.0)
                    axes.plot(place, point["code"], "o", color=COLOURS[corner])
        labels += [f"{corner} {v} V {t} C" for v in ("0.9", "1.32") for t in ("-40", "85")]
    axes.axhspan(3, 13, color="grey", alpha=0.15)
    axes.set_xticks(range(len(labels)), labels, rotation=90, fontsize=6)
    axes.set_ylim(0, 15)
    label(axes, "", "calibrated code (model)")
    save(figure, "code_corners.png")


def leakage_plot(leaks):
    figure, axes = plt.subplots(figsize=FIGURE)
    for corner in CORNERS:
        points = sorted((temp, value) for c, temp, vdd, value in leaks if c == corner)
        if points:
            vdd = [v for c, t, v, _ in leaks if c == corner][0]
            axes.semilogy(*zip(*points), "o-", color=COLOURS[corner], label=f"{corner} {vdd:g} V")
    axes.axhline(1.5, color="grey", linestyle="--", linewidth=0.8)
    label(axes, "temperature (C)", "standby leakage (nA per bit)", "extracted array, leakage bench")
    save(figure, "leakage_temp.png")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--model", nargs="+", required=True, help="signoff sim folders of the model bench")
    parser.add_argument("--read", nargs="+", required=True, help="signoff sim folders of the read bench")
    parser.add_argument("--leakage", nargs="+", required=True, help="signoff sim folders of the leakage bench")
    args = parser.parse_args(argv)
    try:
        records = model_records(args.model)
        access_plot(records, point_runs(args.read, "read", "access_ns"))
        ber_plots(records)
        code_plot(records)
        leakage_plot(point_runs(args.leakage, "leakage", "per_bit_na"))
    except (OSError, ValueError, KeyError) as error:
        sys.exit(f"plot_datasheet: {error}")


if __name__ == "__main__":
    main()
