"""Block simulations that give the read timing model its parameters."""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np

from bigstrobe.replica_read import ROOT, TAPS, printed_values

# nearest and farthest column from the sense amplifiers' strobe buffer
COLUMNS = (0, 15)
READ_ROW = 15

# bitline voltages between the trip and VDD, as midpoints of equal steps
STEPS = 6
SETTLED = 0.1e-9

# Copies of the spread block. The sample sigma of n copies is uncertain by about
# 1 / sqrt(2 (n - 1)) of itself, so 288 read stacks hold a margin of 7 sigma to 0.29 sigma.
READ_COPIES = 288
TRIP_COPIES = 128

# offset sweep range on the driver's gate (the low end as a share of VDD) and its step
OFFSET_RANGE = (-0.85, 0.15)
OFFSET_STEP = 0.0025

# data flops of the setup block, and the first pass's span of SO leads over the strobe
SETUP_COPIES = 16
SETUP_LEADS = (-0.3e-9, 1.2e-9)

# start of the charge ramp and end of its hold at the trip, after the write bitlines charge
RAMP = (2e-9, 4.5e-9)


def swing_points(vdd, v_trip, steps=STEPS):
    """Midpoints of equal steps from the trip to VDD."""
    if not 0.0 < v_trip < vdd:
        raise ValueError(f"trip {v_trip} V outside 0 to {vdd} V")
    width = (vdd - v_trip) / steps
    return [v_trip + (k + 0.5) * width for k in range(steps)]


def trip_voltage(rbl, so, vdd):
    """Bitline voltage at which the falling sense output crosses VDD/2."""
    rbl = np.asarray(rbl, dtype=float)
    so = np.asarray(so, dtype=float)
    if rbl.size < 2 or rbl.size != so.size:
        raise ValueError("sense sweep too short or ragged")
    if not np.all(np.diff(rbl) > 0):
        raise ValueError("sense sweep is not rising")
    below = np.nonzero(so < vdd / 2)[0]
    if below.size == 0 or below[0] == 0:
        raise ValueError("sense output never falls through VDD/2 inside the sweep")
    k = below[0]
    return float(rbl[k - 1] + (vdd / 2 - so[k - 1]) * (rbl[k] - rbl[k - 1]) / (so[k] - so[k - 1]))


def read_wrdata(path, columns):
    """Columns of an ngspice wrdata file: the scale and one value column per vector."""
    text = Path(path).read_text().split()
    try:
        values = np.array([float(word) for word in text])
    except ValueError as error:
        raise ValueError(f"{path}: garbled wrdata: {error}") from None
    width = 2 * columns
    if values.size == 0 or values.size % width:
        raise ValueError(f"{path}: {values.size} numbers do not make rows of {width}")
    table = values.reshape(-1, width)
    return table[:, 0], [table[:, 2 * k + 1] for k in range(columns)]


def offset_ratios(path, vdd):
    """Gate offsets and stack currents over the current at zero offset, from the sweep's record.

    The record holds the driver's gate voltage and the current that the stack sinks into
    its foot source.
    """
    gate, (current,) = read_wrdata(path, 1)
    offsets = np.asarray(gate) - vdd
    if not offsets[0] < 0.0 < offsets[-1]:
        raise ValueError(f"{path}: the sweep does not pass through zero offset")
    at_zero = float(np.interp(0.0, offsets, current))
    if at_zero <= 0.0:
        raise ValueError(f"{path}: no read current at zero offset")
    return offsets, current / at_zero, at_zero


def nominal_header(text):
    """A sampled run's header with each mismatch library section replaced by its nominal one."""
    lines = []
    changed = 0
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[0].lower() == ".lib" and words[2].lower().endswith("_mismatch"):
            words[2] = words[2][:-len("_mismatch")]
            line = " ".join(words)
            changed += 1
        lines.append(line)
    if not changed:
        raise ValueError("the header holds no mismatch library section")
    return "\n".join(lines) + "\n"


