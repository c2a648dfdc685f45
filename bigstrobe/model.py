"""Read timing model of the macro, with its parameters from block simulations."""

import argparse
import json
import math
import os
import sys
from pathlib import Path

from scipy.special import log_ndtr

from bigstrobe import model_blocks, replica_read
from bigstrobe.replica_read import SPEC_TEMP, SPEC_VDD, TAPS, net_capacitance, signoff_environment

BER_VDD = (0.8, 0.9, 1.0, 1.1, 1.2, 1.32)

# The supply sweep costs six sets of block runs, so it runs in the first mismatch sample
# of two corners only.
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


def strobe_margin(t_fixed, code, t_tap, access):
    """Strobe time less the worst column's access, a whole window late if it never crosses."""
    return strobe_time(t_fixed, code, t_tap) - min(access, WINDOW)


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


def margin_sigma(margin, sigma):
    if sigma <= 0.0 or not math.isfinite(sigma):
        raise ValueError(f"no spread to divide by: {sigma}")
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

    points maps a name to its t_fixed, t_tap, t_replica and worst access.
    """
    table = {}
    for found_at, found in points.items():
        code, _ = calibrated_code(found["t_fixed"], found["t_tap"], found["t_replica"])
        for used_at, used in points.items():
            if used_at != found_at:
                table[(found_at, used_at)] = (code, strobe_margin(used["t_fixed"], code, used["t_tap"],
                                                                   used["access"]))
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
    code, failed = calibrated_code(strobe["t_fixed"], strobe["t_tap"], t_replica)
    return {
        "vdd": vdd, "temp": temp, "columns": columns, "accesses": accesses, "worst": worst,
        "access": access, "replica": replica_column, "t_replica": t_replica,
        "t_replica_circuit": strobe["t_replica_circuit"], "t_fixed": strobe["t_fixed"],
        "t_tap": strobe["t_tap"], "code": code, "cal_fail": failed,
        "margin": strobe_margin(strobe["t_fixed"], code, strobe["t_tap"], access),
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
          f"code {point['code']}{' (fail)' if point['cal_fail'] else ''}, worst column "
          f"{model_blocks.COLUMNS[point['worst']]}, access {point['access'] * 1e9:.3f} ns, "
          f"margin {point['margin'] * 1e9:.3f} ns", file=out)


def summary(point):
    """The figures of one point, for the run's record."""
    keys = ("vdd", "temp", "access", "code", "cal_fail", "margin", "t_fixed", "t_tap", "t_replica",
            "t_replica_circuit")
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
        run = model_blocks.BlockRun(folder, header, netlist, netlist_text, replica_wire)

        print(f"model: {corner} at {vdd} V, {temp} C, {'one mismatch sample' if sampled else 'no mismatch'}",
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
        }
        if math.isfinite(own["t_replica_circuit"]):
            figures["circuit_replica_ns"] = own["t_replica_circuit"] * 1e9
        record = {"corner": corner, "vdd": vdd, "temp": temp, "sampled": sampled,
                  "points": [summary(own)]}
        if sampled and not args.point:
            sweep = corner in BER_CORNERS and os.environ.get("SIGNOFF_SEED") == BER_SEED
            figures.update(sampled_figures(run, own, sweep, vdd, temp, record))
        elif not args.point:
            figures.update(corner_figures(run, own, vdd, temp, record))

        # Keep the run's points beside its logs for the datasheet's plots.
        (folder / "model.json").write_text(json.dumps(record, indent=1, default=str))
    except (OSError, ValueError, RuntimeError) as error:
        sys.exit(f"model: {error}")

    for name, value in figures.items():
        if math.isfinite(value):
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


def sampled_figures(run, own, sweep, vdd, temp, record):
    """Margin in sigma from copies inside this sample, and the bit-error rate against supply."""
    worst = own["columns"][own["worst"]]
    spread = run.spread(vdd, temp, worst)
    sigma = access_sigma(worst, spread["sigma_read"], spread["sigma_trip"])
    figures = {
        "sigma_read_pct": spread["sigma_read"] * 100.0,
        "sigma_trip_mv": spread["sigma_trip"] * 1e3,
        "access_sigma_ps": sigma * 1e12,
        "margin_sigma": margin_sigma(own["margin"], sigma),
    }
    record["spread"] = {"sigma_read": spread["sigma_read"], "sigma_trip": spread["sigma_trip"],
                        "access_sigma": sigma}
    if not sweep:
        return figures

    record["ber"] = []
    print("model: bit-error rate against supply (model figure)", file=sys.stderr)
    for supply in BER_VDD:
        point = own if math.isclose(supply, vdd) else parameters(run, supply, temp)
        column = point["columns"][point["worst"]]
        spread = run.spread(supply, temp, column)
        sigma = access_sigma(column, spread["sigma_read"], spread["sigma_trip"])
        ratio = margin_sigma(point["margin"], sigma)
        print(f"  ber {supply:.2f} V: code {point['code']}, access {point['access'] * 1e9:.3f} ns, "
              f"margin {point['margin'] * 1e9:.3f} ns, sigma {sigma * 1e12:.1f} ps, {ratio:.1f} sigma, "
              f"BER 1e{log10_bit_error_rate(ratio):.0f}", file=sys.stderr)
        record["ber"].append({"vdd": supply, "access": point["access"], "code": point["code"],
                              "margin": point["margin"], "sigma": sigma, "margin_sigma": ratio,
                              "ber": bit_error_rate(point["margin"], sigma)})
    return figures


if __name__ == "__main__":
    main()
