#!/usr/bin/env python3
"""Access cycle figures of periph_timing, from its ngspice wrdata table."""

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from settle import DataError, crossings, in_run_folder, read_table  # noqa: E402

# label, row, write, data; one access per clock cycle, in the order of the deck
ACCESSES = [("read1_pd0", 0, False, 1), ("read0_pd0", 5, False, 0), ("write1", 10, True, 1),
            ("write0", 15, True, 0), ("read1_pd1", 10, False, 1), ("read1_pd2", 0, False, 1),
            ("read1_pd3", 10, False, 1), ("read0_pd3", 15, False, 0)]

# how long before the next edge data and dout are sampled
SAMPLE_BEFORE = 0.5e-6


def first(time, values, level, rising, start, stop=None):
    for moment in crossings(time, values, level, rising):
        if moment > start and (stop is None or moment < stop):
            return moment
    return None


def last_settle(time, values, level, rising, start, stop):
    """Last crossing of level in the given sense before stop, or start when the signal never left that side."""
    moments = [moment for moment in crossings(time, values, level, rising) if start < moment < stop]
    if moments:
        return moments[-1]
    beyond = value_at(time, values, start) > level
    return start if beyond == rising else None


def value_at(time, values, moment):
    for index in range(1, len(time)):
        if time[index] >= moment:
            span = time[index] - time[index - 1]
            fraction = (moment - time[index - 1]) / span if span > 0 else 1.0
            return values[index - 1] + fraction * (values[index] - values[index - 1])
    return values[-1]


def signal(signals, name):
    if name not in signals:
        raise DataError(f"the table has no column {name}")
    return signals[name]


def cycle_figures(time, signals, accesses):
    """Figures of each access and of the whole run, as (name, value) pairs in print order."""
    vdd = signal(signals, "v(vdd)")[0]
    half, high, low = vdd / 2, 0.9 * vdd, 0.1 * vdd
    clk = signal(signals, "v(clk)")
    edges = crossings(time, clk, half, True)
    if len(edges) < len(accesses):
        raise DataError(f"{len(edges)} rising clock edges for {len(accesses)} accesses")
    go, length, rde = (signal(signals, name) for name in ("v(go)", "v(len)", "v(rde)"))
    figures, errors, extra_pulses, overlaps, latest, access = [], 0, 0, 0, 0.0, 0.0
    nvnwp = signal(signals, "v(vnwp)")
    figures.append(("well_bias_mv", 1000 * (vdd - value_at(time, nvnwp, edges[0]))))
    row_times = []
    for index, (label, row, write, data) in enumerate(accesses):
        edge = edges[index]
        stop = edges[index + 1] if index + 1 < len(edges) else time[-1]
        wlb, wl = signal(signals, f"v(wlb{row})"), signal(signals, f"v(wl{row})")

        def since(moment):
            return 1e6 * ((stop if moment is None else moment) - edge)

        starts = [moment for moment in crossings(time, go, half, True) if edge < moment < stop]
        extra_pulses += max(0, len(starts) - 1)
        go_up = starts[0] if starts else None
        go_down = first(time, go, half, False, go_up) if go_up is not None else None
        wlb_down = first(time, wlb, half, False, edge, stop)
        wlb_up = first(time, wlb, high, True, wlb_down) if wlb_down is not None else None
        len_down = first(time, length, half, False, edge, stop)
        len_up = first(time, length, half, True, len_down) if len_down is not None else None
        missing = [moment is None for moment in (go_up, go_down, wlb_down, wlb_up, len_down, len_up)]
        errors += sum(missing)
        figures += [(f"{label}_wlb_us", since(wlb_down)), (f"{label}_pulse_us", since(go_down)),
                    (f"{label}_len_us", since(len_up)), (f"{label}_wlb_up_us", since(wlb_up))]
        latest = max(latest, since(len_up), since(wlb_up))
        row_times.append((row, wlb_down))
        sample = stop - SAMPLE_BEFORE
        if write:
            wl_up = first(time, wl, high, True, edge, stop)
            wl_down = first(time, wl, low, False, go_down, stop) if go_down is not None else None
            flips = [first(time, signal(signals, f"v({column}.xcell{row}.q)"), half, bool(data), edge, stop)
                     for column in ("xcol", "xweak")]
            replica = first(time, signal(signals, "v(xtim.wflip)"), half, True, edge, stop)
            errors += sum(moment is None for moment in flips + [wl_up, wl_down, replica])
            latest_flip = max(since(moment) for moment in flips)
            figures += [(f"{label}_wl_us", since(wl_up)), (f"{label}_flip_us", latest_flip),
                        (f"{label}_replica_flip_us", since(replica)),
                        (f"{label}_wl_fall_us", since(wl_down) - since(go_down)),
                        (f"{label}_margin_us", since(go_down) - max(latest_flip, since(replica)))]
            for column in ("xcol", "xweak"):
                stored = value_at(time, signal(signals, f"v({column}.xcell{row}.q)"), sample) > half
                errors += stored != bool(data)
        else:
            rde_down = first(time, rde, half, False, edge, stop)
            errors += rde_down is None
            rbl = first(time, signal(signals, "v(xtim.rbl)"), half, True, edge, stop)
            figures.append((f"{label}_rbl_us", since(rbl)))
            for column, suffix in (("", ""), ("w", "_weak")):
                dout = signal(signals, f"v(dout{column})")
                read = value_at(time, dout, sample) > half
                errors += read != bool(data)
                if not data:
                    continue
                bitline = first(time, signal(signals, f"v(bl{column})"), half, True, edge, stop)
                # a dout already high from the read before counts from the edge
                dout_up = last_settle(time, dout, high, True, edge, sample)
                dout_half = last_settle(time, dout, half, True, edge, sample)
                if not column:
                    access = max(access, since(dout_half))
                keep_down = last_settle(time, signal(signals, f"v(xio{column}.keep)"), low, False, edge, sample)
                settled = max(since(dout_up), since(keep_down))
                figures += [(f"{label}_access{suffix}_us", since(dout_half)),
                            (f"{label}_bl{suffix}_us", since(bitline)),
                            (f"{label}_ratio{suffix}", since(rbl) / since(bitline)),
                            (f"{label}_margin{suffix}_us", since(rde_down) - settled)]
    for (old, _), (new, opened) in zip(row_times, row_times[1:]):
        if old == new or opened is None:
            continue
        old_wlb = value_at(time, signal(signals, f"v(wlb{old})"), opened)
        old_wl = value_at(time, signal(signals, f"v(wl{old})"), opened)
        overlaps += old_wlb < high or old_wl > low
    figures += [("access_us", access), ("cycle_us", latest), ("second_pulses", extra_pulses), ("overlaps", overlaps),
                ("errors", errors)]
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", help="wrdata file, relative to $SIGNOFF_DIR when that is set")
    args = parser.parse_args(argv)
    try:
        time, signals = read_table(in_run_folder(args.table))
        figures = cycle_figures(time, signals, ACCESSES)
    except DataError as error:
        print(f"cycle: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