def setup_time(leads, clock_to_q):
    """Least SO lead over the strobe from which every flop captures its 1.

    leads are SO's 50% point before the strobe's, clock_to_q the strobe to Q delay of each
    copy, infinite where Q never rises inside the run. Returns the setup time and the
    longest lead that failed, or None where none failed.
    """
    leads = np.asarray(leads, dtype=float)
    clock_to_q = np.asarray(clock_to_q, dtype=float)
    if leads.size < 2 or leads.size != clock_to_q.size or np.any(~np.isfinite(leads)):
        raise ValueError("setup leads missing or ragged")
    if not math.isfinite(clock_to_q[np.argmax(leads)]):
        raise ValueError("the flop with the longest lead never captured")
    late = ~np.isfinite(clock_to_q)
    if not np.any(late):
        return float(np.min(leads)), None
    failed = float(np.max(leads[late]))
    return float(np.min(leads[leads > failed])), failed


def cell_node(netlist_text, row, column, node):
    """Name of a storage node of the array inside instance xarray."""
    if f"x_r{row}_c{column}_{node}" in netlist_text:
        return f"xarray.x_r{row}_c{column}_{node}"
    return f"xarray.x_r{row}_c{column}.{node}"


def staircase(vdd, v_trip):
    """Bitline source knots, plateau ends and the clock's fall of a bitline block.

    The source ramps once from VDD to the trip in phase A, for the charge, then steps up
    through the swing's midpoints. The clock falls at the last of them, and the source
    steps back down through them with the wordline open. The first open plateau is
    longer, so the wordline has risen and settled before its end.
    """
    ns = 1e-9
    points = swing_points(vdd, v_trip)
    knots = [(0, vdd), (RAMP[0], vdd), (RAMP[0] + 2 * ns, v_trip), (RAMP[1], v_trip),
             (RAMP[1] + ns, vdd), (RAMP[1] + 1.5 * ns, vdd)]
    ends = {"low": [], "high": []}
    now = RAMP[1] + 1.5 * ns
    for volts in points:
        knots += [(now + 0.2 * ns, volts), (now + ns, volts)]
        now += ns
        ends["low"].append(now)
    fall = now
    for k, volts in enumerate(reversed(points)):
        length = 5 * ns if k == 0 else ns
        knots += [(now + 0.2 * ns, volts), (now + length, volts)]
        now += length
        ends["high"].append(now)
    ends["high"].reverse()
    return knots, ends, fall


def crossing(time, wave, level, rising, after=0.0):
    """First time the wave passes level in the given direction, after a time."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float) - level
    sign = 1.0 if rising else -1.0
    for k in range(1, len(time)):
        if time[k] > after and sign * wave[k - 1] < 0.0 <= sign * wave[k]:
            return float(time[k - 1] - wave[k - 1] * (time[k] - time[k - 1]) / (wave[k] - wave[k - 1]))
    raise ValueError(f"the wave never {'rises' if rising else 'falls'} through {level:.4g}")


def bitline_figures(time, volts, current, ends, vdd, v_trip, clock, wordline):
    """Bitline load, read and idle draws, and the wordline's onset delay.

    The draw is the current into the bitline's devices. During the ramp the bitline gives
    up its charge against the idle draw at the same voltage. The read
    current's shortfall after the clock falls, in units of the settled read current, is
    the time a read current switched on at once would have lost, and less the clock to
    wordline delay it is the onset after the wordline's 50% point.
    """
    time = np.asarray(time, dtype=float)
    volts = np.asarray(volts, dtype=float)
    current = np.asarray(current, dtype=float)

    # Read each plateau just before its end, clear of the next step.
    low_at = np.asarray(ends["low"]) - SETTLED
    high_at = np.asarray(ends["high"]) - SETTLED
    points = np.interp(low_at, time, volts)
    low = np.interp(low_at, time, current)
    high = np.interp(high_at, time, current)
    read = high - low

    # load from the charge ramp
    ramp = (time >= RAMP[0]) & (time <= RAMP[1])
    if np.count_nonzero(ramp) < 10:
        raise ValueError("too few timepoints on the charge ramp")
    order = np.argsort(points)
    idle = np.interp(volts[ramp], points[order], low[order])
    capacitance = np.trapezoid(idle - current[ramp], time[ramp]) / (vdd - v_trip)
    if capacitance <= 0.0:
        raise ValueError(f"bitline capacitance not positive: {capacitance}")

    # Take the wordline's onset on the first open plateau, at the top of the swing, over
    # the time a discharge takes, so that slow tails of the plateau do not count.
    fall = crossing(time, clock, vdd / 2, rising=False, after=ends["low"][-1] - 1e-9)
    rise = crossing(time, wordline, vdd / 2, rising=True, after=fall)
    top = int(np.argmax(points))
    if read[top] <= 0.0 or np.mean(read) <= 0.0:
        raise ValueError("no read current at the top of the swing")
    end = min(rise + capacitance * (vdd - v_trip) / np.mean(read), high_at[top])
    window = (time >= fall) & (time <= end)
    if np.count_nonzero(window) < 10:
        raise ValueError("too few timepoints on the wordline's rise")
    shortfall = np.trapezoid(high[top] - current[window], time[window])
    onset = shortfall / read[top] - (rise - fall)
    return {"c_rbl": float(capacitance), "i_read": float(np.mean(read)),
            "draw_idle": float(np.mean(low)), "t_wl": float(onset)}


def decoder(read, calibrate, strobe):
    """The row decoder with its control wires, row 15 addressed, no write."""
    rwl = " ".join(f"RWL{row}" for row in range(16))
    wwl = " ".join(f"WWL{row}" for row in range(16))
    return (f"xdec CLK VDD VDD VDD VDD {read} 0 {calibrate} {strobe} {rwl} {wwl}\n"
            "+ RWL_REP PCH_B WPCH_B WEN BIAS_EN STROBE_RD FOOT_EN VDD 0 row_decoder\n"
            f"xwires RWL_REP {strobe} STROBE_RD PCH_B WPCH_B WEN FOOT_EN 0 wire_loads")


class BlockRun:
    """The block decks of one corner, run one after another in one folder."""

    def __init__(self, folder, header, netlist, netlist_text, replica_wire):
        self.folder = Path(folder)
        self.header = header
        self.netlist = netlist
        self.netlist_text = netlist_text
        self.replica_wire = replica_wire

    def deck(self, title, vdd, temp, body, control, extra=()):
        includes = "\n".join(f".include {ROOT / name}" for name in extra)
        return f"""bigstrobe model {title}
