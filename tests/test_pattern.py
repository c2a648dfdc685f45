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

def power_reads(schedule):
    return [(k, c) for k, c in enumerate(schedule.cycles) if c.op == "read"]


def test_power_reads_rows_written_just_before():
    schedule = pattern.power_schedule()
    reads = power_reads(schedule)
    print(f"checking {len(reads)} power reads against their writes")
    assert len(reads) == 8
    for index, read in reads:
        write = schedule.cycles[index - 1]
        assert write.op == "write"
        assert (write.addr, write.data) == (read.addr, read.data)
    assert {c.data for _, c in reads} == {0xAAAA, 0x5555}


def test_power_reads_toggle_every_q_bit():
    words = [c.data for _, c in power_reads(pattern.power_schedule())]
    for previous, word in zip(words, words[1:]):
        assert previous ^ word == 0xFFFF


def test_power_accesses_fill_the_window():
    schedule = pattern.power_schedule()
    first, last = macro_figures.POWER_WINDOW_NS
    inside = [c for c in schedule.cycles
              if first <= c.edge_ns and c.edge_ns + schedule.period_ns <= last]
    assert [c.op for c in inside] == ["write", "read"] * 8
    outside = [c for c in schedule.cycles if c not in inside]
    assert all(c.op == "idle" for c in outside)
    addresses = [c.addr for c in inside if c.op == "write"]
    assert len(set(addresses)) == 8


def pin_level(line, time_ns):
    """Level of a stimulus PWL line at a time, 0 or 1."""
    fields = line.split("(")[1].rstrip(")").split()
    points = [(float(t[:-1]), v) for t, v in zip(fields[0::2], fields[1::2])]
    level = points[0][1]
    for t, value in points:
        if t <= time_ns:
            level = value
    return 0 if level == "0" else 1


def test_power_stimulus_drives_each_written_word():
    schedule = pattern.power_schedule()
    lines = {l.split()[0]: l for l in pattern.stimulus(schedule).split("\n") if l.startswith("V")}
    for cycle in schedule.cycles:
        if cycle.op == "idle":
            continue
        word = sum(pin_level(lines[f"VD{bit}"], cycle.edge_ns) << bit for bit in range(pattern.BITS))
        addr = sum(pin_level(lines[f"VA{bit}"], cycle.edge_ns) << bit for bit in range(4))
        assert addr == cycle.addr
        assert pin_level(lines["VWE"], cycle.edge_ns) == int(cycle.op == "write")
        assert pin_level(lines["VRE"], cycle.edge_ns) == int(cycle.op == "read")
        if cycle.op == "write":
            assert word == cycle.data


def power_q_record(schedule, words):
    """Q record of the power run: each read's word from 12 ns after its edge."""
    rows = [[0.0] + [0.0] * pattern.BITS]
    for (_, cycle), word in zip(power_reads(schedule), words):
        t = (cycle.edge_ns + 12.0) * 1e-9
        rows.append([t - 1e-12] + rows[-1][1:])
        rows.append([t] + [VDD * ((word >> bit) & 1) for bit in range(pattern.BITS)])
    rows.append([950e-9] + rows[-1][1:])
    return rows


def test_power_read_check():
    schedule = pattern.power_schedule()
    words = [c.data for _, c in power_reads(schedule)]
    assert pattern.read_errors(schedule, power_q_record(schedule, words), VDD) == (0, 128)

    # Q stuck at 0, as reads of rows never written gave
    assert pattern.read_errors(schedule, power_q_record(schedule, [0] * 8), VDD) == (64, 128)

    # one read that keeps the word before it
    stale = list(words)
    stale[5] = stale[4]
    assert pattern.read_errors(schedule, power_q_record(schedule, stale), VDD) == (16, 128)


def supply_record(schedule, read_ua, write_ua, first_half=True):
    """Supply current drawn in one half of each read and write cycle, as i(vdd) gives it."""
    rows = [[0.0, 0.0]]
    for cycle in schedule.cycles:
        current = {"read": read_ua, "write": write_ua}.get(cycle.op, 0.0) * 1e-6
        start = cycle.edge_ns + (0.0 if first_half else schedule.period_ns / 2)
        stop = start + schedule.period_ns / 2
        for t, i in ((start, 0.0), (start + 0.01, -current), (stop - 0.01, -current), (stop, 0.0)):
            rows.append([t * 1e-9, i])
    rows.append([950e-9, 0.0])
    return rows


