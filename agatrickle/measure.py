"""Figures of the modulator benches, computed from ngspice wrdata traces."""

import argparse
import math
import os
import sys
from bisect import bisect_left


class TraceError(ValueError):
    """A simulator trace that can't give the figure asked for."""


# TRACES
def read_traces(path, names):
    """Read a wrdata file of len(names) vectors: time and value for each, a line.

    Returns the common time axis and a dict of value lists by name.
    """
    columns = 2 * len(names)
    times, values = [], {name: [] for name in names}
    with open(path) as trace:
        for number, line in enumerate(trace, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != columns:
                raise TraceError(f"{path}:{number}: expected {columns} columns, got {len(fields)}")
            try:
                numbers = [float(field) for field in fields]
            except ValueError:
                raise TraceError(f"{path}:{number}: not a number: {line.strip()[:60]!r}") from None
            if not all(math.isfinite(value) for value in numbers):
                raise TraceError(f"{path}:{number}: not a finite number: {line.strip()[:60]!r}")
            time = numbers[0]
            if times and time < times[-1]:
                raise TraceError(f"{path}:{number}: time runs backwards")
            times.append(time)
            for index, name in enumerate(names):
                values[name].append(numbers[2 * index + 1])
    if len(times) < 2:
        raise TraceError(f"{path}: no trace")
    return times, values


def value_at(times, values, time):
    """Linear interpolation of a trace at one time inside it."""
    if not times[0] <= time <= times[-1]:
        raise TraceError(f"{time:.4g} s lies outside the trace ({times[0]:.4g} to {times[-1]:.4g} s)")
    index = bisect_left(times, time)
    if times[index] == time:
        return values[index]
    t0, t1 = times[index - 1], times[index]
    return values[index - 1] + (values[index] - values[index - 1]) * (time - t0) / (t1 - t0)


def crossings(times, values, level, rising):
    """Interpolated times at which the trace crosses level in one direction."""
    found = []
    for index in range(1, len(times)):
        before, after = values[index - 1], values[index]
        if (rising and before < level <= after) or (not rising and before > level >= after):
            fraction = (level - before) / (after - before)
            found.append(times[index - 1] + fraction * (times[index] - times[index - 1]))
    return found


def mean_over(times, values, start, stop):
    """Time average of a trace between start and stop (trapezoids)."""
    if not times[0] <= start < stop <= times[-1]:
        raise TraceError(f"window {start:.4g} to {stop:.4g} s is not inside the trace")
    points = [(start, value_at(times, values, start))]
    first, last = bisect_left(times, start), bisect_left(times, stop)
    points += [(times[index], values[index]) for index in range(first, last) if start < times[index] < stop]
    points.append((stop, value_at(times, values, stop)))
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (stop - start)


# ONES DENSITY
def sample_bits(times, values, first, period, count, vdd):
    """Bits at first + k * period, k = 0 .. count - 1.

    A level between 20 % and 80 % of vdd at a sampling instant is no logic
    level, so it raises instead of being rounded to a bit.
    """
    if count < 1 or period <= 0 or vdd <= 0:
        raise ValueError("count, period and vdd must be positive")
    bits = []
    for k in range(count):
        time = first + k * period
        level = value_at(times, values, time) / vdd
        if 0.2 < level < 0.8:
            raise TraceError(f"output at {time:.4g} s is {level:.0%} of vdd, no logic level")
        bits.append(1 if level >= 0.8 else 0)
    return bits


def ones_density(bits):
    if not bits:
        raise ValueError("no bits")
    return sum(bits) / len(bits)


# HOLD DRIFT
def hold_drift(times, phi1, v1p, v1n, vdd, after, cycles):
    """Movement of the differential v1 during hold, cycle by cycle.

    Hold runs from phi1 falling through 90 % of vdd (SW_IN opening) to phi1
    rising through 10 % of vdd (SW_IN closing again). Each hold is compared
    with the integration step that ended it. Returns the worst drift as a
    share of its step in percent, the mean drift over an even number of
    cycles in volts (the part that does not depend on the decision) and the
    mean common mode at the hold starts in volts.
    """
    if cycles < 2 or cycles % 2:
        raise ValueError("cycles must be even and at least 2")
    opens = [t for t in crossings(times, phi1, 0.9 * vdd, rising=False) if t > after]
    closes = [t for t in crossings(times, phi1, 0.1 * vdd, rising=True) if t > after]

    def differential(time):
        return value_at(times, v1p, time) - value_at(times, v1n, time)

    worst, drifts, commons = 0.0, [], []
    for close, next_close in zip(closes, closes[1:]):
        starts = [t for t in opens if close < t < next_close]
        if len(starts) != 1:
            raise TraceError(f"{len(starts)} holds between the closes at {close:.4g} and {next_close:.4g} s")
        step = differential(starts[0]) - differential(close)
        drift = differential(next_close) - differential(starts[0])
        if step == 0:
            raise TraceError(f"no integration step before the hold at {starts[0]:.4g} s")
        worst = max(worst, abs(drift / step) * 100)
        drifts.append(drift)
        commons.append((value_at(times, v1p, starts[0]) + value_at(times, v1n, starts[0])) / 2)
        if len(drifts) == cycles:
            break
    if len(drifts) < cycles:
        raise TraceError(f"only {len(drifts)} whole holds after {after:.4g} s, {cycles} needed")
    return worst, sum(drifts) / len(drifts), sum(commons) / len(commons)


# BOOT CAPACITORS
def boot_cycles(times, boots, samples, share=0.95):
    """First cycle from which every boot voltage stays at share of its final value.

    boots is a list of traces of bootstrap capacitor voltages, samples the
    instants (one a cycle, counted from 1) at which they are compared. The
    final value is that at the last instant.
    """
    if len(samples) < 2:
        raise ValueError("at least two sampling instants are needed")
    latest = 0
    for boot in boots:
        levels = [value_at(times, boot, time) for time in samples]
        final = levels[-1]
        if final <= 0:
            raise TraceError("a boot capacitor ends uncharged")
        cycle = len(levels)
        while cycle > 1 and levels[cycle - 2] >= share * final:
            cycle -= 1
        latest = max(latest, cycle)
    return latest


# LOOP PARAMETERS
def cycle_rows(times, v1p, v1n, qp, vin, vfb, first, period, count, vdd, bit_after):
    """Regression rows of one step run, one a cycle.

    v1 is sampled at first + k * period, the same phase every cycle, so charge that SW_IN
    takes at closing and returns at opening cancels within a row. The decision of cycle k
    is read from qp at bit_after past the k-th sample, inside phi1; qp high subtracts vfb.
    Returns (v1 before, vin, feedback, change of v1) for k = 0 .. count - 1.
    """
    if vfb <= 0:
        raise ValueError("vfb must be positive")
    bits = sample_bits(times, qp, first + bit_after, period, count, vdd)

    def differential(time):
        return value_at(times, v1p, time) - value_at(times, v1n, time)

    rows = []
    for k, bit in enumerate(bits):
        start = first + k * period
        before = differential(start)
        rows.append((before, vin, vfb if bit else -vfb, differential(start + period) - before))
    return rows


def _solve(matrix, vector):
    """Gauss-Jordan with partial pivoting. A singular system raises."""
    size = len(vector)
    rows = [list(map(float, row)) + [float(value)] for row, value in zip(matrix, vector)]
    scale = max(abs(value) for row in rows for value in row[:size]) or 1.0
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(rows[row][column]))
        if abs(rows[pivot][column]) < 1e-12 * scale:
            raise TraceError("the step runs do not separate the loop parameters")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for row in range(size):
            if row != column:
                factor = rows[row][column] / rows[column][column]
                rows[row] = [a - factor * b for a, b in zip(rows[row], rows[column])]
    return [rows[index][size] / rows[index][index] for index in range(size)]