.include {self.header}
.include {self.netlist}
{includes}
.temp {temp}
.param vdd={vdd}
.param replica_wire={self.replica_wire}
.option gmin=1e-10
.option klu
{body}
.control
set num_threads=1
{control}
.endc
.end
"""

    def simulate(self, name, text, needed=(), any_exit=False):
        path = self.folder / f"{name}.sp"
        path.write_text(text)
        print(f"model: running {path.name}", file=sys.stderr)
        result = subprocess.run(["ngspice", "-b", path.name], cwd=self.folder,
                                capture_output=True, text=True)
        (self.folder / f"{name}.log").write_text(result.stdout + result.stderr)
        values = printed_values(result.stdout)
        missing = [key for key in needed if key not in values]
        if (result.returncode != 0 and not any_exit) or missing:
            raise RuntimeError(f"{name}: ngspice exit {result.returncode}, missing {missing[:4]}")
        return values

    @staticmethod
    def tag(vdd, temp):
        return f"{vdd:g}v_{temp:g}c".replace("-", "m").replace(".", "p")

    # sense inverter trip and keeper

    def sense(self, vdd, temp):
        name = f"sense_{self.tag(vdd, temp)}"
        body = f"""vdd VDD 0 {vdd}
vs RBL 0 dc 0
xsense RBL VDD 0 SO Q VDD 0 rbl_sense
cq Q 0 10f"""
        control = f"""dc vs 0 {vdd} {vdd / 400}
