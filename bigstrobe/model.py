"""Read timing model of the macro, with its parameters from block simulations."""

import argparse
import json
import math
import os
import sys
from pathlib import Path

import numpy as np
from scipy.special import log_ndtr

from bigstrobe import model_blocks, replica_read
from bigstrobe.replica_read import SPEC_TEMP, SPEC_VDD, TAPS, net_capacitance, signoff_environment

BER_VDD = (0.8, 0.9, 1.0, 1.1, 1.2, 1.32)

# The supply sweep costs six sets of block runs, so it runs outside the sign-off (make
# datasheet), in the first mismatch sample of two corners only.
BER_CORNERS = ("tt", "ss")
BER_SEED = "1"

# A bitline that never reaches the trip is late by the whole low phase at 20 MHz.
WINDOW = 25e-9


# read access

def discharge_time(c_rbl, vdd, v_trip, i_read, i_keeper, i_leak):
    """Time for the read bitline to fall from VDD to the sense trip.

    i_leak is the current the idle cells of the column draw against the discharge, so it
    is negative where they help it. A net current at or below zero gives no crossing.
    """
    i_net = i_read - i_keeper - i_leak
    if i_net <= 0.0:
        return math.inf
    return c_rbl * (vdd - v_trip) / i_net


def net_current(column):
    """Read current of a column less its keeper's and idle cells' currents."""
    return column["i_read"] - column["i_keeper"] - column["i_leak"]


def access_time(column):
    """Read wordline to sense output of one column.

    The wordline's onset is the read current lost while the wordline rises past its 50%
    point, the discharge runs from VDD to the trip, and the sense delay from the trip to
    the sense output's 50% point.
    """
    return column["t_wl"] + discharge_time(column["c_rbl"], column["vdd"], column["v_trip"],
                                           column["i_read"], column["i_keeper"],
                                           column["i_leak"]) + column["t_inv"]


def worst_column(accesses):
    """Index and access of the slowest column."""
    if not accesses:
        raise ValueError("no column to pick from")
    index = max(range(len(accesses)), key=lambda k: accesses[k])
    return index, accesses[index]


# strobe and calibration

def strobe_time(t_fixed, code, t_tap):
    return t_fixed + code * t_tap


def calibrated_code(t_fixed, t_tap, t_replica):
    """First code whose strobe follows the replica crossing, plus one, and the fail flag."""
    strobes = [strobe_time(t_fixed, code, t_tap) for code in range(TAPS)]
    return replica_read.calibrated_code(strobes, 0.0, t_replica)


def read_deadline(strobe, code):
    """Latest SO edge a data flop takes: a setup time before STROBE_RD, which follows STROBE."""
    return (strobe_time(strobe["t_fixed"], code, strobe["t_tap"]) + strobe["t_read_strobe"]
            - strobe["t_setup"])


def strobe_code(strobe, t_replica):
    """The calibrated code from the replica's crossing alone.

    The setup block's linear bitline ramp is slower through the trip than the replica's
    own bitline, and with its setup on the replica's flop the codes at ss and sf came out
    one above the transistor calibration's, so the replica's flop is given none.
    """
    return calibrated_code(strobe["t_fixed"], strobe["t_tap"], t_replica)


def strobe_margin(strobe, code, access):
    """Read deadline less the worst column's access, a whole window late if it never crosses."""
    return read_deadline(strobe, code) - min(access, WINDOW)


# spread and bit errors

def access_sigma(column, sigma_read, sigma_trip):
    """Spread of the access from the read current's relative sigma and the trip's sigma.

    From t = C (VDD - Vtrip) / I: dt/dI = -t / I and dt/dVtrip = -C / I.
    """
    i_net = net_current(column)
    if i_net <= 0.0:
        return math.inf
    swing = column["vdd"] - column["v_trip"]
    from_read = column["c_rbl"] * swing / i_net * sigma_read * column["i_read"] / i_net
    from_trip = column["c_rbl"] * sigma_trip / i_net
    return math.hypot(from_read, from_trip)


# margin as a read-current shortfall

