#!/usr/bin/env python3
"""Figures of the whole-macro benches, computed from the values that ngspice prints."""

import argparse
import csv
import os
import re
import sys

import numpy

from oplog import OperatingPointError, check as check_log

VALUE = re.compile(r"^\s*([a-z_][a-z0-9_.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)\b", re.I)
KINDS = ("bit", "not7", "edge", "cross", "window", "read")
# a listed edge must meet a rising clk crossing within this time
EDGE_TOLERANCE = 0.5e-6


class MeasureError(Exception):
    pass


def read_values(path):
    """Return every 'name = number' of a log; a name printed twice must agree."""
    if not os.path.isfile(path):
        raise MeasureError(f"no log at {path}")
    values = {}
    with open(path, errors="replace") as log:
        for line in log:
            match = VALUE.match(line)
            if not match:
                continue
            name, number = match.group(1).lower(), float(match.group(2))
            if name in values and values[name] != number:
                raise MeasureError(f"{name} printed as {values[name]} and {number}")
            values[name] = number
    return values


def read_checks(path):
    if not os.path.isfile(path):
        raise MeasureError(f"no check list at {path}")
    with open(path, newline="") as table:
        rows = list(csv.DictReader(line for line in table if not line.startswith("#")))
    if not rows:
        raise MeasureError(f"{path} holds no checks")
    for row in rows:
        if not {"name", "kind", "expect"} <= set(row) or row["kind"] not in KINDS:
            raise MeasureError(f"{path}: unreadable row {row}")
    return rows


def lookup(values, name):
    if name not in values:
        raise MeasureError(f"{name} was not measured")
    return values[name]


def count_errors(checks, values, vdd):
    """Bits read or probed against their expected value; a code of 7 means the search failed."""
    errors = 0
    worst_margin = None
    for check in checks:
        if check["kind"] == "bit":
            voltage = lookup(values, check["name"])
            expected = int(check["expect"])
            margin = (voltage - vdd / 2) if expected else (vdd / 2 - voltage)
            if margin <= 0:
                errors += 1
            worst_margin = margin if worst_margin is None else min(worst_margin, margin)
        elif check["kind"] == "not7":
            bits = [lookup(values, name) > vdd / 2 for name in check["name"].split()]
            if len(bits) != 3:
                raise MeasureError(f"code check needs three bits: {check['name']}")
            if all(bits):
                errors += 1
    return errors, worst_margin


def worst_access(checks, values):
    """Latest dout crossing after its clock edge, over every read and bit, and the reads that never crossed.

    With a window row in the checks, a bit that did not cross within its window counts as the whole
    window, a lower bound of its access time; without one, a missing crossing fails.
    """
    edges = {check["name"]: float(check["expect"]) for check in checks if check["kind"] == "edge"}
    windows = [float(check["expect"]) for check in checks if check["kind"] == "window"]
    if len(windows) > 1 or any(window <= 0 for window in windows):
        raise MeasureError("the checks give more than one read window, or one that is not positive")
    worst, unfinished = None, 0
    for check in checks:
        if check["kind"] != "cross":
            continue
        edge = check["expect"]
        if edge not in edges:
            raise MeasureError(f"{check['name']} refers to an unknown edge {edge}")
        if check["name"] not in values and windows:
            delay = windows[0]
            unfinished += 1
        else:
            delay = lookup(values, check["name"]) - edges[edge]
        if delay <= 0:
            raise MeasureError(f"{check['name']} crosses before its edge")
        worst = delay if worst is None else max(worst, delay)
    if worst is None:
        raise MeasureError("no dout crossing listed")
    return worst, unfinished


def rail_figures(values, vdd, columns, span_ms):
    """Droop of each column's rails at the end, and the fastest rail slope over the last span."""
    droops_vdd, droops_gnd, slope = [], [], 0.0
    for column in range(columns):
        top_start = lookup(values, f"vvdd{column}_a")
        top_end = lookup(values, f"vvdd{column}_b")
        bottom_start = lookup(values, f"vgnd{column}_a")
        bottom_end = lookup(values, f"vgnd{column}_b")
        droops_vdd.append((vdd - top_end) * 1e3)
        droops_gnd.append(bottom_end * 1e3)
        slope = max(slope, abs(top_end - top_start) * 1e3 / span_ms, abs(bottom_end - bottom_start) * 1e3 / span_ms)
    return droops_vdd, droops_gnd, slope