wrdata {name}.txt v(SO) i(vs)
echo sweep_done = 1"""
        self.simulate(name, self.deck("sense", vdd, temp, body, control), ["sweep_done"])
        rbl, (so, current) = read_wrdata(self.folder / f"{name}.txt", 2)
        v_trip = trip_voltage(rbl, so, vdd)

        # The keeper feeds the bitline, so the source takes its current in.
        points = swing_points(vdd, v_trip)
        keeper = np.interp(points, rbl, current)
        return {"v_trip": v_trip, "i_keeper": float(np.mean(keeper))}

    # bitline load, currents and wordline onset, with the decoder opening the wordline

    def bitline(self, name, vdd, temp, v_trip, body, probes, wordline, access, initial=""):
        knots, ends, fall = staircase(vdd, v_trip)
        steps = " ".join(f"{t * 1e9:.3f}n {v:.6f}" for t, v in knots)
        read, calibrate = ("VDD", "0") if access == "read" else ("0", "VDD")
        lines = [
            f"vdd VDD 0 {vdd}",
            f"vsrc BLX 0 pwl({steps})",
            f"vclk CLK_SRC 0 pwl(0 {vdd} {fall * 1e9:.3f}n {vdd} {fall * 1e9 + 0.2:.3f}n 0)",
            "rclk CLK_SRC CLK 500",
            decoder(read, calibrate, "0"),
            body,
        ]
        meters = " ".join(f"i(vm{probe})" for probe in probes)
        stop = ends["high"][0] + 0.1e-9
        control = f"""tran 0.25n {stop * 1e9:.3f}n {initial}
wrdata {name}.txt v(BLX) v(CLK) v({wordline}) {meters}
echo tran_done = 1"""
        self.simulate(name, self.deck(name.split("_")[0], vdd, temp, "\n".join(lines), control,
                                      ["cells/replica_column.sp", "cells/wire_loads.sp"]),
                      ["tran_done"])
        time, columns = read_wrdata(self.folder / f"{name}.txt", 3 + len(probes))
        volts, clock, rising = columns[:3]
        return {probe: bitline_figures(time, volts, current, ends, vdd, v_trip, clock, rising)
                for probe, current in zip(probes, columns[3:])}

    def column(self, vdd, temp, v_trip):
        rbl = ["VDD"] * 16
        for index in COLUMNS:
            rbl[index] = f"RBLM{index}"
        lines = ["xarray " + " ".join(f"WWL{row}" for row in range(16)) + " "
                 + " ".join(f"RWL{row}" for row in range(16)) + " "
                 + " ".join(f"WBL{index}" for index in range(16)) + " "
                 + " ".join(f"WBLB{index}" for index in range(16)) + " "
                 + " ".join(rbl) + " " + " ".join(f"FOOT{index}" for index in range(16))
                 + " VDD 0 array16x16"]

        # Every column's foot driver loads FOOT_EN as in the macro, and the write drivers
        # leave the write bitlines floating high in phase B, where they couple to RBL.
        lines += [f"xfoot{index} FOOT_EN FOOT{index} VDD 0 read_foot" for index in range(16)]
        lines += [f"xwrite{index} 0 WEN WPCH_B WBL{index} WBLB{index} VDD 0 write_driver"
                  for index in range(16)]
        for index in COLUMNS:
            lines += [
                f"vm{index} BLX RBLM{index} 0",
                f"xsense{index} RBLM{index} VDD 0 SOM{index} QM{index} VDD 0 rbl_sense",
                f"cq{index} QM{index} 0 10f",
            ]

        # Row 15 of the measured columns stores 1 and every other cell 0, as in the read bench.
        sets = []
        for row in range(16):
            for column in range(16):
                one = row == READ_ROW and column in COLUMNS
                sets.append(f"v({cell_node(self.netlist_text, row, column, 'q')})={vdd if one else 0}")
                sets.append(f"v({cell_node(self.netlist_text, row, column, 'qb')})={0 if one else vdd}")
        lines += [".ic " + " ".join(sets[k:k + 8]) for k in range(0, len(sets), 8)]
        return self.bitline(f"column_{self.tag(vdd, temp)}", vdd, temp, v_trip, "\n".join(lines),
                            COLUMNS, f"RWL{READ_ROW}", "read", initial="uic")

    # replica bitline load and its four read stacks

    def replica(self, vdd, temp, v_trip):
        body = """vmr BLX RBLR 0
