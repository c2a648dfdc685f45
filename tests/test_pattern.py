"""Tests of the macro pattern, its read check and the macro figures."""

import pytest

from bigstrobe import macro_figures, pattern

VDD = 1.2


def record(schedule, words, flip=None):
    """Q record that holds each read's word from its strobe until the next read."""
    rows = [[0.0] + [0.0] * pattern.BITS]
    reads = [c for c in schedule.cycles if c.op == "read"]
    for number, cycle in enumerate(reads):
        word = words[number]
        if flip and number == flip[0]:
            word ^= 1 << flip[1]
        t = (cycle.edge_ns + 30.0) * 1e-9
        levels = [VDD * ((word >> bit) & 1) for bit in range(pattern.BITS)]
        rows.append([t - 1e-12] + rows[-1][1:])
        rows.append([t] + levels)
    rows.append([(schedule.cycles[-1].edge_ns + schedule.period_ns) * 1e-9] + rows[-1][1:])
    return rows


def expected_words(schedule):
    return [c.data for c in schedule.cycles if c.op == "read"]


def test_checkerboard_words():
    print("checking the checkerboard words")
    assert pattern.checkerboard(0) == 0xAAAA
    assert pattern.checkerboard(1) == 0x5555
    assert pattern.checkerboard(2, inverted=True) == 0x5555
    for row in range(16):
        word = pattern.checkerboard(row)
        for column in range(16):
            assert (word >> column) & 1 == (row + column) % 2


def test_schedule_reads_512_bits():
    schedule = pattern.macro_schedule()
    reads = [c for c in schedule.cycles if c.op == "read"]
    assert len(reads) * pattern.BITS == 512
    assert all(b.edge_ns - a.edge_ns == 50.0 for a, b in zip(schedule.cycles, schedule.cycles[1:]))


def test_clean_record_has_no_error():
    schedule = pattern.macro_schedule()
    rows = record(schedule, expected_words(schedule))
    assert pattern.read_errors(schedule, rows, VDD) == (0, 512)


@pytest.mark.parametrize("flip", [(0, 0), (31, 15), (16, 7)])
def test_one_wrong_bit_is_counted(flip):
    schedule = pattern.macro_schedule()
    rows = record(schedule, expected_words(schedule), flip=flip)
    assert pattern.read_errors(schedule, rows, VDD) == (1, 512)


def test_swapped_reads_are_caught():
    # the complement read back in place of the first pass gives every bit wrong
    schedule = pattern.macro_schedule()
    words = expected_words(schedule)
    swapped = words[16:] + words[:16]
    assert pattern.read_errors(schedule, record(schedule, swapped), VDD)[0] == 512


def test_half_level_is_an_error():
    schedule = pattern.macro_schedule()
    rows = record(schedule, expected_words(schedule))
    for row in rows[1:]:
        row[1] = VDD / 2
    assert pattern.read_errors(schedule, rows, VDD)[0] == 32


def test_short_record_fails():
    schedule = pattern.macro_schedule()
    rows = record(schedule, expected_words(schedule))[:10]
    with pytest.raises(ValueError):
        pattern.read_errors(schedule, rows, VDD)


def test_garbled_and_missing_files_fail(tmp_path):
    garbled = tmp_path / "q.txt"
    garbled.write_text("0 1 2\n1e-9 nan? 3\n")
    with pytest.raises(ValueError):
        pattern.read_table(garbled, pattern.BITS)
    narrow = tmp_path / "narrow.txt"
    narrow.write_text("0 1 2\n1e-9 1 2\n")
    with pytest.raises(ValueError):
        pattern.read_table(narrow, pattern.BITS)
    with pytest.raises(OSError):
        pattern.read_table(tmp_path / "absent.txt", pattern.BITS)


def test_unselected_wordline_picks_the_highest():
    schedule = pattern.macro_schedule()
    read = next(c for c in schedule.cycles if c.op == "read")
    t = (read.edge_ns + 30.0) * 1e-9
    quiet = [0.0] * 32
    selected = list(quiet)
    selected[read.addr] = VDD
    rows = [[t] + selected]
    assert macro_figures.unselected_wordline_max(schedule, rows) == 0.0

    # a disturbed neighbour and a disturbed write line, in both orders
    for first, second in ((0.05, 0.11), (0.11, 0.05)):
        line = list(selected)
        line[(read.addr + 1) % 16] = first
        line[16 + read.addr] = second
        assert macro_figures.unselected_wordline_max(schedule, [[t] + line]) == 0.11


def test_unselected_wordline_starts_at_the_first_edge():
    schedule = pattern.macro_schedule()
    line = [0.0] * 32
    line[29] = 0.62
    # settling from the .ic start, before the first rising edge, is left out
    early = (schedule.first_edge_ns - 1.0) * 1e-9
    assert macro_figures.unselected_wordline_max(schedule, [[early] + line]) == 0.0
    # the same level just after the first edge counts, whichever row comes first
    late = (schedule.first_edge_ns + 1.0) * 1e-9
    for rows in ([[early] + line, [late] + line], [[late] + line, [early] + line]):
        assert macro_figures.unselected_wordline_max(schedule, rows) == 0.62


