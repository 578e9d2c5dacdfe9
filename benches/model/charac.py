#!/usr/bin/python3
"""Processing for the characterisation benches of benches/model/run.sh."""

import argparse
import json
import math
import os
import re
import sys

import numpy as np


class CharacError(Exception):
    pass


# grid and plans

GRID_START_V = 0.40
GRID_STOP_V = 1.30
GRID_STEP_V = 0.05
MEASURED_STEP_V = 0.10
MID_V = 0.90
BANDS = 16


def vctrl_grid(step=GRID_STEP_V):
    count = int(round((GRID_STOP_V - GRID_START_V) / step)) + 1
    return [round(GRID_START_V + k * step, 6) for k in range(count)]


def measured_grid():
    """Vctrl levels of the current staircase. The currents are nearly linear in vctrl, so the tables
    are read between these levels by linear interpolation."""
    return vctrl_grid(MEASURED_STEP_V)


def band_bits(band):
    return [(band >> bit) & 1 for bit in range(4)]


def staircase_levels(grid, mid_v, check_band=None):
    """Levels (band, vctrl) of the current staircase: band 0 up, band 15 down, every band at mid_v."""
    levels = [(0, v) for v in grid]
    levels += [(BANDS - 1, v) for v in reversed(grid)]
    levels += [(band, mid_v) for band in reversed(range(BANDS))]
    if check_band is not None:
        levels += [(check_band, v) for v in grid]
    return levels


def staircase_sources(levels, vdd, hold, edge=100e-12, ramp_v=0.02, ramp_time=20e-9):
    """PWL text for vctrl and the four code bits, the read window of each level, the capacitance
    ramp's windows and the end time. The ramp is added at MID_V in the last level's band."""
    vctrl_points = []
    bit_points = [[] for _ in range(4)]
    windows = []
    time = 0.0

    def add(at, band, vctrl):
        vctrl_points.append((at, vctrl))
        for bit, value in enumerate(band_bits(band)):
            bit_points[bit].append((at, value * vdd))

    for index, (band, vctrl) in enumerate(levels):
        add(time if index == 0 else time + edge, band, vctrl)
        time += hold
        add(time, band, vctrl)
        windows.append((time - 0.1 * hold, time))

    # capacitance ramp
    band = levels[-1][0]
    add(time + edge, band, MID_V)
    time += hold
    add(time, band, MID_V)
    before = (time - 0.1 * hold, time)
    add(time + ramp_time, band, MID_V + ramp_v)
    during = (time + 0.5 * ramp_time, time + ramp_time)
    time += ramp_time + 0.1 * hold
    add(time, band, MID_V + ramp_v)

    def pwl(name, node, points):
        body = " ".join(f"{t:.6e} {v:.6g}" for t, v in points)
        return f"{name} {node} 0 pwl({body})"

    lines = [pwl("Vhold", "vctrl", vctrl_points)]
    lines += [pwl(f"Vc{bit}", f"c{bit}", bit_points[bit]) for bit in range(4)]
    ramp = {"before": before, "during": during, "slope": ramp_v / ramp_time}
    return "\n".join(lines) + "\n", windows, ramp, time


# ngspice output