xreplica RWL_REP VDD 0 REPQ RBLR VDD 0 replica_column"""
        figures = self.bitline(f"replica_{self.tag(vdd, temp)}", vdd, temp, v_trip, body, ["r"],
                               "RWL_REP", "calibrate", initial="uic")
        return figures["r"]

    # sense delay from the trip crossing, for given bitline slopes

    def sense_edges(self, vdd, temp, v_trip, slopes, purpose="edges"):
        name = f"{purpose}_{self.tag(vdd, temp)}"
        start = 3e-9
        lines = [f"vdd VDD 0 pwl(0 0 1n {vdd})"]
        control = []
        longest = 0.0
        for k, slope in enumerate(slopes):
            if slope <= 0.0:
                raise ValueError(f"{name}: bitline {k} never falls")
            fall = vdd / slope
            longest = max(longest, fall)
            lines += [f"vr{k} RBLE{k} 0 pwl(0 0 1n {vdd} {start:.4e} {vdd} {start + fall:.4e} 0)",
                      f"xsense{k} RBLE{k} VDD 0 SOE{k} QE{k} VDD 0 rbl_sense",
                      f"cq{k} QE{k} 0 10f"]
            control += [f"meas tran cross{k} when v(RBLE{k})={v_trip:.6f} td={start:.4e} fall=1",
                        f"meas tran rise{k} when v(SOE{k})={vdd / 2:.6f} td={start:.4e} rise=1",
                        f"let t_inv{k} = rise{k} - cross{k}", f"print t_inv{k}"]
        stop = start + longest + 3e-9
        control.insert(0, f"tran {stop / 200:.4e} {stop:.4e} uic")
        values = self.simulate(name, self.deck("edges", vdd, temp, "\n".join(lines), "\n".join(control)),
                               [f"t_inv{k}" for k in range(len(slopes))])
        return [values[f"t_inv{k}"] for k in range(len(slopes))]

    # strobe path: decoder, replica column, delay line and wires, one replica access at code 15

    def strobe(self, vdd, temp):
        name = f"strobe_{self.tag(vdd, temp)}"
        fall = 20e-9
        # Power up from zero rather than solve an operating point, where a PSP iterate
        # turned NaN at 0.8 V in one mismatch sample.
        body = f"""vdd VDD 0 pwl(0 0 1n {vdd})
