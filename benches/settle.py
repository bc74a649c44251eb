#!/usr/bin/env python3
"""Latest settling time after each clock edge, from an ngspice wrdata table."""

import argparse
import math
import os
import re
import sys


class DataError(Exception):
    pass


def read_table(path):
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise DataError(f"cannot read {path}: {error}")
    if len(lines) < 3:
        raise DataError(f"{path} holds no waveform")
    names = lines[0]
    if names[0] != "time":
        raise DataError(f"{path} does not start with a time column")
    columns = [[] for _ in names]
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise DataError(f"{path} line {number} has {len(fields)} fields, not {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise DataError(f"{path} line {number} is not numeric")
        if not all(math.isfinite(value) for value in values):
            raise DataError(f"{path} line {number} is not finite")
        for column, value in zip(columns, values):
            column.append(value)
    time = columns[0]
    if any(later < earlier for earlier, later in zip(time, time[1:])):
        raise DataError(f"{path} time does not increase")
    # wrdata prints six digits, so two close time points can print alike; the later one is kept
    keep = [index for index in range(len(time)) if index + 1 == len(time) or time[index + 1] > time[index]]
    columns = [[column[index] for index in keep] for column in columns]
    return columns[0], dict(zip(names[1:], columns[1:]))


def crossings(time, values, level, rising):
    result = []
    for index in range(1, len(values)):
        before, after = values[index - 1], values[index]
        if (before < level <= after) if rising else (before > level >= after):
            fraction = (level - before) / (after - before)
            result.append(time[index - 1] + fraction * (time[index] - time[index - 1]))
    return result


def settle_times(time, values, edges, vdd, band, skip, cutoffs=()):
    """(settling time, edge) for each window between edges in which the signal moves.

    A signal that is already settled at a cutoff inside the window is timed up to the cutoff,
    so a later disturbance (the latches opening at the falling edge) does not count.
    """
    results = []
    limit = band * vdd
    for start, end in zip(edges[skip:], edges[skip + 1:]):
        window = [index for index, moment in enumerate(time) if start <= moment < end]
        if len(window) < 2:
            continue
        final = values[window[-1]]
        rail = vdd if final > vdd / 2 else 0.0
        cut = next((moment for moment in cutoffs if start < moment < end), None)
        if cut is not None:
            before = [index for index in window if time[index] < cut]
            if before and abs(values[before[-1]] - rail) <= limit:
                window = before
        outside = [index for index in window if abs(values[index] - rail) > limit]
        if not outside:
            continue
        last = outside[-1]
        if last == window[-1]:
            results.append((end - start, start))
            continue
        # interpolate the entry into the band
        before, after = values[last], values[last + 1]
        target = rail + limit if before > rail else rail - limit
        fraction = (target - before) / (after - before) if after != before else 1.0
        entry = time[last] + fraction * (time[last + 1] - time[last])
        results.append((entry - start, start))
    return results


def in_run_folder(path):
    """A relative path taken in $SIGNOFF_DIR when that is set."""
    if not os.path.isabs(path) and os.environ.get("SIGNOFF_DIR"):
        return os.path.join(os.environ["SIGNOFF_DIR"], path)
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", help="wrdata file, relative to $SIGNOFF_DIR when that is set")
    parser.add_argument("--clock", default="v(clk)")
    parser.add_argument("--falling", default=r"^v\(q_", help="signals timed from the falling clock edge")
    parser.add_argument("--band", type=float, default=0.1, help="settled within this share of vdd")
    parser.add_argument("--skip", type=int, default=1, help="edges left out at the start")
    args = parser.parse_args(argv)

    try:
        time, signals = read_table(in_run_folder(args.table))
        if args.clock not in signals:
            raise DataError(f"no clock column {args.clock}")
        clock = signals.pop(args.clock)
        # the clock rings past vdd at its edges, so its high level is the median of its upper half
        top = max(clock)
        if top <= 0:
            raise DataError("the clock never rises")
        high = sorted(value for value in clock if value > top / 2)
        vdd = high[len(high) // 2]
        rising = crossings(time, clock, vdd / 2, True)
        falling = crossings(time, clock, vdd / 2, False)
        if len(rising) < args.skip + 2:
            raise DataError(f"only {len(rising)} rising clock edges")
        if not signals:
            raise DataError("no signal columns")

        worst = {"rising": (-1.0, None, None), "falling": (-1.0, None, None)}
        for name, values in signals.items():
            group = "falling" if re.search(args.falling, name) else "rising"
            edges = falling if group == "falling" else rising
            cutoffs = () if group == "falling" else falling
            for delay, edge in settle_times(time, values, edges, vdd, args.band, args.skip, cutoffs):
                if delay > worst[group][0]:
                    worst[group] = (delay, name, edge)
        if worst["rising"][1] is None:
            raise DataError("no signal moves after a rising edge")
    except DataError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    delay, name, edge = worst["rising"]
    print(f"slowest after a rising edge: {name}, edge at {edge * 1e6:.3f} us")
    print(f"settle_us = {delay * 1e6:.4g}")
    if worst["falling"][1] is not None:
        delay, name, edge = worst["falling"]
        print(f"slowest latch output after a falling edge: {name}, edge at {edge * 1e6:.3f} us")
        print(f"latch_settle_us = {delay * 1e6:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
