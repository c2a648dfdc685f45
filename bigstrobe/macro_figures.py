"""Figures of a macro run: read errors, unselected wordlines, strobes per access, energy per access."""

import argparse
import os
import sys

from bigstrobe import pattern

# averaging window of the power deck, cycles 30 to 45
POWER_WINDOW_NS = (610.0, 930.0)


def cycle_index(schedule, time_s):
    """Index of the cycle whose rising edge last came at or before time_s, or -1."""
    t = time_s * 1e9
    index = int((t - schedule.first_edge_ns) // schedule.period_ns)
    return min(index, len(schedule.cycles) - 1)


def unselected_wordline_max(schedule, rows):
    """Highest voltage on a wordline that the current cycle does not open.

    Columns 1..16 are RWL0..15 and 17..32 are WWL0..15. The record is judged from the
    first rising clock edge on: before it the deck is settling from its .ic start under
    uic, which is no cycle of the macro.
    """
    highest = 0.0
    for row in rows:
        index = cycle_index(schedule, row[0])
        if index < 0:
            continue
        cycle = schedule.cycles[index]
        for line in range(32):
            selected = ((cycle.op == "read" and line == cycle.addr)
                        or (cycle.op == "write" and line == 16 + cycle.addr))
            if not selected:
                highest = max(highest, row[1 + line])
    return highest


def strobe_faults(schedule, rows, vdd):
    """Cycles with more than one strobe, and reads or writes without exactly one."""
    counts = [0] * len(schedule.cycles)
    level = rows[0][1] > vdd / 2
    for row in rows[1:]:
        high = row[1] > vdd / 2
        if high and not level:
            index = cycle_index(schedule, row[0])
            if index < 0:
                return len(schedule.cycles)
            counts[index] += 1
        level = high
    faults = 0
    for cycle, count in zip(schedule.cycles, counts):
        if count > 1 or (cycle.op != "idle" and count != 1):
            faults += 1
    return faults


def clock_period_ns(rows, vdd):
    """Clock period of the run from its record, in ns: the median time between rising edges.

    rows are (time, strobe, CLK) records.
    """
    edges = []
    for previous, row in zip(rows, rows[1:]):
        if previous[2] <= vdd / 2 < row[2]:
            fraction = (vdd / 2 - previous[2]) / (row[2] - previous[2])
            edges.append(previous[0] + fraction * (row[0] - previous[0]))
    if len(edges) < 3:
        raise ValueError("fewer than three rising clock edges in the record")
    gaps = sorted(b - a for a, b in zip(edges, edges[1:]))
    return round(gaps[len(gaps) // 2] * 1e9, 1)


def supply_charge(rows, start_s, stop_s):
    """Integral of the supply current from start_s to stop_s, trapezoidal, in coulombs.

    rows are (time, current) records. The ends are interpolated inside the record.
    """
    if stop_s <= start_s:
        raise ValueError(f"empty interval {start_s:g} to {stop_s:g} s")
    points = [(start_s, pattern.value_at(rows, 1, start_s))]
    points += [(row[0], row[1]) for row in rows if start_s < row[0] < stop_s]
    points.append((stop_s, pattern.value_at(rows, 1, stop_s)))
    return sum(0.5 * (i0 + i1) * (t1 - t0) for (t0, i0), (t1, i1) in zip(points, points[1:]))


def access_energy(schedule, rows, vdd, first_ns, last_ns):
    """Mean energy of a read and of a write whose cycles lie inside first_ns to last_ns, in pJ.

    A cycle runs from the rising edge that registers it to the next one. The bitlines
    an access discharges are precharged in the first phase of the cycle after it, so
    with reads and writes alternating each figure carries the other's recharge.
    i(vdd) is negative while the source delivers, so its charge is negated.
    """
    energy = {"read": [], "write": []}
    for cycle in schedule.cycles:
        start = cycle.edge_ns
        stop = cycle.edge_ns + schedule.period_ns
        if cycle.op in energy and first_ns <= start and stop <= last_ns:
            charge = supply_charge(rows, start * 1e-9, stop * 1e-9)
            energy[cycle.op].append(-charge * vdd * 1e12)
    for op, values in energy.items():
        if not values:
            raise ValueError(f"no {op} cycle between {first_ns:g} and {last_ns:g} ns")
    return (sum(energy["read"]) / len(energy["read"]),
            sum(energy["write"]) / len(energy["write"]))


def cpu_seconds(log_path):
    """CPU seconds of the analysis, from the rusage line of the deck's log."""
    with open(log_path, errors="replace") as handle:
        for line in handle:
            if line.startswith("Total analysis time (seconds) ="):
                return float(line.split("=")[1])
    raise ValueError(f"{log_path}: no rusage time line")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("which", choices=["macro", "power"])
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    if "SIGNOFF_VDD" not in os.environ:
        sys.exit("macro_figures: SIGNOFF_VDD is not set")
    vdd = float(os.environ["SIGNOFF_VDD"])
    if args.which == "macro":
        strobe_rows = pattern.read_table(os.path.join(args.dir, "strobe.txt"), 2)
        # The same deck runs at 20 MHz in the sign-off and at 100 MHz in make fast.
        period = clock_period_ns(strobe_rows, vdd)
        print(f"clock_period_ns = {period:g}")
        ready_rows = pattern.read_table(os.path.join(args.dir, "ready.txt"), 1)
        start = pattern.pattern_start(ready_rows, vdd, period)
        print(f"pattern_start_cycle = {start}")
        schedule = pattern.macro_schedule(period_ns=period, start_cycle=start)
    else:
        schedule = pattern.power_schedule()

    # read check
    q_rows = pattern.read_table(os.path.join(args.dir, "q.txt"), pattern.BITS)
    errors, bits = pattern.read_errors(schedule, q_rows, vdd)
    print(f"bits_read = {bits}")
    print(f"errors = {errors}")

    if args.which == "macro":
        # wordlines and strobes
        wl_rows = pattern.read_table(os.path.join(args.dir, "wl.txt"), 32)
        highest = unselected_wordline_max(schedule, wl_rows)
        print(f"unselected_wl_max_v = {highest:.4f}")
        print(f"unselected_wl_pct = {100 * highest / vdd:.2f}")
        print(f"strobe_faults = {strobe_faults(schedule, strobe_rows, vdd)}")
    else:
        # energy per access over the deck's window
        supply_rows = pattern.read_table(os.path.join(args.dir, "supply.txt"), 1)
        read_pj, write_pj = access_energy(schedule, supply_rows, vdd, *POWER_WINDOW_NS)
        print(f"energy_read_pj = {read_pj:.4f}")
        print(f"energy_write_pj = {write_pj:.4f}")
    print(f"cpu_seconds = {cpu_seconds(os.path.join(args.dir, 'run.log')):.1f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        sys.exit(f"macro_figures: {error}")