vclk CLK_SRC 0 pwl(0 0 1n {vdd} {fall * 1e9:g}n {vdd} {fall * 1e9 + 0.2:g}n 0)
rclk CLK_SRC CLK 500
{decoder("VDD", "VDD", "STROBE")}
xreplica RWL_REP PCH_B STROBE REPQ RBLR VDD 0 replica_column
xdelay RWL_REP VDD VDD VDD VDD BIAS_EN PCH_B STROBE VDD 0 delay_line"""
        # RE and CAL are both high, so the decoder runs a calibration access and still
        # fires STROBE_RD into the sixteen data flops that load it in a read.
        body += "".join(f"\nxload{k} VDD PCH_B STROBE_RD SOL{k} QL{k} VDD 0 rbl_sense" for k in range(16))
        half = vdd / 2
        control = [f"tran 1n {fall + 60e-9:.4e} uic",
                   f"meas tran t_launch when v(RWL_REP)={half:.6f} td={fall:.4e} rise=1",
                   f"meas tran t_strobe when v(STROBE)={half:.6f} td={fall:.4e} rise=1",
                   f"meas tran t_strobe_rd when v(STROBE_RD)={half:.6f} td={fall:.4e} rise=1",
                   "print t_launch t_strobe t_strobe_rd",
                   f"meas tran t_replica when v(xreplica.rep_so)={half:.6f} td={fall:.4e} rise=1",
                   "print t_replica"]
        control += [f"meas tran t_tap{k} when v(xdelay.t{k})={half:.6f} td={fall:.4e} rise=1\nprint t_tap{k}"
                    for k in range(TAPS)]
        taps = [f"t_tap{k}" for k in range(TAPS)]
        values = self.simulate(name, self.deck("strobe", vdd, temp, body, "\n".join(control),
                                               ["cells/replica_column.sp", "cells/wire_loads.sp"]),
                               ["t_launch", "t_strobe", "t_strobe_rd"] + taps)
        times = [values[key] - values["t_launch"] for key in taps]

        # The selected tap passes the same tree, latch and driver at every code.
        after_tap = values["t_strobe"] - values[taps[-1]]
        # The replica's own crossing is a check on the model, and a replica that never
        # crosses in the window is reported as such.
        replica = values.get("t_replica", math.inf) - values["t_launch"]
        return {"t_fixed": times[0] + after_tap, "t_tap": (times[-1] - times[0]) / (TAPS - 1),
                "t_read_strobe": values["t_strobe_rd"] - values["t_strobe"],
                "t_replica_circuit": replica}

    # setup of the data flop, from SO's 50% point to the strobe's

    def setup(self, vdd, temp, v_trip, slope, t_inv):
        """Setup time of rbl_sense's flop with SO driven by a bitline at the given slope, and
        the strobe to Q delay of the first pass's copy with the longest lead.

        A flop that takes its 1 at all inside the run counts, however late, because Q is
        read only at the next clock edge. A first pass spreads the copies' SO leads over
        SETUP_LEADS and a second pass over the step between the longest late lead and the
        next, so the result's resolution is a fifteenth of that step.
        """
        if slope <= 0.0:
            raise ValueError(f"setup: bitline slope {slope} never falls")
        leads = np.linspace(*SETUP_LEADS, SETUP_COPIES)
        (time, failed), strobe_to_q = self.setup_pass("setup_coarse", vdd, temp, v_trip, slope, t_inv,
                                                      leads)
        if failed is None:
            raise RuntimeError(f"setup: every flop captured down to a lead of {leads[0] * 1e12:.0f} ps")
        leads = np.linspace(failed, time, SETUP_COPIES)
        (time, _), _ = self.setup_pass("setup_fine", vdd, temp, v_trip, slope, t_inv, leads)
        return time, strobe_to_q

    def setup_pass(self, purpose, vdd, temp, v_trip, slope, t_inv, leads):
        name = f"{purpose}_{self.tag(vdd, temp)}"
        fall = (vdd - v_trip) / slope
        clear = 2e-9
        edge = 3e-9 + fall + t_inv + max(leads) + 1e-9
        stop = edge + 3e-9 + 4 * t_inv

        # The strobe clears every flop to 0 with SO low, then rises once more for the test.
        lines = [f"vdd VDD 0 pwl(0 0 1n {vdd})",
                 f"vstb STB_SRC 0 pwl(0 0 {clear:.4e} 0 {clear + 0.2e-9:.4e} {vdd} {clear + 1e-9:.4e} {vdd} "
                 f"{clear + 1.2e-9:.4e} 0 {edge - 0.1e-9:.4e} 0 {edge + 0.1e-9:.4e} {vdd})",
                 "rstb STB_SRC STB 500"]
        control = [f"tran {stop / 400:.4e} {stop:.4e} uic",
                   f"meas tran t_clock when v(STB)={vdd / 2:.6f} td={edge - 1e-9:.4e} rise=1",
                   "print t_clock"]
        for k, lead in enumerate(leads):
            start = edge - lead - t_inv - fall
            lines += [f"vr{k} RBLF{k} 0 pwl(0 0 1n {vdd} {start:.4e} {vdd} {start + vdd / slope:.4e} 0)",
                      f"xflop{k} RBLF{k} VDD STB SOF{k} QF{k} VDD 0 rbl_sense",
                      f"cq{k} QF{k} 0 10f"]
            control += [f"meas tran t_so{k} when v(SOF{k})={vdd / 2:.6f} td={clear + 1.2e-9:.4e} rise=1",
                        f"print t_so{k}",
                        f"meas tran t_q{k} when v(QF{k})={vdd / 2:.6f} td={edge - 1e-9:.4e} rise=1",
                        f"print t_q{k}"]
        values = self.simulate(name, self.deck("setup", vdd, temp, "\n".join(lines), "\n".join(control)),
                               ["t_clock"] + [f"t_so{k}" for k in range(len(leads))])
        measured = [values["t_clock"] - values[f"t_so{k}"] for k in range(len(leads))]
        delays = [values.get(f"t_q{k}", math.inf) - values["t_clock"] for k in range(len(leads))]
        return setup_time(measured, delays), delays[int(np.argmax(measured))]

    # the read bench's circuit at the corner

    def read_bench(self, vdd, temp):
        text = (ROOT / "benches" / "read.sp").read_text()
        lines = text.splitlines()

        # Take the array from the corner's netlist, as the read bench gets it.
        kept = [line for line in lines[1:] if "cells/array16x16.sp" not in line]
        body = "\n".join(kept).replace("$ROOT", str(ROOT))
        deck = f"""{lines[0]}