# Half-width of the searched space in sigma of each spread, and its coarse and fine steps.
SEARCH_SIGMA = 10.0
COARSE_STEPS = 81
FINE_STEP = 0.02


def required_read_current(column, deadline):
    """Read current at which the column's sense output rises exactly at the deadline.

    From t_wl + C (VDD - Vtrip) / (I - I_keeper - I_leak) + t_inv = deadline. A deadline
    that comes before the wordline and sense delays alone needs an infinite current.
    """
    t_discharge = deadline - column["t_wl"] - column["t_inv"]
    if t_discharge <= 0.0:
        return math.inf
    return (column["c_rbl"] * (column["vdd"] - column["v_trip"]) / t_discharge
            + column["i_keeper"] + column["i_leak"])


class OffsetMap:
    """Read-stack current against an offset on the read driver's gate, from a block sweep.

    ratios are currents over the current at zero offset. Both directions interpolate
    the sweep, and a ratio outside it is held at the sweep's end, which understates the
    offset and so the margin.
    """

    def __init__(self, offsets, ratios):
        offsets = np.asarray(offsets, dtype=float)
        ratios = np.asarray(ratios, dtype=float)
        if offsets.size < 3 or offsets.size != ratios.size:
            raise ValueError("offset sweep too short or ragged")
        if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(ratios))):
            raise ValueError("offset sweep holds a value that is not a number")
        if not (np.all(np.diff(offsets) > 0) and np.all(np.diff(ratios) > 0)):
            raise ValueError("stack current does not rise with the gate offset")
        if not offsets[0] < 0.0 < offsets[-1] or ratios[0] <= 0.0:
            raise ValueError("offset sweep does not span zero with a positive current")
        self.offsets = offsets
        self.ratios = ratios

    def ratio(self, offset):
        return float(np.interp(offset, self.offsets, self.ratios))

    def offset(self, ratio):
        if ratio <= 0.0:
            return float(self.offsets[0])
        return float(np.interp(math.log(ratio), np.log(self.ratios), self.offsets))

    def copy_offsets(self, currents, reference):
        """Gate offsets that give the copies' currents against the nominal stack's."""
        currents = np.asarray(currents, dtype=float)
        if currents.size < 3 or np.any(~np.isfinite(currents)) or np.any(currents <= 0.0):
            raise ValueError("copies' read currents missing or not positive")
        if not reference > 0.0:
            raise ValueError(f"nominal read current not positive: {reference}")
        return np.array([self.offset(current / reference) for current in currents])


def with_read_ratio(column, ratio):
    return dict(column, i_read=column["i_read"] * ratio)


def failing_offset(column, deadline, offsets, trip_shift=0.0):
    """Gate offset of the column's read stack at which it just meets the deadline."""
    shifted = dict(column, v_trip=column["v_trip"] + trip_shift)
    required = required_read_current(shifted, deadline)
    if math.isinf(required):
        return math.inf
    return offsets.offset(required / column["i_read"])


def current_margin(column, replica, strobe, offsets, sigma_offset, sigma_trip, replica_stacks=4):
    """Distance in sigma to the nearest mismatch that makes the column miss its strobe.

    Three spreads are searched together: the column's read-stack offset (sigma_offset),
    its sense trip (sigma_trip) and the mean offset of the replica's stacks, which moves
    the calibrated code. For each trip and replica draw the column's offset at which its
    sense output meets the strobe follows from its equation, and the margin is the
    smallest length of the three draws at the point of failure. A draw where the
    nominal column already fails counts its column term as zero.
    """
    if sigma_offset <= 0.0 or sigma_trip < 0.0 or replica_stacks < 1:
        raise ValueError(f"spreads not usable: {sigma_offset}, {sigma_trip}, {replica_stacks}")
    sigma_replica = sigma_offset / math.sqrt(replica_stacks)

    def distance(x_trip, x_replica):
        t_replica = access_time(with_read_ratio(replica, offsets.ratio(x_replica * sigma_replica)))
        code, _ = strobe_code(strobe, t_replica)
        x_column = failing_offset(column, read_deadline(strobe, code), offsets,
                                  x_trip * sigma_trip) / sigma_offset
        return math.sqrt(min(x_column, 0.0) ** 2 + x_trip ** 2 + x_replica ** 2), x_column

    # coarse grid, then a fine one around its least point
    grid = np.linspace(-SEARCH_SIGMA, SEARCH_SIGMA, COARSE_STEPS)
    trips = grid if sigma_trip > 0.0 else [0.0]
    best = min((distance(x_trip, x_replica)[0], x_trip, x_replica)
               for x_trip in trips for x_replica in grid)
    span = 2 * (grid[1] - grid[0])
    fine = np.arange(-span, span + FINE_STEP / 2, FINE_STEP)
    fine_trips = [best[1] + step for step in fine] if sigma_trip > 0.0 else [0.0]
    best = min((distance(x_trip, x_replica)[0], x_trip, x_replica)
               for x_trip in fine_trips for x_replica in (best[2] + step for step in fine))
    sigma, x_trip, x_replica = best
    x_column = distance(x_trip, x_replica)[1]
    return {"margin_sigma": sigma, "x_trip": x_trip, "x_replica": x_replica, "x_column": x_column}