def read_wrdata(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise CharacError(f"{path}: missing")
    with open(path) as handle:
        header = handle.readline().split()
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise CharacError(f"{path}:{number}: {len(fields)} columns, expected {len(header)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise CharacError(f"{path}:{number}: unparsable number")
    if not rows:
        raise CharacError(f"{path}: no data")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise CharacError(f"{path}: a value is not finite")
    columns = {}
    for name in names:
        if name not in header:
            raise CharacError(f"{path}: no column {name}")
        columns[name] = data[:, header.index(name)]
    columns["time"] = data[:, 0]
    return columns


def window_mean(time, values, start, stop):
    """Mean over a window, read by interpolation, since a settled level may hold only a few steps."""
    if start < time[0] or stop > time[-1] or stop <= start:
        raise CharacError(f"window {start:.4g} s to {stop:.4g} s lies outside the run")
    return float(np.mean(np.interp(np.linspace(start, stop, 21), time, values)))


def crossings(time, values, level, rising=True):
    """Times where values cross level in one direction, by linear interpolation."""
    above = values > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = values[index], values[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def first_after(times, start, stop=math.inf, what="edge"):
    inside = times[(times >= start) & (times < stop)]
    if inside.size == 0:
        raise CharacError(f"no {what} between {start * 1e9:.3f} ns and {stop * 1e9:.3f} ns")
    return float(inside[0])


# tail and pump currents

def level_means(data, windows, names):
    return {name: np.array([window_mean(data["time"], data[name], a, b) for a, b in windows])
            for name in names}


def bilinear_tables(levels, means, grid, mid_v):
    """Tables over every band and the grid from three rows of measured levels.

    At each vctrl a current is taken as affine in the band's coarse current, so band 0 and band 15
    measured over the grid, and every band measured at mid_v, give the whole table.
    """
    index = {level: k for k, level in enumerate(levels)}
    tables = {}
    for name, values in means.items():
        low = np.array([values[index[(0, v)]] for v in grid])
        high = np.array([values[index[(BANDS - 1, v)]] for v in grid])
        low_mid = values[index[(0, mid_v)]]
        high_mid = values[index[(BANDS - 1, mid_v)]]
        if not high_mid > low_mid:
            raise CharacError(f"{name}: band 15 does not carry more than band 0 at {mid_v} V")
        table = np.zeros((BANDS, len(grid)))
        for band in range(BANDS):
            share = (values[index[(band, mid_v)]] - low_mid) / (high_mid - low_mid)
            table[band] = low + (high - low) * share
        tables[name] = table
    return tables


def on_grid(tables, measured, grid):
    """Tables read on another vctrl grid by linear interpolation along vctrl."""
    return {name: np.array([np.interp(grid, measured, row) for row in table]) for name, table in tables.items()}


# line delay against tail current

def design_product():
    """Delay-current product of the design law, eight cells of kappa Vsw C_node (0.9, 0.40 V, 130 fF)."""
    return 8 * 0.9 * 0.40 * 130e-15


def choose_line_points(levels, tail_means, count):
    """Measured levels spread evenly in log current from the least to the greatest, as (band, vctrl,
    tail_ua) in rising current."""
    candidates = sorted({(band, v, float(tail)) for (band, v), tail in zip(levels, tail_means)},
                        key=lambda item: item[2])
    lowest, highest = candidates[0], candidates[-1]
    targets = np.exp(np.linspace(math.log(lowest[2]), math.log(highest[2]), count))
    fit = []
    for target in targets:
        best = min(candidates, key=lambda item: abs(math.log(item[2] / target)))
        if best not in fit:
            fit.append(best)
    return sorted(fit, key=lambda item: item[2])


def middle_point_error(currents, delays):
    """The law of every point but the one nearest the middle of the range in log current, minus that
    point, in the unit of the delays. It checks the law where the lock points lie without a run of its
    own."""
    currents = np.asarray(currents, dtype=float)
    delays = np.asarray(delays, dtype=float)
    if currents.size < 5:
        raise CharacError("the middle point check needs five points or more")
    centre = math.sqrt(np.min(currents) * np.max(currents))
    inner = np.argsort(currents)[1:-1]
    middle = min(inner, key=lambda k: abs(math.log(currents[k] / centre)))
    others = np.arange(currents.size) != middle
    return float(fit_delay(currents[others], delays[others])(currents[middle])) - float(delays[middle])


def fit_delay(currents, delays):
    """Least-squares fit of log delay as a quadratic in log current. Needs four points or more."""
    currents = np.asarray(currents, dtype=float)
    delays = np.asarray(delays, dtype=float)
    if currents.size < 4 or np.any(currents <= 0) or np.any(delays <= 0):
        raise CharacError("the delay fit needs four positive points or more")
    coefficients = np.polyfit(np.log(currents), np.log(delays), 2)
    return lambda current: np.exp(np.polyval(coefficients, np.log(np.asarray(current, dtype=float))))


def read_line_points(log_path):
    """The 'point' lines of the line deck's log: a settled edge's delays at each point."""
    rows = []
    with open(log_path) as handle:
        for line in handle:
            fields = line.split()
            if fields[:1] != ["point"]:
                continue
            try:
                values = [float(field) for field in fields[1:]]
            except ValueError:
                raise CharacError(f"{log_path}: garbled point line: {line.strip()}")
            if len(values) != 9:
                raise CharacError(f"{log_path}: garbled point line: {line.strip()}")
            rows.append(values)
    if not rows:
        raise CharacError(f"{log_path}: no point lines")
    points = []
    for band, vctrl, current, t_ref, t_p0, t_p4, t_p8, step, end in rows:
        where = f"band {int(band)}, vctrl {vctrl:.3f} V"
        if not (0 < t_ref < t_p0 < t_p4 < t_p8 <= end):
            raise CharacError(f"{log_path}: edges missing or out of order at {where}")
        if step > 20e-12 * 1.0001:
            raise CharacError(f"{log_path}: step {step:.3g} s above 20 ps at {where}")
        points.append({"band": int(band), "vctrl": vctrl, "current_ua": current * 1e6,
                       "p0_delay_ns": (t_p0 - t_ref) * 1e9, "line_delay_ns": (t_p8 - t_p0) * 1e9})
    return points


def read_lock_runs(log_path):
    """The 'lock' lines: (period, line delay, P0 delay) of the steady edge at each period, in ns."""
    runs = []
    with open(log_path) as handle:
        for line in handle:
            fields = line.split()
            if fields[:1] != ["lock"]:
                continue
            try:
                values = [float(field) for field in fields[1:]]
            except ValueError:
                raise CharacError(f"{log_path}: garbled lock line: {line.strip()}")
            if len(values) != 10:
                raise CharacError(f"{log_path}: garbled lock line: {line.strip()}")
            period, t_ref, t_p0, t_p4, t_p8, u_p0, u_p4, u_p8, step, end = values
            where = f"period {period * 1e9:.3f} ns"
            if not (0 < t_ref < t_p0 < t_p4 < t_p8 <= end and 0 < u_p0 < u_p4 < u_p8 < t_p8):
                raise CharacError(f"{log_path}: edges missing or out of order at {where}")
            if max(t_p0 - t_ref, t_p4 - t_p0, t_p8 - t_p4, u_p4 - u_p0, u_p8 - u_p4) >= period:
                raise CharacError(f"{log_path}: a hop longer than a period at {where}")
            if step > period / 200 * 1.0001:
                raise CharacError(f"{log_path}: step {step:.3g} s above T/200 at {where}")
            delay, earlier = t_p8 - t_p0, u_p8 - u_p0
            if abs(delay - earlier) > 10e-12:
                raise CharacError(f"{log_path}: edges still moving by {abs(delay - earlier) * 1e12:.1f} ps "
                                  f"a period at the end of the run at {where}")
            runs.append((period * 1e9, delay * 1e9, (t_p0 - t_ref) * 1e9))
    if len(runs) != 2:
        raise CharacError(f"{log_path}: {len(runs)} lock lines, expected 2")
    return sorted(runs)


def lock_scaling(runs, settled_line, settled_p0):
    """Delay of the line clocked at its own delay, from runs at two periods near it.

    With D = D1 + s (T - T1) between the runs, the line clocked at its own delay has D* = T*, so
    D* = (D1 - s T1) / (1 - s). Returns s, D*, and the ratios of D* and of the P0 delay there to the
    settled edge's delays at the same point."""
    (t1, d1, p1), (t2, d2, p2) = runs
    slope = (d2 - d1) / (t2 - t1)
    if not slope < 0.9:
        raise CharacError(f"the line delay follows the period at {slope:.2f} ns/ns, too close to 1 "
                          "for a delay at its own period")
    locked = (d1 - slope * t1) / (1 - slope)
    p0_locked = p1 + (p2 - p1) / (t2 - t1) * (locked - t1)
    return slope, locked, locked / settled_line, p0_locked / settled_p0


# the other blocks

def step_response_tau(time, delay, step_time, stop_time):
    """Time for a step response to cover 1 - 1/e of its change, from the step."""
    before = window_mean(time, delay, step_time - 10e-9, step_time)
    after = window_mean(time, delay, stop_time - 10e-9, stop_time)
    change = after - before
    if abs(change) < 1e-6 * abs(before):
        raise CharacError(f"no response to the step at {step_time * 1e9:.1f} ns")
    inside = (time > step_time) & (time <= stop_time)
    progress = (delay[inside] - before) / change
    reached = np.nonzero(progress >= 1 - math.exp(-1))[0]
    if reached.size == 0:
        raise CharacError(f"the step at {step_time * 1e9:.1f} ns never covers 1 - 1/e")
    k = reached[0]
    t = time[inside]
    if k == 0:
        return float(t[0] - step_time)
    p0, p1 = progress[k - 1], progress[k]
    crossing = t[k - 1] + (1 - math.exp(-1) - p0) * (t[k] - t[k - 1]) / (p1 - p0)
    return float(crossing - step_time)


def settle_time(time, values, start_time, share=0.01):
    """Time from start_time until values stay within share of their final value. The last tenth of
    the run must itself be steady to a tenth of that share."""
    tail = time >= time[-1] - 0.1 * (time[-1] - start_time)
    final = float(np.mean(values[tail]))
    if final == 0 or np.ptp(values[tail]) > 0.1 * share * abs(final):
        raise CharacError("the run ends before the value has settled")
    outside = np.nonzero(np.abs(values - final) > share * abs(final))[0]
    if outside.size == 0 or time[outside[-1]] < start_time:
        raise CharacError("the value never leaves its final band after the start")
    k = outside[-1]
    return float(time[min(k + 1, time.size - 1)] - start_time)


def pulse_widths(time, values, level, start, stop):
    """(rise, fall) pairs of pulses that start in [start, stop)."""
    rises = crossings(time, values, level, rising=True)
    falls = crossings(time, values, level, rising=False)
    pairs = []
    for rise in rises[(rises >= start) & (rises < stop)]:
        later = falls[falls > rise]
        if later.size == 0:
            raise CharacError(f"a pulse that starts at {rise * 1e9:.3f} ns never ends")
        pairs.append((float(rise), float(later[0])))
    return pairs


# stimuli

PERIOD = 4e-9
EDGE = 100e-12
# Detector sweep, one cycle an error. The errors rise slowly, so each pump's dump starts every cycle
# close to where the last one left it, and the first error gets two more cycles to settle.
PFD_ERRORS_PS = [-500, -200, -100, -50, -25, -10, 0, 10, 25, 50, 100, 200, 500]
PFD_FIRST = 2
PFD_SETTLE = 2
PFD_START = 1e-9
PRESET_HOLD = 300e-9
PRESET_ORDER = [("mid", 1, 0), ("slow", 0, 1), ("fast", 1, 1), ("mid", 1, 0)]
RAMP_RATE = 15e-3 / 1e-6


def pwl_text(points):
    return " ".join(f"{t:.6e} {v:.6g}" for t, v in points)


def pfd_plan(errors_ps=PFD_ERRORS_PS):
    """Source waveforms of buffered P0 and P8, the read cycles (start, nominal error) and the stall
    edge. The inverters of the buffers turn the sources over, so each source falls where its phase
    rises."""
    errors = [0.0] * PFD_FIRST + [errors_ps[0] * 1e-12] * PFD_SETTLE
    reads = []
    for error in errors_ps:
        reads.append((PFD_START + len(errors) * PERIOD, error))
        errors.append(error * 1e-12)
    count = len(errors)

    def falling_edges(offsets):
        points = [(0.0, 1.0)]
        for k, offset in enumerate(offsets):
            start = PFD_START + k * PERIOD + offset
            points += [(start, 1.0), (start + EDGE, 0.0), (start + PERIOD / 2, 0.0),
                       (start + PERIOD / 2 + EDGE, 1.0)]
        return points

    stall_edge = PFD_START + count * PERIOD
    p0 = falling_edges([0.0] * (count + 1))
    p8 = falling_edges(errors)
    end = stall_edge + 12e-9
    return p0, p8, reads, stall_edge, end


def loopfilter_plan():
    """Preset pin waveforms, the comparator ramps and their read windows."""
    preset0 = []
    preset1 = []
    holds = []
    time = 0.0
    for index, (name, bit0, bit1) in enumerate(PRESET_ORDER):
        start = time if index == 0 else time + EDGE
        preset0.append((start, bit0))
        preset1.append((start, bit1))
        if index > 0:
            holds.append((name, time, time + PRESET_HOLD))
        time += PRESET_HOLD if index > 0 else 20e-9
        preset0.append((time, bit0))
        preset1.append((time, bit1))
    low_start, low_stop = 0.485, 0.415
    high_start, high_stop = 1.215, 1.285
    low_begin = 300e-9
    low_end = low_begin + (low_start - low_stop) / RAMP_RATE
    high_begin = low_end + 300e-9
    high_end = high_begin + (high_stop - high_start) / RAMP_RATE
    ramp = [(0.0, low_start), (low_begin, low_start), (low_end, low_stop),
            (low_end + EDGE, high_start), (high_begin, high_start), (high_end, high_stop)]
    return preset0, preset1, holds, ramp, (low_begin, low_end), (high_begin, high_end), high_end


# deck rendering

def render(template, target, values):
    with open(template) as handle:
        text = handle.read()
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    left = re.findall(r"@[A-Z_0-9]+@", text)
    if left:
        raise CharacError(f"{template}: no value for {', '.join(sorted(set(left)))}")
    with open(target, "w") as handle:
        handle.write(text)


def band_sources(band, vdd):
    return "".join(f"Vc{bit} c{bit} 0 {value * vdd:.6g}\n" for bit, value in enumerate(band_bits(band)))


def command_plan(args):
    here = os.path.dirname(os.path.abspath(__file__))
    work = args.work
    vdd = args.vdd
    grid = vctrl_grid()

    def write(name, text):
        with open(os.path.join(work, name), "w") as handle:
            handle.write(text)

    write("band.inc", band_sources(args.band, vdd))

    levels = staircase_levels(measured_grid(), MID_V)
    stairs, windows, ramp, end = staircase_sources(levels, vdd, args.hold)
    write("stairs.inc", stairs)
    render(os.path.join(here, "currents.sp"), os.path.join(work, "currents.sp"),
           {"STAIRS_END": f"{end:.6e}"})

    preset0, preset1, holds, ramp_points, low, high, lf_end = loopfilter_plan()
    render(os.path.join(here, "loopfilter.sp"), os.path.join(work, "loopfilter.sp"),
           {"PRESET0": pwl_text([(t, b * vdd) for t, b in preset0]),
            "PRESET1": pwl_text([(t, b * vdd) for t, b in preset1]),
            "RAMP": pwl_text(ramp_points), "END_TIME": f"{lf_end:.6e}", "MAX_STEP": "20n"})

    p0, p8, _, _, pfd_end = pfd_plan()
    write("edges.inc", f"Vp0 p0_source 0 pwl({pwl_text([(t, v * vdd) for t, v in p0])})\n"
                       f"Vp8 p8_source 0 pwl({pwl_text([(t, v * vdd) for t, v in p8])})\n")
    render(os.path.join(here, "pfd.sp"), os.path.join(work, "pfd.sp"),
           {"END_TIME": f"{pfd_end:.6e}", "VCTRL": f"{MID_V:.3f}"})

    render(os.path.join(here, "sampler.sp"), os.path.join(work, "sampler.sp"), {})
    write("plan.json", json.dumps({"band": args.band, "vdd": vdd, "hold": args.hold,
                                   "fit_points": args.fit_points, "start_time": args.start_time,
                                   "pfd_errors_ps": PFD_ERRORS_PS}))
    return 0


def load_plan(work):
    path = os.path.join(work, "plan.json")
    if not os.path.isfile(path):
        raise CharacError(f"{path}: missing, run the plan step first")
    with open(path) as handle:
        return json.load(handle)


def measured_currents(work, plan):
    levels = staircase_levels(measured_grid(), MID_V)
    _, windows, ramp, _ = staircase_sources(levels, plan["vdd"], plan["hold"])
    data = read_wrdata(os.path.join(work, "currents.dat"), ["tail_ua", "up_ua", "dn_ua", "cap_ua"])
    means = level_means(data, windows, ["tail_ua", "up_ua", "dn_ua"])
    for name, values in means.items():
        if np.any(values <= 0):
            raise CharacError(f"currents.dat: {name} is not positive at every level")
    before = window_mean(data["time"], data["cap_ua"], *ramp["before"])
    during = window_mean(data["time"], data["cap_ua"], *ramp["during"])
    loop_cap_pf = (during - before) * 1e-6 / ramp["slope"] * 1e12
    return levels, means, loop_cap_pf


def command_line(args):
    here = os.path.dirname(os.path.abspath(__file__))
    plan = load_plan(args.work)
    levels, means, _ = measured_currents(args.work, plan)
    fit = choose_line_points(levels, means["tail_ua"], plan["fit_points"])
    # one deck a point, so that the points run side by side
    for k, point in enumerate(sorted(fit, key=lambda item: -item[2])):
        band, vctrl, current = point
        render(os.path.join(here, "line.sp"), os.path.join(args.work, f"line_{k}.sp"),
               {"BAND": str(band), "VCTRL": f"{vctrl:.4f}", "CURRENT": f"{current * 1e-6:.6e}",
                "PRODUCT": f"{design_product():.6e}"})
    with open(os.path.join(args.work, "line_points.json"), "w") as handle:
        json.dump({"fit": fit}, handle)
    return 0


LOCK_PERIOD_NS = 4.0
# The drawn line clocked at 4 ns runs at about 0.75 of its settled edge's delay. The lock deck must sit
# close to that, since the step from its runs to the line's own period grows as 1 / (1 - slope).
LOCK_RATIO_GUESS = 0.75


def settled_laws(work):
    """Delay-current laws of a settled edge, and the middle point check of the line law in ps."""
    points = read_line_points(os.path.join(work, "line.log"))
    with open(os.path.join(work, "line_points.json")) as handle:
        chosen = json.load(handle)
    fit_keys = {(int(item[0]), round(float(item[1]), 4)) for item in chosen["fit"]}
    fit = [p for p in points if (p["band"], round(p["vctrl"], 4)) in fit_keys]
    if len(fit) != len(fit_keys) or len(points) != len(fit):
        raise CharacError("line.log: the points do not match the plan")
    currents = [p["current_ua"] for p in fit]
    delays = [p["line_delay_ns"] for p in fit]
    line_law = fit_delay(currents, delays)
    p0_law = fit_delay(currents, [p["p0_delay_ns"] for p in fit])
    return line_law, p0_law, middle_point_error(currents, delays) * 1e3, len(fit)


def lock_point(tail_row, grid, line_law):
    """Vctrl of the start band at which the settled law, scaled by the usual ratio, gives 4 ns."""
    expected = LOCK_RATIO_GUESS * line_law(np.asarray(tail_row))
    target = LOCK_PERIOD_NS
    for k in range(len(grid) - 1):
        a, b = expected[k] - target, expected[k + 1] - target
        if a == 0:
            return grid[k]
        if a * b < 0:
            return grid[k] + (grid[k + 1] - grid[k]) * a / (a - b)
    # outside the band: the nearer end
    return grid[0] if abs(expected[0] - target) < abs(expected[-1] - target) else grid[-1]


def command_lock(args):
    here = os.path.dirname(os.path.abspath(__file__))
    plan = load_plan(args.work)
    grid = measured_grid()
    levels, means, _ = measured_currents(args.work, plan)
    tables = bilinear_tables(levels, means, grid, MID_V)
    line_law, _, _, _ = settled_laws(args.work)
    # the band whose crossing of 4 ns lies nearest mid range, where the controller's search leaves the
    # line; near the top of a low band the drawn line's delay alternated from one period to the next
    crossings_v = [lock_point(tables["tail_ua"][k], grid, line_law) for k in range(BANDS)]
    band = min(range(BANDS), key=lambda k: abs(crossings_v[k] - MID_V))
    vctrl = crossings_v[band]
    current = float(np.interp(vctrl, grid, tables["tail_ua"][band]))
    values = {"VCTRL": f"{vctrl:.4f}"}
    for bit, value in enumerate(band_bits(band)):
        values[f"BIT{bit}"] = f"{value * plan['vdd']:.4g}"
    # one deck a period, so that the two run side by side
    for name, period in (("lock_a", "4.0n"), ("lock_b", "4.2n")):
        render(os.path.join(here, "lock.sp"), os.path.join(args.work, name + ".sp"), dict(values, PERIODS=period))
    with open(os.path.join(args.work, "lock_band.inc"), "w") as handle:
        handle.write(band_sources(band, plan["vdd"]))
    steps, _, end = step_plan(vctrl)
    render(os.path.join(here, "static.sp"), os.path.join(args.work, "static.sp"),
           {"START_TIME": f"{plan['start_time']:.6e}", "STEP_PWL": pwl_text(steps), "STEP_END": f"{end:.6e}"})
    with open(os.path.join(args.work, "lock_point.json"), "w") as handle:
        json.dump({"band": band, "vctrl": vctrl, "current_ua": current}, handle)
    return 0


# parameter file

def fmt(value):
    return f"{value:.6g}"


def line_tables(work, tables):
    """Line and reference-path delay of every band and grid point: the settled law scaled to a line
    clocked at its own delay, with the middle point check and the scaling's figures."""
    line_law, p0_law, check_error, fit_count = settled_laws(work)
    with open(os.path.join(work, "lock_point.json")) as handle:
        point = json.load(handle)
    runs = read_lock_runs(os.path.join(work, "lock.log"))
    slope, locked, line_ratio, p0_ratio = lock_scaling(runs, float(line_law(point["current_ua"])),
                                                       float(p0_law(point["current_ua"])))
    line = line_ratio * line_law(tables["tail_ua"])
    p0 = p0_ratio * p0_law(tables["tail_ua"])
    scaling = {"slope": slope, "locked_ns": locked, "line_ratio": line_ratio, "p0_ratio": p0_ratio,
               "band": point["band"], "vctrl": point["vctrl"], "fit_points": fit_count}
    return line, p0, check_error, scaling


STEP_SETTLE = 100e-9
STEP_READ = 60e-9


def step_plan(lock_vctrl):
    """Vctrl PWL of the step run at the lock point, the time of its step and the end time."""
    level = round(lock_vctrl, 4)
    step = STEP_SETTLE + 0.1e-9
    points = [(0.0, level), (STEP_SETTLE, level), (step, level + 0.02), (STEP_SETTLE + STEP_READ, level + 0.02)]
    return points, step, STEP_SETTLE + STEP_READ + 10e-9


def first_moment_tau(time, values, step_time, stop_time):
    """Time constant of a first-order step response with the same area between the response and its
    final value: the mean delay of the response, which sets the phase lag that a slow loop sees."""
    before = window_mean(time, values, step_time - 10e-9, step_time)
    after = window_mean(time, values, stop_time - 10e-9, stop_time)
    if abs(after - before) < 1e-6 * abs(before):
        raise CharacError(f"no response to the step at {step_time * 1e9:.1f} ns")
    grid = np.linspace(step_time, stop_time, 6001)
    progress = (np.interp(grid, time, values) - before) / (after - before)
    return float(np.trapezoid(1 - progress, grid))


def v2i_tau(work):
    """Mean delay of the line's response to a 20 mV vctrl step at the lock point."""
    with open(os.path.join(work, "lock_point.json")) as handle:
        point = json.load(handle)
    _, step, _ = step_plan(point["vctrl"])
    data = read_wrdata(os.path.join(work, "steps.dat"), ["tail_ua", "swing_v"])
    delay = data["swing_v"] / data["tail_ua"]
    return point["vctrl"], first_moment_tau(data["time"], delay, step, step + STEP_READ - 0.2e-9)


def bias_settle(work, vdd):
    data = read_wrdata(os.path.join(work, "start.dat"), ["tail_ua", "v(enable)"])
    enable = first_after(crossings(data["time"], data["v(enable)"], vdd / 2), 0.0, what="enable edge")
    return settle_time(data["time"], data["tail_ua"], enable) * 1e9


def loopfilter_figures(work, vdd):
    names = ["v(vctrl)", "v(preset0)", "v(preset1)", "v(ramp)", "v(window_low)", "v(window_high)"]
    data = read_wrdata(os.path.join(work, "loopfilter.dat"), names)
    time = data["time"]
    _, _, holds, _, low, high, _ = loopfilter_plan()
    levels = {}
    taus = []
    previous = window_mean(time, data["v(vctrl)"], 10e-9, 20e-9)
    for name, start, stop in holds:
        final = window_mean(time, data["v(vctrl)"], stop - 0.1 * PRESET_HOLD, stop)
        if name in levels and abs(levels[name] - final) > 2e-3:
            raise CharacError(f"loopfilter.dat: the {name} preset differs by more than 2 mV between visits")
        levels[name] = final
        taus.append(step_response_tau(time, data["v(vctrl)"], start + EDGE / 2, stop) * 1e9)
        previous = final
    thresholds = {}
    for name, node, (begin, end) in (("vc_low_v", "v(window_low)", low), ("vc_high_v", "v(window_high)", high)):
        trip = first_after(crossings(time, data[node], vdd / 2), begin, end, what=f"{name} trip")
        thresholds[name] = float(np.interp(trip, time, data["v(ramp)"]))
    return levels, max(taus), thresholds


def window_charge(time, current_ua, start, stop):
    """Charge in C of a current in uA over a window."""
    grid = np.linspace(start, stop, 4001)
    return float(np.trapezoid(np.interp(grid, time, current_ua), grid)) * 1e-6


def pfd_sweep(work, vdd, errors_ps=PFD_ERRORS_PS):
    """Each read cycle of the detector sweep: the error at the detector, UP and DN widths and the charge
    of the UP-only and DN-only pumps (the sink's as positive), and the watchdog time."""
    names = ["v(p0)", "v(p8)", "v(up)", "v(dn)", "v(stall)", "v(vdd_quiet)", "up_ua", "dn_ua"]
    data = read_wrdata(os.path.join(work, "pfd.dat"), names)
    time = data["time"]
    quiet = float(np.mean(data["v(vdd_quiet)"]))
    _, _, reads, stall_edge, _ = pfd_plan(errors_ps)
    p0_rises = crossings(time, data["v(p0)"], vdd / 2)
    p8_rises = crossings(time, data["v(p8)"], vdd / 2)
    rows = []
    for start, nominal in reads:
        # a whole period that holds this cycle's pulses and no others
        window = (start - 1.5e-9, start + 2.5e-9)
        t_p0 = first_after(p0_rises, *window, what="P0 edge")
        t_p8 = first_after(p8_rises, *window, what="P8 edge")
        up = pulse_widths(time, data["v(up)"], quiet / 2, *window)
        dn = pulse_widths(time, data["v(dn)"], quiet / 2, *window)
        if len(up) != 1 or len(dn) != 1:
            raise CharacError(f"pfd.dat: {len(up)} UP and {len(dn)} DN pulses at the {nominal} ps error")
        rows.append({"error_ps": (t_p8 - t_p0) * 1e12,
                     "up_ps": (up[0][1] - up[0][0]) * 1e12, "dn_ps": (dn[0][1] - dn[0][0]) * 1e12,
                     "up_fc": window_charge(time, data["up_ua"], *window) * 1e15,
                     "dn_fc": window_charge(time, data["dn_ua"], *window) * 1e15})
    rows.sort(key=lambda row: row["error_ps"])
    if any(b["error_ps"] - a["error_ps"] < 1.0 for a, b in zip(rows[:-1], rows[1:])):
        raise CharacError("pfd.dat: two phase errors within 1 ps of each other")
    lone_up = first_after(crossings(time, data["v(up)"], quiet / 2), stall_edge - 0.5e-9, what="lone UP pulse")
    stall = first_after(crossings(time, data["v(stall)"], quiet / 2), lone_up, what="stall")
    return rows, (stall - lone_up) * 1e9


def width_grid(low_ps, high_ps):
    """Widths of the charge table: fine steps above the narrowest pulse, where the loop works in lock,
    then coarser ones up to the widest."""
    steps = [0, 10, 20, 40, 80, 160]
    grid = [low_ps + step for step in steps if low_ps + step < high_ps - 5]
    grid += [w for w in (400, 600, 800, 1000, 1200, 1500) if grid[-1] + 50 < w < high_ps - 50]
    return grid + [high_ps]


def charge_curve(widths_ps, charges_fc):
    """One pump side's charge against the width of its pulses, with the points of one width averaged,
    as (widths, charges) with the widths ascending."""
    order = np.argsort(widths_ps)
    widths = np.asarray(widths_ps, dtype=float)[order]
    charges = np.asarray(charges_fc, dtype=float)[order]
    merged_w, merged_q = [], []
    k = 0
    while k < len(widths):
        same = (widths >= widths[k]) & (widths < widths[k] + 0.5)
        merged_w.append(float(np.mean(widths[same])))
        merged_q.append(float(np.mean(charges[same])))
        k = int(np.nonzero(same)[0][-1]) + 1
    return np.array(merged_w), np.array(merged_q)


def charge_tables(rows, up_ua, dn_ua):
    """Pump widths (ns) and the charge ratios of each side at them, from the one-sided pumps."""
    up_w, up_q = charge_curve([r["up_ps"] for r in rows], [r["up_fc"] for r in rows])
    dn_w, dn_q = charge_curve([r["dn_ps"] for r in rows], [r["dn_fc"] for r in rows])
    low = max(up_w[0], dn_w[0])
    high = min(up_w[-1], dn_w[-1])
    if not high > low + 50:
        raise CharacError(f"pfd.dat: the one-sided widths overlap only from {low:.0f} to {high:.0f} ps")
    grid = np.array(width_grid(math.ceil(low), math.floor(high)), dtype=float)
    up_ratio = np.interp(grid, up_w, up_q) * 1e-15 / (up_ua * 1e-6 * grid * 1e-12)
    dn_ratio = np.interp(grid, dn_w, dn_q) * 1e-15 / (dn_ua * 1e-6 * grid * 1e-12)
    if min(np.min(up_ratio), np.min(dn_ratio)) <= 0:
        raise CharacError("pfd.dat: a one-sided pulse of the detector gives the pump no charge")
    return grid * 1e-3, up_ratio, dn_ratio


def sampler_window(work):
    value = None
    with open(os.path.join(work, "sampler.log")) as handle:
        for line in handle:
            match = re.match(r"^sampler_window_ps = (\S+)$", line.strip())
            if match:
                value = float(match.group(1))
    if value is None or not math.isfinite(value):
        raise CharacError("sampler.log: no sampler window")
    return value


def command_params(args):
    work = args.work
    plan = load_plan(work)
    vdd = plan["vdd"]
    grid = vctrl_grid()
    levels, means, loop_cap_pf = measured_currents(work, plan)
    tables = on_grid(bilinear_tables(levels, means, measured_grid(), MID_V), measured_grid(), grid)
    line, p0, check_error, scaling = line_tables(work, tables)
    lock_level, lock_tau = v2i_tau(work)
    settle_ns = bias_settle(work, vdd)
    presets, preset_tau_ns, thresholds = loopfilter_figures(work, vdd)
    index = {level: k for k, level in enumerate(levels)}
    mid = index[(plan["band"], MID_V)]
    up_ua, dn_ua = means["up_ua"][mid], means["dn_ua"][mid]
    if "pfd_errors_ps" not in plan:
        raise CharacError("plan.json: no detector errors, run the plan step again")
    pfd_rows, stall_ns = pfd_sweep(work, vdd, plan["pfd_errors_ps"])
    widths, up_ratio, dn_ratio = charge_tables(pfd_rows, up_ua, dn_ua)
    window_ps = sampler_window(work)

    lines = [f"# {text}" for text in args.comment]
    lines += [f"# line and P0 delays: the settled edge's law against tail current from {scaling['fit_points']} "
              f"points (the middle one {check_error:+.1f} ps from the law of the others),",
              f"# times {scaling['line_ratio']:.4f} (P0 path {scaling['p0_ratio']:.4f}) for a line clocked at its "
              f"own delay, from runs at 4.0 and 4.2 ns in band {scaling['band']} at {scaling['vctrl']:.3f} V,",
              f"# where the delay follows the period at {scaling['slope']:.3f} ns/ns at fixed vctrl",
              f"corner = {args.corner}", f"vdd_v = {fmt(vdd)}", f"temp_c = {fmt(args.temp)}",
              "vctrl_grid_v = " + " ".join(fmt(v) for v in grid)]
    for band in range(BANDS):
        lines.append(f"line_delay_ns_b{band} = " + " ".join(fmt(d) for d in line[band]))
    for band in range(BANDS):
        lines.append(f"p0_delay_ns_b{band} = " + " ".join(fmt(d) for d in p0[band]))
    lines.append(f"line_delay_period_slope = {fmt(scaling['slope'])}")
    lines.append(f"# mean delay of the line's response to a 20 mV vctrl step at the lock point, {lock_level:.3f} V")
    lines.append(f"v2i_tau_ns = {fmt(lock_tau * 1e9)}")
    for band in range(BANDS):
        lines.append(f"pump_up_ua_b{band} = " + " ".join(fmt(i) for i in tables["up_ua"][band]))
    for band in range(BANDS):
        lines.append(f"pump_dn_ua_b{band} = " + " ".join(fmt(i) for i in tables["dn_ua"][band]))
    lines.append(f"# one-sided pulses of the detector itself into an UP-only and a DN-only pump in band {plan['band']} "
                 f"at {MID_V:.2f} V, widths at the detector output")
    lines.append("pump_width_ns = " + " ".join(fmt(w) for w in widths))
    lines.append("pump_up_charge_ratio = " + " ".join(fmt(r) for r in up_ratio))
    lines.append("pump_dn_charge_ratio = " + " ".join(fmt(r) for r in dn_ratio))
    lines.append("pfd_error_ps = " + " ".join(fmt(r["error_ps"]) for r in pfd_rows))
    lines.append("pfd_up_ps = " + " ".join(fmt(r["up_ps"]) for r in pfd_rows))
    lines.append("pfd_dn_ps = " + " ".join(fmt(r["dn_ps"]) for r in pfd_rows))
    lines.append(f"pfd_stall_ns = {fmt(stall_ns)}")
    lines.append(f"sampler_window_ps = {fmt(window_ps)}")
    lines.append(f"loop_cap_pf = {fmt(loop_cap_pf)}")
    for name in ("fast", "mid", "slow"):
        lines.append(f"preset_{name}_v = {fmt(presets[name])}")
    lines.append(f"preset_tau_ns = {fmt(preset_tau_ns)}")
    lines.append(f"vc_low_v = {fmt(thresholds['vc_low_v'])}")
    lines.append(f"vc_high_v = {fmt(thresholds['vc_high_v'])}")
    lines.append(f"bias_settle_ns = {fmt(settle_ns)}")
    with open(args.out, "w") as handle:
        handle.write("\n".join(lines) + "\n")

    # figures of the characterisation itself
    print(f"line_delay_check_error_ps = {check_error:.3f}")
    print(f"line_delay_period_slope = {scaling['slope']:.4f}")
    print(f"line_delay_lock_ratio = {scaling['line_ratio']:.4f}")
    print(f"loop_cap_pf = {loop_cap_pf:.4f}")
    print(f"v2i_tau_ns = {lock_tau * 1e9:.3f}")
    print(f"bias_settle_ns = {settle_ns:.1f}")
    print(f"sampler_window_ps = {window_ps:.2f}")
    print(f"pfd_stall_ns = {stall_ns:.3f}")
    return 0


# model against transistors

STEP_PS = 200.0


def read_step_record(path, columns, time_column, time_scale):
    """Cycle times (s) and errors (ps) of a per-cycle record whose '#' lines are comments."""
    if not os.path.isfile(path):
        raise CharacError(f"{path}: missing")
    times, errors = [], []
    first = True
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            text = line.strip()
            if not text or text.startswith("#"):
                continue
            fields = text.split()
            # a first line of column names
            if first and all(re.fullmatch(r"[A-Za-z_]+", field) for field in fields):
                first = False
                continue
            first = False
            if len(fields) != columns:
                raise CharacError(f"{path}:{number}: {len(fields)} columns, expected {columns}")
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise CharacError(f"{path}:{number}: unparsable number")
            if not all(math.isfinite(v) for v in values):
                raise CharacError(f"{path}:{number}: a value is not finite")
            times.append(values[time_column] * time_scale)
            errors.append(values[-1])
    if len(times) < 10:
        raise CharacError(f"{path}: fewer than ten cycles")
    times = np.array(times)
    if np.any(np.diff(times) <= 0):
        raise CharacError(f"{path}: cycle times do not rise")
    return times, np.array(errors)


def transistor_step_index(ref_times):
    """First pair whose reference edge ends a period longer than 4.1 ns."""
    periods = np.diff(ref_times)
    long = np.nonzero(periods > 4.1e-9)[0]
    if long.size == 0:
        raise CharacError("the transistor record has no 4.2 ns period")
    if np.any(periods[long[0]:] < 4.1e-9) or np.any(periods[:long[0]] > 4.1e-9):
        raise CharacError("the transistor record's periods are not 4.0 ns and then 4.2 ns")
    return int(long[0]) + 1


def step_settle_time(times, response, step_index):
    """Time from the step cycle until |response| falls to 1/e of the step, interpolated between cycles."""
    limit = STEP_PS / math.e
    magnitude = np.abs(response)
    for k in range(step_index + 1, len(response)):
        if magnitude[k] <= limit:
            a, b = magnitude[k - 1], magnitude[k]
            share = (a - limit) / (a - b) if a > b else 1.0
            crossing = times[k - 1] + share * (times[k] - times[k - 1])
            return crossing - times[step_index]
    raise CharacError("the error never falls within 1/e of the step")


def step_figures(model_times, model_errors, model_step, tr_times, tr_errors, tr_step, lock_cycles=10):
    """Settling times, their relative error and the worst waveform difference as a share of the step.
    Each waveform is taken from its own lock error, the mean of the cycles before its step."""
    if model_step < lock_cycles or tr_step < lock_cycles:
        raise CharacError(f"fewer than {lock_cycles} cycles in lock before the step")
    model = model_errors - np.mean(model_errors[model_step - lock_cycles:model_step])
    transistor = tr_errors - np.mean(tr_errors[tr_step - lock_cycles:tr_step])
    for name, wave, step in (("model", model, model_step), ("transistor", transistor, tr_step)):
        if not -1.5 * STEP_PS < wave[step] < -0.5 * STEP_PS:
            raise CharacError(f"the {name} error at the step is {wave[step]:.1f} ps, not near -{STEP_PS:.0f} ps")
    model_time = step_settle_time(model_times, model, model_step)
    transistor_time = step_settle_time(tr_times, transistor, tr_step)
    count = min(len(model) - model_step, len(transistor) - tr_step)
    difference = np.abs(model[model_step:model_step + count] - transistor[tr_step:tr_step + count])
    return {"model_step_time_ns": model_time * 1e9,
            "transistor_step_time_ns": transistor_time * 1e9,
            "step_time_error_pct": abs(model_time - transistor_time) / transistor_time * 100,
            "step_wave_error_pct": float(np.max(difference)) / STEP_PS * 100,
            "compared_cycles": count}


def command_compare(args):
    model_times, model_errors = read_step_record(args.model, 3, 1, 1e-9)
    tr_times, tr_errors = read_step_record(args.transistor, 4, 2, 1.0)
    tr_step = transistor_step_index(tr_times)
    if not 0 < args.model_step < len(model_times):
        raise CharacError(f"model step cycle {args.model_step} is outside its record")
    figures = step_figures(model_times, model_errors, args.model_step, tr_times, tr_errors, tr_step)
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    plan = commands.add_parser("plan", help="write the stimuli and decks of one corner")
    plan.add_argument("work")
    plan.add_argument("--band", type=int, required=True)
    plan.add_argument("--vdd", type=float, required=True)
    plan.add_argument("--hold", type=float, default=60e-9)
    plan.add_argument("--start-time", type=float, default=1.0e-6)
    plan.add_argument("--fit-points", type=int, default=5)
    line = commands.add_parser("line", help="choose the line points from the measured currents")
    line.add_argument("work")
    lock = commands.add_parser("lock", help="choose the point clocked near its own delay")
    lock.add_argument("work")
    params = commands.add_parser("params", help="write the parameter file")
    params.add_argument("work")
    params.add_argument("--corner", required=True)
    params.add_argument("--temp", type=float, required=True)
    params.add_argument("--out", required=True)
    params.add_argument("--comment", action="append", default=[])
    compare = commands.add_parser("compare", help="compare the model's and the transistors' step records")
    compare.add_argument("model")
    compare.add_argument("transistor")
    compare.add_argument("--model-step", type=int, required=True)
    args = parser.parse_args(argv)
    try:
        if args.command == "plan":
            if not 0 <= args.band < BANDS:
                raise CharacError(f"band {args.band} is outside 0 to 15")
            return command_plan(args)
        if args.command == "line":
            return command_line(args)
        if args.command == "lock":
            return command_lock(args)
        if args.command == "compare":
            return command_compare(args)
        return command_params(args)
    except CharacError as error:
        print(f"charac.py {args.command}: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