.include {self.header}
.include {self.netlist}
.temp {temp}
.param vdd={vdd}
{body}
"""
        # A sense output that never rises fails the deck's access measure, so its exit
        # status is not judged. The last line it prints shows that the run reached its end.
        values = self.simulate(f"read_{self.tag(vdd, temp)}", deck, ["q_read", "timepoints"],
                               any_exit=True)
        if values["q_read"] < vdd / 2 or "access_ns" not in values:
            return {"read_one": False}
        return {"read_one": True, "access": values["access_ns"] * 1e-9}

    # read-current and trip spread from copies inside one sample

    def spread(self, vdd, temp, column):
        """Read-current and trip spread of copies, each with its own mismatch.

        A transient from power-up replaces the operating point, which failed to converge
        for 64 flops in some samples. Each sense copy has its output tied back to its
        input, so it settles at its own switching point, whose spread is that of the trip
        within a few percent.
        """
        name = f"spread_{self.tag(vdd, temp)}"
        middle = (vdd + column["v_trip"]) / 2
        settled = 20e-9
        lines = [f"vdd VDD 0 pwl(0 0 1n {vdd})"]
        for k in range(READ_COPIES):
            lines += [f"xcell{k} VDD VDD VDD 0 RBLC{k} 0 VDD 0 bitcell8t",
                      f"vr{k} RBLC{k} 0 pwl(0 0 1n {middle:.6f})"]
        for k in range(TRIP_COPIES):
            lines += [f"xsense{k} TRIP{k} VDD 0 TRIP{k} QS{k} VDD 0 rbl_sense",
                      f"cq{k} QS{k} 0 10f"]
        control = [f"tran 0.5n {settled * 1e9:g}n uic"]
        control += [f"meas tran cell{k} find i(vr{k}) at={settled * 1e9:g}n" for k in range(READ_COPIES)]
        control += [f"meas tran trip{k} find v(TRIP{k}) at={settled * 1e9:g}n" for k in range(TRIP_COPIES)]
        values = self.simulate(name, self.deck("spread", vdd, temp, "\n".join(lines), "\n".join(control)),
                               [f"cell{k}" for k in range(READ_COPIES)] + [f"trip{k}" for k in range(TRIP_COPIES)])

        # The source takes in what a cell draws from its bitline.
        currents = -np.array([values[f"cell{k}"] for k in range(READ_COPIES)])
        trips = np.array([values[f"trip{k}"] for k in range(TRIP_COPIES)])
        if np.any((trips <= 0.0) | (trips >= vdd)):
            raise RuntimeError(f"{name}: a sense copy did not settle between the rails")
        return {"sigma_read": float(np.std(currents, ddof=1) / np.mean(currents)),
                "sigma_trip": float(np.std(trips, ddof=1)), "read_copies": READ_COPIES,
                "trip_copies": TRIP_COPIES, "currents": currents, "v_rbl": middle}

    # read-stack current against an offset on the read driver's gate

    def offset_sweep(self, vdd, temp, v_rbl):
        """Current of the cell's read stack with the driver's gate moved off VDD.

        One stack with the cell's RA and RD sizes and no mismatch draw (mm_ok=0), so the
        map is the nominal device's in a sampled run too. Its current at zero offset is
        the copies' reference.
        """
        name = f"offsets_{self.tag(vdd, temp)}"
        # The driver's source returns through a source of its own, so junction leakage
        # to the substrate is not counted as stack current.
        lines = [f"vdd VDD 0 {vdd}", f"vrbl RBLS 0 {v_rbl:.6f}", f"vg GATE 0 {vdd}", "vfoot FOOTS 0 0",
                 "xra RBLS VDD rn 0 sg13_lv_nmos w=0.20u l=0.13u mm_ok=0",
                 "xrd rn GATE FOOTS 0 sg13_lv_nmos w=0.20u l=0.13u mm_ok=0"]
        low, high = OFFSET_RANGE
        control = f"""dc vg {vdd * (1 + low):.4f} {vdd + high:.4f} {OFFSET_STEP}
wrdata {name}.txt i(vfoot)
echo sweep_done = 1"""
        self.simulate(name, self.deck("offsets", vdd, temp, "\n".join(lines), control), ["sweep_done"])
        return offset_ratios(self.folder / f"{name}.txt", vdd)