def copies_uncertainty(result, read_copies, trip_copies):
    """Standard error of a margin in sigma that comes from the copies' sample sigmas.

    A sample sigma of n copies errs by 1 / sqrt(2 (n - 1)) of itself. At the least point
    the margin moves by x_i^2 / margin per unit of relative error in spread i, and the
    read stack and the replica share the read-copies' sigma.
    """
    if read_copies < 2 or trip_copies < 2:
        raise ValueError(f"too few copies: {read_copies}, {trip_copies}")
    margin = result["margin_sigma"]
    if margin <= 0.0:
        return 0.0
    read = (min(result["x_column"], 0.0) ** 2 + result["x_replica"] ** 2) / margin
    trip = result["x_trip"] ** 2 / margin
    return math.sqrt(read ** 2 / (2 * (read_copies - 1)) + trip ** 2 / (2 * (trip_copies - 1)))


def margin_sigma(margin, sigma):
    if sigma <= 0.0 or not math.isfinite(sigma):
        raise ValueError(f"no spread to divide by: {sigma}")
    return margin / sigma


def linear_margin_sigma(margin, sigma):
    """The linearised figure, or None where the spread is not finite."""
    if not (math.isfinite(sigma) and sigma > 0.0):
        return None
    return margin / sigma


def bit_error_rate(margin, sigma):
    """Gaussian tail beyond the margin, a model figure."""
    return 0.5 * math.erfc(margin_sigma(margin, sigma) / math.sqrt(2.0))


def log10_bit_error_rate(ratio):
    """Decimal logarithm of the tail beyond ratio sigma, where the rate itself underflows."""
    return float(log_ndtr(-ratio)) / math.log(10.0)


# drift

def drift_table(points):
    """Margin of the code found at each point when applied at each other point.

    points maps a name to its strobe figures, t_replica and worst access.
    """
    table = {}
    for found_at, found in points.items():
        code, _ = strobe_code(found, found["t_replica"])
        for used_at, used in points.items():
            if used_at != found_at:
                table[(found_at, used_at)] = (code, strobe_margin(used, code, used["access"]))
    return table


# parameters of one point

