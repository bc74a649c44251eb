#!/usr/bin/env python3
"""Figures of the whole-macro benches, computed from the values that ngspice prints."""

import argparse
import csv
import os
import re
import sys

VALUE = re.compile(r"^\s*([a-z_][a-z0-9_.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)\b", re.I)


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
        if not {"name", "kind", "expect"} <= set(row) or row["kind"] not in ("bit", "not7", "edge", "cross", "window"):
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


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("figure", choices=["errors", "access", "rails"])
    parser.add_argument("--checks")
    parser.add_argument("--log", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "run.log"))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "nan")))
    parser.add_argument("--columns", type=int, default=16)
    parser.add_argument("--span-ms", type=float, default=1.0)
    parser.add_argument("--max-slope", type=float, default=1.0)
    args = parser.parse_args(argv)

    try:
        values = read_values(args.log)
        if args.figure == "errors":
            if not args.vdd > 0:
                raise MeasureError("no supply voltage given")
            errors, margin = count_errors(read_checks(args.checks), values, args.vdd)
            print(f"errors = {errors}")
            if margin is not None:
                print(f"margin_mv = {margin * 1e3:.2f}")
        elif args.figure == "access":
            worst, unfinished = worst_access(read_checks(args.checks), values)
            print(f"access_us = {worst * 1e6:.4f}")
            print(f"unfinished_reads = {unfinished}")
            if unfinished:
                print(f"measure: {unfinished} dout bits never crossed within the read window, so access_us is "
                      "the window, a lower bound", file=sys.stderr)
        else:
            if not args.vdd > 0:
                raise MeasureError("no supply voltage given")
            droops_vdd, droops_gnd, slope = rail_figures(values, args.vdd, args.columns, args.span_ms)
            print(f"rail_slope_mv_per_ms = {slope:.4f}")
            if slope >= args.max_slope:
                raise MeasureError(f"rails still move {slope:.3f} mV/ms, so the hold figures are not taken")
            for droop in droops_vdd:
                print(f"vvdd_droop_mv = {droop:.2f}")
            for droop in droops_gnd:
                print(f"vgnd_droop_mv = {droop:.2f}")
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
