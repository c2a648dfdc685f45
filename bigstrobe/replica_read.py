"""Read path against the replica: calibration from the tap times, then reads."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(os.environ.get("ROOT", str(Path(__file__).resolve().parents[1])))
TAPS = 16
SPEC_VDD = (0.9, 1.32)
SPEC_TEMP = (-40.0, 85.0)

# first clock edges of the two-cycle window, in ns
EDGE_NS = 5.0
PERIOD_NS = 50.0
STOP_NS = 55.0
FALL_NS = EDGE_NS + PERIOD_NS / 2

# Q is sampled and its crossing searched from 1 ns before the falling clock, so a flop
# settling after the start is never taken for the read.
SETTLED_NS = FALL_NS - 1.0

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def parse_value(text):
    """SPICE number with an optional scale suffix, such as 1.5f or 2e-15."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?[a-z]*",
                         text.strip().lower())
    if not match:
        raise ValueError(f"not a number: {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def logical_lines(text):
    """Netlist lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def net_capacitance(netlist, net, subckt="array16x16"):
    """Sum of the capacitors on net inside subckt, in F."""
    inside = False
    found = False
    total = 0.0
    for line in logical_lines(netlist):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1].lower() == subckt.lower()
            found = found or inside
            continue
        if keyword == ".ends":
            inside = False
            continue
        if inside and keyword.startswith("c") and len(words) >= 4:
            if net.lower() in (words[1].lower(), words[2].lower()):
                total += parse_value(words[3])
    if not found:
        raise ValueError(f"no subcircuit {subckt} in the netlist")
    return total


def calibrated_code(tap_times, strobe_delay, replica_time):
    """First code whose strobe follows the replica crossing, plus one, and the fail flag."""
    if len(tap_times) != TAPS:
        raise ValueError(f"expected {TAPS} tap times, got {len(tap_times)}")
    for code, tap in enumerate(tap_times):
        if tap + strobe_delay > replica_time:
            if code == TAPS - 1:
                return TAPS - 1, True
            return code + 1, False
    return TAPS - 1, True


def output_delays(read, vdd):
    """Times from RWL15 and from the falling clock to Q15 reading 1 and Q14 reading 0, in s."""
    for name in ("t_wordline", "t_clock", "q_one_before", "q_zero_before"):
        if name not in read:
            raise ValueError(f"read: no {name}")
    if read["q_one_before"] > vdd / 2 or read["q_zero_before"] < vdd / 2:
        raise ValueError("read: Q15 not low or Q14 not high before the read, so no edge can be timed")

    # A Q that never switches is late by the whole window, as the sense output.
    delays = {}
    for bit in ("one", "zero"):
        edge = read.get(f"t_q_{bit}", STOP_NS * 1e-9)
        if edge <= max(read["t_wordline"], read["t_clock"]):
            raise ValueError(f"read: Q of the {bit} crosses before the wordline or the clock")
        delays[f"rwl_to_q_{bit}"] = edge - read["t_wordline"]
        delays[f"clk_to_q_{bit}"] = edge - read["t_clock"]

    # The figures are the slower of the two reads.
    delays["rwl_to_q"] = max(delays["rwl_to_q_one"], delays["rwl_to_q_zero"])
    delays["clk_to_q"] = max(delays["clk_to_q_one"], delays["clk_to_q_zero"])
    return delays


def opposite(value, ends):
    """The other end of a range, for a point at one of its ends."""
    return ends[0] + ends[1] - value


def circuit(calibrate, code):
    """Sources and the macro core for one access, a replica access or a read of row 15."""
    level = lambda bit: "{vdd}" if bit else "0"
    access, idle = ("CAL", "RE") if calibrate else ("RE", "CAL")
    codes = "\n".join(f"vc{bit} CODE{bit} 0 {level((code >> bit) & 1)}" for bit in range(4))
    loads = "\n".join(f"cq{bit} Q{bit} 0 10f" for bit in range(16))
    return f"""
* supply and clock
vdd VDD 0 {{vdd}}
vclk CLK_SRC 0 pulse(0 {{vdd}} {EDGE_NS}n 0.2n 0.2n 24.8n {PERIOD_NS}n)
rclk CLK_SRC CLK 500
vhalf HALF 0 {{vdd/2}}

* registered inputs, changing 0.3 ns after the first rising edge
v{access.lower()}_s {access}_S 0 pwl(0 0 {EDGE_NS + 0.3}n 0 {EDGE_NS + 0.5}n {{vdd}})
r{access.lower()} {access}_S {access}_Q 500
v{idle.lower()} {idle}_Q 0 0
vwe WE_Q 0 0
va A_S 0 pwl(0 0 {EDGE_NS + 0.3}n 0 {EDGE_NS + 0.5}n {{vdd}})
ra0 A_S AQ0 500
ra1 A_S AQ1 500
ra2 A_S AQ2 500
ra3 A_S AQ3 500
{codes}
vdata DQ 0 0

* macro core, data inputs low
xmacro CLK RE_Q WE_Q CAL_Q AQ0 AQ1 AQ2 AQ3
+ DQ DQ DQ DQ DQ DQ DQ DQ DQ DQ DQ DQ DQ DQ DQ DQ
+ CODE0 CODE1 CODE2 CODE3 REP_Q
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 VDD 0 bigstrobe

* output loads
{loads}
"""


def control(calibrate):
    """Measurements of a replica access or a read."""
    common = [
        "set num_threads=1",
        f"tran 5n {STOP_NS}n uic",
        "let vh = v(HALF)[0]",
        "meas tran t_launch when v(xmacro.rwl_rep)=$&vh rise=1",
        "meas tran t_strobe when v(xmacro.strobe)=$&vh rise=1",
        "print t_launch t_strobe",
    ]
    if calibrate:
        taps = [f"meas tran t_tap{k} when v(xmacro.xdelay.t{k})=$&vh rise=1" for k in range(TAPS)]
        return "\n".join(common + taps + [
            "meas tran t_replica when v(xmacro.xreplica.rep_so)=$&vh rise=1",
            "print " + " ".join(f"t_tap{k}" for k in range(TAPS)),
            "print t_replica",
        ])

    # Print each measure that may fail on a line of its own, since ngspice drops a whole
    # print line when one of its vectors is missing.
    return "\n".join(common + [
        "meas tran t_wordline when v(xmacro.rwl15)=$&vh rise=1",
        "meas tran t_sense when v(xmacro.so15)=$&vh rise=1",
        f"meas tran q_one find v(Q15) at={STOP_NS - 1}n",
        f"meas tran q_zero find v(Q14) at={STOP_NS - 1}n",
        "print t_wordline q_one q_zero",
        "print t_sense",
        "meas tran t_clock when v(CLK)=$&vh fall=1",
        f"meas tran q_one_before find v(Q15) at={SETTLED_NS}n",
        f"meas tran q_zero_before find v(Q14) at={SETTLED_NS}n",
        f"meas tran t_q_one when v(Q15)=$&vh rise=1 td={SETTLED_NS}n",
        f"meas tran t_q_zero when v(Q14)=$&vh fall=1 td={SETTLED_NS}n",
        "print t_clock q_one_before q_zero_before",
        "print t_q_one",
        "print t_q_zero",
    ])


# Column 14 starts with a 1 on Q, so its read of a 0 has an edge to time. Every node of
# both latches and of the strobe buffer is set, because a latch set on one side only can
# lose its state in the first steps.
ZERO_READ_STATE = """
.ic v(xmacro.xsense14.m1)=0 v(xmacro.xsense14.m2)={vdd} v(xmacro.xsense14.mf)=0
.ic v(xmacro.xsense14.s1)=0 v(xmacro.xsense14.s2)={vdd} v(xmacro.xsense14.sf)=0
.ic v(xmacro.xsense14.clkb)={vdd} v(xmacro.xsense14.clk)=0 v(Q14)={vdd}
"""


def deck(header, netlist, replica_wire, vdd, temp, calibrate, code=TAPS - 1):
    """A whole deck at one supply and temperature."""
    root = ROOT
    return f"""bigstrobe read path against the replica
.include {header}
.include {netlist}
.include {root}/cells/replica_column.sp
.include {root}/cells/wire_loads.sp
.include {root}/cells/bigstrobe.sp
.temp {temp}
.param vdd={vdd}
.param replica_wire={replica_wire}
{circuit(calibrate, code)}
* Row 15 of column 15 stores 1 and the rest of the column 0.
.include {root}/tests/cases/read_state.sp
.ic v(xmacro.xsense15.s1)={{vdd}} v(xmacro.xsense15.m1)=0
.ic v(xmacro.xdelay.lq)=0 v(xmacro.xdelay.lqb)={{vdd}}
{"" if calibrate else ZERO_READ_STATE}
* Keep the configuration's reltol: at 1e-3 the calibration access stopped on a NaN
* iterate at ss and fs, 0.9 V.
.option gmin=1e-10

* KLU solves the core's equations in about a third of the time of the default solver.
.option klu

.control
{control(calibrate)}
.endc
.end
"""


def printed_values(text):
    """Every 'name = number' line of an ngspice log."""
    values = {}
    for line in text.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?\d+)?)\s*$", line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    return values


def simulate(folder, name, text, needed):
    """Run one deck in folder and return its printed values."""
    path = Path(folder) / f"{name}.sp"
    path.write_text(text)
    print(f"replica_read: running {path.name}", file=sys.stderr)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    (Path(folder) / f"{name}.log").write_text(result.stdout + result.stderr)
    values = printed_values(result.stdout)
    missing = [key for key in needed if key not in values]
    if result.returncode != 0 or missing:
        raise RuntimeError(f"{name}: ngspice exit {result.returncode}, missing {missing}")
    return values


def run(folder, header, netlist_path, vdd, temp, calibrate_vdd, calibrate_temp):
    """Calibrate at one point, read at another, and return the figures."""
    netlist_text = Path(netlist_path).read_text()
    replica_wire = net_capacitance(netlist_text, "RBL15")
    if replica_wire <= 0.0:
        raise ValueError("no capacitance on RBL15 of array16x16: the array is not extracted")

    # calibrate from the tap times at code 15
    taps = [f"t_tap{k}" for k in range(TAPS)]
    calibration = simulate(folder, "calibrate", deck(header, netlist_path, replica_wire,
                                                     calibrate_vdd, calibrate_temp, True),
                           ["t_launch", "t_strobe", "t_replica"] + taps)
    tap_times = [calibration[key] for key in taps]
    strobe_delay = calibration["t_strobe"] - tap_times[-1]
    code, failed = calibrated_code(tap_times, strobe_delay, calibration["t_replica"])
    tap = (tap_times[-1] - tap_times[0]) / (TAPS - 1)

    # read row 15 with that code
    read = simulate(folder, "read", deck(header, netlist_path, replica_wire, vdd, temp, False, code),
                    ["t_launch", "t_strobe", "t_wordline", "q_one", "q_zero",
                     "t_clock", "q_one_before", "q_zero_before"])

    # A sense output that never rises is late by the whole window.
    sense = read.get("t_sense", STOP_NS * 1e-9)
    lead = read["t_strobe"] - sense
    errors = int(read["q_one"] < vdd / 2) + int(read["q_zero"] > vdd / 2)
    delays = output_delays(read, vdd)
    return {
        "code": code,
        "cal_fail": int(failed),
        "replica_wire_ff": replica_wire * 1e15,
        "tap_ns": tap * 1e9,
        "replica_ns": (calibration["t_replica"] - calibration["t_launch"]) * 1e9,
        "access_ns": (sense - read["t_wordline"]) * 1e9,
        "so_lead_ns": lead * 1e9,
        "so_lead_taps": lead / tap,
        "read_errors": errors,
        "rwl_to_q_ns": delays["rwl_to_q"] * 1e9,
        "clk_to_q_ns": delays["clk_to_q"] * 1e9,
        "rwl_to_q_one_ns": delays["rwl_to_q_one"] * 1e9,
        "rwl_to_q_zero_ns": delays["rwl_to_q_zero"] * 1e9,
        "clk_to_q_one_ns": delays["clk_to_q_one"] * 1e9,
        "clk_to_q_zero_ns": delays["clk_to_q_zero"] * 1e9,
    }


def signoff_environment(tool):
    """Run folder, header, netlist, supply and temperature that signoff gives a command."""
    try:
        return (os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]))
    except (KeyError, ValueError) as error:
        sys.exit(f"{tool}: signoff environment incomplete: {error}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--drift", action="store_true",
                        help="calibrate at the opposite supply and temperature extreme")
    args = parser.parse_args(argv)
    folder, header, netlist, vdd, temp = signoff_environment("replica_read")

    calibrate_vdd, calibrate_temp = vdd, temp
    if args.drift:
        if vdd not in SPEC_VDD or temp not in SPEC_TEMP:
            sys.exit(f"replica_read: {vdd} V, {temp} C is no extreme of the range")
        calibrate_vdd, calibrate_temp = opposite(vdd, SPEC_VDD), opposite(temp, SPEC_TEMP)

    try:
        figures = run(folder, header, netlist, vdd, temp, calibrate_vdd, calibrate_temp)
    except (OSError, ValueError, RuntimeError) as error:
        sys.exit(f"replica_read: {error}")
    print(f"calibrated at {calibrate_vdd} V, {calibrate_temp} C, read at {vdd} V, {temp} C",
          file=sys.stderr)
    prefix = "drift_" if args.drift else ""
    for name, value in figures.items():
        print(f"{prefix}{name} = {value:.6g}")


if __name__ == "__main__":
    main()