def parameters(run, vdd, temp):
    """Every model parameter at one supply and temperature, from the block simulations."""
    sense = run.sense(vdd, temp)
    column = run.column(vdd, temp, sense["v_trip"])
    replica = run.replica(vdd, temp, sense["v_trip"])
    strobe = run.strobe(vdd, temp)

    columns = []
    for index in model_blocks.COLUMNS:
        columns.append({
            "vdd": vdd, "v_trip": sense["v_trip"], "i_keeper": sense["i_keeper"],
            "c_rbl": column[index]["c_rbl"], "i_read": column[index]["i_read"],
            "t_wl": column[index]["t_wl"],
            "i_leak": idle_leak(column[index]["draw_idle"], sense["i_keeper"]),
        })
    replica_column = {
        "vdd": vdd, "v_trip": sense["v_trip"], "i_keeper": sense["i_keeper"],
        "c_rbl": replica["c_rbl"], "i_read": replica["i_read"], "t_wl": replica["t_wl"],
        "i_leak": idle_leak(replica["draw_idle"], sense["i_keeper"]),
    }

    # The sense delay depends on the bitline's slope at the trip. A bitline that never
    # falls has no sense edge.
    items = columns + [replica_column]
    falling = [item for item in items if net_slope(item) > 0.0]
    for item in items:
        item["t_inv"] = math.inf
    if falling:
        edges = run.sense_edges(vdd, temp, sense["v_trip"], [net_slope(item) for item in falling])
        for item, t_inv in zip(falling, edges):
            item["t_inv"] = t_inv

    accesses = [access_time(c) for c in columns]
    worst, access = worst_column(accesses)
    t_replica = access_time(replica_column)

    # Take the data flop's setup with SO driven from a bitline at the replica's slope,
    # about a third of a column's and near that of a column that only just meets the strobe.
    if net_slope(replica_column) <= 0.0:
        raise ValueError(f"the replica bitline never reaches the trip at {vdd} V, {temp} C")
    t_setup, t_strobe_q = run.setup(vdd, temp, sense["v_trip"], net_slope(replica_column),
                                    replica_column["t_inv"])
    strobe = dict(strobe, t_setup=t_setup)
    code, failed = strobe_code(strobe, t_replica)
    return {
        "vdd": vdd, "temp": temp, "columns": columns, "accesses": accesses, "worst": worst,
        "access": access, "replica": replica_column, "t_replica": t_replica,
        "t_replica_circuit": strobe["t_replica_circuit"], "t_fixed": strobe["t_fixed"],
        "t_tap": strobe["t_tap"], "t_read_strobe": strobe["t_read_strobe"],
        "t_setup": strobe["t_setup"], "t_strobe_q": t_strobe_q, "code": code, "cal_fail": failed,
        "margin": strobe_margin(strobe, code, access),
    }


def idle_leak(draw_idle, i_keeper):
    """Idle cells' current against the discharge, from the column's draw with its keeper on."""
    return -(draw_idle + i_keeper)


def net_slope(column):
    return max(net_current(column), 0.0) / column["c_rbl"]


# figures

def report_point(name, point, out=sys.stderr):
    print(f"{name}: {point['vdd']} V, {point['temp']} C", file=out)
    for index, column in zip(model_blocks.COLUMNS, point["columns"]):
        print(f"  column {index}: C_RBL {column['c_rbl'] * 1e15:.2f} fF, V_trip {column['v_trip']:.4f} V, "
              f"I_read {column['i_read'] * 1e6:.3f} uA, I_keeper {column['i_keeper'] * 1e9:.1f} nA, "
              f"I_leak {column['i_leak'] * 1e9:.2f} nA, t_wl {column['t_wl'] * 1e12:.0f} ps, "
              f"t_inv {column['t_inv'] * 1e12:.0f} ps", file=out)
    replica = point["replica"]
    print(f"  replica: C {replica['c_rbl'] * 1e15:.2f} fF, I {replica['i_read'] * 1e6:.3f} uA, "
          f"I_leak {replica['i_leak'] * 1e9:.2f} nA, t_wl {replica['t_wl'] * 1e12:.0f} ps, "
          f"t_inv {replica['t_inv'] * 1e12:.0f} ps, model {point['t_replica'] * 1e9:.3f} ns, "
          f"circuit {point['t_replica_circuit'] * 1e9:.3f} ns", file=out)
    print(f"  strobe: t_fixed {point['t_fixed'] * 1e9:.3f} ns, t_tap {point['t_tap'] * 1e9:.4f} ns, "
          f"STROBE to STROBE_RD {point['t_read_strobe'] * 1e12:.0f} ps, "
          f"flop setup {point['t_setup'] * 1e12:.0f} ps, strobe to Q {point['t_strobe_q'] * 1e12:.0f} ps, "
          f"code {point['code']}{' (fail)' if point['cal_fail'] else ''}, worst column "
          f"{model_blocks.COLUMNS[point['worst']]}, access {point['access'] * 1e9:.3f} ns, "
          f"margin {point['margin'] * 1e9:.3f} ns", file=out)