@pytest.mark.parametrize("read_ua, write_ua", [(300.0, 100.0), (100.0, 300.0)])
@pytest.mark.parametrize("first_half", [True, False])
def test_access_energy_known_answer(read_ua, write_ua, first_half):
    print(f"checking the energy of {read_ua} uA reads and {write_ua} uA writes")
    schedule = pattern.power_schedule()
    rows = supply_record(schedule, read_ua, write_ua, first_half)
    read_pj, write_pj = macro_figures.access_energy(schedule, rows, VDD, *macro_figures.POWER_WINDOW_NS)

    # 9.98 ns of full current and two 10 ps ramps in each 10 ns half
    assert read_pj == pytest.approx(read_ua * 1e-6 * 9.99e-9 * VDD * 1e12, rel=1e-9)
    assert write_pj == pytest.approx(write_ua * 1e-6 * 9.99e-9 * VDD * 1e12, rel=1e-9)


def test_access_energy_matches_the_window_power():
    # the mean of the two figures over one 20 ns cycle is the deck's window power
    schedule = pattern.power_schedule()
    rows = [[0.0, -150e-6], [400e-9, -150e-6], [700e-9, -90e-6], [950e-9, -210e-6]]
    read_pj, write_pj = macro_figures.access_energy(schedule, rows, VDD, 610.0, 930.0)
    first, last = 610e-9, 930e-9
    window_power = -macro_figures.supply_charge(rows, first, last) / (last - first) * VDD
    assert (read_pj + write_pj) / 2 * 1e-12 / 20e-9 == pytest.approx(window_power, rel=1e-12)
    assert read_pj > 0 and write_pj > 0


def test_supply_charge_interpolates_the_ends():
    rows = [[0.0, 0.0], [10e-9, 10e-6]]
    # a ramp of 1 uA/ns from 2 to 6 ns holds 16 uA ns
    assert macro_figures.supply_charge(rows, 2e-9, 6e-9) == pytest.approx(16e-15, rel=1e-12)
    with pytest.raises(ValueError):
        macro_figures.supply_charge(rows, 6e-9, 2e-9)
    with pytest.raises(ValueError):
        macro_figures.supply_charge(rows, 2e-9, 12e-9)


def test_access_energy_needs_both_operations():
    schedule = pattern.power_schedule()
    rows = supply_record(schedule, 100.0, 100.0)
    with pytest.raises(ValueError, match="no write"):
        macro_figures.access_energy(schedule, rows, VDD, 630.0, 650.0)


def write_power_run(folder, schedule, supply_text=None):
    words = [c.data for _, c in power_reads(schedule)]
    q_lines = [" ".join(f"{x:.6e}" for x in row) for row in power_q_record(schedule, words)]
    (folder / "q.txt").write_text("\n".join(q_lines) + "\n")
    if supply_text is None:
        supply_text = "\n".join(f"{t:.6e} {i:.6e}" for t, i in supply_record(schedule, 200.0, 100.0))
    (folder / "supply.txt").write_text(supply_text + "\n")
    (folder / "run.log").write_text("Total analysis time (seconds) = 900.5\n")


def test_power_figures_from_a_run_folder(tmp_path, monkeypatch, capsys):
    schedule = pattern.power_schedule()
    write_power_run(tmp_path, schedule)
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    macro_figures.main(["power", "--dir", str(tmp_path)])
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    print(f"figures of the power folder: {figures}")
    assert figures["errors"] == "0"
    assert figures["bits_read"] == "128"
    assert float(figures["energy_read_pj"]) == pytest.approx(2.39760, rel=1e-4)
    assert float(figures["energy_write_pj"]) == pytest.approx(1.19880, rel=1e-4)
    assert figures["cpu_seconds"] == "900.5"
    assert "unselected_wl_pct" not in figures


def test_power_figures_fail_on_a_garbled_supply_record(tmp_path, monkeypatch):
    schedule = pattern.power_schedule()
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    write_power_run(tmp_path, schedule, supply_text="0 -1e-4\n1e-9 -1e-4 -2e-4\n")
    with pytest.raises(ValueError):
        macro_figures.main(["power", "--dir", str(tmp_path)])
    write_power_run(tmp_path, schedule, supply_text="0 -1e-4\n1e-9 0x1f\n")
    with pytest.raises(ValueError):
        macro_figures.main(["power", "--dir", str(tmp_path)])

    # a record that stops inside the window
    write_power_run(tmp_path, schedule, supply_text="0 -1e-4\n700e-9 -1e-4\n")
    with pytest.raises(ValueError):
        macro_figures.main(["power", "--dir", str(tmp_path)])

    (tmp_path / "supply.txt").unlink()
    with pytest.raises(OSError):
        macro_figures.main(["power", "--dir", str(tmp_path)])