def read_raw(path):
    """{vector name: values} of an ngspice binary raw file of real vectors."""
    if not os.path.isfile(path):
        raise MeasureError(f"no waveforms at {path}")
    with open(path, "rb") as raw:
        names, count, points = [], 0, 0
        while True:
            line = raw.readline().decode("latin-1")
            if not line:
                raise MeasureError(f"{path} ends before its data")
            if line.startswith("No. Variables:"):
                count = int(line.split(":")[1])
            elif line.startswith("No. Points:"):
                points = int(line.split(":")[1])
            elif line.startswith("Variables:"):
                names = [raw.readline().decode("latin-1").split()[1] for _ in range(count)]
            elif line.startswith("Binary:"):
                break
        data = numpy.fromfile(raw, dtype=numpy.float64, count=count * points)
    if not names or data.size != count * points:
        raise MeasureError(f"{path} holds {data.size} values, not {count} vectors of {points} points")
    data = data.reshape(points, count)
    return {name.lower(): data[:, index] for index, name in enumerate(names)}


def wave(waves, node):
    """(time, volts) of a node, checked for gaps and for time running backwards."""
    key = f"v({node})"
    if "time" not in waves or key not in waves:
        raise MeasureError(f"{key} was not saved")
    time, volts = waves["time"], waves[key]
    if time.size < 2 or not numpy.all(numpy.isfinite(volts)) or numpy.any(numpy.diff(time) < 0):
        raise MeasureError(f"{key} is empty, not finite or runs backwards in time")
    return time, volts


def crossings(time, volts, level, direction="either"):
    """Times at which the signal passes the level, linearly interpolated."""
    above = volts >= level
    index = numpy.nonzero(above[:-1] != above[1:])[0]
    if direction == "rise":
        index = index[above[index + 1]]
    elif direction == "fall":
        index = index[~above[index + 1]]
    share = (level - volts[index]) / (volts[index + 1] - volts[index])
    return time[index] + share * (time[index + 1] - time[index])


def level_at(time, volts, moment):
    return float(numpy.interp(moment, time, volts))


def first(times, start, stop):
    inside = times[(times > start) & (times < stop)]
    return float(inside[0]) if inside.size else None


def clock_edges(checks, waves, vdd):
    """{edge name: (rising clk crossing, next rising crossing or the end of the run)} for every listed edge."""
    listed = {check["name"]: float(check["expect"]) for check in checks if check["kind"] == "edge"}
    if not listed:
        raise MeasureError("no clock edge listed")
    time, volts = wave(waves, "clk")
    rising = crossings(time, volts, vdd / 2, "rise")
    edges = {}
    for name, expected in listed.items():
        near = numpy.nonzero(numpy.abs(rising - expected) < EDGE_TOLERANCE)[0]
        if near.size != 1:
            raise MeasureError(f"clk does not rise once near {name} at {expected * 1e6:.3f} us")
        index = near[0]
        following = float(rising[index + 1]) if index + 1 < rising.size else float(time[-1])
        edges[name] = (float(rising[index]), following)
    return edges


def start_bias(edges, waves, vdd):
    """VDD minus vnwp at the first listed edge, in volts."""
    time, volts = wave(waves, "xtop.vnwp")
    moment = min(edge for edge, _ in edges.values())
    return vdd - level_at(time, volts, moment)


def cycle_times(edges, waves, vdd, rows=16):
    """Latest times from an edge to the latches reopening and to the accessed row's wlb back at 90 %.

    A latch enable that does not rise before the next edge is booked at that edge, and a wlb that is not back
    by the end of the run at the end; both are lower bounds and are counted. A row is taken as accessed in the
    cycle in which its wlb falls through 90 %.
    """
    time, enable = wave(waves, "xtop.len")
    reopen_edges = crossings(time, enable, vdd / 2, "rise")
    lines = []
    for row in range(rows):
        volts = wave(waves, f"xtop.wlb{row}")[1]
        lines.append((crossings(time, volts, 0.9 * vdd, "fall"), crossings(time, volts, 0.9 * vdd, "rise")))
    reopen, back, unclosed, open_rows, rowless = 0.0, 0.0, 0, 0, 0
    for edge, following in edges.values():
        opened = first(reopen_edges, edge, following)
        if opened is None:
            opened = following
            unclosed += 1
        reopen = max(reopen, opened - edge)
        falls = 0
        for down, up in lines:
            for fall in down[(down >= edge) & (down < following)]:
                falls += 1
                rise = first(up, fall, numpy.inf)
                if rise is None:
                    rise = float(time[-1])
                    open_rows += 1
                back = max(back, rise - edge)
        rowless += falls == 0
    return reopen, back, unclosed, open_rows, rowless