def summary(point):
    """The figures of one point, for the run's record."""
    keys = ("vdd", "temp", "access", "code", "cal_fail", "margin", "t_fixed", "t_tap", "t_replica",
            "t_replica_circuit", "t_read_strobe", "t_setup", "t_strobe_q")
    record = {key: point[key] for key in keys}
    record["cal_fail"] = bool(record["cal_fail"])
    record["columns"] = point["columns"]
    return record


def point_name(vdd, temp):
    return f"{vdd:g} V {temp:g} C"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--point", action="store_true",
                        help="the corner's own point only, with no read bench, drift table or spread")
    parser.add_argument("--sweep", action="store_true",
                        help="also the bit-error rate against supply, in the first sample at tt and ss")
    args = parser.parse_args(argv)
    folder, header, netlist, vdd, temp = signoff_environment("model")
    folder, header, netlist = Path(folder), Path(header), Path(netlist)
    corner = os.environ.get("SIGNOFF_CORNER")
    if not corner:
        sys.exit("model: signoff environment incomplete: SIGNOFF_CORNER")

    try:
        header_text = header.read_text()
        netlist_text = netlist.read_text()
        replica_wire = net_capacitance(netlist_text, "RBL15")
        if replica_wire <= 0.0:
            raise ValueError("no capacitance on RBL15 of array16x16: the array is not extracted")
        sampled = "_mismatch" in header_text
        drawn = model_blocks.BlockRun(folder, header, netlist, netlist_text, replica_wire)

        # A sampled run takes its point from the nominal design and only its spreads from
        # the copies, so that each spread is counted once.
        run = drawn
        if sampled:
            nominal = folder / "nominal_header.spice"
            nominal.write_text(model_blocks.nominal_header(header_text))
            run = model_blocks.BlockRun(folder, nominal, netlist, netlist_text, replica_wire)

        print(f"model: {corner} at {vdd} V, {temp} C, "
              f"{'nominal point, spreads from one mismatch sample' if sampled else 'no mismatch'}",
              file=sys.stderr)
        own = parameters(run, vdd, temp)
        report_point("corner point", own)
        figures = {
            "model_access_ns": own["access"] * 1e9,
            "model_code": own["code"],
            "model_cal_fail": int(own["cal_fail"]),
            "model_margin_ns": own["margin"] * 1e9,
            "margin_taps": own["margin"] / own["t_tap"],
            "model_replica_ns": own["t_replica"] * 1e9,
            "tap_ns": own["t_tap"] * 1e9,
            "read_strobe_ps": own["t_read_strobe"] * 1e12,
            "setup_ps": own["t_setup"] * 1e12,
            "strobe_to_q_ps": own["t_strobe_q"] * 1e12,
        }
        if math.isfinite(own["t_replica_circuit"]):
            figures["circuit_replica_ns"] = own["t_replica_circuit"] * 1e9
        record = {"corner": corner, "vdd": vdd, "temp": temp, "sampled": sampled,
                  "points": [summary(own)]}
        if sampled and not args.point:
            sweep = args.sweep and corner in BER_CORNERS and os.environ.get("SIGNOFF_SEED") == BER_SEED
            figures.update(sampled_figures(run, drawn, own, sweep, vdd, temp, record))
        elif not args.point:
            figures.update(corner_figures(run, own, vdd, temp, record))

        # Keep the run's points beside its logs for the datasheet's plots.
        (folder / "model.json").write_text(json.dumps(record, indent=1, default=str))
    except (OSError, ValueError, RuntimeError) as error:
        sys.exit(f"model: {error}")

    report_figures(figures)


def report_figures(figures):
    """Print each figure, and say why one that could not be computed is missing."""
    for name, value in figures.items():
        if value is None:
            print(f"model: no {name}, its spread is not finite", file=sys.stderr)
        elif math.isfinite(value):
            print(f"{name} = {value:.6g}")
        else:
            print(f"model: no {name}, the bitline never reaches the trip", file=sys.stderr)