def fit_loop(rows):
    """Least-squares fit of v1[n] - v1[n-1] = (beta - 1) v1[n-1] + a_in vin - a_fb vfb + c.

    Returns a dict of a_in, a_fb, beta and c with the standard error of c and the rms
    residual. The rows must hold two preloads of v1, two inputs and both decisions.
    """
    if len(rows) < 6:
        raise TraceError(f"{len(rows)} cycles are too few for four parameters")
    regressors = [(before, vin, -feedback, 1.0) for before, vin, feedback, _ in rows]
    changes = [change for *_, change in rows]
    normal = [[sum(x[i] * x[j] for x in regressors) for j in range(4)] for i in range(4)]
    right = [sum(x[i] * y for x, y in zip(regressors, changes)) for i in range(4)]
    leak, a_in, a_fb, c = _solve(normal, right)
    residuals = [y - sum(b * v for b, v in zip((leak, a_in, a_fb, c), x)) for x, y in zip(regressors, changes)]
    variance = sum(r * r for r in residuals) / (len(rows) - 4)
    unit = _solve(normal, [0.0, 0.0, 0.0, 1.0])
    return {"a_in": a_in, "a_fb": a_fb, "beta": 1.0 + leak, "c": c,
            "c_error": math.sqrt(max(variance * unit[3], 0.0)),
            "residual": math.sqrt(sum(r * r for r in residuals) / len(rows))}


