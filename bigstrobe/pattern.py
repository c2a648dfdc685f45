"""Macro test patterns: schedule, stimulus and read check."""

import argparse
import math
import sys
from dataclasses import dataclass

WORDS = 16
BITS = 16
EDGE_NS = 0.2
FAST_PERIOD_NS = 10.0


@dataclass(frozen=True)
class Cycle:
    """One clock cycle, named by the rising edge that registers it."""

    edge_ns: float
    op: str          # "idle", "write" or "read"
    addr: int = 0
    data: int = 0


@dataclass(frozen=True)
class Schedule:
    period_ns: float
    first_edge_ns: float
    reset_release_ns: float
    cycles: tuple

    def edge(self, index):
        return self.first_edge_ns + index * self.period_ns


def checkerboard(addr, inverted=False):
    """Word of a checkerboard: bit c of word r is (r + c) odd."""
    word = 0xAAAA if addr % 2 == 0 else 0x5555
    return word ^ 0xFFFF if inverted else word


def macro_schedule(period_ns=50.0, start_cycle=22):
    """Reset, calibration, checkerboard write and read, complement write and read."""
    first_edge = period_ns / 2
    cycles = [Cycle(first_edge + k * period_ns, "idle") for k in range(start_cycle)]

    # pattern after calibration
    for inverted in (False, True):
        for addr in range(WORDS):
            cycles.append(Cycle(0.0, "write", addr, checkerboard(addr, inverted)))
        for addr in range(WORDS):
            cycles.append(Cycle(0.0, "read", addr, checkerboard(addr, inverted)))
    cycles.append(Cycle(0.0, "idle"))

    timed = tuple(Cycle(first_edge + k * period_ns, c.op, c.addr, c.data)
                  for k, c in enumerate(cycles))
    return Schedule(period_ns, first_edge, first_edge + 0.7 * period_ns, timed)


def power_schedule(period_ns=20.0, start_cycle=30, pairs=8):
    """Calibration, then writes of alternating words, each read back in the next cycle.

    The rows step by 5, so the address bits change from pair to pair, and the words
    alternate between the checkerboard rows 0xAAAA and 0x5555, so every Q bit toggles
    from one read to the next. A read carries the word it expects as its data, so D
    holds through the read and changes once a pair.
    """
    first_edge = period_ns / 2
    cycles = [Cycle(0.0, "idle") for _ in range(start_cycle)]
    for k in range(pairs):
        addr = (5 * k) % WORDS
        word = checkerboard(k)
        cycles.append(Cycle(0.0, "write", addr, word))
        cycles.append(Cycle(0.0, "read", addr, word))
    cycles.append(Cycle(0.0, "idle"))
    timed = tuple(Cycle(first_edge + k * period_ns, c.op, c.addr, c.data)
                  for k, c in enumerate(cycles))
    return Schedule(period_ns, first_edge, first_edge + 0.7 * period_ns, timed)


def _pwl(points):
    body = " ".join(f"{t:.3f}n {v}" for t, v in points)
    return f"pwl({body})"


def _levels(changes):
    """PWL points of a logic wave given as [(time_ns, level)], level 0 or 1."""
    points = [(0.0, "0" if changes[0][1] == 0 else "{vdd}")]
    level = changes[0][1]
    for t, new in changes[1:]:
        if new == level:
            continue
        points.append((t, "0" if level == 0 else "{vdd}"))
        points.append((t + EDGE_NS, "0" if new == 0 else "{vdd}"))
        level = new
    return _pwl(points)


def reset_source(schedule):
    """PWL line of the RST_N pin, released 0.7 period after the first edge."""
    return f"VRST_N RST_N 0 {_levels([(0.0, 0), (schedule.reset_release_ns, 1)])}"


def stimulus(schedule):
    """Pin sources for the power deck, each pin changing on the falling clock edge before its edge.

    The pin edges then fall on the clock's own breakpoints, which saves ngspice a
    separate step-size recovery each cycle.
    """
    setup = schedule.period_ns / 2
    waves = {name: [(0.0, 0)] for name in ["RE", "WE"] + [f"A{i}" for i in range(4)]
             + [f"D{i}" for i in range(BITS)]}
    for cycle in schedule.cycles:
        t = cycle.edge_ns - setup
        waves["RE"].append((t, int(cycle.op == "read")))
        waves["WE"].append((t, int(cycle.op == "write")))
        for i in range(4):
            waves[f"A{i}"].append((t, (cycle.addr >> i) & 1))
        for i in range(BITS):
            waves[f"D{i}"].append((t, (cycle.data >> i) & 1))

    lines = [f"* pin sources, {len(schedule.cycles)} cycles of {schedule.period_ns:g} ns",
             reset_source(schedule)]
    for name, wave in waves.items():
        lines.append(f"V{name} {name} 0 {_levels(wave)}")

    lines += array_state(set())
    return "\n".join(lines) + "\n"