def corner_figures(run, own, vdd, temp, record):
    """Agreement with the read bench's circuit, and the drift table, without mismatch."""
    figures = {}
    circuit = run.read_bench(vdd, temp)
    if circuit["read_one"]:
        figures["circuit_access_ns"] = circuit["access"] * 1e9
        record["circuit_access"] = circuit["access"]
        figures["access_error_pct"] = abs(own["access"] - circuit["access"]) / circuit["access"] * 100.0
    else:
        # A circuit that reads wrong has no access to compare with.
        print("model: the read bench's circuit read row 15 wrong, so no agreement figure", file=sys.stderr)
        figures["circuit_read_errors"] = 1

    # code found at each supply and temperature extreme, applied at the others
    points = {}
    for supply in SPEC_VDD:
        for corner_temp in SPEC_TEMP:
            name = point_name(supply, corner_temp)
            if math.isclose(supply, vdd) and math.isclose(corner_temp, temp):
                points[name] = own
            else:
                points[name] = parameters(run, supply, corner_temp)
                report_point(name, points[name])
                record["points"].append(summary(points[name]))
    table = drift_table(points)
    print("model: drift table (model figure): code found at, used at, margin", file=sys.stderr)
    record["drift"] = []
    for (found_at, used_at), (code, margin) in table.items():
        print(f"  drift {found_at} -> {used_at}: code {code}, margin {margin * 1e9:.3f} ns", file=sys.stderr)
        record["drift"].append({"found_at": found_at, "used_at": used_at, "code": code, "margin": margin})
    figures["drift_margin_min_ns"] = min(margin for _, margin in table.values()) * 1e9
    return figures


def least_margin(results):
    """The measured column with the smallest margin in sigma."""
    if not results:
        raise ValueError("no column margin to pick from")
    return min(results, key=lambda result: result["margin_sigma"])


def failing_ratio(offsets, result, sigma_offset):
    """Share of its read current that the column keeps at its point of failure."""
    if not math.isfinite(result["x_column"]):
        return math.inf
    return offsets.ratio(result["x_column"] * sigma_offset)


def failing_slope(column, offsets, result, sigma_offset):
    """Bitline slope of the column at its point of failure, or zero where it has none."""
    ratio = failing_ratio(offsets, result, sigma_offset)
    if not math.isfinite(ratio):
        return 0.0
    return net_slope(with_read_ratio(column, ratio))


# The failing slope is settled when the failing read current moves by less than this.
SETTLED_SHARE = 0.01
SLOPE_PASSES = 8


def shortfall_margin(run, point, offsets, sigma_offset, sigma_trip):
    """Margin in sigma of the measured columns, each with the sense delay of its failing slope.

    A column that only just meets the strobe falls slowly through the trip, and the
    sense inverter is then slower than at the nominal slope. The search is repeated with
    the delay of each new failing slope until the failing read current settles.
    """
    args = (point["replica"], point, offsets, sigma_offset, sigma_trip)
    columns = [dict(column) for column in point["columns"]]
    results = [current_margin(column, *args) for column in columns]
    passes = 1
    while True:
        slopes = [failing_slope(column, offsets, result, sigma_offset)
                  for column, result in zip(columns, results)]
        falling = [k for k, slope in enumerate(slopes) if slope > 0.0]
        if not falling:
            break
        if passes == SLOPE_PASSES:
            raise RuntimeError(f"the failing slope did not settle in {SLOPE_PASSES} passes")
        passes += 1
        edges = run.sense_edges(point["vdd"], point["temp"], columns[0]["v_trip"],
                                [slopes[k] for k in falling], purpose=f"failing_edges{passes}")
        moved = 0.0
        for k, t_inv in zip(falling, edges):
            before = failing_ratio(offsets, results[k], sigma_offset)
            columns[k] = dict(columns[k], t_inv=t_inv)
            results[k] = dict(current_margin(columns[k], *args), t_inv=t_inv)
            moved = max(moved, abs(failing_ratio(offsets, results[k], sigma_offset) / before - 1.0))
        if moved < SETTLED_SHARE:
            break
    for k, result in enumerate(results):
        result["column"] = model_blocks.COLUMNS[k]
        result["read_ratio"] = failing_ratio(offsets, result, sigma_offset)
        result["held"] = result["x_column"] * sigma_offset <= offsets.offsets[0] + 1e-9
        result["passes"] = passes
    return least_margin(results)