# COMMON MODE IN THE LOOP
def common_mode(times, traces, first, period, count, track_before, phase_before):
    """Common modes of the C_SH bottoms, the C_SH tops and v1, cycle by cycle.

    Cycle k starts when phi1 rises at first + k * period. The bottoms are read track_before
    ahead of that rise, at the end of track, and the tops and v1 phase_before ahead of the
    next phi1 fall, at the end of integration. The bottoms are referred to the reference
    midpoint read at the same instant. Returns (lowest, highest) of each, in volts.
    """
    if count < 1 or period <= 0:
        raise ValueError("count and period must be positive")
    falls = [t for t in crossings(times, traces["phi1"], 0.5 * max(traces["phi1"]), rising=False) if t > first]
    if len(falls) < count:
        raise TraceError(f"only {len(falls)} integration phases after {first:.4g} s, {count} needed")

    def mean(first_name, second_name, time):
        return (value_at(times, traces[first_name], time) + value_at(times, traces[second_name], time)) / 2

    bottoms, tops, integrators = [], [], []
    for k in range(count):
        track = first + k * period - track_before
        bottoms.append(mean("bp", "bn", track) - mean("vrefp", "vrefn", track))
        end = falls[k] - phase_before
        tops.append(mean("shp", "shn", end))
        integrators.append(mean("v1p", "v1n", end))
    return {name: (min(values), max(values)) for name, values in
            (("bottom", bottoms), ("top", tops), ("v1", integrators))}


# COMMAND LINE
def _path(name):
    return os.path.join(os.environ.get("SIGNOFF_DIR", ""), name)


def _vdd(args):
    return args.vdd if args.vdd is not None else float(os.environ["SIGNOFF_VDD"])


def _density(args):
    times, traces = read_traces(_path(args.trace), ["dout"])
    bits = sample_bits(times, traces["dout"], args.first_ns * 1e-9, args.period_ns * 1e-9, args.count, _vdd(args))
    print(f"ones_count = {sum(bits)}")
    print(f"ones_density = {ones_density(bits):.6f}")


def _hold(args):
    times, traces = read_traces(_path(args.trace), ["phi1", "v1p", "v1n"])
    worst, fixed, common = hold_drift(
        times, traces["phi1"], traces["v1p"], traces["v1n"], _vdd(args), args.after_ns * 1e-9, args.cycles
    )
    print(f"{args.worst_name} = {worst:.4f}")
    print(f"drift_fixed_uv = {fixed * 1e6:.3f}")
    print(f"v1_cm_mv = {common * 1e3:.3f}")


def _startup(args):
    names = ["bsp", "bsn", "v1p", "v1n"]
    times, traces = read_traces(_path(args.trace), names)
    samples = [(args.first_ns + k * args.period_ns) * 1e-9 for k in range(args.count)]
    print(f"boot_cycles = {boot_cycles(times, [traces['bsp'], traces['bsn']], samples)}")
    release = args.release_ns * 1e-9
    common = (value_at(times, traces["v1p"], release) + value_at(times, traces["v1n"], release)) / 2
    print(f"v1_cm_mv = {common * 1e3:.3f}")


def _power(args):
    names = ["vdd", "isupply", "vrefp", "irefp", "vrefn", "irefn"]
    times, traces = read_traces(_path(args.trace), names)
    start, stop = args.start_ns * 1e-9, (args.start_ns + args.cycles * args.period_ns) * 1e-9

    # ngspice gives a source's current into its positive node, so power
    # delivered is -v * i.
    def delivered(volts, amps):
        product = [-v * i for v, i in zip(traces[volts], traces[amps])]
        return mean_over(times, product, start, stop) * 1e6

    supply = delivered("vdd", "isupply")
    reference = delivered("vrefp", "irefp") + delivered("vrefn", "irefn")
    print(f"supply_uw = {supply:.3f}")
    print(f"reference_uw = {reference:.3f}")
    print(f"total_uw = {supply + reference:.3f}")


def _vfb(args):
    if args.vfb is not None:
        return args.vfb
    return float(os.environ["SIGNOFF_VREFP"]) - float(os.environ["SIGNOFF_VREFN"])


def fit_runs(runs, vfb, first, period, count, vdd, bit_after=3e-9):
    """fit_loop over step runs given as (wrdata path of phi1, v1p, v1n, qp; DC input)."""
    rows = []
    for path, vin in runs:
        times, traces = read_traces(path, ["phi1", "v1p", "v1n", "qp"])
        rows += cycle_rows(times, traces["v1p"], traces["v1n"], traces["qp"], vin, vfb,
                           first, period, count, vdd, bit_after)
    return fit_loop(rows)