def macro_start(schedule):
    """Reset source and start state of the macro deck, whose pins come from the pattern driver."""
    lines = ["* reset source", reset_source(schedule)] + array_state(set())
    return "\n".join(lines) + "\n"


def pattern_start(rows, vdd, period_ns=50.0):
    """First cycle of the driven pattern: the one after the rising edge that raised READY.

    rows are (time, READY) records. READY is judged from the first rising clock edge on,
    because the buffer that drives it settles from half the supply at the uic start.
    It must be low at that edge and rise later in the record.
    """
    first_edge = period_ns / 2
    if rows[-1][0] * 1e9 < first_edge:
        raise ValueError("the record ends before the first clock edge")
    if value_at(rows, 1, first_edge * 1e-9) > vdd / 2:
        raise ValueError("READY is high at the first clock edge")
    for previous, row in zip(rows, rows[1:]):
        if row[0] * 1e9 > first_edge and previous[1] <= vdd / 2 < row[1]:
            return math.floor((row[0] * 1e9 - first_edge) / period_ns) + 1
    raise ValueError("READY never rises in the record")


def array_state(ones, instance="xmacro"):
    """.ic lines that start every cell at 0 but those at (row, column) in ones.

    The names are those of the extracted array, which is flat, so a cell's q is
    x_r0_c0_q inside it. instance names the macro copy that holds the array.
    """
    lines = [f"* start state of the extracted array, {len(ones)} cells storing 1"]
    for row in range(WORDS):
        for column in range(BITS):
            cell = f"{instance}.xarray.x_r{row}_c{column}"
            q, qb = ("{vdd}", "0") if (row, column) in ones else ("0", "{vdd}")
            lines.append(f".ic v({cell}_q)={q} v({cell}_qb)={qb}")
    return lines


def read_table(path, count):
    """Read a wrdata file written with wr_singlescale: time, then count values a row."""
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            try:
                values = [float(x) for x in fields]
            except ValueError:
                raise ValueError(f"{path}:{number}: not a number row")
            if len(values) != 1 + count:
                raise ValueError(f"{path}:{number}: {len(values)} columns, expected {1 + count}")
            rows.append(values)
    if len(rows) < 2:
        raise ValueError(f"{path}: no record")
    return rows


def value_at(rows, column, time_s):
    """Linear interpolation of one column at a time inside the record."""
    if time_s < rows[0][0] or time_s > rows[-1][0]:
        raise ValueError(f"time {time_s:g} s lies outside the record")
    low, high = 0, len(rows) - 1
    while high - low > 1:
        mid = (low + high) // 2
        if rows[mid][0] <= time_s:
            low = mid
        else:
            high = mid
    t0, t1 = rows[low][0], rows[high][0]
    v0, v1 = rows[low][column], rows[high][column]
    if t1 == t0:
        return v1
    return v0 + (v1 - v0) * (time_s - t0) / (t1 - t0)


def read_errors(schedule, rows, vdd):
    """Count wrong bits over every read of the schedule.

    Each read is sampled 1 ns before the next rising edge. A level between 0.3 and
    0.7 VDD counts as wrong, as does a read that the record does not reach.
    """
    reads = [(k, c) for k, c in enumerate(schedule.cycles) if c.op == "read"]
    if not reads:
        raise ValueError("schedule has no read")
    errors = 0
    for index, cycle in reads:
        t = (cycle.edge_ns + schedule.period_ns - 1.0) * 1e-9
        for bit in range(BITS):
            level = value_at(rows, 1 + bit, t)
            expected = (cycle.data >> bit) & 1
            if expected and level < 0.7 * vdd:
                errors += 1
            elif not expected and level > 0.3 * vdd:
                errors += 1
    return errors, len(reads) * BITS


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("which", choices=["macro", "fast", "power", "read", "standby"])
    args = parser.parse_args(argv)
    sys.stdout.write(f"* generated by python3 -m bigstrobe.pattern {args.which}; do not edit\n")
    if args.which == "read":
        # farthest row and column stores 1, the rest of its column 0
        sys.stdout.write("\n".join(array_state({(WORDS - 1, BITS - 1)})) + "\n")
    elif args.which == "standby":
        # the read state again, in the standby split bench's copy with one supply a block
        sys.stdout.write("\n".join(array_state({(WORDS - 1, BITS - 1)}, "xblocks")) + "\n")
    elif args.which == "macro":
        sys.stdout.write(macro_start(macro_schedule()))
    elif args.which == "fast":
        sys.stdout.write(macro_start(macro_schedule(period_ns=FAST_PERIOD_NS)))
    else:
        sys.stdout.write(stimulus(power_schedule()))


if __name__ == "__main__":
    main()