def point_margin(run, drawn, point, vdd, temp):
    """Spread of the sample's copies and the nominal point's margin in sigma, both ways."""
    worst = point["columns"][point["worst"]]
    spread = drawn.spread(vdd, temp, worst)
    offsets, ratios, reference = run.offset_sweep(vdd, temp, spread["v_rbl"])
    offsets = OffsetMap(offsets, ratios)
    copy_offsets = offsets.copy_offsets(spread["currents"], reference)
    sigma_offset = float(np.std(copy_offsets, ddof=1))
    margin = shortfall_margin(run, point, offsets, sigma_offset, spread["sigma_trip"])
    margin["uncertainty"] = copies_uncertainty(margin, spread["read_copies"], spread["trip_copies"])
    margin["median_offset"] = float(np.median(copy_offsets))
    linear = access_sigma(worst, spread["sigma_read"], spread["sigma_trip"])
    return spread, sigma_offset, margin, linear


def sampled_figures(run, drawn, own, sweep, vdd, temp, record):
    """Margin in sigma of the nominal point with spreads from this sample's copies, and the
    bit-error rate against supply."""
    spread, sigma_offset, margin, linear = point_margin(run, drawn, own, vdd, temp)
    print(f"model: margin {margin['margin_sigma']:.2f} +- {margin['uncertainty']:.2f} sigma "
          f"(from {spread['read_copies']} read and {spread['trip_copies']} sense copies) at column "
          f"{margin['column']}, read stack at {margin['x_column']:.2f} sigma ({margin['read_ratio'] * 100:.1f}% "
          f"of its current), trip at {margin['x_trip']:.2f} sigma, replica at {margin['x_replica']:.2f} "
          f"sigma, failing slope settled in {margin['passes']} passes"
          + (", held at the end of the offset sweep, so understated" if margin["held"] else ""),
          file=sys.stderr)
    print(f"model: the copies' median gate offset is {margin['median_offset'] * 1e3:.2f} mV from the "
          f"nominal stack's", file=sys.stderr)
    linear_figure = linear_margin_sigma(own["margin"], linear)
    figures = {
        "sigma_read_pct": spread["sigma_read"] * 100.0,
        "sigma_trip_mv": spread["sigma_trip"] * 1e3,
        "sigma_offset_mv": sigma_offset * 1e3,
        "failing_read_pct": margin["read_ratio"] * 100.0,
        "margin_sigma": margin["margin_sigma"],
        "margin_sigma_uncertainty": margin["uncertainty"],
        "slope_passes": margin["passes"],
        "access_sigma_ps": linear * 1e12,
        "linear_margin_sigma": linear_figure,
    }
    record["spread"] = {"sigma_read": spread["sigma_read"], "sigma_trip": spread["sigma_trip"],
                        "sigma_offset": sigma_offset, "access_sigma": linear,
                        "read_copies": spread["read_copies"], "trip_copies": spread["trip_copies"],
                        "margin": dict(margin)}
    if not sweep:
        return figures

    record["ber"] = []
    print("model: bit-error rate against supply (model figure)", file=sys.stderr)
    for supply in BER_VDD:
        # The corner's own point was measured above, so only the other supplies run again.
        if math.isclose(supply, vdd):
            point, ratio = own, margin["margin_sigma"]
        else:
            point = parameters(run, supply, temp)
            ratio = point_margin(run, drawn, point, supply, temp)[2]["margin_sigma"]
        print(f"  ber {supply:.2f} V: code {point['code']}, access {point['access'] * 1e9:.3f} ns, "
              f"margin {point['margin'] * 1e9:.3f} ns, {ratio:.2f} sigma, "
              f"BER 1e{log10_bit_error_rate(ratio):.1f}", file=sys.stderr)
        record["ber"].append({"vdd": supply, "access": point["access"], "code": point["code"],
                              "margin": point["margin"], "margin_sigma": ratio,
                              "log10_ber": log10_bit_error_rate(ratio)})
    return figures


if __name__ == "__main__":
    main()