def read_margins(checks, edges, waves, vdd):
    """Smallest time from the last dout bit settling to rde falling through VDD/2, over every listed read.

    A bit settles at its last crossing of 90 % of VDD for a 1 or 10 % for a 0 before the next edge, or at the
    edge if it already sits there. A bit that ends on the wrong side is booked at the next edge and counted.
    A read in which rde never falls never drove dout, so its rde is booked as down at the edge and counted.
    """
    time, enable = wave(waves, "xtop.rde")
    enable_falls = crossings(time, enable, vdd / 2, "fall")
    worst, unsettled, undriven = None, 0, 0
    for check in checks:
        if check["kind"] != "read":
            continue
        edge_name, _, word = check["expect"].partition(":")
        if edge_name not in edges or not word or set(word) - {"0", "1"}:
            raise MeasureError(f"{check['name']} has an unreadable read {check['expect']}")
        edge, following = edges[edge_name]
        closed = first(enable_falls, edge, following)
        if closed is None:
            closed = edge
            undriven += 1
        settled = edge
        for bit, value in enumerate(word):
            out = wave(waves, f"dout{bit}")[1]
            threshold = (0.9 if value == "1" else 0.1) * vdd
            passes = crossings(time, out, threshold)
            passes = passes[(passes >= edge) & (passes < following)]
            right = (level_at(time, out, following) >= threshold) == (value == "1")
            if not right:
                settled = max(settled, following)
                unsettled += 1
            elif passes.size:
                settled = max(settled, float(passes[-1]))
        margin = closed - settled
        worst = margin if worst is None else min(worst, margin)
    if worst is None:
        raise MeasureError("no read listed")
    return worst, unsettled, undriven


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("figures", nargs="+", choices=["errors", "access", "rails", "start", "cycle", "margin"])
    parser.add_argument("--checks")
    folder = os.environ.get("SIGNOFF_DIR", ".")
    parser.add_argument("--log", default=os.path.join(folder, "run.log"))
    parser.add_argument("--raw", default=os.path.join(folder, "waves.raw"))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "nan")))
    parser.add_argument("--columns", type=int, default=16)
    parser.add_argument("--span-ms", type=float, default=1.0)
    parser.add_argument("--max-slope", type=float, default=1.0)
    args = parser.parse_args(argv)

    try:
        check_log(args.log)
    except OperatingPointError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    failed = False
    for figure in args.figures:
        try:
            print_figure(figure, args)
        except MeasureError as error:
            print(f"measure: {figure}: {error}", file=sys.stderr)
            failed = True
    return 1 if failed else 0


def print_figure(figure, args):
    if figure in ("errors", "rails", "start", "cycle", "margin") and not args.vdd > 0:
        raise MeasureError("no supply voltage given")
    if figure == "errors":
        errors, margin = count_errors(read_checks(args.checks), read_values(args.log), args.vdd)
        print(f"errors = {errors}")
        if margin is not None:
            print(f"margin_mv = {margin * 1e3:.2f}")
    elif figure == "access":
        worst, unfinished = worst_access(read_checks(args.checks), read_values(args.log))
        print(f"access_us = {worst * 1e6:.4f}")
        print(f"unfinished_reads = {unfinished}")
        if unfinished:
            print(f"measure: {unfinished} dout bits never crossed within the read window, so access_us is "
                  "the window, a lower bound", file=sys.stderr)
    elif figure == "rails":
        droops_vdd, droops_gnd, slope = rail_figures(read_values(args.log), args.vdd, args.columns, args.span_ms)
        print(f"rail_slope_mv_per_ms = {slope:.4f}")
        if slope >= args.max_slope:
            raise MeasureError(f"rails still move {slope:.3f} mV/ms, so the hold figures are not taken")
        for droop in droops_vdd:
            print(f"vvdd_droop_mv = {droop:.2f}")
        for droop in droops_gnd:
            print(f"vgnd_droop_mv = {droop:.2f}")
    else:
        checks = read_checks(args.checks)
        waves = read_raw(args.raw)
        edges = clock_edges(checks, waves, args.vdd)
        if figure == "start":
            print(f"well_bias_mv = {start_bias(edges, waves, args.vdd) * 1e3:.1f}")
        elif figure == "cycle":
            reopen, back, unclosed, open_rows, rowless = cycle_times(edges, waves, args.vdd)
            print(f"reopen_us = {reopen * 1e6:.3f}")
            print(f"wlb_up_us = {back * 1e6:.3f}")
            print(f"cycle_us = {max(reopen, back) * 1e6:.3f}")
            print(f"unclosed_cycles = {unclosed}")
            print(f"open_rows = {open_rows}")
            print(f"rowless_cycles = {rowless}")
        else:
            margin, unsettled, undriven = read_margins(checks, edges, waves, args.vdd)
            print(f"read_margin_us = {margin * 1e6:.3f}")
            print(f"unsettled_bits = {unsettled}")
            print(f"undriven_reads = {undriven}")


if __name__ == "__main__":
    sys.exit(main())