def _step(args):
    vdd, vfb = _vdd(args), _vfb(args)
    first, period = args.first_ns * 1e-9, args.period_ns * 1e-9
    runs = []
    for run in args.runs:
        trace, _, vin = run.rpartition("=")
        if not trace:
            raise ValueError(f"a run is TRACE=VIN, not {run!r}")
        runs.append((_path(trace), float(vin)))
    fit = fit_runs(runs, vfb, first, period, args.count, vdd, args.bit_ns * 1e-9)
    worst = 0.0
    for trace in args.hold:
        times, traces = read_traces(_path(trace), ["phi1", "v1p", "v1n", "qp"])
        drift, _, _ = hold_drift(times, traces["phi1"], traces["v1p"], traces["v1n"], vdd, first, args.count)
        worst = max(worst, drift)
    figures = [("a_in", f"{fit['a_in']:.7f}"), ("a_fb", f"{fit['a_fb']:.7f}"), ("beta", f"{fit['beta']:.7f}"),
               ("gain_ratio", f"{fit['a_in'] / fit['a_fb']:.5f}"), ("c_uv", f"{fit['c'] * 1e6:.3f}"),
               ("c_error_uv", f"{fit['c_error'] * 1e6:.3f}"), ("loop_offset_mv", f"{fit['c'] / fit['a_in'] * 1e3:.4f}"),
               ("residual_uv", f"{fit['residual'] * 1e6:.3f}")]
    if args.hold:
        figures.append(("hold_pct", f"{worst:.4f}"))
    for name, value in figures:
        print(f"{args.prefix}{name} = {value}")


def _common_mode(args):
    names = ["phi1", "bp", "bn", "shp", "shn", "v1p", "v1n", "vrefp", "vrefn"]
    times, traces = read_traces(_path(args.trace), names)
    found = common_mode(times, traces, args.first_ns * 1e-9, args.period_ns * 1e-9, args.count,
                        args.track_ns * 1e-9, args.phase_ns * 1e-9)
    for name, (low, high) in found.items():
        print(f"{name}_cm_low_mv = {low * 1e3:.3f}")
        print(f"{name}_cm_high_mv = {high * 1e3:.3f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--vdd", type=float, default=None, help="default: $SIGNOFF_VDD")
    commands = parser.add_subparsers(dest="command", required=True)

    density = commands.add_parser("density", help="ones density of dout")
    density.add_argument("trace")
    density.add_argument("--first-ns", type=float, required=True)
    density.add_argument("--period-ns", type=float, default=10.0)
    density.add_argument("--count", type=int, default=256)
    density.set_defaults(run=_density)

    hold = commands.add_parser("hold", help="v1 drift during hold")
    hold.add_argument("trace")
    hold.add_argument("--after-ns", type=float, required=True)
    hold.add_argument("--cycles", type=int, default=20)
    hold.add_argument("--worst-name", default="drift_pct", help="name printed for the worst drift")
    hold.set_defaults(run=_hold)

    startup = commands.add_parser("startup", help="boot capacitor charging and v1 at release")
    startup.add_argument("trace")
    startup.add_argument("--first-ns", type=float, required=True)
    startup.add_argument("--period-ns", type=float, default=10.0)
    startup.add_argument("--count", type=int, required=True)
    startup.add_argument("--release-ns", type=float, required=True)
    startup.set_defaults(run=_startup)

    power = commands.add_parser("power", help="mean power of supply and references")
    power.add_argument("trace")
    power.add_argument("--start-ns", type=float, required=True)
    power.add_argument("--period-ns", type=float, default=10.0)
    power.add_argument("--cycles", type=int, default=48)
    power.set_defaults(run=_power)

    step = commands.add_parser("step", help="loop parameters and hold drift of the step runs")
    step.add_argument("runs", nargs="+", metavar="TRACE=VIN")
    step.add_argument("--first-ns", type=float, required=True)
    step.add_argument("--period-ns", type=float, default=10.0)
    step.add_argument("--count", type=int, required=True)
    step.add_argument("--bit-ns", type=float, default=3.0)
    step.add_argument("--hold", action="append", default=[], metavar="TRACE", help="a run whose holds give hold_pct; may repeat")
    step.add_argument("--vfb", type=float, default=None, help="default: $SIGNOFF_VREFP - $SIGNOFF_VREFN")
    step.add_argument("--prefix", default="", help="put before every printed name")
    step.set_defaults(run=_step)

    common = commands.add_parser("common-mode", help="common modes of the C_SH plates and v1 in the loop")
    common.add_argument("trace")
    common.add_argument("--first-ns", type=float, required=True, help="first phi1 rise")
    common.add_argument("--period-ns", type=float, default=10.0)
    common.add_argument("--count", type=int, default=256)
    common.add_argument("--track-ns", type=float, default=0.5)
    common.add_argument("--phase-ns", type=float, default=0.1)
    common.set_defaults(run=_common_mode)

    args = parser.parse_args(argv)
    args.run(args)
    return 0


if __name__ == "__main__":
    sys.exit(main())
