#!/usr/bin/env python3
"""Hold SNM from the butterfly that benches/hold_snm.sp writes.

The file holds four columns: input, output of half a, input, output of half b.
Half a gives the curve y = fa(x); half b is mirrored to x = fb(y). In each lobe
the largest square has one corner on each curve and its diagonal along (1, 1),
so with u = (x - y) / sqrt(2) and v = (x + y) / sqrt(2) its side is the largest
gap in v between the curves at equal u, divided by sqrt(2).
"""

import math
import os
import sys


class ButterflyError(Exception):
    pass


def read_butterfly(path):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise ButterflyError(f"cannot read {path}: {error}")
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 4:
            raise ButterflyError(f"{path}:{number}: expected 4 columns, got {len(fields)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise ButterflyError(f"{path}:{number}: not a number")
        if not all(math.isfinite(value) for value in values):
            raise ButterflyError(f"{path}:{number}: not a finite number")
        rows.append(values)
    if len(rows) < 10:
        raise ButterflyError(f"{path}: only {len(rows)} points")
    curve_a = [(row[0], row[1]) for row in rows]
    curve_b = [(row[3], row[2]) for row in rows]
    return curve_a, curve_b


def rotate(curve):
    points = sorted(((x - y) / math.sqrt(2), (x + y) / math.sqrt(2)) for x, y in curve)
    merged = []
    for u, v in points:
        if merged and u - merged[-1][0] < 1e-12:
            continue
        merged.append((u, v))
    return merged


def interpolate(points, u):
    low, high = 0, len(points) - 1
    if u <= points[low][0]:
        return points[low][1]
    if u >= points[high][0]:
        return points[high][1]
    while high - low > 1:
        middle = (low + high) // 2
        if points[middle][0] <= u:
            low = middle
        else:
            high = middle
    (u0, v0), (u1, v1) = points[low], points[high]
    return v0 + (v1 - v0) * (u - u0) / (u1 - u0)


def lobes(curve_a, curve_b):
    """Largest square side in each lobe: (a above b, b above a), in volts."""
    rotated_a = rotate(curve_a)
    rotated_b = rotate(curve_b)
    start = max(rotated_a[0][0], rotated_b[0][0])
    stop = min(rotated_a[-1][0], rotated_b[-1][0])
    if stop <= start:
        raise ButterflyError("the curves do not overlap")
    grid = sorted({u for u, _ in rotated_a + rotated_b if start <= u <= stop})
    above = below = 0.0
    for u in grid:
        gap = interpolate(rotated_a, u) - interpolate(rotated_b, u)
        above = max(above, gap)
        below = max(below, -gap)
    return above / math.sqrt(2), below / math.sqrt(2)


def snm(curve_a, curve_b):
    return min(lobes(curve_a, curve_b))


def main(argv):
    if len(argv) > 1:
        path = argv[1]
    else:
        path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "butterfly.txt")
    try:
        curve_a, curve_b = read_butterfly(path)
        first, second = lobes(curve_a, curve_b)
    except ButterflyError as error:
        print(f"snm: {error}", file=sys.stderr)
        return 1
    print(f"snm_lobe_a_mv = {1000 * first:.2f}")
    print(f"snm_lobe_b_mv = {1000 * second:.2f}")
    print(f"snm_mv = {1000 * min(first, second):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