def test_strobe_count():
    schedule = pattern.macro_schedule()

    def strobes(extra):
        rows = [[0.0, 0.0, 0.0]]
        for k, cycle in enumerate(schedule.cycles):
            count = 1 if cycle.op != "idle" else 0
            count += extra.get(k, 0)
            for n in range(count):
                start = (cycle.edge_ns + 30.0 + 4 * n) * 1e-9
                rows += [[start, VDD, 0.0], [start + 1e-9, 0.0, 0.0]]
        return rows

    first_read = next(k for k, c in enumerate(schedule.cycles) if c.op == "read")
    assert macro_figures.strobe_faults(schedule, strobes({}), VDD) == 0
    assert macro_figures.strobe_faults(schedule, strobes({first_read: 1}), VDD) == 1
    assert macro_figures.strobe_faults(schedule, strobes({first_read: -1}), VDD) == 1
    assert macro_figures.strobe_faults(schedule, strobes({0: 2}), VDD) == 1


def test_cpu_seconds_from_the_log(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Total iterations = 120\nTotal analysis time (seconds) = 312.5\n")
    assert macro_figures.cpu_seconds(log) == 312.5
    log.write_text("Total iterations = 120\n")
    with pytest.raises(ValueError):
        macro_figures.cpu_seconds(log)


def ready_record(edge_index, delay_ns=0.3, period_ns=50.0):
    """READY low, then high from delay_ns after the given rising edge."""
    t_rise = (period_ns / 2 + edge_index * period_ns + delay_ns) * 1e-9
    return [[0.0, 0.0], [t_rise - 20e-12, 0.0], [t_rise, VDD], [t_rise + 1e-6, VDD]]


@pytest.mark.parametrize("edge_index", [5, 13])
def test_pattern_starts_after_ready(edge_index):
    print(f"checking the start after READY at edge {edge_index}")
    assert pattern.pattern_start(ready_record(edge_index), VDD) == edge_index + 1


def test_pattern_start_skips_the_settling_at_time_zero():
    rows = [[0.0, 0.55 * VDD], [2e-12, 0.6 * VDD], [1e-9, 0.0]] + ready_record(7)[1:]
    assert pattern.pattern_start(rows, VDD) == 8


def test_pattern_start_needs_a_ready_edge():
    with pytest.raises(ValueError, match="never rises"):
        pattern.pattern_start([[0.0, 0.0], [1e-6, 0.1]], VDD)
    with pytest.raises(ValueError, match="high at the first clock edge"):
        pattern.pattern_start([[0.0, VDD], [1e-6, VDD]], VDD)
    with pytest.raises(ValueError, match="ends before"):
        pattern.pattern_start([[0.0, 0.0], [10e-9, 0.0]], VDD)


def test_power_pins_change_on_the_falling_edge():
    schedule = pattern.power_schedule()
    line = next(l for l in pattern.stimulus(schedule).split("\n") if l.startswith("VWE "))
    times = [float(word[:-1]) for word in line.split("(")[1].split()[0::2]]
    changes = times[1::2]
    assert changes, "the write enable never changes"
    for t in changes:
        phase = (t - schedule.first_edge_ns) % schedule.period_ns
        assert phase == pytest.approx(schedule.period_ns / 2), t


def clock_record(period_ns, cycles=6, first_ns=None):
    """Strobe low and a clock with 0.2 ns edges, first rising at half a period."""
    first = period_ns / 2 if first_ns is None else first_ns
    rows = [[0.0, 0.0, 0.0]]
    for k in range(cycles):
        rise = (first + k * period_ns) * 1e-9
        fall = rise + period_ns / 2 * 1e-9
        rows += [[rise, 0.0, 0.0], [rise + 0.2e-9, 0.0, VDD], [fall, 0.0, VDD], [fall + 0.2e-9, 0.0, 0.0]]
    return rows


def test_clock_period_of_the_record():
    assert macro_figures.clock_period_ns(clock_record(50.0), VDD) == pytest.approx(50.0)
    assert macro_figures.clock_period_ns(clock_record(10.0), VDD) == pytest.approx(10.0)
    # a late first edge does not move the period
    assert macro_figures.clock_period_ns(clock_record(10.0, first_ns=17.3), VDD) == pytest.approx(10.0)


def test_clock_period_needs_edges():
    with pytest.raises(ValueError):
        macro_figures.clock_period_ns(clock_record(50.0, cycles=2), VDD)
    with pytest.raises(ValueError):
        macro_figures.clock_period_ns([[0.0, 0.0, 0.0], [1e-6, 0.0, 0.0]], VDD)


def test_fast_stimulus_releases_reset_in_its_first_period():
    schedule = pattern.macro_schedule(period_ns=pattern.FAST_PERIOD_NS)
    assert schedule.reset_release_ns == pytest.approx(12.0)
    assert "12.200n" in pattern.reset_source(schedule)
